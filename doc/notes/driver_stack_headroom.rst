Headroom of the driver stack
============================

The tail, the pair and the cascode stand on one another between ground and the cascode base level, vcc less 0.15
V. Each base sits one Vbe above its emitter, so the stack needs three Vbe, the tail's emitter drop and the base
swing, less the forward base-collector voltage that the tail and the pair are allowed. At ss_cold a Vbe is 0.86
to 0.94 V and the rail on chip is 1.88 V, so the tail and the pair each run with a forward base-collector
voltage of 0.5 to 0.6 V at the crest of the drive. The split between them is set by vbd, which sits a fixed 0.52
V below vcd.

Saturation edge
---------------

The edge is the forward base-collector voltage at which the kit's npn13G2 model loses 1% of its collector
current. A plain DC deck of one Nx=10 device (schematic, each corner's models) first finds the Vbe that gives 1,
3 or 10 mA at 1 V from collector to emitter, then holds that Vbe and sweeps the collector down. The straight
line through the collector currents at a base-collector voltage of -0.1 V and +0.2 V stands for the forward-
active current, Early effect included, and the edge is where the swept current falls 1% below that line. The
model's self-heating is on.

=========  =======  ============  ============  ============  ===================
Corner     Temp     1 mA (V)      3 mA (V)      10 mA (V)     Edge in use (V)
=========  =======  ============  ============  ============  ===================
tt         27 C     0.654         0.676         0.672         0.670
ss_hot     85 C     0.578         0.602         0.591         0.592
ss_cold    -40 C    0.752         0.767         0.747         0.760
ff_cold    -40 C    0.743         0.764         0.765         0.760
=========  =======  ============  ============  ============  ===================

The edge in use is 0.67 V at 27 C, falling 1.35 mV/K. It lies within 0.02 V of every point in the table.

Figure
------

stack_headroom_v is the edge at the bench temperature less the largest forward base-collector voltage of the
tail, both pair devices and both cascodes over the last 10 cycles of lsig_hi. The specification's row
stack_headroom asks for at least 0.1 V at ss_cold, and the design keeps 0.1 V at every corner.

Results
-------

Largest forward base-collector voltage over the last 10 cycles at 9 GHz, from ``signoff sim`` with the lsig_hi
bench at each corner (schematic):

=========  ==========  ==========  =============  ===============
Corner     Tail (V)    Pair (V)    Cascode (V)    Headroom (V)
=========  ==========  ==========  =============  ===============
tt         0.353       0.514       0.049          0.156
ss_hot     0.479       0.449       0.081          0.113
ss_cold    0.570       0.554       0.000          0.191
ff_cold    0.277       0.578       0.074          0.183
=========  ==========  ==========  =============  ===============

The tail binds at ss_hot, where its emitter drop is largest, and at ss_cold, and the pair at tt and ff_cold. At
6 and 12 GHz and at both feed ends the headroom at ss_hot stays between 0.110 and 0.116 V.
