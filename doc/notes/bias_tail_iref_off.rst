Driver tail with iref at zero
=============================

With iref at zero the bias bench's outside sink (1 Meg) and the 250k pull-up hold the iref node near 1.6 V, and
every PMOS feed leaks a little. An operating point of the whole amplifier with iref at zero (plain deck, tt,
schematic) showed the driver tail at 72 uA and the replica at 9 uA, which was all of the 82 uA that the PA then
drew from vcc. Nothing at vtd takes the leakage except the bases of the tail and the replica, and the loop that
sets vtd is off, so the tail amplified the leakage by its beta.

A 300k rhigh from vtd to ground now takes the leakage and holds vtd near ground. At nominal it takes about 2.8
uA of qa's 300 uA feed. The bias bench reads 1.4 to 2.0 uA from vcc with iref at zero at the four corners
(``signoff sim signoff/pa.toml bias``, schematic).
