PA ring-down after current kicks, undriven, high range

.include kick.inc
.end
