Design review
=============

The plan was reviewed before design work by reading and hand calculation against the kit's model cards, and
findings 1 to 9 come from that review. The first cut, with every block as transistors, was then read and
simulated, with the project's benches and with separate decks that drove the top cell at other frequencies,
drives, envelopes and supply feeds. Findings 10 to 20 come from the first cut, and findings 21 to 24 from a
reading of the revised plan against the specification. Findings 25 to 32 arose during design work.

Each fault is described as it was found, with the figures of the design it was found in. The last column names
the rows of ``signoff/pa.toml``, the specification's limits included, and the tests that cover it now. A row
runs at all four corners unless a bench and a corner are given with it, and then CI runs it at that corner
only. For the project's own rows that corner is the binding one, and ``make own-corners`` runs them at the
other corners. Neither that target nor ``make feeds`` and ``make crossings`` is part of CI. A cover that is
not built yet is listed in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A driver without degeneration rectifies the 0.39 V peak that each base sees at +5 dBm. Its mean current
       reaches two to four times the budget and DC power about 260 mW at tt.
     - high
     - The driver is now an emitter-coupled pair on an npn13G2 tail, under a cascode, with no emitter
       degeneration. The pair can only steer the tail current between its sides, so its mean current stays at the
       tail current however hard it is driven. The input termination is tapped, and the bases see about 0.35 of
       the drive.
     - ``drv_ratio`` (lsig_hi), ``pae_hi``, ``pdc_hi`` (lsig_hi at tt)
   * - 2
     - Grounding vbo_b, the emitter of segment B's beta helper, starves the reference HBT and sends the whole
       branch current through the helper's base. The helper then draws tens of mA and heats.
     - high
     - In the low range an NMOS pulls the base of segment B's helper to ground and takes the feed's current, so
       the reference and the helper carry nothing. vbo_b rests on the helper's 1.6k bleed.
     - ``vbo_b_lo`` (lsig_lo), ``mu_dd_lo`` and ``mu_cm_lo`` (sp_lo), ``range_pdc_ratio`` (range at tt). lsig_lo
       and the bias bench print the low-range supply current.
   * - 3
     - A grounded vco_b leaves segment B's cascode with its emitter near 0 V, so it carries the whole collector
       swing. At ff_cold the low-range peak Vce passes 3.5 V.
     - medium
     - There is no separate vco_b. The cascode bases of both segments hang on vco through their damping resistors
       in both ranges. In segment B the low range cuts only the bias of the common-emitter devices.
     - ``vce_peak_lo`` and ``vcb_peak_lo`` (lsig_lo), with the peak taken over the whole run from the first cycle
       of drive. The range bench prints the low-range peak too.
   * - 4
     - A 55 to 70 ohm differential load does not fit a 1.9 V supply with a 0.6 to 0.7 V cascode knee, and psat_hi
       and pae_hi fail at the slow corners.
     - high
     - The balun transformer is fitted for a real part near 44 ohm differential at the collectors from 6 to 11
       GHz, its primary resonating the collector capacitance together with the 270 fF placed across it.
     - ``psat_hi`` and ``pae_hi``, binding at ss_hot and ss_cold, ``pout_6g`` (lsig_hi at ff_cold) and ``pout_12g``
       (lsig_hi at ss_cold), ``vce_peak_hi``, ``vce_peak_6g`` and ``vce_peak_12g`` (lsig_hi at ff_cold)
   * - 5
     - Gain falls by 3 to 4 dB from tt to ss_hot (lower gm at 85 C, both bandpass networks 5% low), more than the
       2 dB allowed.
     - high
     - The driver tail is a Vbe step held across rppd, so it is proportional to absolute temperature, and a share
       of the step grows where the HBT current gain is low. The pair's transconductance then does not fall with
       temperature as that of a fixed current would.
     - ``gain_hi`` (sp_hi)
   * - 6
     - With symmetric netlists and an ideal balun, mu_cm cannot see a common-mode loop inside the output stage.
     - high
     - The transformer model carries interwinding and winding-to-ground capacitance. Every RF decap is a
       cap_rfcmim with an estimated return inductance beside it, and the output cascode base decaps return
       through the dret strap. The kick benches, undriven, kick vcc inside the feed, the inter-stage tap, the
       collectors in both modes and both cascode base nets.
     - ``kick_hi``, ``kick_lo``, ``mu_cm_hi``, ``mu_cm_lo``, ``tests/test_kick.py``. ``make feeds`` runs kick_hi
       and sp_hi at interior feeds.
   * - 7
     - A settling test between two adjacent 10-cycle windows passes a run still 0.27 dB from its final value, and
       DC power is never tested.
     - medium
     - Driven benches start with the drive present from the first cycle. lsig_hi, lsig_lo and each range of the
       range bench last 25 ns, enable 26 ns, and powerup 65 ns with the drive from 40 ns. Output power and DC
       power of the last 10 cycles are compared with the 10 cycles that end 16.5 ns earlier, three self-heating
       time constants of 5.5 ns. A change of more than 0.05 dB in either fails the run after its figures are
       printed, and so does a run too short to hold the earlier window after the drive start.
     - posts of lsig_hi, lsig_lo, powerup, enable and range, ``tests/test_transient.py`` (drifting output,
       drifting supply current), ``tests/test_post_lsig.py`` (unsettled record, run too short),
       ``tests/test_post_range.py`` (unsettled low range)
   * - 8
     - 40 points a decade can step over a stability dip 2.4% wide, reading 1.11 where the true mu is 0.95.
     - medium
     - sp_hi and sp_lo sweep 200 points a decade up to 15 GHz and 400 above, and every local minimum of mu is
       refined on a finer grid of interpolated S-parameters.
     - sp_hi and sp_lo posts, ``tests/test_sparams.py`` (narrow dip, unequal dips in either order)
   * - 9
     - Seventeen long transients and a slow model bench do not fit 30 minutes of CI on 8 cores.
     - medium
     - Driven runs start from the operating point and last 25 ns, powerup takes a 50 ps maximum step for its
       undriven start, and own rows run in CI at their binding corner only. The driven decks solve with klu. In
       the last ``.ci/run`` (b736997) the model bench took at most 2.7 CPU minutes a corner and the whole CI 49.4
       CPU minutes, while two transients took 94 and 95 s. The spread between runs on the machine, about 25%,
       leaves the 1.5-minute budget of a transient without margin, and it stands in ``signoff/pending``.
     - CPU tally of each configuration printed by ``.ci/run``

