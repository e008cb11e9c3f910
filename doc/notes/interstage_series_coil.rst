Series coil of the inter-stage network
======================================

The first inter-stage network was the canonical third-order bandpass: a shunt
resonator at the driver collectors, a series coil and capacitor, and a shunt
resonator at the output stage input. Fitted to the small-signal load it was flat
within 0.25 dB. With 25% more load capacitance, which the output stage's input
reaches under drive, its transimpedance spread from 25 to 33 ohm across 6 to
12 GHz and fell at 9 GHz.

Against a capacitive load of low Q the series coil only adds phase. Every fit that
was free to size it drove it to zero.

The network now has no series coil. The collector feed coil and the series MIM
capacitor form a step-up section, so the driver sees 55 to 90 ohm while the output
node is loaded to about 30 ohm. The output shunt coil resonates the output stage
input near 10 GHz, as set out in Base swing at the band edges. With 25% more load
capacitance the transimpedance at 9 GHz rises a little instead of falling. With the driver's output capacitance the network is a
capacitively coupled two-resonator bandpass rather than a third-order one.
