pa_bias with driver and output stand-ins, both ranges

.param hisel=1 ion=1 v0={vdd}
.param rhi=10k istep=100u isource=3m isink=1m ibase=20u

* supply through the feed impedance
vsup sup 0 pwl(0 {v0} 10n {vdd})
lfeed sup feed 0.3n
rfeed feed vcc 0.2
vmeter vcc vccb 0

* reference sink, 1 Meg and 0.2 pF at its output
vtx tx 0 2.0
isink tx sd {iref*ion}
Xm_sd sd sd 0 0 sg13_hv_nmos w=20u l=2u ng=2 as=4p ad=4p ps=22u pd=22u
Xm_so iref sd 0 0 sg13_hv_nmos w=20u l=2u ng=2 as=4p ad=4p ps=22u pd=22u
rsink iref 0 1Meg
csink iref 0 0.2p

* range select through a resistor
vhi hisrc 0 pwl(0 {v0*hisel} 10n {vdd*hisel})
rhi hisrc hi {rhi}

xdut vccb 0 iref hi vbd vcd vbo_a vbo_b vco_a vco_b pa_bias

* driver stand-in, per side
Xr_bp vbt bp 0 rppd w=4u l=0.5u b=0
Xq_dp cp bp ep 0 npn13G2 Nx=10
Xr_ep ep edp 0 rppd w=20u l=0.89u b=0
vdp edp 0 0
Xq_cp vcc vcd cp 0 npn13G2 Nx=10
Xr_bn vbt bn 0 rppd w=4u l=0.5u b=0
Xq_dn cn bn en 0 npn13G2 Nx=10
Xr_en en edn 0 rppd w=20u l=0.89u b=0
vdn edn 0 0
Xq_cn vcc vcd cn 0 npn13G2 Nx=10

* output stand-in, segment A m=6 and segment B m=4 per side
Xr_ap vbo_a bap 0 rhigh w=1u l=1.92u b=0
Xq_ap cap bap eap 0 npn13G2 Nx=10 m=6
vap eap 0 0
Xq_cap vcc vco_a cap 0 npn13G2 Nx=10 m=6
Xr_an vbo_a ban 0 rhigh w=1u l=1.92u b=0
Xq_an can ban ean 0 npn13G2 Nx=10 m=6
van ean 0 0
Xq_can vcc vco_a can 0 npn13G2 Nx=10 m=6
Xr_bp2 vbo_b bbp 0 rhigh w=1u l=2.94u b=0
Xq_bp cbp bbp ebp 0 npn13G2 Nx=10 m=4
vbp ebp 0 0
Xq_cbp vcc vco_b cbp 0 npn13G2 Nx=10 m=4
Xr_bn2 vbo_b bbn 0 rhigh w=1u l=2.94u b=0
Xq_bn cbn bbn ebn 0 npn13G2 Nx=10 m=4
vbn ebn 0 0
Xq_cbn vcc vco_b cbn 0 npn13G2 Nx=10 m=4

* decaps and coupling caps of the neighbours
Xr_vbt vbd vbt 0 rppd w=2u l=1.28u b=0
Xc_vbt vbt 0 cap_cmim w=60u l=60u
Xc_vcd vcd 0 cap_cmim w=30u l=30u
Xc_vcoa vco_a 0 cap_cmim w=57u l=57u
Xc_vcob vco_b 0 cap_cmim w=45u l=45u
Xc_ap bap 0 cap_cmim w=73u l=73u
Xc_an ban 0 cap_cmim w=73u l=73u
Xc_bp bbp 0 cap_cmim w=60u l=60u
Xc_bn bbn 0 cap_cmim w=60u l=60u

* load steps, a small one for the impedance, then full source and sink
iza vco_a 0 pwl(0 0 400n 0 401n {istep} 550n {istep} 551n {isource} 700n {isource} 701n {-isink})
izd vcd 0 pwl(0 0 400n 0 401n {istep} 550n {istep} 551n {isource} 700n {isource} 701n {-isink})
izb vbd 0 pwl(0 0 400n 0 401n {ibase})
izo vbo_a 0 pwl(0 0 400n 0 401n {ibase})