Review of the first cut and of the revised plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - The first cut was saturated already at -5 dBm in (16.7 dBm out at tt), so +5 dBm was about 10 dB of
       overdrive, held back only by the self-bias of an 18k base ballast per device with a 12 ns time constant.
       With a 1 ns envelope rise the cascodes reached 4.3 V at tt, with the drive present from the first cycle
       5.6 V, and 6.5 V at ff_cold during a 15 ns ramp. Any burst start or modulated drive overstressed them.
     - high
     - The driver's tail bounds the drive into the output stage (finding 1). The output stage is biased by beta
       helpers through ballasts of 100 and 150 ohm, 600 ohm per device, for a bias time constant under 1 ns.
       Driven benches start with the drive present from the first cycle and take the peak stress over the whole
       run, the start included.
     - ``vce_peak_hi``, ``vce_peak_lo``, ``vcb_peak_hi``, ``vcb_peak_lo``, ``vce_peak_mismatch``, ``vce_peak_6g``
       and ``vce_peak_12g`` (lsig_hi at ff_cold), ``enable_vce_peak`` (enable at ff_cold),
       ``tests/test_post_lsig.py`` (peak stress includes the start)
   * - 11
     - At ff_cold a common-mode oscillation at 9 GHz grew under drive, the collectors' common mode rising from 2%
       to 99% of the differential in 7.5 ns. The 1.1 pF balun tap decap resonated with the 0.3 nH feed near 8.8
       GHz, and the 3 ohm inter-stage tap feed carried the signal back to the driver. The run settled only after
       80 ns, at 20.2 dBm, 352 mW and 4.45 V, while mu_cm and the kick rows passed.
     - high
     - The balun tap is fed from vcc through a 0.45 nH coil, which keeps the collectors' common-mode current out
       of vcc, and is damped by 5 ohm in series with 50 pF. The vcc entry has its own decap and a 2 ohm damper in
       series with 40 pF, so that the lowest supply resonance lies well below the band with a low Q. The
       inter-stage tap has its own decap and is fed through 10 ohm. Driven benches print the collectors' common
       mode over differential.
     - ``cm_ratio_hi`` (lsig_hi), ``supply_resonance`` and ``supply_q`` (zcm), ``kick_hi``, ``kick_lo``.
       ``make feeds`` runs sp_hi and kick_hi at 0.05, 0.1 and 0.2 nH.
   * - 12
     - The centre tap's second-harmonic short depended on the 0.3 nH feed. With a stiff supply the collectors'
       second harmonic nearly doubled and the settled peak Vce at tt reached 3.7 V, although the ports table
       allowed any feed up to 0.3 nH.
     - high
     - The second harmonic is terminated on chip by two series resonances. The tap decaps, six of 0.94 pF on
       their own straps, resonate with the windings' common-mode inductance near 13 GHz, and the two 540 fF caps
       across the primary return their midpoint through 58 pH for a trap near 20 GHz. The 0.45 nH tap coil hides
       the supply feed, and the rows run with feeds of 0 and 0.5 nH as well as 0.3 nH.
     - ``zcm_max`` (zcm, feeds of 0, 0.1, 0.3 and 0.5 nH), ``vce_peak_feed_0`` and ``vce_peak_feed_05`` (lsig_hi
       at ff_cold)
   * - 13
     - The first cut's cascode base regulators saw 0.4 V peak-to-peak of RF at their inputs, their set-point
       divider hung on vcc and their Miller nodes slewed. vco sat 58 mV low at 20 ns and crept for 80 ns, which
       set the 60 ns run length.
     - medium
     - No op-amp regulator is left. vco comes from a Vbe multiplier fed from vcc through 202 ohm with about 2.7
       mA standing current, which takes the cascode base current under drive. vcd is a filtered drop below vcc,
       two rppd with a cap_cmim between them, and vbd hangs a fixed drop below vcd on a sink that copies the sink
       reference.
     - ``bias_excursion_hi`` (lsig_hi), ``kick_hi`` and ``kick_lo`` (kicks into vco and vcd), ``loop_margin``
       (vco multiplier loop)
   * - 14
     - The low range was no second range. It lay 1.4 to 4.8 dB below the high range over corners, the low range
       at ff_cold (18.1 dBm) gave more than the high range at tt (17.2 dBm), and its peak Vce at ff_cold was 3.76
       V.
     - high
     - The range pin cuts segment B's bias (finding 2) and also lowers the driver tail, through a switched copy
       of the sink reference that takes part of the tail reference's feed.
     - ``range_step`` (range at ff_cold), ``range_pdc_ratio`` (range at tt), ``psat_lo``, ``vce_peak_lo``
   * - 15
     - The specification promises 14 dBm from 6 to 12 GHz, but the driven rows ran at 9 GHz only. At ss_hot the
       first cut gave 13.9 dBm at 6 GHz and 11.0 dBm at 12 GHz, with 8% PAE at 12 GHz.
     - high
     - The inter-stage network's output coils resonate the output stage input near 10 GHz, so the base swing
       under drive rises toward 12 GHz, and the PTAT tail gives more drive at ss_hot (finding 22). Own rows drive
       lsig_hi at 6 and 12 GHz.
     - ``pout_6g`` (lsig_hi at ff_cold) and ``pout_12g`` (lsig_hi at ss_cold), ``vce_peak_6g`` and ``vce_peak_12g`` (lsig_hi at
       ff_cold). PAE at the band edges is printed but has no row.
   * - 16
     - Six bias feedback loops of the first cut had no loop-gain run and no row, and their printed step responses
       were not judged.
     - medium
     - The loops bench opens each listed bias loop with a Tian probe at a resistor terminal and takes its phase
       margin in both ranges. It lists segment A's helper, segment B's helper (high range only, as the low range
       holds it off), the vco multiplier and the tail reference.
     - ``loop_margin`` (loops), ``tests/test_loops.py``
   * - 17
     - A .nodeset in the bias netlist steered every bench that started from an operating point into the wanted
       state, although a second stable state of the driver bias was known. Enable by a step of iref, the
       documented way to turn the PA on, was never run.
     - medium
     - The circuit files hold no .nodeset or .ic. Bleeds hold the mirrors and the helpers off while iref is zero.
       The enable bench has vcc and the +5 dBm drive present from the start and steps iref on at 1 ns, and the
       bias bench also runs with iref held off.
     - ``enable_pout`` (enable at ss_cold), ``enable_vce_peak`` (enable at ff_cold), ``powerup``, ``powerup_tt``
       (powerup at tt), and ``tests/test_circuits.py``, which fails on a .nodeset or .ic card in any circuit file.
   * - 18
     - An lsig run of the first cut cost 3.3 to 3.6 CPU minutes at tt and 5.9 at ff_cold, powerup 14 to 19, and
       CI 146 to 184 CPU minutes in all. reltol has to stay at 1e-4, since 1e-3 moves Pout by 0.2 dB. The bias
       block took 78% of each Newton iteration, half of it in the PSP model of its 36 hv MOS, and the 1 ps tstep
       of powerup capped the steps of its undriven start.
     - medium
     - The bias is built mostly of HBTs and rppd, with few hv MOS. Driven runs last 25 ns, since the output bias
       time constant is now under 1 ns, and powerup takes a 50 ps maximum step. reltol stays at 1e-4, and trtol
       30 takes 40% fewer steps than the default for at most 0.01 dB. Own rows run in CI at their binding corner
       only.
     - CPU tally printed by ``.ci/run`` for each configuration, against 45 CPU minutes for pa.toml and 60 for
       the whole CI, and the CPU of each driven run in design note Transient step control.
   * - 19
     - The lumped coils and the transformer held their series resistance at its 9 GHz value, so Q rose with
       frequency to about 45 at 27 GHz, and the harmonic terminations that bound the peak Vce looked better than
       they were.
     - medium
     - Each winding of the coil and transformer models is a skin-effect ladder, a DC resistance and the coupled
       inductance in series with two parallel R-L sections, whose resistance grows in proportion to frequency. Q
       holds near its stated value from 6 to 27 GHz, and the DC resistance is 0.26 of the 9 GHz resistance.
     - every bench through ``circuits/passives.spice``, in particular ``zcm_max``, the mu rows and the vce_peak
       rows, and ``tests/test_passives.py``, which holds the coil model's Q within 2% of 15 from 6 to 27 GHz
       and its DC resistance below the 9 GHz resistance. The transformer's windings use the same ladder and
       have no test of their own.
   * - 20
     - The first cut's block benches held the neighbouring nets with ideal and controlled sources, so the limit
       of the reference sink never showed at block level.
     - medium
     - The bias bench is the whole amplifier, undriven. The driver bench loads the driver with the real bias,
       inter-stage network, output stage and balun and drives it from 2 x 50 ohm. The output bench drives the
       output stage through the real driver and inter-stage network from the +5 dBm source, on the real bias and
       balun. No ideal or controlled source stands in for a block.
     - ``bias_headroom`` and ``bias_headroom_drv`` (bias), and the drawn blocks' own rows ``output_pout`` and
       ``output_vce_peak`` (``signoff/pa_output.toml``) and ``bias_headroom`` (``signoff/pa_bias.toml``).
   * - 21
     - A fully switched pair on a tail, under a cascode, needs about 1.9 to 2.3 V at ss_cold (a Vbe of 0.94 V,
       0.33 V of common-emitter lift at 0.38 V peak per base, and the collector resistance), more than the 1.88 V
       left on chip.
     - high
     - The input termination is tapped, so the bases see about 0.35 of the drive. The tail runs on 11.4 ohm of
       rppd, vcd sits 0.15 V below vcc and vbd a fixed drop below vcd. The headroom is judged against the
       saturation edge of the kit's npn13G2 at the bench temperature, the forward base-collector voltage at which
       the model loses 1% of its collector current.
     - ``stack_headroom`` (lsig_hi at every corner)
   * - 22
     - A drive flat over the band leaves no window. 14 dBm at ss_hot needs at least 0.093 V of base swing, 3.5 V
       at ff_cold allows at most 0.119 V (2.2 dB more), and a tail that follows iref gives ff_cold a further 0.87
       dB.
     - high
     - The driver tail is an 8:1 copy of a replica whose emitter resistor holds the Vbe step of two HBTs at an
       8:1 density ratio, so the tail is proportional to absolute temperature and hardly depends on iref. The
       tail resistor is the same rppd as the inter-stage loading, and a further HBT adds to the step where the
       current gain is low. The window over corners, 6 to 12 GHz and both ends of iref is tabulated in the note
       Drive window of the output stage.
     - ``pout_6g`` (lsig_hi at ff_cold) and ``pout_12g`` (lsig_hi at ss_cold), ``vce_peak_6g`` and ``vce_peak_12g`` (lsig_hi at
       ff_cold), ``psat_hi``, ``vce_peak_hi``
   * - 23
     - A single series resonance of the tap decap near 17 GHz leaves 0.71 of the bare winding's reactance at 12
       and 24 GHz, the second harmonics of the band edges. A decap large enough for the feed resonance also
       resonates in band with a feed near 0.056 nH.
     - high
     - The termination uses the two series resonances of finding 12, and the 0.45 nH tap coil hides the supply
       feed. The tap and the vcc entry carry dampers, so that the decaps damp the feed rather than resonate with
       it. The zcm bench is an .ac run of the collectors' common-mode impedance from 12 to 24 GHz at four feeds
       and of the supply impedance at 0.5 nH.
     - ``zcm_max``, ``supply_resonance`` and ``supply_q`` (zcm). ``make feeds`` runs sp_hi and kick_hi at 0.05,
       0.1 and 0.2 nH.
   * - 24
     - Thirteen driven transients a corner, with mismatch and the model, came to 57 to 86 CPU minutes before any
       drawn block, over the 60 minute target.
     - medium
     - Own rows run in CI at their binding corner only, and ``make own-corners`` runs them at the other corners.
       Interior feeds and the crossings of the specification's ranges are the targets ``make feeds`` and
       ``make crossings``, which CI does not run. The references are built of HBTs and rppd.
     - CPU tally printed by ``.ci/run``

