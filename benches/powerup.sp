PA from power-up at 9 GHz and +5 dBm drive, high range

* vcc ramps from 0 in 10 ns, drive from 12 ns with a 15 ns envelope ramp, then 30 ns
.param hi_level={vdd} vstart=0 tdrive=12n tstop=57.2n powerup=1
.include lsig.inc
.end
