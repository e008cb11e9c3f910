Cascode reference stuck in its sink state
=========================================

At ff_cold the vco_a reference showed 168 ohm for a 100 uA step and a 516 mV
dip, while vcd behaved as at tt.

At ff_cold and 2.1 V the twelve segment A cascodes return avalanche base
current, so vco_a had to sink at rest. The regulator sat with its source PMOS
gate slewed to vcc, and a sourcing step had to slew the Miller capacitor back
from the pair's tail current before the source turned on.

A 13k rppd from each reference output to ground keeps the source PMOS
conducting about 100 uA at rest in every corner, so the loop never rests with
the source off.
