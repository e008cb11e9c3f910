.subckt pa inp inn out vcc gnd iref hi
xbias vcc gnd iref hi vbd vtd vcd vbo_a vbo_b vco pa_bias
xdrv inp inn drv_p drv_n vbd vtd vcd gnd pa_driver
xis drv_p drv_n is_p is_n vcc gnd pa_interstage
xout is_p is_n col_p col_n vbo_a vbo_b vco gnd dret pa_output
xbal col_p col_n out vcc gnd pa_balun

* cascode base decap return, strap from the array to the ground ring
Ldret dret gnd 20p
.ends
