.param kick=20m
.include pa.inc
.include fixture.inc
.include probes.inc

* input terminated, antenna loaded
rinp inp 0 50
rinn inn 0 50
rload out 0 50
xdut inp inn out vcc 0 iref hi pa

* kicks 6 ns apart: balun tap (vcc inside the feed), inter-stage tap, collectors differential and common,
* output cascode bases, driver cascode bases
ikick1 0 vcc pwl(0 0 1n 0 1.01n {kick} 1.02n 0)
ikick2 0 tap_is pwl(0 0 7n 0 7.01n {kick} 7.02n 0)
ikick3 0 col_p pwl(0 0 13n 0 13.01n {kick} 13.02n 0)
ikick4 col_n 0 pwl(0 0 13n 0 13.01n {kick} 13.02n 0)
ikick5 0 col_p pwl(0 0 19n 0 19.01n {kick} 19.02n 0)
ikick6 0 col_n pwl(0 0 19n 0 19.01n {kick} 19.02n 0)
ikick7 0 bias_vco pwl(0 0 25n 0 25.01n {kick} 25.02n 0)
ikick8 0 bias_vcd pwl(0 0 31n 0 31.01n {kick} 31.02n 0)
.save v(out) v(vcc) v(tap_is)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 37n 0 5p
wrdata kick.txt v(out) v(vcc) v(tap_is) v(col_p) v(col_n) v(bias_vco) v(bias_vcd)
.endc
