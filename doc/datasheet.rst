Broadband X-band power amplifier, IHP SG13G2
============================================

The macro amplifies a differential signal from the on-chip upconverter into a 50 ohm antenna port, with two power
ranges set by a static pin. The specification's target is 14 dBm saturated from 6 to 12 GHz at +5 dBm of drive,
available from a 100 ohm differential source. The rows pout_6g and pout_12g of the results table (output power at 6
and at 12 GHz, +5 dBm drive, high range) hold the band edges to that target, and pout_7g5 and vce_peak_6g5 hold
the band's interior where it comes closest: the output power at 7.5 GHz at ss_cold and the peak collector-emitter
voltage at 6.5 GHz at ff_cold (design note Inside the band). The row vce_peak_6g25_hot holds the peak
collector-emitter voltage near the lower band edge at ff, 85 C and 0.5 nH of feed (design note Peak
collector-emitter voltage at the lower band edge). The row vce_peak_6g1_tight, the same voltage at 6.1 GHz at
ff_cold with no feed, solved at trtol 0.1, is not met: 3.5636 V against at most 3.5 (design note Output step near
the lower band edge at ff_cold).

The driver is an emitter-coupled npn13G2 pair on a tail current source, under a cascode with damped, decoupled
bases. At the +5 dBm drive the pair is fully switched, so the differential current that it passes on is its tail
current, and the tail, a Vbe step proportional to absolute temperature over an emitter resistor that is half rsil,
bounds the drive. An inter-stage bandpass of two
capacitively coupled resonators, loaded with rppd for a low Q, turns that current into the output stage's base
swing, and its transimpedance rises toward 12 GHz under drive. The output stage is a pseudo-differential npn13G2
cascode in deep class-AB, built as segment A (60% of the emitters) and segment B (40%), with each half of each
segment a separate device. Its bases sit on beta-helper bias through small rppd ballasts, and one cascode base
reference, vco, holds the cascode bases of both segments through small damping resistors. A transformer-based
third-order bandpass combines the two halves, converts them to single-ended and matches 50 ohm over the octave, with
the transformer's leakage and magnetizing inductances absorbed into the match. The collectors' second harmonic and
common mode are terminated on chip at the balun's centre tap, and the supply entry carries a decap and a damper. The
transformer and the coils are lumped models outside the drawn core (transformer Q 12 and coupling 0.75 at 9 GHz,
coils Q 15), with a winding loss that grows with frequency.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - Differential RF input, AC coupled inside, 100 ohm differential termination
   * - out
     - output
     - Single-ended RF output, 50 ohm, DC grounded through the output shunt coil
   * - vcc
     - supply
     - 1.9 to 2.1 V, fed through 0 to 0.5 nH in series with 0.2 ohm. The harmonic terminations and the
       decoupling are on chip and designed for any feed in that range.
   * - gnd
     - supply
     - Ground and substrate, one net
   * - iref
     - input
     - Reference current of 100 uA sunk from the pin (95 to 105 uA), at the gate and drain of a PMOS diode to
       vcc. The PA is off when iref is zero.
   * - hi
     - input
     - Static range select in the vcc domain, vcc for the high range and 0 V for the low range. A gate input
       with no DC current.

Operation
---------

High range
~~~~~~~~~~

Both output segments are biased and the driver's tail runs at its full current. The output stage idles in deep
class-AB, and its mean current rises with the drive until the tail bounds it. The balun presents the fundamental
load to the collectors, and their harmonics are terminated on chip to keep the collector waveform close to a sine
and its peak near twice vcc less the knee. The DC power rises with the output power across the band, and at tt it is
above 200 mW near 6 GHz and from 10 to 12 GHz (``make band``, extracted output stage and bias), while the row pdc_hi holds it at 9 GHz.

Low range
~~~~~~~~~

With hi at 0 V, an inverter in the bias block raises its low-range line. An NMOS then pulls the base of segment B's
beta helper to ground and takes the reference feed, which cuts segment B at its reference. The reference and the
helper carry nothing, vbo_b rests at ground on the helper's bleed, and segment B's common-emitter devices are off.
Segment B's cascode bases stay on vco, and its cascodes still share the collector swing. The driver's tail is also
scaled down, through a switched copy of the sink reference that takes part of the tail reference's feed, so the
output stage gets less drive as well as fewer devices. The cut of segment B makes most of the step between the
ranges. The rows range_step and range_pdc_ratio judge that step and the low range's DC power, and vbo_b_lo judges
segment B's base bias under drive. No bench switches hi under drive.

Enable
~~~~~~

The PA is enabled by iref, and vcc and the drive may already be present when iref steps on. While iref is zero, a
250k from vcc to the iref pin holds the PMOS mirror off, and bleeds hold the driver's tail and the output helpers
off. With no return path for the vco multiplier, vco rests at vcc through its feed resistor and its decaps, and vcd
rests near vcc. The cascode bases are therefore high and at low impedance before the output bases come up. The
mirror gates are short-channel devices that iref slews to conduction within a few ns, and the helper loops carry a
small compensation capacitor that the reference feeds charge quickly. The iref pin may rest anywhere from vcc, where
a sink that is off leaves it open, down to where a leaking sink holds it. The tail reference's Miller capacitor
turns its sink on together with vtd, so the driver's tail comes up from either level without overshoot.

