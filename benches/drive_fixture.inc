* the amplifier in its fixture, driven at pin_dbm and loaded by the antenna port
.include fixture.inc
.include drive.inc

rload out 0 50
xdut inp inn out vcc 0 iref hi pa
.save v(out) v(vsource) i(vsupply)
