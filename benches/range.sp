PA in both ranges at 9 GHz and +5 dBm drive

.include driven.inc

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
