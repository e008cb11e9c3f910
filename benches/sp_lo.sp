PA small-signal S-parameters, low range

.include sp.inc
.param hi_level=0
.end
