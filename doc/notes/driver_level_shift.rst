Cascode base sag under drive
============================

The first bias section drove vcd from an hv PMOS source follower whose gate
sat a replica Vsg below vcc less 0.18 V, with a 500 uA PMOS standing source,
and hung vbd 0.45 V below vcd on a 1.8k rppd with a 250 uA sink. In the driver
bench at tt (``signoff sim`` with the driver bench, schematic), with the
inter-stage tap fed from vcc through 3 ohm, vcd fell 54 mV under the +5 dBm
drive while vcc fell 11 mV. The pair's forward base-collector voltage reached
0.63 V, the cascodes' 0.29 V, and the base swing at the output stage read
0.129, 0.088 and 0.087 V at 9, 6 and 12 GHz.

A source follower sinks freely but sources no more than its standing current.
The base current of the cascodes and of the pair comes through vcd and rises
as they near saturation, so it took the follower's current away, and the lower
vcd pushed the pair further toward saturation. With the tap fed through 10 ohm
and the same bias, the cascodes' forward base-collector voltage fell to
0.14 V, vcd moved by 11 mV as vcc did, and the pair reached 0.555 V. The
mechanism by which the 3 ohm feed drove the cascodes toward saturation was not
isolated further. With that feed the tap decap rings with a 0.3 nH supply feed
near 4.7 GHz at a q near 3.

vcd is now vcc less a 0.15 V drop across a 500 ohm rppd, and vbd sits a
further 0.5 V below it on a 1.65k rppd, both carrying a 300 uA sink. The sink
is a low-density copy of the sink reference, so the drop to vbd rises with
temperature and keeps the pair's common-mode level between the saturation of
the tail and that of the pair. The tap feed stays at 10 ohm. In the driver
bench the settled shift of vcd stays within 1.5 mV of the shift of vcc at
ss_cold and ff_cold. Because vcd follows vcc, its worst 5-cycle mean at
ff_cold (26 mV low, at the burst start) is the supply's own sag.
