output stage on its bias, driven by the driver through the inter-stage network, +5 dBm burst start at 9 GHz

.include driven.inc
.csparam feed_setting={lfeed}

* small-signal probes, idle in the transient
icmp 0 col_p dc 0 ac 0
icmn 0 col_n dc 0 ac 0
ivcc 0 vcc dc 0 ac 0
itap 0 xdut.xbal.tap dc 0 ac 0
.save v(vcc) v(xdut.xbal.tap) v(xdut.xout.base_ap)

.control
set num_threads=1
let period = 1/f0

* undriven operating point
op
let vco_idle = v(bias_vco)
set vco_idle = "$&vco_idle"
let vbo_a_idle = v(bias_vbo_a)
let vbo_b_idle = v(bias_vbo_b)
echo "vco_idle_v = $&vco_idle"
echo "vbo_a_idle_v = $&vbo_a_idle"
echo "vbo_b_idle_v = $&vbo_b_idle"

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
let phase = cph(v(xdut.xbal.tap))
let zmag = mag(v(xdut.xbal.tap))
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
alter lfeed=$&feed_setting

* driven run from the operating point, drive present from the first cycle
tran $&tstep $&tstop
rusage trantime tranpoints rejected

* fundamentals over the last 10 cycles, and over the 10 cycles that end 16.5 ns earlier for settling
let tend = tstop
let tfrom = tend-10*period
let tearly_end = tend-16.5n
let tearly = tearly_end-10*period
if tearly < tdrive
  echo "output: the run ends too soon after the drive starts for windows 16.5 ns apart"
  quit 1
end
let cosine = cos(2*pi*f0*time)
let sine = sin(2*pi*f0*time)
let col_cm = (v(col_p)+v(col_n))/2
let col_dm = v(col_p)-v(col_n)
let base_ac = v(xdut.xout.base_ap)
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
let pout_drift = 20*log10(amp_out/amp_early)
let cm_ratio = amp_col_cm/amp_col_dm

* supply power of the whole amplifier, iref's branch included
let psupply = -v(vsource)*i(vsupply)
meas tran pdc_late avg psupply from=$&tfrom to=$&tend
meas tran pdc_early avg psupply from=$&tearly to=$&tearly_end
let pdc = 1e3*pdc_late
let pdc_drift = 10*log10(pdc_late/pdc_early)

* vco under drive, 5-cycle means over the whole run against the undriven level
let vco_idle = $vco_idle
let vco_worst = 0
let tstart = 0
while tstart < tend-5*period
  let tstop_window = tstart+5*period
  meas tran vco_mean avg v(bias_vco) from=$&tstart to=$&tstop_window
  if abs(vco_mean-vco_idle) > abs(vco_worst)
    let vco_worst = vco_mean-vco_idle
  end
  let tstart = tstop_window
end
meas tran vco_end avg v(bias_vco) from=$&tfrom to=$&tend
let vco_shift = 1e3*(vco_end-vco_idle)
let vco_worst = 1e3*vco_worst

echo "pout_dbm = $&pout"
echo "pdc_mw = $&pdc"
echo "vbase_peak_v = $&amp_base_ac"
echo "cm_ratio = $&cm_ratio"
echo "vco_shift_mv = $&vco_shift"
echo "vco_worst_mv = $&vco_worst"

* peak stress of every output HBT over the whole run, the start included
foreach kind vce vcb
  let peak = -1e3
  foreach device ce_ap ce_an ce_bp ce_bn cb_ap cb_an cb_bp cb_bn
    let value = vecmax(v({$kind}_$device))
    echo "{$kind}_{$device}_v = $&value"
    if value > peak
      let peak = value
    end
  end
  echo "{$kind}_peak_v = $&peak"
end

* an unsettled run fails after printing its figures
echo "pout_drift_db = $&pout_drift"
echo "pdc_drift_db = $&pdc_drift"
if abs(pout_drift) > 0.05
  echo "output: output power moved $&pout_drift dB in the last 16.5 ns"
  quit 1
end
if abs(pdc_drift) > 0.05
  echo "output: DC power moved $&pdc_drift dB in the last 16.5 ns"
  quit 1
end
.endc
.end
