.param vstart={vdd} tsupply=10n
.param kick=20m
.include ../circuits/pa.spice
.include fixture.inc

* input terminated, antenna loaded
rinp inp 0 50
rinn inn 0 50
rload out 0 50
xdut inp inn out vcc 0 iref hi pa

* kicks 6 ns apart: centre taps, collectors differential and common, cascode bases
ikick1 0 vcc pwl(0 0 1n 0 1.01n {kick} 1.02n 0)
ikick2 0 xdut.col_p pwl(0 0 7n 0 7.01n {kick} 7.02n 0)
ikick3 xdut.col_n 0 pwl(0 0 7n 0 7.01n {kick} 7.02n 0)
ikick4 0 xdut.col_p pwl(0 0 13n 0 13.01n {kick} 13.02n 0)
ikick5 0 xdut.col_n pwl(0 0 13n 0 13.01n {kick} 13.02n 0)
ikick6 0 xdut.vco_a pwl(0 0 19n 0 19.01n {kick} 19.02n 0)
ikick7 0 xdut.vco_b pwl(0 0 19n 0 19.01n {kick} 19.02n 0)
ikick8 0 xdut.vcd pwl(0 0 25n 0 25.01n {kick} 25.02n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vcc) v(xdut.col_p) v(xdut.col_n) v(xdut.vco_a) v(xdut.vco_b) v(xdut.vcd)
tran 2p 31n 0 5p
wrdata kick.txt v(out) v(vcc) v(xdut.col_p) v(xdut.col_n) v(xdut.vco_a) v(xdut.vco_b) v(xdut.vcd)
.endc
