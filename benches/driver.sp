driver on its bias, loaded by the inter-stage network and the output stage, +5 dBm burst start

.param f0=9e9 pin_dbm=5 drive=1 feed=0.3n hisel=1 tstop=25n tedge=12n
.param vside={sqrt(200*1e-3*10**(pin_dbm/10))}
.csparam f0={f0} tstop={tstop} tedge={tedge} vsupply={vdd}

.include ../circuits/passives.spice
.include ../circuits/pa_bias.spice
.include ../circuits/pa_driver.spice
.include ../circuits/pa_interstage.spice
.include ../circuits/pa_output.spice
.include ../circuits/pa_balun.spice

* supply through the feed
vsup sup 0 {vdd}
lfeed sup feed {feed}
rfeed feed vcc 0.2

* reference sink and range pin
isink iref 0 {iref}
rsink iref 0 1meg
csink iref 0 0.2p
vrange range 0 {hisel*vdd}
rrange range hi 10k

* 2 x 50 ohm source, drive present from the first cycle, ac in series for the match
bsrcp srcp 0 v = {drive*vside}*sin(2*pi*{f0}*time)
bsrcn srcn 0 v = {-drive*vside}*sin(2*pi*{f0}*time)
vacp sp srcp dc 0 ac 0.5
vacn sn srcn dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* blocks
xbias vcc 0 iref hi vbd vtd vcd vbo_a vbo_b vco pa_bias
xdrv inp inn drv_p drv_n vbd vtd vcd 0 pa_driver
vcolp col_drv_p drv_p 0
vcoln col_drv_n drv_n 0
xis col_drv_p col_drv_n is_p is_n vcc 0 pa_interstage
xout is_p is_n col_p col_n vbo_a vbo_b vco 0 dret pa_output
ldret dret 0 20p
xbal col_p col_n out vcc 0 pa_balun
rload out 0 50

* saturation edge of the npn13G2 at the bench temperature
* the forward vbc at which the kit's model loses 1% of its collector current at a fixed vbe
* (Nx=10, 1 to 10 mA): 0.67 V at 27 C, falling 1.35 mV/K
bsat vbcsat 0 v = 0.67-1.35e-3*(temper-27)
rsat vbcsat 0 1meg

.control
set num_threads=1
let period = 1/f0

* undriven operating point
op
let vcd_idle = v(vcd)
let vbd_idle = v(vbd)
let vtd_idle = v(vtd)
let idrv_idle = i(vcolp)+i(vcoln)
let vcc_idle = v(vcc)
let vbcsat = v(vbcsat)
set vcd_idle = "$&vcd_idle"
set idrv_idle = "$&idrv_idle"
set vbcsat = "$&vbcsat"
set vcc_idle = "$&vcc_idle"
set vsupply = "$&vsupply"
let itail_ma = 1e3*@q.xdrv.xqtail.qnpn13g2[ic]
echo "vtd_v = $&vtd_idle"
echo "vbd_v = $&vbd_idle"
echo "vcd_v = $&vcd_idle"
echo "tail_idle_ma = $&itail_ma"

* small signal: differential input match and transimpedance to the output bases
ac lin 3 6e9 12e9
let vin = v(inp)-v(inn)
let iin = (v(sp)-v(inp))/50
let sdd11 = db((vin/iin-100)/(vin/iin+100))
let gain = db((v(xout.base_ap)-v(xout.base_an))/vin)
let gain_pa = 10*log10(mag(v(out))^2/50*800)
let s6 = sdd11[0]
let s9 = sdd11[1]
let s12 = sdd11[2]
let g6 = gain[0]
let g9 = gain[1]
let g12 = gain[2]
let gp6 = gain_pa[0]
let gp9 = gain_pa[1]
let gp12 = gain_pa[2]
echo "sdd11_6g_db = $&s6"
echo "sdd11_9g_db = $&s9"
echo "sdd11_12g_db = $&s12"
echo "gain_base_6g_db = $&g6"
echo "gain_base_9g_db = $&g9"
echo "gain_base_12g_db = $&g12"
echo "gain_pa_6g_db = $&gp6"
echo "gain_pa_9g_db = $&gp9"
echo "gain_pa_12g_db = $&gp12"

