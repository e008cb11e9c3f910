Winding loss of the lumped coil and transformer
===============================================

Each winding of the coil and transformer models is a DC resistance, the coupled inductance and two parallel
R-L sections in series. A section adds resistance above its corner frequency (8.7 and 42 GHz), so the series
resistance grows in proportion to frequency across the band and its harmonics, and the internal inductance that
the sections carry falls with frequency as a skin-effect conductor's does. All values scale with ``l/q``, so
the parameters of both subcircuits are unchanged. The DC resistance is 0.26 of the 9 GHz resistance.

The sections' inductance is not coupled. The transformer therefore raises the coefficients of the coupled parts
so that ``k`` between the windings and ``kpp`` between the primary halves hold their stated values at 9 GHz.
The inductance matrix stays positive definite for ``k`` up to about 0.85 and ``kpp`` up to about 0.75 at
``q = 12``.

The first models fixed the series resistance at its 9 GHz value, so Q rose to about 45 at 27 GHz and the
harmonic terminations looked better than they are.

Results
-------

From a .ac run of each model alone at the typical corner (schematic): the output coil (1.42 nH, q = 15) and the
balun transformer (lp = ls = 0.78 nH, k = 0.75, kpp = 0.72, q = 12) with its capacitances set to zero, one
winding driven and the other open.

.. list-table::
   :header-rows: 1

   * - Figure
     - DC
     - 6 GHz
     - 9 GHz
     - 18 GHz
     - 27 GHz
   * - Coil Q
     -
     - 14.99
     - 15.01
     - 15.05
     - 15.07
   * - Coil series resistance (ohm)
     - 1.39
     - 3.62
     - 5.35
     - 10.37
     - 15.25
   * - Transformer primary Q
     -
     - 12.04
     - 12.01
     - 11.96
     - 11.91
   * - Transformer primary inductance (nH)
     -
     - 0.794
     - 0.780
     - 0.753
     - 0.735
   * - Coupling k
     -
     - 0.737
     - 0.750
     - 0.777
     - 0.796
