.param lfeed=0.3n vstart={vdd} tsupply=10n hi_level={vdd} istart=1 ton=1n rsink=1meg

* supply through its feed, ramped from vstart in the power-up bench
vsupply vsource 0 pwl(0 {vstart} {tsupply} {vdd})
lfeed vsource vfeed {lfeed}
rfeed vfeed vcc 0.2

* reference sink, stepped on at ton in the enable bench
* the diode stands for the sink's output saturating near ground while vcc is still low, and rsink for
* its leakage. a sink that is off and leaks nothing leaves the pin open (rsink = 1e9)
isink iref 0 pwl(0 {iref*istart} {ton} {iref*istart} {ton+100p} {iref})
rsink iref 0 {rsink}
csink iref 0 0.2p
dsink 0 iref dsink
.model dsink d

* range select through the pin's wiring, ramped with vcc
vrange range 0 pwl(0 {hi_level*vstart/vdd} {tsupply} {hi_level})
rrange range hi 10k
