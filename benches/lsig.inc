.param tsupply=10n pin_dbm=5 f0=9e9 tramp=15n
.csparam tstop={tstop}
.csparam powerup={powerup}
.include ../circuits/pa.spice
.include fixture.inc
.include drive.inc

rload out 0 50
xdut inp inn out vcc 0 iref hi pa

* the power-up run starts from the operating point with vcc at zero, and its step is left to the error control
* so that the undriven start-up of the bias passes quickly
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vsource) i(vsupply) v(xdut.vbo_b) v(xdut.col_p) v(xdut.col_n)
save v(xdut.xout.mid_ap) v(xdut.xout.mid_an) v(xdut.xout.mid_bp) v(xdut.xout.mid_bn)
save @q.xdut.xdrv.xqcep.qnpn13g2[ic] @q.xdut.xdrv.xqcen.qnpn13g2[ic]
if powerup > 0
  tran 1p $&tstop
else
  tran 1p $&tstop 0 2p
end
let vce_ce_ap = v(xdut.xout.mid_ap)
let vce_ce_an = v(xdut.xout.mid_an)
let vce_ce_bp = v(xdut.xout.mid_bp)
let vce_ce_bn = v(xdut.xout.mid_bn)
let vce_cb_ap = v(xdut.col_p) - v(xdut.xout.mid_ap)
let vce_cb_an = v(xdut.col_n) - v(xdut.xout.mid_an)
let vce_cb_bp = v(xdut.col_p) - v(xdut.xout.mid_bp)
let vce_cb_bn = v(xdut.col_n) - v(xdut.xout.mid_bn)
let ic_drv_p = @q.xdut.xdrv.xqcep.qnpn13g2[ic]
let ic_drv_n = @q.xdut.xdrv.xqcen.qnpn13g2[ic]
wrdata lsig.txt v(out) v(vsource) i(vsupply) v(xdut.vbo_b) vce_ce_ap vce_ce_an vce_ce_bp vce_ce_bn vce_cb_ap vce_cb_an vce_cb_bp vce_cb_bn ic_drv_p ic_drv_n
.endc
