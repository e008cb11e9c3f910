.param tstop=25n tstep=2p
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam f0={f0}
.csparam tdrive={tdrive}
.include pa.inc
.include drive_fixture.inc
.include probes.inc
