.param tstop=25n tstep=2p
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam f0={f0}
.csparam tdrive={tdrive}
.include pa.inc
.include fixture.inc
.include drive.inc
.include probes.inc

rload out 0 50
xdut inp inn out vcc 0 iref hi pa
.save v(out) v(vsource) i(vsupply)
