DRC of the drawn output stage
=============================

The first drawing of the output stage (``signoff run signoff/pa_output.toml --only drc,lvs,pex``) failed the
kit's deck on one rule, TV1.d, with 440 errors. The TopVia1 cuts over each CE emitter bar stand in two rows,
and the upper row was 0.38 um inside the north edge of the TopMetal1 ground band, against the 0.42 um that the
rule asks. The band was made 0.2 um wider, and every later drawing has reported no error.

Two rules shaped the drawing from the start. Via arrays of more than three rows and columns keep 0.31 um
between cuts across x (V1.b1 to V4.b1 ask 0.29 um in one direction), and no plate outside a MIM is more than
30 um wide in both directions (Slt.c), so none needs slits. A test placement showed that npn13G2 cells may abut
or overlap at their pSD edges as long as their Activ keeps 0.21 um (Act.b), while pSD.b refuses a gap under
0.31 um between pSD edges. The columns are drawn at a 24 um pitch, and the CB devices 7.11 um from their CE
devices, where the pSD edges abut.
