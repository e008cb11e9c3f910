Floorplan of the drawn bias block
=================================

The bias block is drawn from the kit's PCells in a cell of 141 by 137.74 um (19,421 um2). Its devices stand in
six rows, from south to north: the vco shunt with segment a's helpers and reference, segment b's helpers and
reference, the long resistors, the sink, cascode base and driver base references, the tail reference, and the
hv MOS. The reference HBTs of both segments are the easternmost devices of their rows, on the edge that abuts
pa_output.

The iref feeds share one gate line and stand side by side in one NWell, with the range select device at their
west end and the two range switches east of the NWell. The tail reference's replica, qb and qa stand side by side
in that order. The rhigh resistors are folded, with both ends at the south, and the MIM capacitors lie over the
circuit on Metal5 and TopMetal1. The kit draws rsil straight only, so the vco multiplier's three rsil stand at the
west end of the long resistor row beside their rppd, joined by Metal2 bars beyond their heads, and the switch's
base resistor stands west of the first row. Every substrate tie is on gnd.

Each pin reaches a channel between the rows through a Metal2 stub, every net has its own Metal3 track in a
channel, and Metal4 trunks join a net's tracks across the rows. gnd and vcc have 0.8 um tracks and trunks along
the west edge, and gnd a second trunk along the east edge.

Ports
-----

The two cells' bottom edges are taken as level, so the east ports stand at the heights of pa_output's west edge
pins.

=====  =====  ======  =============
Port   Edge   Layer   Position (um)
=====  =====  ======  =============
vcc    west   Metal3  y = 113.84
gnd    west   Metal3  y = 115.04
vtd    west   Metal3  y = 99.58
vbd    west   Metal3  y = 94.38
vcd    west   Metal3  y = 95.08
iref   north  Metal2  x = 61.9
hi     north  Metal2  x = 70.2
vbo_a  east   Metal3  y = 87.25
vbo_b  east   Metal3  y = 84.75
vco    east   Metal3  y = 128.3
=====  =====  ======  =============

Wiring capacitance
------------------

The first floorplan ran every trunk along the west edge and put the hv MOS row at the west end, so most tracks
crossed the whole cell. Its extraction (``signoff run signoff/pa_bias.toml --only drc,lvs,pex``, capacitance only)
gave 1,223 fF of wiring. Trunks were then placed beside the pins they join, the MOS row was moved over the
middle of the cell and the segment resistors under their references, which brought the total to 954 fF. Of
that, 743 fF has gnd on one side, 184 fF lies on the resistor bodies and 81 fF couples gnd to vcc.

The table gives the wiring of each net that carried a wire load in the schematic, as the sum of its coupling
capacitances in the extracted netlist.

=====  ====================  ====================  ==========
Net    Schematic load (fF)   First floorplan (fF)  Drawn (fF)
=====  ====================  ====================  ==========
iref   20                    54                    38
lo     5                     41                    22
vtd    10                    78                    52
vbd    10                    53                    42
vcd    10                    51                    20
cb     5                     84                    65
xr     5                     55                    30
erep   5                     19                    17
vf     5                     20                    27
vg     5                     38                    34
xa     5                     116                   47
xb     5                     99                    44
bs     3                     43                    16
es     3                     69                    42
=====  ====================  ====================  ==========

cb and xa carry the most against the capacitors they were sized with. Their 65 and 47 fF add to the 0.1 pF of
the sink reference's capacitor and the 0.2 pF of segment a's compensation. The enable and loops benches have not
been run with the drawn block.
