PA small-signal S-parameters, high range

.include sp.inc
.end
