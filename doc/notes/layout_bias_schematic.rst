Schematic of the drawn bias block
=================================

Three kinds of change were made to the bias block's schematic so that the drawn block matches it. None of them
moves an electrical value by more than 0.1%.

The schematic carried the kit's cparasitic wire loads until the block was drawn. The first LVS run stopped
before any comparison, because it refuses ideal elements, so the wire loads were taken out before the first match
and not after it. The extraction now gives the wiring.

The five rhigh resistors are drawn folded, and LVS reports a folded resistor with the PCell's own parameters,
the length of one stripe and the number of bends. The schematic now gives those. The kit's rhigh model takes an
effective length of (b + 1) l + (2 weff / 1.85 + 0.18 um) b with weff = w - 0.04 um, and each stripe length was
chosen so that this length stays within 0.01 um of the straight one.

======  ======  ===============  ==  =============  ================
Name    w (um)  Straight l (um)  b   Stripe l (um)  Effective l (um)
======  ======  ===============  ==  =============  ================
Xr_off  1       167              5   26.82          167.009
Xr_inv  1       176              5   28.32          176.009
Xr_bl   1       222              7   26.685         222.005
Xr_xa   0.5     345              11  28.13          345.010
Xr_xb   0.5     345              11  28.13          345.010
======  ======  ===============  ==  =============  ================

The 10 pF supply filter Xc_g was one MIM 82 um square. The kit's deck allows at most 5625 um2 a MIM (MIM.g), and
a test cell with one 82 um MIM failed that rule. Xc_g is now two MIMs 58 um square (m=2), 6,728 um2 against 6,724,
which LVS merges into the schematic's one line.
