.subckt pa_driver inp inn outp outn vbd vtd vcd gnd

* input coupling
Xcinp inp termp cap_cmim w=50u l=50u  $ 3.8 pF, -j3.5 ohm at 12 GHz
Xcinn inn termn cap_cmim w=50u l=50u

* tapped termination to a decoupled centre, 100 ohm differential
* the bases sit at 0.3 of the termination voltage, 0.12 V peak at the +5 dBm drive,
* which still switches the pair fully and leaves the stack its headroom at ss_cold
Xrtap_p termp basep gnd rppd w=6u l=0.539u b=0  $ 35 ohm
Xrtap_n termn basen gnd rppd w=6u l=0.539u b=0
Xrt_p basep vbt gnd rppd w=20u l=0.885u b=0  $ 15 ohm
Xrt_n basen vbt gnd rppd w=20u l=0.885u b=0
Xcvbt vbt vbtret gnd cap_rfcmim w=60u l=60u wfeed=10u  $ 5.4 pF, common-mode ground for the bases
Lvbtret vbtret gnd 30p  $ ground return estimate
Xrvbt vbd vbt gnd rppd w=2u l=1.273u b=0  $ 200 ohm keeps the decap off the bias

* emitter-coupled pair
xqcep midp basep tail gnd npn13G2 Nx=10
xqcen midn basen tail gnd npn13G2 Nx=10

* tail, a low-density copy of the reference device so that its vbe step is the ptat part
xqtail tail vtd etail gnd npn13G2 Nx=10 m=8
Xrtail etail gnd gnd rppd w=60u l=2.24u b=0  $ 10.9 ohm, same rppd as the inter-stage loading

* cascode
xqcbp outp cbp midp gnd npn13G2 Nx=10
xqcbn outn cbn midn gnd npn13G2 Nx=10
Xrdp vcd cbp gnd rppd w=20u l=0.5u b=0  $ 10 ohm damping
Xrdn vcd cbn gnd rppd w=20u l=0.5u b=0

* cascode base decap
Xcdec vcd vcdret gnd cap_rfcmim w=30u l=30u wfeed=10u  $ 1.4 pF
Lret vcdret gnd 40p  $ ground return estimate

* wire loads
Xwtp termp gnd cparasitic c=5f
Xwtn termn gnd cparasitic c=5f
Xwbp basep gnd cparasitic c=5f
Xwbn basen gnd cparasitic c=5f
Xwbt vbt gnd cparasitic c=5f
Xwtl tail gnd cparasitic c=5f
Xwmp midp gnd cparasitic c=5f
Xwmn midn gnd cparasitic c=5f
Xwop outp gnd cparasitic c=10f
Xwon outn gnd cparasitic c=10f
Xwcd vcd gnd cparasitic c=10f
Xwtd vtd gnd cparasitic c=5f
.ends
