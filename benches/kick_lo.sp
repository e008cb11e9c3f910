PA ring-down after current kicks, undriven, low range

.include kick.inc
.param hi_level=0
.end
