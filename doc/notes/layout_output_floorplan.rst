Floorplan of the drawn output stage
===================================

The output stage is drawn from the kit's PCells by layout/pa_output.py, in a cell of 256 by 221 um
(56,576 um2) with its origin at the lower left corner. Its 40 npn13G2 (Nx = 10) stand in two rows of ten
columns. A column is a CE device with its CB device 7.11 um away on the side of the channel between the rows,
so row S has its CB devices north of the CE devices and row N is mirrored. The CE collector reaches the CB
emitter through a Metal2 plate across the CB base strip.

Each row holds six columns of segment A and four of segment B. Along a row the p and n halves alternate, and
row N holds the other half in every column, so the halves of each segment share one centroid. Every device is
drawn on its own, and LVS merges each half's devices into the schematic's m = 6 and m = 4 instances.

Nets
----

The channel carries the four cascode base buses, the four damping resistors and vco on Metal2 and Metal3, and
over them the two output buses on TopMetal2. The cascode base tracks of row S leave each CB device at its west
end, those of row N at its east end. Each CB collector rises to a TopMetal1 strip along its device and crosses
the channel on a 4.5 um TopMetal1 strap to its bus. Row S straps use the west part of a column and row N
straps the east part.

The base buses lie south of row S and north of row N, on Metal3, and each half's CE collectors are joined by a
Metal5 bus in each row. Both kinds of bus meet their other row on vertical links beyond the end columns of the
segment, west for segment A and east for segment B. The Metal5 links are ordered so that no link crosses the
other half's bus.

The coupling caps stand south of row S on the two input buses. The ballasts stand at the first column of their
segment, between its bias line and its base buses. The four cascode base decaps stand north of row N, turned so
that their TopMetal1 feed (vco) faces south. vco reaches them on Metal4 straps between the columns of row N.
Their Metal5 feeds run north to the dret bus on TopMetal2, which has no other connection. Their guard rings tie
the substrate, which is gnd.

A TopMetal1 and TopMetal2 band covers the CE emitters and a row of substrate ties on each row, and the two bands
are joined west of the rows.

Ports
-----

=======  =====  =========  ================================
Port     Edge   Layer      Position (um)
=======  =====  =========  ================================
inp      south  TopMetal2  bus at y = 14 to 22
inn      south  TopMetal2  bus at y = 0 to 8
outp     east   TopMetal2  y = 115 to 122.5
outn     east   TopMetal2  y = 127.5 to 134.5
vbo_a    west   Metal3     y = 86.5 to 88
vbo_b    west   Metal3     y = 84 to 85.5
vco      west   Metal3     y = 127.3 to 129.3
gnd      west   TopMetal2  strip at x = 2 to 8
dret     north  TopMetal2  bus at y = 213 to 221
=======  =====  =========  ================================

Current density
---------------

The straps are sized for a peak collector current of 12 mA in each device (1.2 mA an emitter), against the
maximum current densities of the kit's process specification. The script refuses to draw a collector or
emitter strap whose cuts carry less.

========================  ===========================  ==========================  ===========
Path                      Drawn                        Limit used                  Capacity
========================  ===========================  ==========================  ===========
CE emitter, Via2 to Via4  148 cuts each                0.4 mA a cut                59 mA
CE emitter, TopVia1       44 cuts                      1.4 mA a cut                61 mA
CE collector to CB        Metal2 plate, 18.5 um wide   2 mA/um                     37 mA
CB collector, Via1, Via2  37 stacked cuts              0.4 mA a cut                14.8 mA
CB collector, Via3, Via4  148 cuts each                0.4 mA a cut                59 mA
CB collector, TopVia1     21 cuts                      1.4 mA a cut                29 mA
CB collector strap        TopMetal1, 4.5 um            15 mA/um                    67 mA
CB collector, TopVia2     at least 2 cuts              10 mA a cut                 20 mA
Output bus, ten devices   TopMetal2, 7.5 um            16 mA/um                    120 mA
========================  ===========================  ==========================  ===========

Wiring capacitance
------------------

A first drawing placed all 20 columns in one row of 480 um, with the output buses on its north side. It passed
DRC and LVS, but its extraction (``signoff run signoff/pa_output.toml --only drc,lvs,pex``, capacitance only)
gave 1,770 fF of wiring, with about 290 fF on each output. The two rows halve the length of the output
buses. Small Metal2 pads under the CB collector vias, in place of a strip, keep 0.325 um from the CE collector
plate, and the CE collector buses run on Metal5 in the middle of each row, at least 1.5 um apart. The same run
on the present drawing gives 1,369 fF, of which 927 fF has gnd on one side.

The collector strip along each CB device costs about 35 fF on each output against a strap at one end of the
device, but that strap would carry the whole collector current along a 0.5 um Metal3 strip.

The table gives each net that carried a wire load in the schematic, as the sum of its coupling capacitances in
the extracted netlist (``signoff extract signoff/pa_output.toml pa_output``).

=========  ===================  ================  ==========
Net        Schematic load (fF)  One row (fF)      Drawn (fF)
=========  ===================  ================  ==========
inp        15                   59                46
inn        15                   65                50
outp       25                   273               167
outn       25                   310               168
base_ap    10                   104               113
base_an    10                   101               112
base_bp    8                    72                79
base_bn    8                    70                78
mid_ap     10                   171               139
mid_an     10                   164               136
mid_bp     8                    114               92
mid_bn     8                    109               90
cbase_ap   5                    105               74
cbase_an   5                    102               69
cbase_bp   5                    72                51
cbase_bn   5                    69                47
vbo_a      10                   4                 4
vbo_b      10                   34                24
vco        15                   252               158
=========  ===================  ================  ==========

Each output carries 30 fF to the other output and about 50 fF to the CE collector nodes. By the kit's
extraction coefficients, the bottom plate of a segment A coupling cap alone gives about 26 fF of its base net
(18 fF in segment B). The output bench has not been run on the extracted netlist, so the effect of these
loads on the output power and the peak collector-emitter voltage is not known yet.
