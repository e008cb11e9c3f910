Cost of the extracted netlists
==============================

The whole-amplifier benches simulate the drawn output stage and bias block from ``build/netlists/``, which
``make netlists`` writes from Magic's extraction (``signoff extract layout/magic.toml``) with ``python -m
rfmeas.extracted``. The reduction merges devices in parallel (the HBTs of an array half into one device with m, the
fingers of a MOS into one device with their widths, areas and perimeters added), adds up capacitors between the same
two nets, and moves every coupling capacitor under 1 fF to ground at both of its nets. Every net and all of its
capacitance stay. The configurations name the reduced netlists with ``extracted``, and signoff's LVS matches them
against the schematics.

Failure that led to it
----------------------

With Magic's netlists as they come, an lsig_hi run at tt took 194 s against about 60 s on the schematics
(``signoff sim signoff/pa.toml lsig_hi --corner tt``, with other runs on the machine), at about the same number of
steps. Magic gives each of the 40 HBTs of the output array and each of the 33 MOS fingers of the bias block as its
own device, where the schematics have 8 HBTs with m and 9 MOS with ng, and it gives 552 capacitors, 369 of them
under 1 fF between two signal nets. 3 ns of the same deck, run as plain ngspice two at a time:

==================================================  ==========
Netlist                                             CPU (s)
==================================================  ==========
Magic's, as extracted                               23.2
parallel devices merged                             13.7 to 16.2
merged, no parasitic capacitors (cost only)         6.7 to 7.3
merged, coupling under 1 fF grounded                7.7
merged, coupling under 5 fF grounded                7.4
merged, every coupling grounded                     7.0
==================================================  ==========

The coupling capacitors among the bias nets fill in the circuit matrix. The ones under 1 fF hold 64 fF of the 2.3
pF of wiring, and grounding them takes nearly all of the extra cost away.

Check
-----

The full 25 ns lsig_hi run at tt on the reduced netlist gave 16.950 dBm, 180.66 mW and 2.7254 V of peak Vce,
against 16.944 dBm, 180.60 mW and 2.7249 V on Magic's netlist (plain ngspice on the deck of the run above, before
the inter-stage and balun were retuned for the drawn output stage). It ran in 49 s alone.
