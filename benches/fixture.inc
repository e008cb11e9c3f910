* supply and its feed, ramped from vstart only in the power-up bench
vsupply vsource 0 pwl(0 {vstart} {tsupply} {vdd})
lfeed vsource vfeed 0.3n
rfeed vfeed vcc 0.2

* reference sink with its output impedance
isink iref 0 {iref}
rsink iref 0 1meg
csink iref 0 0.2p

* range select through the pin's wiring, ramped with vcc
vrange range 0 pwl(0 {hi_level*vstart/vdd} {tsupply} {hi_level})
rrange range hi 10k
