PA at 9 GHz and +5 dBm drive, high range

.include lsig.inc
.end