* driven at 9 GHz, then shorter runs at the band edges
save v(vcd) v(vtd) v(vbd) v(xout.base_ap) v(drv_p) v(drv_n)
save v(xdrv.basep) v(xdrv.basen) v(xdrv.midp) v(xdrv.midn) v(xdrv.tail) v(xdrv.cbp) v(xdrv.cbn)
save i(vcolp) i(vcoln) v(vcc) v(out) i(vsup)
foreach ghz 9 6 12
  let fdrive = $ghz*1e9
  alterparam f0=$&fdrive
  reset
  set tend = $&tedge
  if $ghz = 9
    set tend = $&tstop
  end
  tran 1p $tend 0 2p
  rusage trantime
  let fdrive = $ghz*1e9
  let period = 1/fdrive
  let tend = $tend

  * fundamentals over the last 10 cycles
  let tfrom = tend-10*period
  let cosine = cos(2*pi*fdrive*time)
  let sine = sin(2*pi*fdrive*time)
  let idiff = (i(vcolp)-i(vcoln))/2
  let base = v(xout.base_ap)
  foreach wave idiff base
    let product = $wave*cosine
    meas tran real_part integ product from=$&tfrom to=$&tend
    let product = $wave*sine
    meas tran imag_part integ product from=$&tfrom to=$&tend
    let amp_{$wave} = sqrt(real_part^2+imag_part^2)*2/(10*period)
  end
  let idrive_ma = 1e3*amp_idiff
  echo "drive_current_{$ghz}g_ma = $&idrive_ma"
  echo "vbase_peak_{$ghz}g_v = $&amp_base"

  if $ghz = 9
    * mean driver current over its quiescent current
    let isum = i(vcolp)+i(vcoln)
    meas tran isum_mean avg isum from=$&tfrom to=$&tend
    let ratio = isum_mean/$idrv_idle
    echo "drv_mean_ratio = $&ratio"

    * stack headroom, the least margin of tail, pair and cascodes to the saturation edge over the whole run
    let vbc_p_t = v(xdrv.basep)-v(xdrv.midp)
    let vbc_t_t = v(vtd)-v(xdrv.tail)
    let vbc_tail = vecmax(v(vtd)-v(xdrv.tail))
    let vbc_pair = vecmax(v(xdrv.basep)-v(xdrv.midp))
    let vbc_pairn = vecmax(v(xdrv.basen)-v(xdrv.midn))
    let vbc_casc = vecmax(v(xdrv.cbp)-v(drv_p))
    let vbc_cascn = vecmax(v(xdrv.cbn)-v(drv_n))
    if vbc_pairn > vbc_pair
      let vbc_pair = vbc_pairn
    end
    if vbc_cascn > vbc_casc
      let vbc_casc = vbc_cascn
    end
    let vsat = $vbcsat
    let headroom = vsat-vbc_tail
    if vsat-vbc_pair < headroom
      let headroom = vsat-vbc_pair
    end
    if vsat-vbc_casc < headroom
      let headroom = vsat-vbc_casc
    end
    echo "vbc_tail_v = $&vbc_tail"
    echo "vbc_pair_v = $&vbc_pair"
    echo "vbc_cascode_v = $&vbc_casc"
    echo "stack_headroom_v = $&headroom"
    meas tran vbc_pair_end max vbc_p_t from=$&tfrom to=$&tend
    meas tran vbc_tail_end max vbc_t_t from=$&tfrom to=$&tend
    echo "vbc_pair_settled_v = $&vbc_pair_end"
    echo "vbc_tail_settled_v = $&vbc_tail_end"

    * vcd under drive, 5-cycle means over the whole run against the undriven level
    let vcd_worst = 0
    let tstart = 0
    while tstart < tend-5*period
      let tstop_w = tstart+5*period
      meas tran vcd_mean avg v(vcd) from=$&tstart to=$&tstop_w
      if abs(vcd_mean-$vcd_idle) > abs(vcd_worst)
        let vcd_worst = vcd_mean-$vcd_idle
      end
      let tstart = tstop_w
    end
    meas tran vcd_end avg v(vcd) from=$&tfrom to=$&tend
    let vcd_shift = 1e3*(vcd_end-$vcd_idle)
    let vcd_worst = 1e3*vcd_worst
    echo "vcd_shift_mv = $&vcd_shift"
    echo "vcd_worst_mv = $&vcd_worst"
    meas tran vcc_end avg v(vcc) from=$&tfrom to=$&tend
    let vcc_shift = 1e3*(vcc_end-$vcc_idle)
    echo "vcc_shift_mv = $&vcc_shift"

    * output power and supply power, for the range step
    let product = v(out)*cosine
    meas tran real_part integ product from=$&tfrom to=$&tend
    let product = v(out)*sine
    meas tran imag_part integ product from=$&tfrom to=$&tend
    let amp_out = sqrt(real_part^2+imag_part^2)*2/(10*period)
    let isup = -i(vsup)
    meas tran isup_mean avg isup from=$&tfrom to=$&tend
    let pout_hi = 10*log10(amp_out^2/100/1e-3)
    let vs = $vsupply
    let pdc_hi = 1e3*vs*isup_mean
    set pout_hi = "$&pout_hi"
    set pdc_hi = "$&pdc_hi"
    echo "pout_hi_dbm = $&pout_hi"
    echo "pdc_hi_mw = $&pdc_hi"
  end
end

* low range at 9 GHz
alterparam f0=9e9
alterparam hisel=0
reset
op
let itail_lo = 1e3*@q.xdrv.xqtail.qnpn13g2[ic]
echo "tail_idle_lo_ma = $&itail_lo"
tran 1p $&tedge 0 2p
rusage trantime
let fdrive = 9e9
let period = 1/fdrive
let tend = $&tedge
let tfrom = tend-10*period
let cosine = cos(2*pi*fdrive*time)
let sine = sin(2*pi*fdrive*time)
let base = v(xout.base_ap)
let outv = v(out)
foreach wave base outv
  let product = $wave*cosine
  meas tran real_part integ product from=$&tfrom to=$&tend
  let product = $wave*sine
  meas tran imag_part integ product from=$&tfrom to=$&tend
  let amp_{$wave} = sqrt(real_part^2+imag_part^2)*2/(10*period)
end
let pout_lo = 10*log10(amp_outv^2/100/1e-3)
echo "vbase_peak_lo_9g_v = $&amp_base"
let isup = -i(vsup)
meas tran isup_mean avg isup from=$&tfrom to=$&tend
let vs = $vsupply
let pdc_lo = 1e3*vs*isup_mean
let phi = $pout_hi
let dhi = $pdc_hi
let step = phi-pout_lo
let pdc_ratio = pdc_lo/dhi
echo "pout_lo_dbm = $&pout_lo"
echo "range_step_db = $&step"
echo "pdc_lo_mw = $&pdc_lo"
echo "pdc_lo_over_hi = $&pdc_ratio"
.endc
.end
