PA small-signal S-parameters, high range

.param hi_level={vdd}
.include sp.inc
.end
