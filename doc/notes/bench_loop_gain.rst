Loop gain of the bias loops
===========================

The loops bench opens one bias loop at a time at a named element terminal and measures its loop gain with a
Tian probe. The command line of the bench in signoff/pa.toml lists the loops, each as NAME=PATH:TERMINAL with an
optional @RANGES, for example ``helper_b=xbias.Xr_bb:1@hi``. PATH runs from the top cell ``pa`` through
instance names to the element, and TERMINAL counts the element's nodes from 1. A loop that exists in one range only
(segment B's helper is held off in the low range) is listed with that range.

The deck is written by rfmeas/loops.py from the netlist and corner header that the sign-off command supplies and
from circuits/pa.spice. Every cell on the path is copied, so that other instances of the same cell stay closed, and
the element's terminal is moved onto a new net. A 0 V source between the net and the element, and a current source
into the net, form the probe. Two .ac runs with the same operating point inject a unit voltage and then a unit
current. With Tv = -v(return)/v(input) from the first run and Ti = i(return)/i(input) from the second, the loop
gain is

.. math::

   T = \frac{T_v T_i - 1}{T_v + T_i + 2}

which is evaluated in a form that stays finite where the input side draws no current. The phase is unwrapped
from the lowest frequency, and the phase margin at each crossing of 0 dB is 180 degrees less the magnitude of the
phase, so that a lag past 180 degrees reads as a negative margin. The least margin over every crossing, loop and
range is the figure pm_min_deg. A loop that never crosses 0 dB, or a simulation that fails, makes the command exit
non-zero.

Orientation of the break
------------------------

The element's side of the break is taken as the loop's return, that is, the element drives the net. Named from the
other side, the same loop gives another quantity. On the first-cut bias, ``xbias.Xr_ba:1`` (the ballast copy
driving the reference base) gives 17.7 dB at low frequency, while ``xbias.Xr_ba:2`` peaks at -6.6 dB and never
crosses 0 dB, so a wrong orientation fails rather than passes. The bench prints the low-frequency gain of each loop
(t0_NAME_RANGE_db) to make this visible.

Results
-------

From ``signoff sim`` of a configuration with the loops ``helper_a=xbias.Xr_ba:1`` and ``helper_b=xbias.Xr_bb:1@hi``
on the first-cut schematics at tt. Those loops sit directly in pa_bias there.

.. list-table::
   :header-rows: 1

   * - Loop
     - Range
     - Low-frequency gain (dB)
     - Crossover (MHz)
     - Phase margin (degrees)
   * - helper_a
     - high
     - 17.7
     - 56.9
     - 103.0
   * - helper_a
     - low
     - 17.7
     - 56.9
     - 103.0
   * - helper_b
     - high
     - 18.1
     - 59.0
     - 104.4

The least margin of the same loops is 110.5 degrees at ss_hot, 104.3 at ss_cold and 86.5 at ff_cold, where both
loops cross over near 115 MHz. With helper_b also listed in the low range, the run fails, since its gain stays below
-110 dB there.

The probe was checked on a ring of three inverting transconductance stages in ngspice (tests/test_loops.py),
where it gives the margin of the known third-order loop gain within 0.3 degrees.
