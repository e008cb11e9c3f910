PA at 9 GHz and +5 dBm drive, high range

* 15 ns envelope ramp, then 45 ns for the thermal time constants and the self-bias of the output stage
.param hi_level={vdd} vstart={vdd} tdrive=0.2n tstop=60.2n powerup=0
.include lsig.inc
.end
