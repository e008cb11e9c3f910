Cascode base sag under drive
============================

The first bias section drove vcd from an hv PMOS source follower whose gate sat a replica Vsg below vcc less
0.18 V, with a 500 uA PMOS standing source, and hung vbd 0.45 V below vcd on a 1.8k rppd with a 250 uA sink. In
the driver bench at tt (``signoff sim`` with the driver bench, schematic), with the inter-stage tap fed from vcc
through 3 ohm, vcd fell 54 mV under the +5 dBm drive while vcc fell 11 mV. The pair's forward base-collector
voltage reached 0.63 V, the cascodes' 0.29 V, and the base swing at the output stage read 0.129, 0.088 and 0.087
V at 9, 6 and 12 GHz.

A source follower sinks freely but sources no more than its standing current. The base current of the cascodes
and of the pair comes through vcd and rises as they near saturation, so it took the follower's current away, and
the lower vcd pushed the pair further toward saturation. With the tap fed through 10 ohm and the same bias, the
cascodes' forward base-collector voltage fell to 0.14 V, vcd moved by 11 mV as vcc did, and the pair reached
0.555 V. The mechanism by which the 3 ohm feed drove the cascodes toward saturation was not isolated further.
With that feed the tap decap rings with a 0.3 nH supply feed near 4.7 GHz at a q near 3.

vcd became vcc less a 0.15 V drop across 500 ohm of rppd, with vbd a further 0.5 V below it, both carrying a 300
uA sink, and the tap feed stayed at 10 ohm. In the driver bench the settled shift of vcd stayed within 1.5 mV of
the shift of vcc at ss_cold and ff_cold. The two sections below change the sink and the feed of vcd.

Level of vbd with the PTAT tail
-------------------------------

With the PTAT tail the tail's emitter drop is 81 mV at ss_hot against 47 mV at ss_cold, so the drop from vcd to
vbd no longer needs to rise with temperature. Short driven runs of the whole amplifier at 9 GHz (plain deck, 3
ns, schematic) with the sink as a low-density copy read a forward base-collector voltage of 0.50 V on the tail
at ss_hot, 0.096 V from the model's saturation edge there, while the pair at ss_cold kept 0.15 V. The sink now
copies the sink reference at equal density (Nx=8 on 144 ohm against Nx=1 on 1.08k), so it carries 300 uA with
little change over temperature, and 1.72k sets the drop to vbd near 0.52 V at tt. The bias bench (``signoff sim
signoff/pa.toml bias``, schematic) reads the drop as 0.52 V at tt, 0.57 V at ss_hot, where the pair's base
current adds to it, 0.54 V at ss_cold and 0.47 V at ff_cold, where the rppd is low.

Supply ring at vcd
------------------

Under the burst start the supply rings at its resonance near 0.65 GHz, the feed against the balun's damper, and
vcd followed vcc through its 500 ohm. At ff_cold with 0.3 nH of feed the lsig_hi bench (``signoff sim``,
schematic) read a vcd excursion of 23.5 mV, over the 20 mV row, most of it in the first ring after the start.
The 500 ohm is now two 250 ohm rppd with 8 pF of cap_cmim to ground between them, a pole near 160 MHz. The same
run reads 12.9 mV, and vcd still settles 13 mV below its undriven level, which is the sag of vcc itself.

Separate chain for vbd
----------------------

With vbd hung 0.52 V below vcd on 1.72k, the input coupling caps (3.8 pF each) and the 5.4 pF tap decap charged
through that resistor, about 13 pF in all, a time constant near 22 ns. In the powerup bench at tt (``signoff sim
signoff/pa.toml powerup --corner tt``, schematic) vbd had reached only 1.10 V of its 1.31 V at 62 ns, and the
output power still moved by 0.096 dB over the settling window. In the enable bench vbd started from vcc, and the
300 uA sink took about 30 ns to discharge the same caps.

vbd now has its own chain from vcc: 100 ohm, a 10 pF filter cap, 350 ohm, and a 1.6 mA sink that copies the
sink reference at equal density. vcd keeps its two 250 ohm rppd and 8 pF, with its own 320 uA sink for the 0.16
V drop. The coupling caps are 1 pF and the tap decap 0.5 pF. The sink reference runs at 160 uA, so that the 48
sink emitters' base current takes little of it. The least input match from 6 to 12 GHz became -10.3 dB at
ff_cold (``signoff sim signoff/pa.toml sp_hi``, schematic), against the -8 dB of the stretch row.

The chain first dropped 0.67 V to vbd, as the former one did, but vcd, with its own sink, then sat 16 mV lower
at ss_hot and vbd 13 mV higher. With the inter-stage loaded on the collector side, the pair then kept only 0.065
V from the saturation edge at ss_hot (``make own-corners``, lsig_hi, schematic), while the tail kept 0.23 V. The
drop is now 0.72 V (350 ohm). The lsig_hi bench (``signoff sim signoff/pa.toml lsig_hi``, tt and ss_hot,
schematic) reads a stack headroom of 0.177 V at tt and 0.114 V at ss_hot, and the bias bench (same command with
the bias bench, four corners) reads vbd at 1.294, 1.172, 1.178 and 1.428 V and vcd at 1.832, 1.721, 1.731 and
1.941 V at tt, ss_hot, ss_cold and ff_cold.
