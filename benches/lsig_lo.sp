PA at 9 GHz and +5 dBm drive, low range

.include lsig.inc
.param hi_level=0
* 30 ns: in the low range at ff_cold the output stage's self-heating moves the output power by
* 0.05 dB between the cycles ending at 8.5 ns and at 25 ns (design note Output power drift from self-heating)
.param tstop=30n
.end
