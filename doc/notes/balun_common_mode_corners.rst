Common-mode impedance at the capacitor corners
==============================================

With the first two-resonance termination (two 390 fF trap caps on an 80 pH coil, 5 pF of tap decaps,
lp = 0.78 nH), the zcm bench read 5.49 ohm at tt on col_p at 16.5 GHz (``signoff sim signoff/pa.toml zcm
--corner tt``, schematic), against the specification's 5 ohm. A scratch copy of the same bench at the other
corners read 5.70 ohm at ss_hot and 5.93 ohm at ss_cold, both at 24 GHz, and 5.84 ohm at ff_cold at 17 GHz.

The trap resonance moves by about 7% with the MIM capacitance corner, and the trap's characteristic impedance
of about 20 ohm a side left too little bandwidth. With the slow caps the trap sits near 19 GHz and 24 GHz rises,
with the fast caps it sits near 22 GHz and the peak between the tap resonance and the trap rises. Retuning the
tap decaps or the trap coil alone only moved the miss from one band end to the other.

More capacitance on the trap, with a smaller coil for the same resonance, lowers its characteristic impedance.
The same capacitance is the one across the primary that the match needs, so the transformer was refitted with
less primary inductance. A balun-alone .ac deck (collectors as 0.27 pF a side) fitted lp, ls, the secondary series
cap and the output coil to the real part of the differential load times the passive efficiency of the former
design. The secondary shunt cap fitted to nothing and was removed.

A first fit that held that product at or above the former design everywhere raised the collector swing: on the
tree of the time lsig_hi at ff_cold peaked at 3.53 V against 3.41 V with the former balun (``signoff sim`` with
a development configuration, 9 GHz, schematic). The fit in use holds the product about 0.2 dB under the former
design from 8 to 10 GHz and up to 0.2 dB over it at 11 and 12 GHz, where the driven power at ss_hot is least. It
has 540 fF trap caps on a 58 pH coil, lp = 0.656 nH, ls = 1.046 nH and 6 x 0.94 pF of tap decaps. On the same
tree the peak Vce at ff_cold is 3.48 V, the output power at ss_hot and 12 GHz 14.81 dBm, and the worst
common-mode impedance 4.57 ohm (ff_cold, see Second-harmonic termination of the balun).
