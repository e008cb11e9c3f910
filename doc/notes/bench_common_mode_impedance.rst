Collector common-mode impedance and supply resonance
====================================================

The zcm bench is an .ac run of the whole PA, undriven, in the high range, with the inputs terminated in 50 ohm and
the antenna port loaded with 50 ohm. Equal unit currents are injected into both output collectors, so the voltage
at each collector is the common-mode impedance seen by that side. It is swept from 12 to 24 GHz, the second
harmonics of the band edges, with the supply feed at 0, 0.1, 0.3 and 0.5 nH, and the bench prints the largest
magnitude of each side over the band and every feed (zcm_p_max_ohm, zcm_n_max_ohm and zcm_max_ohm).

In a second run a unit current is injected into vcc on the macro side of a 0.5 nH feed. The lowest peak of the
impedance magnitude is the lowest resonance of the on-chip decoupling with the feed (supply_resonance_ghz), and its
Q is the peak frequency over the bandwidth between the half-power points (supply_q). A sweep with no peak, or a
peak without a half-power point on either side inside 0.1 to 30 GHz, fails the bench.

First cut
---------

From ``signoff sim signoff/pa.toml zcm`` on the first-cut schematics, every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst common-mode impedance (ohm)
     - Lowest supply resonance (GHz)
     - Its Q
   * - tt
     - 242
     - 2.14
     - 2.41
   * - ss_hot
     - 169
     - 2.09
     - 2.34
   * - ss_cold
     - 191
     - 2.09
     - 2.43
   * - ff_cold
     - 240
     - 2.19
     - 2.32

The common-mode impedance at tt rises from about 15 ohm at 12 GHz to 242 ohm at 23.7 GHz with no feed, and to
93 ohm at 24 GHz with 0.5 nH, against the specification's 5 ohm per side. This is the case that the design
review's finding on a single tap-decap resonance describes. The supply resonance lies near the 2.0 GHz of the
balun's 12 pF of tap decoupling with 0.5 nH, and the 17 ohm damper holds its Q at 2.3 to 2.4, above the limit of 2.
Both figures belong to the first cut's balun tap and decoupling.
