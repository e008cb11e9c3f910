.include pa.inc
.include fixture.inc

* ports: input pair 1 and 2, antenna 3
vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 inn 0 dc 0 ac 1 portnum 2 z0 50
vport3 out 0 dc 0 ac 1 portnum 3 z0 50

xdut inp inn out vcc 0 iref hi pa

* 200 points a decade, 400 above 15 GHz
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 200 100e6 15e9
wrdata sp_low.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
sp dec 400 15e9 30e9
wrdata sp_high.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
