Cascode reference sagging under drive
=====================================

With 1 mA of standing current (680 ohm from vcc into an Nx=4 shunt), the output testbench at tt (scratch copy,
4 to 6 mA of drive, schematic) read vco 30 to 39 mV below its undriven level over the last ten cycles, and up
to 46 mV low during the run, against 20 mV allowed.

The shunt regulator sources nothing itself. The cascode base current, which grows with the mean collector
current under drive, comes out of the standing current, so the shunt's current fell and its output resistance
rose as the load grew.

The feed then became 270 ohm (2.5 mA standing at tt, 2.4 to 3.1 mA over corners) into an Nx=10 shunt. At 3 mA of
drive at tt the shunt kept 2.8 mA, vco ended 2 mV low and no 5-cycle mean strayed more than 12 mV
(``benches/output.sp`` at tt, schematic). It is 202 ohm now (2.7 mA standing at tt, 1.9 to 3.8 mA over corners, operating points of the whole amplifier,
extracted output stage and bias),
because the cascodes' saturation near the lower band edge at ff drew more than 3 mA (design note Peak
collector-emitter voltage at the lower band edge).
