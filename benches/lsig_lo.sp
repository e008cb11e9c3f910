PA at 9 GHz and +5 dBm drive, low range

* 15 ns envelope ramp, then 30 ns, five thermal time constants
.param hi_level=0 vstart={vdd} tdrive=0.2n tstop=45.2n powerup=0
.include lsig.inc
.end
