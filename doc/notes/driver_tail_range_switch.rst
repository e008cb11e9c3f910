Range switch of the driver tail reference
=========================================

The first range switch of the driver tail reference was an hv NMOS pass device
in series with a 120 uA PMOS leg into vtd, its gate on the hi pin. At ss_cold
and 1.9 V the operating point of a scratch deck with the whole bias showed the
leg's drain at 1.88 V and only 102 uA in the reference diode instead of
190 uA, so the tail ran at 3.1 mA.

The source of the switch sits at vtd, about 0.87 V at -40 C, so its
gate-source voltage is about 1.0 V. With the body effect of a source 0.87 V
above the substrate the hv NMOS stays below threshold there.

The tail reference now takes its whole current from one PMOS feed in both
ranges. In the low range an npn13G2 copy of the sink reference takes part of
it from vtd, and an hv NMOS at ground potential in that copy's emitter switches
it. A one-device inverter (hv NMOS with a 200k rhigh load) drives that switch,
so the hi pin still sees gates only.

With 130 uA taken from the 300 uA reference, the low-range tail ran at 0.74 of
the high-range tail and the driver bench at ss_hot gave 7.1 dBm in the low
range against 15.0 dBm in the high range, below the specification's 8 dBm. The
copy now takes 60 uA. Plain 12 ns runs at 9 GHz built from the driver bench
(schematic) then give:

========  ================  ===============  =========
Corner    High range (dBm)  Low range (dBm)  Step (dB)
========  ================  ===============  =========
tt        17.8              11.3             6.6
ss_hot    14.9              8.5              6.4
ss_cold   16.7              10.0             6.7
ff_cold   19.7              14.6             5.1
========  ================  ===============  =========
