Common-mode instability through the driver bias
===============================================

The first whole-amplifier S-parameter run at tt read mu_cm_min = -4.5 at 17.7 GHz, with the common-mode
input reflection above one from 17 to 20 GHz. mu_dd was 1.04.

The driver's termination resistors returned the bases straight to vbd, which is the drain of the folded
helper's PMOS mirror and has a high impedance at RF. The common-mode input then saw the degenerated CE
bases with nothing holding them, and a degenerated CE with a capacitive emitter has a negative real part at
its base. With vbd replaced by an ideal source in a scratch copy of the deck, mu_cm rose to 1.04.

The termination now returns to a local centre node held by a 5.4 pF cap_rfcmim (30 pH return estimate),
fed from vbd through 200 ohm, so the decap stays off the helper loop. The same run then gave mu_cm_min = 1.04
at 29.9 GHz (`signoff sim signoff/pa.toml sp_hi --corner tt`, schematic).
