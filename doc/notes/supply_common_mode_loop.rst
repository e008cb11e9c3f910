Common-mode oscillation through the shared supply node
======================================================

The first kick bench at tt (``signoff sim signoff/pa.toml kick_hi --corner tt``, schematic) showed the
collectors swinging from 0.3 to 5.2 V after a 0.2 pC kick into vcc. A kick a hundred times smaller, with the
bias block replaced by ideal sources in a scratch copy, grew just as fast. The growing signal was common mode
at the collectors, near 15.5 GHz. The S-parameter rows did not see it, because neither the input pair nor the
antenna port couples to that mode. mu_cm read 1.04.

The inter-stage network's centre tap and the balun's centre tap sat on one vcc node. Common-mode signal at the
output collectors reached the driver collectors through that node, and the inter-stage network carried it on
to the output stage bases, which closed a loop with gain.

The inter-stage centre tap now has its own node, fed from vcc through 1 ohm of rppd and held by its own decap.
In the same scratch copy this alone stopped the growth. The kick rows cover it at every corner.
