PTAT driver tail
================

The driver's tail current is a Vbe step held across the tail's emitter resistor, a step proportional to absolute
temperature. Two HBTs in the bias block, qa (Nx=4) and qb (Nx=1), run from pg feeds of 300 uA and 9.4 uA, so qa
runs at 8 times qb's current density and their Vbe difference is Vt ln 8, about 54 mV at 27 C. Qb sits as a
diode on the emitter of a replica (Nx=10, 91 ohm), and qa's collector drives the replica's base (vtd), so the
loop holds the replica's emitter at that Vbe difference. The tail (Nx=10, m=8, 11.6 ohm at 27 C, half of it the
same rppd as the inter-stage loading and half rsil, see the last section) shares vtd and is an 8:1 copy of the replica.

Because the ratio of the two feeds fixes the step, the tail hardly depends on iref. It does follow the rppd
corner (about 10% low at ss and 10% high at ff), and the inter-stage transimpedance does not make up for that,
so a share of the step is tied to the HBT current gain. Qs (Nx=7, m=2) copies qa at 3.5 times its current, and
its base current comes out of qb's 9.4 uA feed. Where beta is low (the slow corner, hot), qb runs at a lower
density and the step grows, which is where the output stage needs more drive. Qs' collector sits on a diode to
vcc, so that it has no Miller gain at qb's node and its collector-base voltage stays near 0.3 V.

The loop is broken for the loop-gain run at the base resistor of qa (``xbias.Xr_ab:2``). In the low range
a copy of the sink reference takes 40 uA of qa's feed, which shrinks the tail to about 0.92 of its high-range
value, still in proportion to absolute temperature.

Failure that led to it
----------------------

The previous tail reference held a diode at iref's copy and let the tail run at a lower density, so the tail was
that Vbe difference over the tail resistor plus a fixed share. As the tail current rose, its own density rose
and the step shrank, and the rppd corner took away the rest. An operating point of the whole amplifier at each
corner's models (plain deck, schematic) read a tail of 5.09 mA at tt and 5.10 mA at ss_hot, so the pair's
transconductance fell as 1/T. The whole amplifier then gave 13.75 dB of small-signal gain at 12 GHz at ss_hot
(``signoff sim signoff/pa.toml sp_hi --corner ss_hot``) and 11.7 dBm at 12 GHz at ss_hot with 93 mV of base
swing at the output stage (``lsig_hi``, same corner).

Results
-------

Tail current at the operating point (plain deck of the whole amplifier, schematic), and the least small-signal
gain from 6 to 12 GHz (``signoff sim signoff/pa.toml sp_hi``, schematic):

=========  =================  =================  ====================  ====================
Corner     Tail before (mA)   Tail now (mA)      Gain before (dB)      Gain now (dB)
=========  =================  =================  ====================  ====================
tt         5.09               5.25               18.56                 19.44
ss_hot     5.10               6.51               13.75                 17.16
ss_cold    4.31               3.78               19.28                 18.88
ff_cold    4.81               4.17               21.48                 18.42
=========  =================  =================  ====================  ====================

Temperature slope
-----------------

On rppd alone the tail fell short at ss_cold, where 7.5 GHz gave 13.57 dBm (design note Inside the band), while
the gain at ss_hot kept room. Half of the emitter resistor is now rsil (5.8 ohm of 11.6 at 27 C). Its +3100 ppm/K
makes the tail rise less steeply than absolute temperature. The tail at the operating point (plain deck of the whole
amplifier, extracted output stage and bias, schematic driver) went from 5.11 to 5.04 mA at tt, 3.70 to 3.87 mA at
ss_cold, 4.04 to 4.31 mA at ff_cold and 6.34 to 5.85 mA at ss_hot. The rppd half keeps part of the inter-stage
loading's track of the resistor corner.

