* klu solves these runs in about 30% less time than the default solver, to the same figures
.option klu
.param tstop=25n tstep=2p
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam f0={f0}
.csparam tdrive={tdrive}
.include pa.inc
.include drive_fixture.inc
.include probes.inc
