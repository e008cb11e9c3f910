Base swing at the band edges
============================

With the fast output bias in place, the inter-stage network of the previous
cut (0.88 nH collector feed coils, 0.51 pF series caps, 0.39 nH output shunt
coils, 54 ohm loading) gave a flat small-signal transimpedance of 33 to 37 ohm
from 6 to 12 GHz. Under the +5 dBm drive the driver bench at tt gave a base
swing of 0.106, 0.114 and 0.096 V peak at 6, 9 and 12 GHz (``signoff sim``
with the driver bench, schematic), and 0.081 V at 12 GHz at ss_hot.

Under drive the output stage draws base current in pulses, which lowers its
input resistance and raises its input capacitance, so the resonance of the
output node moves down and the network peaks at 9 GHz. The driver's own
current also falls by about 15% from 6 to 12 GHz.

The output shunt coils are now 0.34 nH and the collector feed coils 0.8 nH,
which moves both resonances up. The driver bench (``signoff sim`` at each
corner, schematic, 25 ns at 9 GHz and 12 ns at the band edges) now gives these
base swings (V peak at the fundamental):

========  ======  ======  ======
Corner    6 GHz   9 GHz   12 GHz
========  ======  ======  ======
tt        0.101   0.107   0.106
ss_hot    0.108   0.107   0.094
ss_cold   0.098   0.094   0.092
ff_cold   0.077   0.106   0.105
========  ======  ======  ======

At ff_cold the swing at 6 GHz is 27% below its value at 9 GHz.
