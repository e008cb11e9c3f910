PA ring-down after current kicks, undriven, low range

.param hi_level=0
.include kick.inc
.end
