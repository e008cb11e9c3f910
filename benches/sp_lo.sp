PA small-signal S-parameters, low range

.param hi_level=0
.include sp.inc
.end
