output stage on its bias, driven through the inter-stage network, burst start at 9 GHz

* idrive is the fundamental of each driver collector current at 27 C, in antiphase, and it scales with
* absolute temperature as a ptat tail would. a fully switched pair with tail current itail gives
* idrive = 2/pi itail. 3.3 mA sits inside the drive window at 9 GHz at every corner.
.param f0=9e9 idrive=3.3m ptat=1 idc=8m cdrv=45f lsupply=0.3n hisel=1 tstop=25n
.csparam f0={f0} idrive={idrive} idc={idc} tstop={tstop} lsupply={lsupply} vsupply={vdd}

.include ../circuits/passives.spice
.include ../circuits/pa_bias.spice
.include ../circuits/pa_interstage.spice
.include ../circuits/pa_output.spice
.include ../circuits/pa_balun.spice

* supply through the feed
vsup supply 0 {vdd}
lfeed supply feed {lsupply}
rfeed feed vcc 0.2

* reference sink and range pin
isink iref 0 {iref}
rsink iref 0 1meg
csink iref 0 0.2p
vrange range 0 {hisel*vdd}
rrange range hi 10k

* driver stand-in, present from the first cycle
bdrvp drv_p 0 i = {idc} + {idrive}*(1+{ptat}*(temper-27)/300.15)*sin(2*pi*{f0}*time)
bdrvn drv_n 0 i = {idc} - {idrive}*(1+{ptat}*(temper-27)/300.15)*sin(2*pi*{f0}*time)
cdrvp drv_p 0 {cdrv}
cdrvn drv_n 0 {cdrv}

* blocks, with the decap return strap of the top level
xbias vcc 0 iref hi vbd vtd vcd vbo_a vbo_b vco pa_bias
xis drv_p drv_n is_p is_n vcc 0 pa_interstage
xout is_p is_n col_p col_n vbo_a vbo_b vco 0 dret pa_output
ldret dret 0 20p
xbal col_p col_n out vcc 0 pa_balun
rload out 0 50

* probes for the small-signal runs, idle in the transient
icmp 0 col_p dc 0 ac 0
icmn 0 col_n dc 0 ac 0
ivcc 0 vcc dc 0 ac 0
itap 0 xbal.tap dc 0 ac 0

.control
set num_threads=1
let period = 1/f0

* undriven operating point
op
let vco_idle = v(vco)
set vco_idle = "$&vco_idle"
let icb_idle = 1e3*(@q.xout.xcb_ap.qnpn13g2[ib]+@q.xout.xcb_an.qnpn13g2[ib]+@q.xout.xcb_bp.qnpn13g2[ib]+@q.xout.xcb_bn.qnpn13g2[ib])
let ishunt_idle = 1e3*@q.xbias.xq_vs.qnpn13g2[ic]
echo "vco_idle_v = $&vco_idle"
let vbo_a_idle = v(vbo_a)
let vbo_b_idle = v(vbo_b)
echo "vbo_a_idle_v = $&vbo_a_idle"
echo "vbo_b_idle_v = $&vbo_b_idle"
echo "cascode_base_idle_ma = $&icb_idle"
echo "vco_shunt_idle_ma = $&ishunt_idle"

* collector common-mode impedance per side, worst from 12 to 24 GHz, at four feeds
alter icmp ac=1
alter icmn ac=1
foreach feed_ph 0 100 300 500
  let feed_value = $feed_ph*1e-12+1e-18
  alter lfeed=$&feed_value
  ac lin 121 12e9 24e9
  let zcm_max = vecmax(mag(v(col_p)))
  echo "zcm_max_{$feed_ph}ph_ohm = $&zcm_max"
end
alter icmp ac=0
alter icmn ac=0

* lowest resonance of the on-chip decoupling with the 0.5 nH feed, seen at vcc and at the balun tap,
* and its q from the phase slope where the impedance turns from inductive to capacitive. 0 means
* that it never turns below 20 GHz.
alter lfeed=0.5n
alter ivcc ac=1
ac lin 2000 0.1e9 20e9
let phase = cph(v(vcc))
let zmag = mag(v(vcc))
alter ivcc ac=0
alter itap ac=1
ac lin 2000 0.1e9 20e9
let phase = cph(v(xbal.tap))
let zmag = mag(v(xbal.tap))
alter itap ac=0
set where = vcc
foreach plotname ac5 ac6
  setplot $plotname
  let fres = 0
  let qres = 0
  let k = 1
  while k < length(phase)
    if phase[k-1] > 0
      if phase[k] <= 0
        let fres = real(frequency[k])/1e9
        let qres = real(frequency[k])/2*abs((phase[k]-phase[k-1])/real(frequency[k]-frequency[k-1]))
        break
      end
    end
    let k = k+1
  end
  let zpeak = vecmax(zmag)
  echo "supply_resonance_ghz_$where = $&fres"
  echo "supply_resonance_q_$where = $&qres"
  echo "supply_peak_ohm_$where = $&zpeak"
  set where = tap
end
let feed_setting = lsupply
alter lfeed=$&feed_setting

* driven run from the operating point, drive present from the first cycle
save v(out) v(col_p) v(col_n) v(vco) v(vbo_a) v(vbo_b) i(vsup) v(xout.base_ap)
save v(xout.mid_ap) v(xout.mid_an) v(xout.mid_bp) v(xout.mid_bn)
save v(xout.cbase_ap) v(xout.cbase_an) v(xout.cbase_bp) v(xout.cbase_bn)
save @q.xout.xcb_ap.qnpn13g2[ib] @q.xout.xcb_an.qnpn13g2[ib] @q.xout.xcb_bp.qnpn13g2[ib] @q.xout.xcb_bn.qnpn13g2[ib]
save @q.xbias.xq_vs.qnpn13g2[ic]
tran 1p $&tstop 0 2p
rusage trantime

