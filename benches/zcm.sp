PA collector common-mode impedance and supply impedance, undriven, high range

.param acm=1 asupply=0
.include pa.inc
.include fixture.inc
.include probes.inc

* input terminated, antenna loaded
rinp inp 0 50
rinn inn 0 50
rload out 0 50
xdut inp inn out vcc 0 iref hi pa

* equal currents into both collectors, then one into vcc on the macro side of the feed
icm_p 0 col_p dc 0 ac {acm}
icm_n 0 col_n dc 0 ac {acm}
isupply 0 vcc dc 0 ac {asupply}
.save v(vcc)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach feed 0 0.1e-9 0.3e-9 0.5e-9
  alterparam lfeed=$feed
  reset
  ac lin 241 12e9 24e9
  let feed = 0*real(frequency) + $feed
  wrdata zcm_{$feed}.txt v(col_p) v(col_n) feed
end

alterparam acm=0
alterparam asupply=1
alterparam lfeed=0.5e-9
reset
ac dec 200 1e8 30e9
wrdata zsupply.txt v(vcc)
.endc
.end
