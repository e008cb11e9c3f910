.subckt pa inp inn out vcc gnd iref hi
xbias vcc gnd iref hi vbd vcd vbo_a vbo_b vco_a vco_b pa_bias
xdrv inp inn drv_p drv_n vbd vcd gnd pa_driver
xis drv_p drv_n is_p is_n vcc gnd pa_interstage
xout is_p is_n col_p col_n vbo_a vbo_b vco_a vco_b gnd pa_output
xbal col_p col_n out vcc gnd pa_balun
.ends
