PA from power-up at 9 GHz and +5 dBm drive, high range

* vcc ramps from zero, so the operating point is that of a dead circuit. the drive starts at tdrive, and
* the 50 ps step serves the undriven start-up, since a 1 ps tstep would cap every step there
.include lsig.inc
.param vstart=0 tdrive=40n tstop=65n tstep=50p
.end
