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

The inter-stage centre tap now has its own node, fed from vcc through rppd and held by its own decap. In the
same scratch copy 1 ohm alone stopped the growth at tt. At ff_cold the same loop came back as mu_cm_min = -1.9
at 17.5 GHz in sp_hi (``signoff sim signoff/pa.toml sp_hi --corner ff_cold``), and the supply feed was part of it,
since the dip vanished with the 0.3 nH feed removed. With 3 ohm mu_cm_min is 1.03 or more at every corner. The
driver's 21 mA drops 63 mV across it. The kick rows and mu_cm rows cover it at every corner.