The output power is within 0.3 dB of its value at 40 ns about 12.8 ns after the step at tt (enable bench at tt,
extracted output stage and bias), and the bias block's own HBTs then warm up with an 11 ns tail that moves the
output power by 0.1 to 0.2 dB (design note Bias at enable, enable bench at tt on the schematic). The enable bench steps iref on at 1 ns with vcc and the
+5 dBm drive present. It runs 45 ns at ff_cold for the row enable_vce_peak, 50 ns at ss_cold for the row
enable_pout, where the warm-up of the bias block's HBTs lasts longest, and 50 ns from an open pin at ff, 85 C,
2.1 V and 6 GHz for the row enable_vce_peak_hot, where the whole amplifier warms from cold on the lower skirt.

Power-up
~~~~~~~~

The PA also starts from zero supply. No circuit file holds a .nodeset or .ic. The powerup bench ramps vcc from
zero over 10 ns with the range pin following it and the reference sink connected, its output saturating near
ground while vcc is low, and applies the drive at 40 ns. The rows powerup and powerup_tt judge the output power.

Drive from the first cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~

The drive may start at full amplitude on its first cycle, and no envelope ramp is needed. The output bias is
designed for a time constant under 1 ns (the ballasts and the helpers' output resistance against the coupling
capacitors), and the tail bounds the drive. A burst that starts at +5 dBm therefore meets the same output stage as a
slow ramp. Every driven bench starts its drive in that way, and the peak collector-emitter and collector-base
voltages are taken over the whole run, the start included. What still moves after a burst start is the HBTs'
self-heating, whose time constant in the kit's model is about 5.5 ns. The settling test of the driven benches
compares output power and DC power over two windows three such time constants apart.

Typical performance
-------------------

Each curve names the run that made it. Every curve of the amplifier comes from transistors, with the output stage
and the bias block extracted and the other blocks from their schematics, except the EVM and ACPR curves, which come
from the behavioural model alone.

.. figure:: plots/sp_hi.png

   Mixed-mode gain, input match and stability of the high range at tt, from ``make plots``
   (``signoff sim signoff/pa.toml sp_hi --corner tt``).

.. figure:: plots/band.png

   Output power and PAE at the +5 dBm drive from 6 to 12 GHz, high range, at tt and ss_hot, from ``make band``
   (the lsig_hi deck at each frequency, 35 ns runs, ``signoff sim sweeps/pa_band.toml band``).

.. figure:: plots/compression.png

   Output power, gain and AM-PM against the available drive at 9 GHz, high range, at each corner. Filled markers
   are the transistor points that the model was fitted to, open squares the check run at +5 dBm, and the lines the
   model. From ``make model-plots`` on the model bench of the last ``make signoff``.

.. figure:: plots/evm.png

   EVM and ACPR of QPSK and 16-QAM records against average output power, from the model at each corner, by
   ``make model-plots`` on the model bench of the last ``make signoff``. The dotted lines mark each corner's
   saturated output.

Behavioural model
-----------------

rfmeas/model.py holds a memoryless complex-baseband model of the high range at 9 GHz, for system simulation and for
records too long for transistors. An input envelope x, scaled so that its squared magnitude is the available input
power in watts, gives the output envelope

.. math::

   y = A(|x|)\, e^{j\Phi(|x|)}\, \frac{x}{|x|}, \qquad
   A(r) = \frac{g r}{\left(1 + (g r / a)^{2p}\right)^{1/2p}}, \qquad
   \Phi(r) = \phi_0 + \frac{\alpha r^2}{1 + \beta r^2}

whose squared magnitude is the output power in watts into 50 ohm. The AM-AM conversion is Rapp's, with g the
small-signal voltage gain, a the saturated output amplitude and p the sharpness of the knee. The AM-PM conversion is
Saleh's, with the small-signal phase, an initial slope against input power and a knee.

