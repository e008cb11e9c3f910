* output HBTs, collector to emitter
bvce_ce_ap vce_ce_ap 0 v = v(xdut.xout.mid_ap)
bvce_ce_an vce_ce_an 0 v = v(xdut.xout.mid_an)
bvce_ce_bp vce_ce_bp 0 v = v(xdut.xout.mid_bp)
bvce_ce_bn vce_ce_bn 0 v = v(xdut.xout.mid_bn)
bvce_cb_ap vce_cb_ap 0 v = v(col_p) - v(xdut.xout.mid_ap)
bvce_cb_an vce_cb_an 0 v = v(col_n) - v(xdut.xout.mid_an)
bvce_cb_bp vce_cb_bp 0 v = v(col_p) - v(xdut.xout.mid_bp)
bvce_cb_bn vce_cb_bn 0 v = v(col_n) - v(xdut.xout.mid_bn)
.save v(vce_ce_ap) v(vce_ce_an) v(vce_ce_bp) v(vce_ce_bn) v(vce_cb_ap) v(vce_cb_an) v(vce_cb_bp) v(vce_cb_bn)

* output HBTs, collector to base
bvcb_ce_ap vcb_ce_ap 0 v = v(xdut.xout.mid_ap) - v(xdut.xout.base_ap)
bvcb_ce_an vcb_ce_an 0 v = v(xdut.xout.mid_an) - v(xdut.xout.base_an)
bvcb_ce_bp vcb_ce_bp 0 v = v(xdut.xout.mid_bp) - v(xdut.xout.base_bp)
bvcb_ce_bn vcb_ce_bn 0 v = v(xdut.xout.mid_bn) - v(xdut.xout.base_bn)
bvcb_cb_ap vcb_cb_ap 0 v = v(col_p) - v(xdut.xout.cbase_ap)
bvcb_cb_an vcb_cb_an 0 v = v(col_n) - v(xdut.xout.cbase_an)
bvcb_cb_bp vcb_cb_bp 0 v = v(col_p) - v(xdut.xout.cbase_bp)
bvcb_cb_bn vcb_cb_bn 0 v = v(col_n) - v(xdut.xout.cbase_bn)
.save v(vcb_ce_ap) v(vcb_ce_an) v(vcb_ce_bp) v(vcb_ce_bn) v(vcb_cb_ap) v(vcb_cb_an) v(vcb_cb_bp) v(vcb_cb_bn)

* collectors and the inter-stage centre tap
* zero-volt sources carry the kicks of the ring-down benches
vcol_p xdut.col_p col_p 0
vcol_n xdut.col_n col_n 0
vtap_is xdut.xis.tap tap_is 0
.save v(col_p) v(col_n)

* bias nets
vbias_vbd xdut.vbd bias_vbd 0
vbias_vtd xdut.vtd bias_vtd 0
vbias_vcd xdut.vcd bias_vcd 0
vbias_vbo_a xdut.vbo_a bias_vbo_a 0
vbias_vbo_b xdut.vbo_b bias_vbo_b 0
vbias_vco xdut.vco bias_vco 0
.save v(bias_vbd) v(bias_vtd) v(bias_vcd) v(bias_vbo_a) v(bias_vbo_b) v(bias_vco)

* driver stack, forward base-collector voltage of tail, pair and cascode
bvbc_tail vbc_tail 0 v = v(bias_vtd) - v(xdut.xdrv.tail)
bvbc_pair_p vbc_pair_p 0 v = v(xdut.xdrv.basep) - v(xdut.xdrv.midp)
bvbc_pair_n vbc_pair_n 0 v = v(xdut.xdrv.basen) - v(xdut.xdrv.midn)
bvbc_cascode_p vbc_cascode_p 0 v = v(bias_vcd) - v(xdut.drv_p)
bvbc_cascode_n vbc_cascode_n 0 v = v(bias_vcd) - v(xdut.drv_n)
.save v(vbc_tail) v(vbc_pair_p) v(vbc_pair_n) v(vbc_cascode_p) v(vbc_cascode_n)

* driver pair collector currents
.save @q.xdut.xdrv.xqcep.qnpn13g2[ic] @q.xdut.xdrv.xqcen.qnpn13g2[ic]

* pmos feeds of the reference branches, drain-source voltage
bfeed_out_a feed_out_a 0 v = v(vcc) - v(xdut.xbias.xa)
bfeed_out_b feed_out_b 0 v = v(vcc) - v(xdut.xbias.xb)
bfeed_drv feed_drv 0 v = min(v(vcc) - v(xdut.vtd), v(vcc) - v(xdut.xbias.cb))
.save v(feed_out_a) v(feed_out_b) v(feed_drv)
