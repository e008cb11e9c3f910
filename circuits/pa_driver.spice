.subckt pa_driver inp inn outp outn vbd vcd gnd

* input coupling
Xcinp inp basep cap_cmim w=50u l=50u  $ 3.8 pF, -j3.5 ohm at 12 GHz
Xcinn inn basen cap_cmim w=50u l=50u

* termination to a decoupled centre
Xrtp vbt basep gnd rppd w=4u l=0.5u b=0  $ 50 ohm, 100 ohm differential
Xrtn vbt basen gnd rppd w=4u l=0.5u b=0
Xcvbt vbt vbtret gnd cap_rfcmim w=60u l=60u wfeed=10u  $ 5.4 pF, common-mode ground for the bases
Lvbtret vbtret gnd 30p  $ ground return estimate
Xrvbt vbd vbt gnd rppd w=2u l=1.28u b=0  $ 200 ohm, 5 mV at the base current, keeps the decap off the helper loop

* common emitter
XQcep midp basep emitp gnd npn13G2 Nx=10  $ 8.75 mA, 0.875 mA an emitter
XQcen midn basen emitn gnd npn13G2 Nx=10
* 15 ohm holds the mean current at the +5 dBm drive near 1.2 x quiescent.
* the width keeps the mean current under the kit's 0.3 mA per um.
Xrep emitp gnd gnd rppd w=40u l=2.04u b=0
Xren emitn gnd gnd rppd w=40u l=2.04u b=0

* cascode
XQcbp outp cbp midp gnd npn13G2 Nx=10
XQcbn outn cbn midn gnd npn13G2 Nx=10
* 10 ohm base damping. more resistance moves the negative collector conductance
* down in frequency, and 1 mA of reverse base current drops only 10 mV.
Xrdp vcd cbp gnd rppd w=20u l=0.5u b=0
Xrdn vcd cbn gnd rppd w=20u l=0.5u b=0

* cascode base decap
Xcdec vcd vcdret gnd cap_rfcmim w=30u l=30u wfeed=10u  $ 1.4 pF
Lret vcdret gnd 40p  $ ground return estimate

* wire loads
Xwbp basep gnd cparasitic c=5f
Xwbn basen gnd cparasitic c=5f
Xwbt vbt gnd cparasitic c=5f
Xwmp midp gnd cparasitic c=5f
Xwmn midn gnd cparasitic c=5f
Xwop outp gnd cparasitic c=10f
Xwon outn gnd cparasitic c=10f
Xwcd vcd gnd cparasitic c=10f
.ends
