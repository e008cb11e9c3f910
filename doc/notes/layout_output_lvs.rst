LVS of the drawn output stage
=============================

Every run below is ``signoff run signoff/pa_output.toml --only drc,lvs,pex`` on the layout of its time. The
first run refused the schematic's cparasitic wire loads as ideal elements, and they were deleted from
circuits/pa_output.spice, since the extraction now gives the wiring. Three drawings then failed to match.

====================  ===============================================  =========================================
Reported              Cause                                            Fix
====================  ===============================================  =========================================
40 npn13g2 against 8  Each column had its own Metal2 plate from CE     A bus for each half's CE collectors, so
                      collector to CB emitter, so the CE collectors    the devices of a half are parallel as the
                      of a half were 6 or 4 nets where the schematic   schematic's m instance is
                      has one (37 nets against 21)
6 rppd against 8      In the two-row drawing the cascode base tracks   Row N's tracks leave the CB devices at
                      of both rows ran at the same x through the       their east end
                      channel, and an n track of one row overlapped
                      a p track of the other (vco lacked 2 resistor
                      ends)
18 npn13g2 against 8  Row N's Metal1 run from the base strip to the    The run spans the gap from the strip's
                      east pad was drawn under the pad only, so its    end to the pad
                      CB bases were open
====================  ===============================================  =========================================

The CE collector buses also keep the benches' probes of mid_ap, mid_an, mid_bp and mid_bn on one node for each
half. The one-row drawing matched once those buses were added, and the two-row drawing after the two track
fixes. The schematic is unchanged apart from the deleted wire loads.
