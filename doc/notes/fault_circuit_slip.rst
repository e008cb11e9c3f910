Planted circuit slip
====================

The planted circuit fault (``tests/faults/balun_trap_on_tap.patch``) connects the balun's first trap capacitor,
``Xca``, to the centre tap ``tap`` instead of the trap node ``trap``, a slip of one letter. The positive collector
then reaches the tap through 540 fF instead of the trap, and the zcm bench reads the collector common-mode
impedance at 12.08 to 13.89 ohm over the four corners, against the 5 ohm of ``zcm_max`` (``signoff run
signoff/pa.toml --only faults``, schematic). The zcm bench takes a few seconds at each corner.

The balun was later retuned for the drawn output stage, with 360 fF trap capacitors, and the patch was written
again for the new line. With it applied, ``signoff sim signoff/pa.toml zcm`` at the four corners read 11.68 to
12.85 ohm (extracted output stage and bias), against 4.10 to 4.54 ohm without it.

Slips that were not caught
--------------------------

The first slips tried were aimed at the output stage's cascode base decaps and at the balun's centre-tap decaps.
Each was run as a plain ngspice copy of the sign-off deck on the patched schematic. The clean schematic read a
gain_min_db of 18.837 dB on sp_hi and a decay_db of -46.12 dB on kick_hi at tt.

.. list-table::
   :header-rows: 1

   * - Slip
     - Bench, corner
     - Figure
     - Caught
   * - ``Xdc_a`` of pa_output returned to ``vbo_a`` instead of ``dret``
     - sp_hi, kick_hi at tt
     - sp_hi unchanged in every printed digit, decay_db -46.13 dB
     - no
   * - ``Xdc_a`` of pa_output with both ends on ``vco``
     - sp_hi, kick_hi at tt
     - sp_hi unchanged in every printed digit, decay_db -46.22 dB
     - no
   * - ``Xct`` of pa_balun returned to ``vcc`` instead of its ground strap
     - zcm at tt and ff_cold
     - zcm_max_ohm 4.77 and 5.22 ohm
     - at ff_cold only, by 4%

Half of the cascode base decoupling, lost either way, leaves the rest of it and the 4 to 6 ohm damping resistors
in every cascode base, and neither the sp_hi figures nor the ring-down after the kicks moved by more than 0.1 dB. A
centre-tap decap returned to vcc still reaches ground through the supply entry decaps, and the impedance rose by
only 0.52 ohm at tt. A fault that clears its row by 4% at one corner would pass unnoticed after a small change to the balun, so
the trap slip, which more than doubles the impedance at every corner, was planted instead.

Slip that moves the model
-------------------------

The second circuit fault (``tests/faults/driver_tail_width.patch``) drops a digit from the width of the rppd half of
the driver's tail emitter resistor, 6 um in place of 60 um, with its comment left at 5.8 ohm. The resistor becomes
about 64 ohm in place of 11.6 and the tail that bounds the drive is cut to about a fifth of its current. The row
model_psat, the model's own output power at the +5 dBm drive at ss_cold, catches it. With the patch applied to a
copy, ``signoff sim signoff/pa.toml model --corner ss_cold`` read 3.86 dBm from the model against the 14 dBm of the
row, and the transistors gave 3.94 dBm at +5 dBm (extracted output stage and bias). The model still followed the
transistors within 0.08 dB, so model_pout alone would not catch this slip.

A slip by a factor of 2 in the same resistor was worked through by hand first. The tail follows the Vbe step over
the resistor, so with twice the resistance it falls to about 0.6 of its current, and from the drive points at tt
the output power would fall by about 1 dB. That leaves 14.8 dBm at ss_cold, which the row would not catch, so the
dropped digit was planted instead. The model bench runs once for this fault, at ss_cold, the corner that the row
names.

