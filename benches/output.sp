output stage and balun at 9 GHz into 50 ohm, both ranges

.param f0=9e9 vside=0.165 rsrc=25 lin=0.3n
.param vco=1.15 iemit=0.157m tstart=0.2n tramp=1n
.param lowrange=0 tstop=32n
.csparam f0={f0} vside={vside} rsrc={rsrc} vsupply={vdd} tstop={tstop}

* supply through the feed impedance
vsup sup 0 {vdd}
lfeed sup feed 0.3n
rfeed feed vcc 0.2

* output base bias, a replica near 0.15 mA an emitter
irep 0 rep {iemit}
xqrep rep repb 0 0 npn13G2 Nx=1
xrrep rep repb 0 rhigh w=1u l=121.6u b=0
evbo_a vbo_a_src 0 rep 0 1
rvbo_a vbo_a_src vbo_a 2
evbo_b vbo_b_src 0 rep 0 {1-lowrange}
rvbo_b vbo_b_src vbo_b 2

* cascode base references
vvco_a vco_a_src 0 {vco}
rvco_a vco_a_src vco_a 2
vvco_b vco_b_src 0 {vco}
rvco_b vco_b_src vco_b 2

* inter-stage stand-in, a source with series resistance and a shunt coil per side
* the coil resonates the coupled base capacitance near 9 GHz
bsrcp srcp 0 v = {vside}*sin(2*pi*{f0}*time)*min(max((time-{tstart})/{tramp}, 0), 1)
bsrcn srcn 0 v = -{vside}*sin(2*pi*{f0}*time)*min(max((time-{tstart})/{tramp}, 0), 1)
rsrcp srcp inp {rsrc}
rsrcn srcn inn {rsrc}
xlinp inp 0 0 coil l={lin} q=15
xlinn inn 0 0 coil l={lin} q=15
vinp inp basefeedp 0
vinn inn basefeedn 0

* blocks under test
xout basefeedp basefeedn colp coln vbo_a vbo_b vco_a vco_b 0 pa_output
xbal colp coln out vcc 0 pa_balun
rload out 0 50

* balun alone, differential current drive for the impedance and passive efficiency
iacp 0 acp dc 0 ac 0.5
iacn 0 acn dc 0 ac -0.5
xbalac acp acn acout acvcc 0 pa_balun
rloadac acout 0 50
lfeedac acvcc acfeed 0.3n
rfeedac acfeed 0 0.2

.control
set num_threads=1
let period = 1/f0

* balun alone
ac lin 3 6e9 12e9
let vd = v(acp)-v(acn)
let zd = vd/0.5
let zr = real(zd)
let zi = imag(zd)
let eta = 100*(mag(v(acout))^2/100)/(0.5*real(vd*0.5))
let zr6 = zr[0]
let zi6 = zi[0]
let zr9 = zr[1]
let zi9 = zi[1]
let zr12 = zr[2]
let zi12 = zi[2]
let eta9 = eta[1]
echo "zbal_re_6g_ohm = $&zr6"
echo "zbal_im_6g_ohm = $&zi6"
echo "zbal_re_9g_ohm = $&zr9"
echo "zbal_im_9g_ohm = $&zi9"
echo "zbal_re_12g_ohm = $&zr12"
echo "zbal_im_12g_ohm = $&zi12"
echo "balun_eff_9g_pct = $&eta9"

* common-mode impedance per collector at the second harmonic
alter iacn ac=0.5
ac lin 1 18e9 18e9
let zcm18 = mag(v(acp))/0.5
echo "balun_zcm_18g_ohm = $&zcm18"

* quiescent point
op
let icc_q = -1e3*i(vsup)
let vbo_q = v(vbo_a)
echo "icc_quiescent_ma = $&icc_q"
echo "vbo_v = $&vbo_q"

* power available from the stand-in
let pav = 10*log10(vside^2/(4*rsrc)/1e-3)
echo "pav_drive_dbm = $&pav"

