* +5 dBm available from 2 x 50 ohm in opposite phases, full amplitude from the first cycle at tdrive
.param pin_dbm=5 f0=9e9 tdrive=0
.param vside={sqrt(200*1e-3*10**(pin_dbm/10))}
vsourcep sourcep 0 dc 0 sin(0 {vside} {f0} {tdrive})
vsourcen sourcen 0 dc 0 sin(0 {-vside} {f0} {tdrive})
rsourcep sourcep inp 50
rsourcen sourcen inn 50
