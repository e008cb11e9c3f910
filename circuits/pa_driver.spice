.subckt pa_driver inp inn outp outn vbd vtd vcd gnd

* input coupling
* the termination's caps charge from vbd, so they are kept to what the match at 6 GHz needs
Xcinp inp termp cap_cmim w=25.8u l=25.8u  $ 1 pF, -j27 ohm at 6 GHz
Xcinn inn termn cap_cmim w=25.8u l=25.8u

* tapped termination to a decoupled centre, 100 ohm differential
* the bases sit at 0.35 of the termination voltage, 0.14 V peak at the +5 dBm drive,
* which still switches the pair fully and leaves the stack its headroom at ss_cold
Xrtap_p termp basep gnd rppd w=8u l=0.731u b=0  $ 32.5 ohm
Xrtap_n termn basen gnd rppd w=8u l=0.731u b=0
Xrt_p basep vbt gnd rppd w=20u l=1.077u b=0  $ 17.5 ohm
Xrt_n basen vbt gnd rppd w=20u l=1.077u b=0
Xcvbt vbt vbtret gnd cap_rfcmim w=18.3u l=18.3u wfeed=10u  $ 0.5 pF, common-mode ground for the bases
Lvbtret vbtret gnd 30p  $ ground return estimate
Xrvbt vbd vbt gnd rppd w=2u l=0.5u b=0  $ 100 ohm keeps the decap off the bias

* emitter-coupled pair
xqcep midp basep tail gnd npn13G2 Nx=10
xqcen midn basen tail gnd npn13G2 Nx=10

* tail, an 8:1 copy of the bias block's replica, ptat through the vbe step on its emitter resistor
* half the emitter resistor is rsil, whose +3100 ppm/K makes the tail rise less than ptat: 5 to 7%
* more at -40 C, where 7.5 GHz at ss_cold needs the drive, and 8% less at 85 C, where the gain
* has room. the rppd half keeps the inter-stage loading's track of the resistor corner
xqtail tail vtd etail gnd npn13G2 Nx=10 m=8
Xrtail etail ertail gnd rppd w=60u l=1.069u b=0  $ 5.8 ohm
Xrtsil ertail gnd gnd rsil w=30u l=23.57u b=0  $ 5.8 ohm at 27 C, 11.6 ohm with the rppd half

* cascode
* half the pair's size, so that its current gain holds to 12 GHz while the switched current
* swings from zero to the whole tail
xqcbp outp cbp midp gnd npn13G2 Nx=5
xqcbn outn cbn midn gnd npn13G2 Nx=5
* 10 ohm let both cascodes ring with the decap's return near 80 GHz at ff_cold
Xrdp vcd cbp gnd rppd w=10u l=0.5u b=0  $ 20 ohm damping
Xrdn vcd cbn gnd rppd w=10u l=0.5u b=0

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