The model bench fits the model at every corner of the sign-off. It drives the amplifier at 9 GHz in the high range
from 2 x 50 ohm at six levels from -10 to +7 dBm available (-10, -6, -2, 1, 3 and 7 dBm), each run 8 ns long
from a burst start, and takes the output power and its phase against the source from the last ten cycles. AM-AM
is fitted by a scan of p, in which the gain and the saturated amplitude follow from a linear least-squares problem
(Rapp's equation is linear in the inverse powers of g and a), and AM-PM by a scan of the knee in the same way. A
separate run at +5 dBm, 25 ns long, which the fit never sees and which must pass the settling test of the driven
benches, is the check. The row model_pout holds the model's output power there within 0.5 dB of the transistors'
at every corner, and model_psat holds the model's own output power at +5 dBm to 14 dBm at ss_cold, where the
output power is lowest. The bench writes the parameters to model.json and the drive points to points.csv in its run
folder (build/signoff/pa/spec/model/CORNER), and ``Model.from_json`` reads them back.

The fit runs are shorter than the driven benches' 25 ns. They leave the HBTs' self-heating a little short of its
end, and the bench prints the largest drift of a fit run over its last 4 ns as fit_drift_db. In an lsig_hi run at
tt the output power 8 ns after the burst start was 0.027 dB below its value at 25 ns
(``signoff sim signoff/pa.toml lsig_hi --corner tt``, extracted output stage and bias).

The model holds at 9 GHz, in the high range and within the fitted drive range. It has no memory, while the HBTs'
self-heating (about 5.5 ns) and the output bias (under 1 ns) respond within a symbol period of a 200 Msym/s record,
so its EVM and ACPR leave those memory effects out. Saleh's AM-PM turns one way only. At ff_cold the transistors'
phase turns by about 11 degrees between +3 and +7 dBm, more steeply than the form follows, and the bench prints the
phase misfit as fit_phase_rms_deg (model bench of the last sign-off at ff_cold, extracted output stage and bias).

The modulated records are seeded QPSK and 16-QAM streams of 4096 symbols at 200 Msym/s, shaped by a
root-raised-cosine filter with a roll-off of 0.35 and sampled 8 times a symbol (rfmeas/modulation.py). EVM is taken
after the matched filter at the symbol instants, with one best-fitting complex gain removed, and ACPR is the worse
adjacent channel, (1 + roll-off) times the symbol rate wide, against the main channel. The model bench prints both
for both schemes at an average output power 6 dB below the model's saturated output, and the results give them at
each corner.

Bias
----

pa_bias turns iref into every bias of the macro. iref flows in an hv PMOS diode whose gate line drives the PMOS
feeds of all the reference branches at one current density. Apart from that mirror, the range inverter and the
range switches, the block is built of HBTs, resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - Net
     - Feeds
     - Set by
   * - vtd
     - base of the driver's tail
     - the tail reference loop, the tail being an 8:1 copy of its replica
   * - vcd
     - driver cascode bases, through 20 ohm each
     - vcc less a filtered drop, on a sink copied from the sink reference
   * - vbd
     - driver bases, through the centre of the tapped input termination
     - a fixed drop below vcd, on the same sink
   * - vbo_a
     - segment A bases, through 100 ohm per half
     - beta-helper mirror on a reference at 1:120 of segment A
   * - vbo_b
     - segment B bases, through 150 ohm per half
     - beta-helper mirror on a reference at 1:80 of segment B, held at ground in the low range
   * - vco
     - cascode bases of both segments, through 4 ohm (A) or 6 ohm (B) per half
     - Vbe multiplier fed from vcc through 202 ohm, returned through a switch on vbo_a

References
~~~~~~~~~~

In the tail reference two HBTs, qa and qb, run from feeds in a fixed ratio at a current density ratio of 8. The loop
through vtd holds their Vbe difference, Vt ln 8, across the emitter resistor of a replica, and the tail copies the
replica. The step is therefore proportional to absolute temperature, and the tail hardly depends on iref. Half of
the tail resistor is the same rppd as the inter-stage loading, so the base swing at the output stage follows the
resistor corner. The other half is rsil, whose temperature coefficient of +3100 ppm/K makes the tail rise less than
absolute temperature: against a tail on rppd alone it is 5 to 7% larger at -40 C, where 7.5 GHz at ss_cold needs the
drive, and 8% smaller at 85 C (operating points of the whole amplifier, extracted output stage and bias, design note
PTAT driver tail). A further HBT draws its base current from qb's feed and
lengthens the Vbe step where the current gain is low, at the slow corner and hot, where the output stage needs more
drive.

The sink reference is one Vbe and an emitter resistor on a PMOS feed. The sink that sets vcd and vbd copies it at
equal current density, and both drops below vcc hold over temperature. The drop to vcd passes two rppd with a MIM
capacitor between them, which keeps the supply's ring out of the driver's cascode bases.

Each output segment has a beta-helper mirror. Its reference HBT runs at the array's current density, from a feed
sized for the segment's ratio with 10% added for the reference's self-heating, and its base returns to vbo through
the ballast times the emitters that it stands for. A helper HBT drives vbo and carries a standing bleed. The
quiescent current of each segment is set by iref through the mirror ratio. vco sits at 1.65 Vbe at 27 C, 1.39 V at
tt, which holds the common-emitter collectors near 0.55 V. Part of the multiplier's upper resistor is rsil, so vco
falls 83 mV from -40 to 85 C at ff, where a multiplier on rppd alone fell 145 mV (operating points of the whole
amplifier, extracted output stage and bias). Its level is set by the cascodes' peak collector-emitter voltage near
the balun's lower edge at ff, against the common-emitter devices' self-heating, which grows with it. A 0.3 pF
capacitor at the multiplier's base keeps the drive's ripple on vco from being rectified there (design note Ripple
rectified at the vco multiplier). The multiplier's standing current, 2.7 mA at tt, supplies the cascode base current
under drive, and the multiplier sinks whatever the cascodes return (design note Peak collector-emitter voltage at the
lower band edge). It cannot source more: at ff_cold from about 6.05 GHz up the saturated cascodes draw about 5 mA
out of vco, which then falls by 160 mV (design note Output step near the lower band edge at ff_cold).

Loops and headroom
~~~~~~~~~~~~~~~~~~

Four loops set the bias: the tail reference, the two output helpers and the vco multiplier. The loops bench breaks
each loop at a resistor terminal with a Tian probe and takes its phase margin in both ranges, segment B's helper in
the high range only, since the low range holds it off. The row loop_margin judges the least margin of them all.

The reference branches leave their PMOS feeds the least room at 1.9 V and -40 C, where Vbe is largest against the
supply, and the rows bias_headroom and bias_headroom_drv judge the drain-source voltage left there. Under drive the
row stack_headroom judges the driver stack's margin to the saturation edge of its HBTs, and bias_excursion_hi the
movement of vco and vcd.

Supply
------

vcc feeds four branches on chip. At the supply entry pa_balun holds a decap and a damper of 2 ohm in series with 40
pF. The balun's centre tap is fed through a 0.45 nH coil and held by its tap decaps and a damper of 5 ohm in series
with 50 pF. The inter-stage network's centre tap is fed through 10 ohm and holds a separate decap, apart from the
balun's tap, and the balun's tap coil keeps the collectors' common-mode current out of vcc, where it would reach the
driver. The bias block takes vcc directly and filters the levels that it hands to the cascode bases.

With 0.5 nH of supply feed the decoupling is designed to resonate below 6 GHz at a Q near 1. Smaller feeds move
the resonance up at a lower impedance, and the damper is sized to keep its Q near 1 for feeds down to 0.05 nH. The
zcm bench finds the lowest resonance and its Q with 0.5 nH of feed for the rows supply_resonance and supply_q. The
design note Supply resonance with the inter-stage tap (doc/notes/balun_supply_damper.rst) tabulates both at the
four corners from ``signoff sim signoff/pa.toml zcm``, and against the feed from a scratch copy of that bench, on
the schematic.

The collectors' second harmonic is common mode and returns through the balun's centre tap. Two series resonances
terminate it. The tap decaps resonate with the windings' common-mode inductance near 13 GHz, and the 180 fF across
the primary, drawn as two 360 fF capacitors whose midpoint returns to ground through 80 pH, resonates near 21 GHz
while the differential load sees only the 180 fF, beside about 0.1 pF of the output stage's drawn wiring. The tap coil hides the supply feed above a few GHz. The
termination is designed to hold the common-mode impedance under 5 ohm per side from 12 to 24 GHz, the second
harmonics of the band edges, for any feed from 0 to 0.5 nH. The zcm bench measures it at feeds of 0, 0.1, 0.3 and
0.5 nH for the row zcm_max, and the design note Second-harmonic termination of the balun
(doc/notes/balun_harmonic_termination.rst) tabulates it at the four corners from ``signoff sim signoff/pa.toml
zcm`` on the schematic.

The kick benches inject current kicks into vcc on the macro side of the feed, into the inter-stage tap, into the
collectors in both modes and into both cascode base nets, undriven and in both ranges, and the rows kick_hi and
kick_lo judge the ring-down. Under drive the row cm_ratio_hi bounds the collectors' common mode against their
differential swing at 9 GHz. Benches feed vcc through 0.3 nH and 0.2 ohm unless a row sets another feed. The rows
vce_peak_feed_0 and vce_peak_feed_05 run at 0 and 0.5 nH, and ``make feeds`` runs sp_hi and kick_hi at 0.05, 0.1
and 0.2 nH.

Layout
------

The output stage and the bias block are drawn in KLayout from the kit's PCells, one script a block
(layout/pa_output.py and layout/pa_bias.py), and judged on their extracted netlists, capacitance only. The driver,
the inter-stage network and the balun are not drawn. Their coils and transformer are lumped models, and every
configuration simulates these three blocks from their schematics.

.. figure:: plots/pa_output.png

   pa_output, from ``make layout-plots`` (build/layout/pa_output.gds).

.. figure:: plots/pa_bias.png

   pa_bias, from ``make layout-plots`` (build/layout/pa_bias.gds).

Floor plan
~~~~~~~~~~

The bias block abuts the output stage's west edge, with both cells' lower edges level, and vbo_a, vbo_b and vco
cross that edge on Metal3 at the same heights. The reference HBTs of both output segments are the bias block's
easternmost devices, beside the output array. The output array is two rows of ten columns, with the cascode base
buses, the damping resistors and vco in the channel between the rows and the two output buses over the channel on
TopMetal2. The coupling caps stand south of the array on the inp and inn buses, and the four cascode base decaps
north of it, returned on the dret bus.

Matching and heat
~~~~~~~~~~~~~~~~~

Each column holds a CE device with its CB device 7.11 um away. The p and n halves of each segment alternate along a
row and swap between the rows, so each segment's halves share one centroid and see the same temperature gradient.
Every HBT is drawn on its own. The collector and emitter straps are sized for 12 mA peak in each Nx = 10 device
against the kit's maximum current densities (design note Floorplan of the drawn output stage). In the bias block the
PMOS feeds stand side by side on one gate line, and the tail reference's replica, qb and qa side by side.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Edge
     - Layer
     - Note
   * - output
     - inp, inn
     - south
     - TopMetal2
     - where the lumped inter-stage model attaches
   * - output
     - outp, outn
     - east
     - TopMetal2
     - where the lumped balun model attaches
   * - output
     - vbo_a, vbo_b, vco
     - west
     - Metal3
     - abut the bias block's east pins
   * - output
     - gnd
     - west
     - TopMetal2
     - emitters and substrate ties
   * - output
     - dret
     - north
     - TopMetal2
     - cascode base decap return, apart from gnd in the cell
   * - bias
     - vbo_a, vbo_b, vco
     - east
     - Metal3
     - abut the output stage
   * - bias
     - vcc, gnd, vtd, vbd, vcd
     - west
     - Metal3
     -
   * - bias
     - iref, hi
     - north
     - Metal2
     -

Every port is labelled on its metal in the top cell. pa.spice returns dret to gnd through the estimated 20 pH of the
strap, because the extraction holds no inductance.

Area and wiring
~~~~~~~~~~~~~~~

=========  ===========  ===========  ===========
Cell       Size (um)    Area (um2)   Wiring (fF)
=========  ===========  ===========  ===========
pa_output  256 x 221    56,576       1,385
pa_bias    141 x 138    19,421       1,064
=========  ===========  ===========  ===========

Area and wiring capacitance are from the lvs and pex checks of signoff/pa_output.toml and signoff/pa_bias.toml
(``signoff run signoff/CELL.toml --only drc,lvs,pex``). The wiring is the sum of the simulated netlist's
capacitors, in which a coupling capacitor moved to ground counts at both of its nets. The largest loads are about
170 fF on each collector output and 80 to 130 fF on each base and CE collector node, and the inter-stage network
and the balun are tuned with them (design note Matching networks around the drawn output stage).

Results
-------

The tables below are copied from the last whole sign-off by ``make readme``.

.. results: generated by doc/tables.py, do not edit

From ``make signoff``, at the corners that each row names. The output stage and the bias block are simulated from their extracted netlists (capacitance only) and the driver, inter-stage network and balun from their schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Source
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Small-signal gain, 6 to 12 GHz, high range
     - extracted
     - at least 15
     - 15.341
     - dB
     - ss_hot
     - 15.341
     - 20.23
     - met
   * - Psat at 9 GHz, +5 dBm drive, high range
     - extracted
     - at least 14
     - 16.274
     - dBm
     - ss_cold
     - 16.274
     - 19.086
     - met
   * - Psat at 9 GHz, +5 dBm drive, low range
     - extracted
     - at least 8
     - 9.2366
     - dBm
     - ss_cold
     - 9.2366
     - 13.392
     - met
   * - PAE at 9 GHz, +5 dBm drive, high range
     - extracted
     - at least 15
     - 26.395
     - %
     - ss_cold
     - 26.395
     - 33.127
     - met
   * - Stability mu above 1, 0.1 to 30 GHz, differential input, high range
     - extracted
     - at least 1
     - 1.0223
     - 
     - ss_cold
     - 1.0223
     - 1.0677
     - met
   * - Stability mu above 1, 0.1 to 30 GHz, common-mode input, high range
     - extracted
     - at least 1
     - 1.0225
     - 
     - ss_cold
     - 1.0225
     - 1.0677
     - met
   * - Stability mu above 1, 0.1 to 30 GHz, differential input, low range
     - extracted
     - at least 1
     - 1.0677
     - 
     - tt
     - 1.0677
     - 1.0677
     - met
   * - Stability mu above 1, 0.1 to 30 GHz, common-mode input, low range
     - extracted
     - at least 1
     - 1.0677
     - 
     - tt
     - 1.0677
     - 1.0677
     - met
   * - Peak collector-emitter voltage of every output HBT, +5 dBm drive, high range
     - extracted
     - at most 3.5
     - 2.8017
     - V
     - ff_cold
     - 2.3089
     - 2.8017
     - met
   * - Peak collector-emitter voltage of every output HBT, +5 dBm drive, low range
     - extracted
     - at most 3.5
     - 2.3076
     - V
     - ff_cold
     - 1.8154
     - 2.3076
     - met
   * - Peak collector-emitter voltage of every output HBT with mismatch, +5 dBm drive, high range
     - extracted
     - at most 3.5
     - 2.7402
     - V
     - tt sample 1
     - 2.5798
     - 2.7402
     - met
   * - DC power at 9 GHz, +5 dBm drive, high range
     - extracted
     - at most 200
     - 198.75
     - mW
     - tt
     - 198.75
     - 198.75
     - met
   * - Whole PA from power-up, output power at 9 GHz, +5 dBm drive, high range, typical
     - extracted
     - at least 14
     - 18.152
     - dBm
     - tt
     - 18.152
     - 18.152
     - met
   * - Whole PA from power-up, output power at 9 GHz, +5 dBm drive, high range
     - extracted
     - at least 14
     - 16.276
     - dBm
     - ss_cold
     - 16.276
     - 19.087
     - met
   * - Behavioural model against the transistors, output power at the +5 dBm drive
     - model, fitted to extracted
     - at most 0.5
     - 0.03
     - dB
     - tt
     - 0.0129
     - 0.03
     - met
   * - Input reflection to 100 ohms differential, 6 to 12 GHz
     - extracted
     - at most -8
     - -10.339
     - dB
     - ff_cold
     - -12.166
     - -10.339
     - met (stretch)
   * - Lower 3 dB edge of the small-signal gain
     - extracted
     - at most 5
     - 9.461
     - GHz
     - ff_cold
     - 9.081
     - 9.461
     - missed (stretch)
   * - Upper 3 dB edge of the small-signal gain
     - extracted
     - at least 13
     - 12.307
     - GHz
     - ss_hot
     - 12.307
     - 13.63
     - missed (stretch)
   * - Behavioural model's output power at the +5 dBm drive, 9 GHz, high range
     - model, fitted to extracted
     - at least 14
     - 16.261
     - dBm
     - ss_cold
     - 16.261
     - 16.261
     - met
   * - Driver mean collector current at the +5 dBm drive over its quiescent current, high range
     - extracted
     - at most 1.5
     - 0.9806
     - 
     - tt
     - 0.9678
     - 0.9806
     - met
   * - Segment B base bias in the low range, driven
     - extracted
     - at most 0.1
     - -0
     - V
     - tt
     - -0
     - -0
     - met
   * - Ring-down after current kicks into the centre taps, collectors and cascode bases, high range
     - extracted
     - at most -6
     - -34.87
     - dB
     - ss_hot
     - -44.27
     - -34.87
     - met
   * - Ring-down after current kicks into the centre taps, collectors and cascode bases, low range
     - extracted
     - at most -6
     - -34.93
     - dB
     - tt
     - -47.29
     - -34.93
     - met
   * - Drain-source voltage left to the PMOS feeds of the output reference branches
     - extracted
     - at least 0.15
     - 0.19656
     - V
     - ss_cold
     - 0.19656
     - 0.43964
     - met
   * - Drain-source voltage left to the PMOS feed of the driver reference branch
     - extracted
     - at least 0.15
     - 1.0044
     - V
     - ss_cold
     - 1.0044
     - 1.2167
     - met
   * - Collector common mode over differential at 9 GHz, driven, high range
     - extracted
     - at most 0.05
     - 0.0058
     - 
     - ff_cold
     - 0.0046
     - 0.0058
     - met
   * - Largest excursion of the vco and vcd one-cycle mean under the +5 dBm drive, high range
     - extracted
     - at most 20
     - 16.454
     - mV
     - ss_hot
     - 8.7844
     - 16.454
     - met
   * - Peak collector-base voltage of every output HBT (the kit's vbc_max), +5 dBm drive, high range
     - extracted
     - at most 5.1
     - 2.2252
     - V
     - ff_cold
     - 1.5245
     - 2.2252
     - met
   * - Peak collector-base voltage of every output HBT (the kit's vbc_max), +5 dBm drive, low range
     - extracted
     - at most 5.1
     - 1.5304
     - V
     - ff_cold
     - 1.1168
     - 1.5304
     - met
   * - Driver stack headroom, the saturation edge at the bench temperature less the largest forward base-collector voltage of tail, pair and cascode, settled
     - extracted
     - at least 0.1
     - 0.1192
     - V
     - ss_hot
     - 0.1192
     - 0.2154
     - met
   * - Output power at 6 GHz, +5 dBm drive, high range
     - extracted
     - at least 14
     - 16.024
     - dBm
     - ff_cold f0=6000000000.0 tstop=3.5e-08
     - 16.024
     - 16.024
     - met
   * - Output power at 12 GHz, +5 dBm drive, high range
     - extracted
     - at least 14
     - 15.983
     - dBm
     - ss_cold f0=12000000000.0
     - 15.983
     - 15.983
     - met
   * - Peak collector-emitter voltage of every output HBT at 6 GHz, +5 dBm drive, high range
     - extracted
     - at most 3.5
     - 3.0597
     - V
     - ff_cold f0=6000000000.0 tstop=3.5e-08
     - 3.0597
     - 3.0597
     - met
   * - Peak collector-emitter voltage of every output HBT at 12 GHz, +5 dBm drive, high range
     - extracted
     - at most 3.5
     - 2.7436
     - V
     - ff_cold f0=12000000000.0
     - 2.7436
     - 2.7436
     - met
   * - Output power at 7.5 GHz, +5 dBm drive, high range
     - extracted
     - at least 14
     - 14.405
     - dBm
     - ss_cold f0=7500000000.0
     - 14.405
     - 14.405
     - met
   * - Peak collector-emitter voltage of every output HBT at 6.5 GHz, +5 dBm drive, high range
     - extracted
     - at most 3.5
     - 3.1057
     - V
     - ff_cold f0=6500000000.0
     - 3.1057
     - 3.1057
     - met
   * - Peak collector-emitter voltage of every output HBT at 6.25 GHz, 85 C, 0.5 nH of supply feed, +5 dBm drive, high range
     - extracted
     - at most 3.5
     - 3.3705
     - V
     - ff_cold f0=6250000000.0 lfeed=5e-10 temp=85
     - 3.3705
     - 3.3705
     - met
   * - Peak collector-emitter voltage of every output HBT at 6.1 GHz, no supply feed inductance, +5 dBm drive, high range, at a tight step tolerance
     - extracted
     - at most 3.5
     - 3.5636
     - V
     - ff_cold f0=6100000000.0 lfeed=0
     - 3.5636
     - 3.5636
     - missed
   * - Peak collector-emitter voltage of every output HBT with no supply feed inductance, +5 dBm drive, high range
     - extracted
     - at most 3.5
     - 2.8313
     - V
     - ff_cold lfeed=0
     - 2.8313
     - 2.8313
     - met
   * - Peak collector-emitter voltage of every output HBT with 0.5 nH of supply feed, +5 dBm drive, high range
     - extracted
     - at most 3.5
     - 2.8054
     - V
     - ff_cold lfeed=5e-10
     - 2.8054
     - 2.8054
     - met
   * - High range over low range output power at the +5 dBm drive
     - extracted
     - at least 4
     - 5.6947
     - dB
     - ff_cold
     - 5.6947
     - 5.6947
     - met
   * - Low-range DC power over high-range DC power at the +5 dBm drive
     - extracted
     - at most 0.6
     - 0.5146
     - 
     - tt
     - 0.5146
     - 0.5146
     - met
   * - Output power after enable by iref with the drive present, 9 GHz, high range
     - extracted
     - at least 14
     - 16.288
     - dBm
     - ss_cold tstop=5e-08
     - 16.288
     - 16.288
     - met
   * - Peak collector-emitter voltage of every output HBT through enable by iref with the drive present
     - extracted
     - at most 3.5
     - 2.9451
     - V
     - ff_cold tstop=4.5e-08
     - 2.9451
     - 2.9451
     - met
   * - Peak collector-emitter voltage of every output HBT through enable by iref from an open pin with the drive present, 6 GHz, 85 C
     - extracted
     - at most 3.5
     - 3.026
     - V
     - ff_cold f0=6000000000.0 rsink=1000000000.0 temp=85 tstop=5e-08
     - 3.026
     - 3.026
     - met
   * - Collector common-mode impedance per side, 12 to 24 GHz, supply feed 0 to 0.5 nH
     - extracted
     - at most 5
     - 4.5806
     - ohm
     - ss_cold
     - 4.1032
     - 4.5806
     - met
   * - Lowest resonance of the impedance into vcc with 0.5 nH of supply feed
     - extracted
     - at most 6
     - 0.685
     - GHz
     - ss_cold
     - 0.6772
     - 0.685
     - met
   * - Q of the lowest resonance into vcc with 0.5 nH of supply feed
     - extracted
     - at most 2
     - 0.5331
     - 
     - ss_hot
     - 0.4482
     - 0.5331
     - met
   * - Least phase margin of the bias loops, both ranges
     - extracted
     - at least 45
     - 56.33
     - deg
     - ff_cold
     - 56.33
     - 72.95
     - met


Driven benches, each run of the same sign-off from its post (corner, then the frequency, supply feed or run length where a row sets one):


.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Pout (dBm)
     - PAE (%)
     - Pdc (mW)
     - Peak Vce (V)
     - Settled
   * - lsig_hi
     - tt
     - 18.1505
     - 31.2744
     - 198.7506
     - 2.6298
     - yes
   * - lsig_hi
     - ss_hot
     - 16.8351
     - 26.7715
     - 168.4232
     - 2.3517
     - yes
   * - lsig_hi
     - ss_cold
     - 16.2742
     - 26.3945
     - 148.6774
     - 2.3089
     - yes
   * - lsig_hi
     - ss_cold f0=12000000000.0
     - 15.9835
     - 22.6621
     - 161.0527
     - 2.3433
     - yes
   * - lsig_hi
     - ss_cold f0=7500000000.0
     - 14.4049
     - 18.8079
     - 129.7911
     - 2.1269
     - yes
   * - lsig_hi
     - ff_cold
     - 19.0857
     - 33.1270
     - 235.0176
     - 2.8017
     - yes
   * - lsig_hi
     - ff_cold f0=12000000000.0
     - 18.5496
     - 23.7428
     - 288.2813
     - 2.7436
     - yes
   * - lsig_hi
     - ff_cold f0=6000000000.0 tstop=3.5e-08
     - 16.0244
     - 15.9347
     - 231.3976
     - 3.0597
     - yes
   * - lsig_hi
     - ff_cold f0=6250000000.0 lfeed=5e-10 temp=85
     - 19.6025
     - 31.7148
     - 277.7587
     - 3.3705
     - yes
   * - lsig_hi
     - ff_cold f0=6500000000.0
     - 19.4690
     - 35.3491
     - 241.3898
     - 3.1057
     - yes
   * - lsig_hi
     - ff_cold lfeed=0
     - 19.0854
     - 33.1415
     - 234.8981
     - 2.8313
     - yes
   * - lsig_hi
     - ff_cold lfeed=5e-10
     - 19.0858
     - 33.1275
     - 235.0174
     - 2.8054
     - yes
   * - lsig_lo
     - tt
     - 11.3714
     - 10.3146
     - 102.2914
     - 2.0247
     - yes
   * - lsig_lo
     - ss_hot
     - 9.8723
     - 7.4530
     - 87.8580
     - 1.8154
     - yes
   * - lsig_lo
     - ss_cold
     - 9.2366
     - 6.8061
     - 76.7820
     - 1.8216
     - yes
   * - lsig_lo
     - ff_cold
     - 13.3916
     - 15.1786
     - 123.0220
     - 2.3076
     - yes
   * - powerup
     - tt
     - 18.1525
     - 31.2827
     - 198.7958
     - 2.6320
     - yes
   * - powerup
     - ss_hot
     - 16.8366
     - 26.7717
     - 168.4818
     - 2.3510
     - yes
   * - powerup
     - ss_cold
     - 16.2757
     - 26.3996
     - 148.7061
     - 2.3064
     - yes
   * - powerup
     - ff_cold
     - 19.0870
     - 33.1298
     - 235.0672
     - 2.8031
     - yes
   * - enable
     - ss_cold tstop=5e-08
     - 16.2876
     - 26.4431
     - 148.8994
     - 2.2905
     - yes
   * - enable
     - ff_cold f0=6000000000.0 rsink=1000000000.0 temp=85 tstop=5e-08
     - 16.4858
     - 17.8524
     - 231.6795
     - 3.0260
     - yes
   * - enable
     - ff_cold tstop=4.5e-08
     - 19.0904
     - 33.1085
     - 235.4097
     - 2.9451
     - yes


Model bench of the same sign-off at each corner: the transistors' and the model's output power at the +5 dBm drive, and the model's small-signal gain, output 1 dB compression point, saturated output, AM-PM at +5 dBm, and EVM and ACPR of 200 Msym/s records (root-raised-cosine, roll-off 0.35) at 6 dB below the saturated output:


.. list-table::
   :header-rows: 1

   * - Corner
     - Pout, transistors (dBm)
     - Pout, model (dBm)
     - Error (dB)
     - Gain (dB)
     - OP1dB (dBm)
     - Saturated (dBm)
     - AM-PM (deg)
     - EVM QPSK (%)
     - EVM 16-QAM (%)
     - ACPR 16-QAM (dB)
   * - tt
     - 18.15
     - 18.12
     - 0.03
     - 19.73
     - 14.46
     - 18.53
     - -10.08
     - 1.53
     - 3.96
     - -32.76
   * - ss_hot
     - 16.84
     - 16.85
     - 0.01
     - 17.63
     - 13.37
     - 17.37
     - -3.42
     - 1.49
     - 3.87
     - -32.97
   * - ss_cold
     - 16.27
     - 16.26
     - 0.01
     - 20.68
     - 9.18
     - 16.94
     - 3.36
     - 2.49
     - 6.49
     - -28.44
   * - ff_cold
     - 19.09
     - 19.10
     - 0.01
     - 22.68
     - 17.56
     - 19.11
     - -38.27
     - 1.77
     - 4.41
     - -31.77


The drawn block's own rows, from signoff/pa_output.toml in the same run:


.. list-table::
   :header-rows: 1

   * - Row
     - Source
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Output stage with the lumped balun into 50 ohm, driven at 9 GHz as the driver drives it at the +5 dBm input, output power
     - extracted
     - at least 14
     - 16.333
     - dBm
     - ss_cold
     - 16.333
     - 19.089
     - met
   * - Output stage with the lumped balun into 50 ohm, driven as above, peak collector-emitter voltage of every output HBT
     - extracted
     - at most 3.5
     - 2.7971
     - V
     - ff_cold
     - 2.3138
     - 2.7971
     - met


The drawn block's own rows, from signoff/pa_bias.toml in the same run:


.. list-table::
   :header-rows: 1

   * - Row
     - Source
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Drain-source voltage left to the PMOS feeds of the output reference branches, loaded by the output stage and driver
     - extracted
     - at least 0.15
     - 0.19656
     - V
     - ss_cold
     - 0.19656
     - 0.43964
     - met

.. end of results

The figures in the results tables come from the extracted netlists of the output stage and the bias block and the
schematics of the driver, the inter-stage network and the balun, which are never drawn, except the rows and
columns that name the model. Figures quoted from design notes name their run and netlist.
