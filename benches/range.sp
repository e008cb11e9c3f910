PA in both ranges at 9 GHz and +5 dBm drive

.include driven.inc
* 30 ns, as lsig_lo: in the low range at ff_cold the output stage's self-heating moves the output power by
* 0.05 dB between the cycles ending at 8.5 ns and at 25 ns (design note Output power drift from self-heating)
.param tstop=30n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop
rusage trantime tranpoints rejected
let frequency = 0*time + f0
let drive_start = 0*time + tdrive
wrdata range_hi.txt all

alterparam hi_level=0
reset
tran $&tstep $&tstop
rusage trantime tranpoints rejected
let frequency = 0*time + f0
let drive_start = 0*time + tdrive
wrdata range_lo.txt all
.endc
.end