Found during design
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - With no feed impedance on vcc the centre taps are ideal RF grounds, so poor decoupling, supply ringing and
       rail coupling between stages never show.
     - high
     - Every bench feeds vcc through 0.3 nH and 0.2 ohm unless a row sets another feed, and the kicks act on the
       macro side of that feed. The first kick run found a common-mode loop through the centre taps, which then
       shared vcc. The inter-stage tap now has its own decap behind 10 ohm, and the balun tap sits behind its
       0.45 nH coil (finding 11).
     - ``kick_hi``, ``kick_lo``, ``vce_peak_feed_0`` and ``vce_peak_feed_05`` (lsig_hi at ff_cold),
       ``supply_resonance``, ``supply_q``, ``zcm_max``, and the sp and lsig rows at 0.3 nH
   * - 26
     - Once pa_output is drawn and extracted, its cascode base decaps return to gnd with no inductance, so the
       extracted runs lose the base inductance that can make the cascode unstable.
     - high
     - In the schematic pa_output brings its cascode base decap returns out on the dret pin, and the top level
       returns dret to ground through 20 pH. The drawn pa_output must keep that pin apart from gnd. The drawing
       and its extraction are not built yet.
     - ``kick_hi``, ``kick_lo``, ``mu_cm_hi`` and ``mu_cm_lo`` on the schematic. The extracted runs come with the
       pa_output layout, which is listed in ``signoff/pending``.
   * - 27
     - A classic beta helper on the driver branch, once the emitter drop is copied, leaves the PMOS feed 0.02 V
       or less at 1.9 V and -40 C, and the driver current collapses at ss_cold.
     - high
     - The driver branch has no beta helper. In the tail reference qa, on a PMOS feed, drives vtd, which sits one
       Vbe and the replica's emitter drop above ground. The sink reference's feed stands on one Vbe and an
       emitter resistor. The bias bench takes the drain-source voltage of both feeds.
     - ``bias_headroom_drv`` (bias), ``loop_margin`` (tail loop)
   * - 28
     - Enabled from an open iref pin, the tail overshoots, and the peak Vce reaches 3.624 V at ff, 85 C, 2.1 V
       and 6 GHz.
     - medium
     - Tail reference's Miller capacitor doubled to 0.3 pF (design note Bias at enable).
     - ``enable_vce_peak_hot``
   * - 29
     - Between the band edges, 7.5 GHz at ss_cold gives 13.61 dBm and 6.5 GHz at ff_cold 3.574 V.
     - medium
     - vco raised to 1.58 Vbe, tail resistor half rsil, inter-stage and balun retuned, a 0.15 pF filter at the
       vco multiplier's base, 30 and 35 ns runs where self-heating drifts (design note Inside the band).
     - ``pout_7g5``, ``vce_peak_6g5``
   * - 30
     - pdc_hi holds at 9 GHz only. At tt the DC power exceeds 200 mW near 6 GHz and from 10 to 12 GHz.
     - low
     - The row names 9 GHz, and the datasheet says so.
     - ``pdc_hi``
   * - 31
     - Peak Vce 3.507 V at ff, 85 C, 6.25 GHz and 0.5 nH of feed, and 3.539 V at 6.1 GHz and -40 C.
     - medium
     - vco part rsil and stiffer, balun series cap 395 fF (design note Peak collector-emitter voltage at the
       lower band edge).
     - ``vce_peak_6g25_hot``
   * - 32
     - Peak Vce 3.5636 V at ff_cold, 6.1 GHz, no feed, solved at trtol 0.1; trtol 30 reads 3.4667 V.
     - medium
     - None yet: vco's shunt cannot source the saturated cascodes' base current; three attempts failed (design
       note Output step near the lower band edge at ff_cold).
     - ``vce_peak_6g1_tight``, in ``signoff/pending``
