.include driven.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop
rusage trantime tranpoints rejected
let frequency = 0*time + f0
let drive_start = 0*time + tdrive
wrdata lsig.txt all
.endc
