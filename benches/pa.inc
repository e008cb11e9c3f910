* the whole amplifier
* signoff puts the netlist of every cell that a configuration lists in place of its file here, and the blocks
* that are never drawn (driver, inter-stage, balun) come from their schematics
.include ../circuits/pa.spice
.include ../circuits/pa_bias.spice
.include ../circuits/pa_driver.spice
.include ../circuits/pa_interstage.spice
.include ../circuits/pa_output.spice
.include ../circuits/pa_balun.spice
.include ../circuits/passives.spice
