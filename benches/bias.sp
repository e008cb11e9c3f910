PA bias, undriven, both ranges, loaded by the driver and the output stage

.include pa.inc
.include fixture.inc
.include probes.inc

* input terminated, antenna loaded
rinp inp 0 50
rinn inn 0 50
rload out 0 50
xdut inp inn out vcc 0 iref hi pa
.save i(vsupply)

* high range, high range with iref held off, low range
* each a transient from the operating point, because a failed operating point passes silently
.control
set num_threads=1
foreach run 1 2 3
  if $run = 2
    alterparam istart=0
    alterparam ton=100n
    reset
  end
  if $run = 3
    alterparam istart=1
    alterparam ton=1n
    alterparam hi_level=0
    reset
  end
  tran 50p 40n

  meas tran room_a avg v(feed_out_a) from=35n to=40n
  meas tran room_b avg v(feed_out_b) from=35n to=40n
  meas tran room_d avg v(feed_drv) from=35n to=40n
  meas tran level_vbd avg v(bias_vbd) from=35n to=40n
  meas tran level_vtd avg v(bias_vtd) from=35n to=40n
  meas tran level_vcd avg v(bias_vcd) from=35n to=40n
  meas tran level_vbo_a avg v(bias_vbo_a) from=35n to=40n
  meas tran level_vbo_b avg v(bias_vbo_b) from=35n to=40n
  meas tran level_vco avg v(bias_vco) from=35n to=40n
  meas tran supply_late avg i(vsupply) from=35n to=40n
  meas tran supply_early avg i(vsupply) from=25n to=30n
  let icc = -1e3*supply_late
  let icc_drift = 1e6*(supply_early - supply_late)

  if $run = 1
    let room = room_a
    if room_b < room
      let room = room_b
    end
    echo "headroom_v = $&room"
    echo "headroom_drv_v = $&room_d"
    echo "vbd_v = $&level_vbd"
    echo "vtd_v = $&level_vtd"
    echo "vcd_v = $&level_vcd"
    echo "vbo_a_v = $&level_vbo_a"
    echo "vbo_b_v = $&level_vbo_b"
    echo "vco_v = $&level_vco"
    echo "icc_ma = $&icc"
    echo "icc_drift_ua = $&icc_drift"
  end
  if $run = 2
    echo "icc_off_ma = $&icc"
  end
  if $run = 3
    echo "headroom_lo_v = $&room_a"
    echo "headroom_drv_lo_v = $&room_d"
    echo "vtd_lo_v = $&level_vtd"
    echo "vbo_b_lo_v = $&level_vbo_b"
    echo "vco_lo_v = $&level_vco"
    echo "icc_lo_ma = $&icc"
    echo "icc_drift_lo_ua = $&icc_drift"
  end
  destroy all
end
.endc
.end
