PA enabled by the reference current, 9 GHz and +5 dBm drive, high range

* vcc and the drive are present from the start, and iref steps on at 1 ns. the bias is up within
* about 12 ns, and the settling window still lies three thermal time constants before the end
.include lsig.inc
.param istart=0 ton=1n tstop=32n
.end
