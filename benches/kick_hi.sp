PA ring-down after current kicks, undriven, high range

.param hi_level={vdd}
.include kick.inc
.end
