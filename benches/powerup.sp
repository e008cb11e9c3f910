PA from power-up at 9 GHz and +5 dBm drive, high range

* vcc ramps from 0 in 10 ns, the bias starts within about 105 ns, drive from 120 ns with a 15 ns envelope ramp,
* then 45 ns
.param hi_level={vdd} vstart=0 tdrive=120n tstop=180.2n powerup=1
.include lsig.inc
.end