.control
set num_threads=1
save v(vcc) v(vbd) v(vcd) v(vco_a) v(vco_b) v(vbo_a) v(vbo_b) v(xdut.xa) v(xdut.xb) v(xdut.xd) i(vmeter) i(vsup) i(vhi) i(vdp) i(vdn) i(vap) i(van) i(vbp) i(vbn)

foreach run 1 2 3 4
  if $run = 2
    alterparam hisel=0
    reset
  end
  if $run = 3
    alterparam hisel=1
    alterparam ion=0
    reset
  end
  if $run = 4
    alterparam ion=1
    alterparam v0=0
    reset
  end
  tran 0.2n 850n

  * quiescent window before the steps
  meas tran idp avg i(vdp) from=300n to=400n
  meas tran idn avg i(vdn) from=300n to=400n
  meas tran iap avg i(vap) from=300n to=400n
  meas tran ian avg i(van) from=300n to=400n
  meas tran ibp avg i(vbp) from=300n to=400n
  meas tran ibn avg i(vbn) from=300n to=400n
  meas tran vbd_q avg v(vbd) from=300n to=400n
  meas tran vcd_q avg v(vcd) from=300n to=400n
  meas tran vcoa_q avg v(vco_a) from=300n to=400n
  meas tran vcob_q avg v(vco_b) from=300n to=400n
  meas tran vboa_q avg v(vbo_a) from=300n to=400n
  meas tran vbob_q avg v(vbo_b) from=300n to=400n
  meas tran vxa_q avg v(xdut.xa) from=300n to=400n
  meas tran vxb_q avg v(xdut.xb) from=300n to=400n
  meas tran vxd_q avg v(xdut.xd) from=300n to=400n
  meas tran vcc_q avg v(vcc) from=300n to=400n
  meas tran ibias_q avg i(vmeter) from=300n to=400n
  meas tran isup_q avg i(vsup) from=300n to=400n
  meas tran ihi_q avg i(vhi) from=300n to=400n

  let idrv = 1e3*(idp + idn)/2
  let ia = 1e3*(iap + ian)/2
  let ib = 1e3*(ibp + ibn)/2
  let ibias = 1e3*ibias_q
  let isup = -1e3*isup_q
  let ihi = -1e6*ihi_q
  let room_a = vcc_q - vxa_q
  let room_b = vcc_q - vxb_q
  let room_d = vcc_q - vxd_q

  if $run = 1
    let room = room_a
    if room_b < room
      let room = room_b
    end
    echo "idrv_ma = $&idrv"
    echo "ia_ma = $&ia"
    echo "ib_ma = $&ib"
    echo "vbd_v = $&vbd_q"
    echo "vcd_v = $&vcd_q"
    echo "vco_a_v = $&vcoa_q"
    echo "vco_b_v = $&vcob_q"
    echo "vbo_a_v = $&vboa_q"
    echo "vbo_b_v = $&vbob_q"
    echo "headroom_v = $&room"
    echo "headroom_drv_v = $&room_d"
    echo "ibias_ma = $&ibias"
    echo "isup_ma = $&isup"
    echo "ihi_ua = $&ihi"

    * impedance and load steps
    meas tran vcoa_s avg v(vco_a) from=500n to=550n
    meas tran vcd_s avg v(vcd) from=500n to=550n
    meas tran vbd_s avg v(vbd) from=500n to=550n
    meas tran vboa_s avg v(vbo_a) from=500n to=550n
    meas tran vcoa_min min v(vco_a) from=401n to=550n
    meas tran vcd_min min v(vcd) from=401n to=550n
    meas tran vbd_min min v(vbd) from=401n to=550n
    meas tran vboa_min min v(vbo_a) from=401n to=550n
    meas tran tcoa_min min_at v(vco_a) from=401n to=550n
    meas tran tcd_min min_at v(vcd) from=401n to=550n
    meas tran tbd_min min_at v(vbd) from=401n to=550n
    meas tran tboa_min min_at v(vbo_a) from=401n to=550n
    meas tran vcoa_max max v(vco_a) from=$&tcoa_min to=550n
    meas tran vcd_max max v(vcd) from=$&tcd_min to=550n
    meas tran vbd_max max v(vbd) from=$&tbd_min to=550n
    meas tran vboa_max max v(vbo_a) from=$&tboa_min to=550n
    meas tran vcoa_src avg v(vco_a) from=650n to=700n
    meas tran vcd_src avg v(vcd) from=650n to=700n
    meas tran vcoa_snk avg v(vco_a) from=800n to=850n
    meas tran vcd_snk avg v(vcd) from=800n to=850n
    let zcoa = (vcoa_q - vcoa_s)/100u
    let zcd = (vcd_q - vcd_s)/100u
    let zbd = (vbd_q - vbd_s)/20u
    let zboa = (vboa_q - vboa_s)/20u
    let dcoa_src = vcoa_src - vcoa_q
    let dcd_src = vcd_src - vcd_q
    let dcoa_snk = vcoa_snk - vcoa_q
    let dcd_snk = vcd_snk - vcd_q
    echo "zout_vco_a_ohm = $&zcoa"
    echo "zout_vcd_ohm = $&zcd"
    echo "zout_vbd_ohm = $&zbd"
    echo "zout_vbo_a_ohm = $&zboa"
    let dipcoa = 1e3*(vcoa_q - vcoa_min)
    let dipcd = 1e3*(vcd_q - vcd_min)
    let dipbd = 1e3*(vbd_q - vbd_min)
    let dipboa = 1e3*(vboa_q - vboa_min)
    let ringcoa = (vcoa_max - vcoa_s)/(vcoa_s - vcoa_min)
    let ringcd = (vcd_max - vcd_s)/(vcd_s - vcd_min)
    let ringbd = (vbd_max - vbd_s)/(vbd_s - vbd_min)
    let ringboa = (vboa_max - vboa_s)/(vboa_s - vboa_min)
    echo "dip_vco_a_mv = $&dipcoa"
    echo "dip_vcd_mv = $&dipcd"
    echo "dip_vbd_mv = $&dipbd"
    echo "dip_vbo_a_mv = $&dipboa"
    echo "ring_vco_a = $&ringcoa"
    echo "ring_vcd = $&ringcd"
    echo "ring_vbd = $&ringbd"
    echo "ring_vbo_a = $&ringboa"
    echo "dv_vco_a_source3ma_v = $&dcoa_src"
    echo "dv_vcd_source3ma_v = $&dcd_src"
    echo "dv_vco_a_sink1ma_v = $&dcoa_snk"
    echo "dv_vcd_sink1ma_v = $&dcd_snk"
  end
  if $run = 2
    echo "idrv_lo_ma = $&idrv"
    echo "ia_lo_ma = $&ia"
    echo "ib_lo_ma = $&ib"
    echo "vbd_lo_v = $&vbd_q"
    echo "vcd_lo_v = $&vcd_q"
    echo "vco_a_lo_v = $&vcoa_q"
    echo "vco_b_lo_v = $&vcob_q"
    echo "vbo_a_lo_v = $&vboa_q"
    echo "vbo_b_lo_v = $&vbob_q"
    echo "headroom_lo_v = $&room_a"
    echo "ibias_lo_ma = $&ibias"
    echo "isup_lo_ma = $&isup"
    echo "ihi_lo_ua = $&ihi"
  end
  if $run = 3
    echo "isup_off_ma = $&isup"
  end
  if $run = 4
    let thr = 0.9*idp
    meas tran t_up when i(vdp)=$&thr cross=1
    let t_up_ns = 1e9*t_up
    echo "idrv_ramp_ma = $&idrv"
    echo "ia_ramp_ma = $&ia"
    echo "ib_ramp_ma = $&ib"
    echo "isup_ramp_ma = $&isup"
    echo "startup_ns = $&t_up_ns"
  end
  destroy all
end
.endc
.end
