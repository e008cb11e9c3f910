PA enabled by the reference current, 9 GHz and +5 dBm drive, high range

* vcc and the drive are present from the start, and iref steps on at 1 ns. the bias is up within 12 ns,
* and the bias block's own hbts then warm up with an 11 ns tail that the settling window must see out
.include lsig.inc
.param istart=0 ton=1n tstop=40n
.end
