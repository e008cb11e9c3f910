PA at 9 GHz and +5 dBm drive, low range

.include lsig.inc
.param hi_level=0
.end
