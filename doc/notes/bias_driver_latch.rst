Second state of the folded driver helper
========================================

At ss_cold the operating point of the bench failed. With a narrower helper
mirror it converged, but with vbd at 0.35 to 0.47 V instead of 1.07 V.

The folded loop has a second stable state. With the driver reference off, its
collector node rises toward vcc, the folded helper saturates, and the little
collector current it passes to the PMOS mirror cannot lift vbd. The reference
stays off.

An npn13G2 connected as a diode from the reference collector node to vbd clamps
that node. When vbd is low the feed current flows through the clamp into vbd and
brings the loop up. In normal operation the clamp sees 0.3 to 0.45 V and passes
no more than a few nA.