* fundamentals over the last 10 cycles, and over 10 cycles 16.5 ns earlier for settling
let tend = tstop
let tfrom = tend-10*period
let tearly_end = tend-16.5n
let tearly = tearly_end-10*period
let cosine = cos(2*pi*f0*time)
let sine = sin(2*pi*f0*time)
let col_cm = (v(col_p)+v(col_n))/2
let col_dm = (v(col_p)-v(col_n))/2
let base_ac = v(xout.base_ap)
foreach wave out col_cm col_dm base_ac
  let product = $wave*cosine
  meas tran real_part integ product from=$&tfrom to=$&tend
  let product = $wave*sine
  meas tran imag_part integ product from=$&tfrom to=$&tend
  let amp_{$wave} = sqrt(real_part^2+imag_part^2)*2/(10*period)
end
let product = v(out)*cosine
meas tran real_part integ product from=$&tearly to=$&tearly_end
let product = v(out)*sine
meas tran imag_part integ product from=$&tearly to=$&tearly_end
let amp_early = sqrt(real_part^2+imag_part^2)*2/(10*period)
let pout = 10*log10(amp_out^2/100/1e-3)
let pout_drift = pout-10*log10(amp_early^2/100/1e-3)
let cm_ratio = 100*amp_col_cm/amp_col_dm

* supply power of the output stage and its bias, the stand-in's quiescent current taken off
let isup = -i(vsup)
meas tran mean_isup avg isup from=$&tfrom to=$&tend
meas tran early_isup avg isup from=$&tearly to=$&tearly_end
let pdc = 1e3*vsupply*(mean_isup-2*idc)
let pdc_drift = 100*(mean_isup-early_isup)/(mean_isup-2*idc)

* cascode base current and the vco shunt under drive
let icb = 1e3*(@q.xout.xcb_ap.qnpn13g2[ib]+@q.xout.xcb_an.qnpn13g2[ib]+@q.xout.xcb_bp.qnpn13g2[ib]+@q.xout.xcb_bn.qnpn13g2[ib])
let ishunt = 1e3*@q.xbias.xq_vs.qnpn13g2[ic]
meas tran icb_driven avg icb from=$&tfrom to=$&tend
meas tran ishunt_driven avg ishunt from=$&tfrom to=$&tend

* vco under drive, 5-cycle means over the whole run against the undriven level
let vco_idle = $vco_idle
let vco_worst = 0
let tstart = 0
while tstart < tend-5*period
  let tstop_window = tstart+5*period
  meas tran vco_mean avg v(vco) from=$&tstart to=$&tstop_window
  if abs(vco_mean-vco_idle) > abs(vco_worst)
    let vco_worst = vco_mean-vco_idle
  end
  let tstart = tstop_window
end
meas tran vco_end avg v(vco) from=$&tfrom to=$&tend
let vco_shift = 1e3*(vco_end-vco_idle)
let vco_worst = 1e3*vco_worst

* peak stress over the whole run
let vce_ce_ap = vecmax(v(xout.mid_ap))
let vce_ce_an = vecmax(v(xout.mid_an))
let vce_ce_bp = vecmax(v(xout.mid_bp))
let vce_ce_bn = vecmax(v(xout.mid_bn))
let vce_cb_ap = vecmax(v(col_p)-v(xout.mid_ap))
let vce_cb_an = vecmax(v(col_n)-v(xout.mid_an))
let vce_cb_bp = vecmax(v(col_p)-v(xout.mid_bp))
let vce_cb_bn = vecmax(v(col_n)-v(xout.mid_bn))
let vce_peak = vce_cb_ap
foreach group vce_cb_an vce_cb_bp vce_cb_bn vce_ce_ap vce_ce_an vce_ce_bp vce_ce_bn
  if $group > vce_peak
    let vce_peak = $group
  end
end
let vcb_peak = vecmax(v(col_p)-v(xout.cbase_ap))
let vcb_an = vecmax(v(col_n)-v(xout.cbase_an))
let vcb_bp = vecmax(v(col_p)-v(xout.cbase_bp))
let vcb_bn = vecmax(v(col_n)-v(xout.cbase_bn))
foreach group vcb_an vcb_bp vcb_bn
  if $group > vcb_peak
    let vcb_peak = $group
  end
end

echo "pout_dbm = $&pout"
echo "pout_drift_db = $&pout_drift"
echo "pdc_mw = $&pdc"
echo "pdc_drift_pct = $&pdc_drift"
echo "vbase_peak_v = $&amp_base_ac"
echo "cm_over_dm_pct = $&cm_ratio"
echo "vco_shift_mv = $&vco_shift"
echo "vco_worst_mv = $&vco_worst"
echo "cascode_base_driven_ma = $&icb_driven"
echo "vco_shunt_driven_ma = $&ishunt_driven"
echo "vcb_peak_v = $&vcb_peak"
foreach group vce_ce_ap vce_ce_an vce_ce_bp vce_ce_bn vce_cb_ap vce_cb_an vce_cb_bp vce_cb_bn
  let value = {$group}
  echo "{$group}_v = $&value"
end
echo "vce_peak_v = $&vce_peak"
.endc
.end
