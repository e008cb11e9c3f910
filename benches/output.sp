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

* undriven operating point
op
let vco_idle = v(bias_vco)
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

* driven run from the operating point, drive present from the first cycle, judged by post_lsig
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop
rusage trantime tranpoints rejected
let frequency = 0*time + f0
let drive_start = 0*time + tdrive
wrdata lsig.txt all
.endc
.end