* driven runs, high range then low range
foreach lowr 0 1
  set range = hi
  if $lowr = 1
    set range = lo
    alterparam lowrange=1
    reset
  end
  save v(out) v(colp) v(coln) v(inp) v(inn) v(xout.base_ap) i(vsup) i(vinp) i(vinn)
  save i(vvco_a) i(vvco_b) i(evbo_a) i(evbo_b)
  save v(xout.mid_ap) v(xout.mid_an) v(xout.mid_bp) v(xout.mid_bn)
  save @q.xout.xcb_ap.qnpn13g2[ic] @q.xout.xcb_an.qnpn13g2[ic] @q.xout.xcb_bp.qnpn13g2[ic] @q.xout.xcb_bn.qnpn13g2[ic]
  tran 1p $&tstop 0 2p
  rusage trantime

  * fundamentals over the last 10 cycles, and over 10 cycles 16 ns earlier for settling
  let tend = tstop
  let tfrom = tend-10*period
  let tearly = tfrom-16n
  let tearly_end = tearly+10*period
  let cosine = cos(2*pi*f0*time)
  let sine = sin(2*pi*f0*time)
  let vdiff_in = v(inp)-v(inn)
  let idiff_in = 0.5*(i(vinp)-i(vinn))
  let vdiff_col = v(colp)-v(coln)
  let icol_p = @q.xout.xcb_ap.qnpn13g2[ic]+@q.xout.xcb_bp.qnpn13g2[ic]
  let icol_n = @q.xout.xcb_an.qnpn13g2[ic]+@q.xout.xcb_bn.qnpn13g2[ic]
  let idiff_col = 0.5*(icol_n-icol_p)
  foreach wave out xout.base_ap vdiff_in idiff_in vdiff_col idiff_col
    let product = $wave*cosine
    meas tran real_part integ product from=$&tfrom to=$&tend
    let product = $wave*sine
    meas tran imag_part integ product from=$&tfrom to=$&tend
    let harm_{$wave}_re = real_part*2/(10*period)
    let harm_{$wave}_im = -imag_part*2/(10*period)
  end
  let product = v(out)*cosine
  meas tran real_part integ product from=$&tearly to=$&tearly_end
  let product = v(out)*sine
  meas tran imag_part integ product from=$&tearly to=$&tearly_end
  let amp_early = sqrt(real_part^2+imag_part^2)*2/(10*period)
  let pout = 10*log10((harm_out_re^2+harm_out_im^2)/100/1e-3)
  let pout_early = 10*log10(amp_early^2/100/1e-3)
  let vbase = sqrt(harm_xout.base_ap_re^2+harm_xout.base_ap_im^2)
  let vin = harm_vdiff_in_re+j(harm_vdiff_in_im)
  let iin = harm_idiff_in_re+j(harm_idiff_in_im)
  let pin = 10*log10(0.5*real(vin*conj(iin))/1e-3)
  let zin = vin/iin
  let zin_re = real(zin)
  let zin_im = imag(zin)
  let zcol = (harm_vdiff_col_re+j(harm_vdiff_col_im))/(harm_idiff_col_re+j(harm_idiff_col_im))
  let zcol_re = real(zcol)
  let zcol_im = imag(zcol)

  * supply and bias currents over the same cycles
  let isup = -1e3*i(vsup)
  let ivco_a = -1e3*i(vvco_a)
  let ivco_b = -1e3*i(vvco_b)
  let ivbo_a = -1e3*i(evbo_a)
  let ivbo_b = -1e3*i(evbo_b)
  foreach current isup ivco_a ivco_b ivbo_a ivbo_b
    meas tran mean_{$current} avg $current from=$&tfrom to=$&tend
  end
  let pdc = vsupply*mean_isup
  let eff = 100*1e3*(harm_out_re^2+harm_out_im^2)/100/pdc

  * peak vce over the whole run
  let vce_ce_ap = vecmax(v(xout.mid_ap))
  let vce_ce_an = vecmax(v(xout.mid_an))
  let vce_ce_bp = vecmax(v(xout.mid_bp))
  let vce_ce_bn = vecmax(v(xout.mid_bn))
  let vce_cb_ap = vecmax(v(colp)-v(xout.mid_ap))
  let vce_cb_an = vecmax(v(coln)-v(xout.mid_an))
  let vce_cb_bp = vecmax(v(colp)-v(xout.mid_bp))
  let vce_cb_bn = vecmax(v(coln)-v(xout.mid_bn))
  let vce_peak = vce_cb_ap
  foreach group vce_cb_an vce_cb_bp vce_cb_bn vce_ce_ap vce_ce_an vce_ce_bp vce_ce_bn
    if $group > vce_peak
      let vce_peak = $group
    end
  end

  echo "pout_{$range}_dbm = $&pout"
  echo "pout_early_{$range}_dbm = $&pout_early"
  echo "pdc_{$range}_mw = $&pdc"
  echo "eff_collector_{$range}_pct = $&eff"
  echo "zcol_re_{$range}_ohm = $&zcol_re"
  echo "zcol_im_{$range}_ohm = $&zcol_im"
  echo "vbase_{$range}_v = $&vbase"
  echo "pin_stage_{$range}_dbm = $&pin"
  echo "zin_re_{$range}_ohm = $&zin_re"
  echo "zin_im_{$range}_ohm = $&zin_im"
  foreach current ivco_a ivco_b ivbo_a ivbo_b
    let value = mean_{$current}
    echo "{$current}_{$range}_ma = $&value"
  end
  foreach group vce_ce_ap vce_ce_an vce_ce_bp vce_ce_bn vce_cb_ap vce_cb_an vce_cb_bp vce_cb_bn
    let value = {$group}
    echo "{$group}_{$range}_v = $&value"
  end
  echo "vce_peak_{$range}_v = $&vce_peak"
end
.endc
.end
