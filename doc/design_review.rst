.. ===========================================================================
.. design_review.rst  review findings and the runs that cover them
.. ===========================================================================

===============================
cabslopetherm design review
===============================

1. Findings
===========

The architecture was reviewed before any circuit existed, by reading and hand
calculation, and each finding below was folded into the plan. A second reading
of the plan added R10. The table gives the failing case, its severity, the fix
and the test or run that now covers it. Figures named in the last column are
in the README results table with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Comparator pairs each carry the whole held voltage (0.28 V at code 224)
       and a weakly inverted pair steers fully, so a 1% tail mismatch moves the
       trip by 16 codes. pfet_01v8 leaves 0.14 V of input range at ss, 1.7 V,
       -40 C.
     - serious
     - Pairs crossed (vop against the ramp, von against its start level), ramp
       started 80 mV below the output common mode, poly degeneration,
       pfet_01v8_lvt inputs.
     - comparator_trip bench (trip error at 0.05, 0.16 and 0.30 V, project
       row comparator_trip_linearity, met at tt, ss and ff), INL rows on the
       model (pending).
   * - R2
     - Seven rounded 8-bit codes leave up to 0.8 LSB after the fit, half of the
       0.8% residual row, and make the curvature ratio meaningless.
     - serious
     - Residual and curvature rows read the interpolated code (count less the
       fraction of the deciding period since the preamplifier crossed zero,
       the crossing placed between samples taken 50 ns ahead of the deciding
       edge and the edge before, clear of the latch's kickback); the
       integer-code residual is printed beside it. Curvature runs the core's
       schematic ahead of the sign-off netlist.
     - sweep_wide, curvature, tests of the interpolation (with a kickback
       glitch of either sign) and fit (tests/test_interp.py,
       tests/test_fit.py), sensor_dc and sensor_dc_tc2zero benches.
   * - R3
     - A plain .ac run of a switched-capacitor loop linearises a state with no
       current in the switched capacitor and floating summing nodes.
     - serious
     - Ramp loop margin from the overshoot of a small step with the clock
       running. Gain-stage loops linearised at the amplify phase with the
       floating nodes set from a transient, with the operating point checked
       against it.
     - ramp_loop and ota_loop benches at every corner, -40 and 125 C.
   * - R4
     - The wide error budget summed to 4.7 to 5.0 C against the 5.0 C row once
       the slope target, residual difference and ramp leakage were counted.
     - serious
     - One 1.2% slope-spread target, residual 0.2% booked as a difference,
       ramp leakage below 0.05% and slope change below 0.15% from 27 to 125 C.
     - sweep_wide at every corner, ramp_tran bench (slope at 27 and 125 C,
       leakage).
   * - R5
     - With one CMFB refresh a conversion, the first conversion after power-up
       starts with 0.2 V of common-mode error, beyond the comparator's range.
     - major
     - clk runs whenever en is high and the CMFB is refreshed every four
       cycles while idle and through sampling.
     - conversion bench (supply and en from discharged capacitors, output
       common mode at cycle 17 printed as vcm17).
   * - R6
     - An 8-bit counter wraps at 256, and an offset added before the clamp
       turns out-of-range readings into plausible codes.
     - major
     - 9-bit saturating count, offset in 10-bit signed arithmetic, code 0
       and 255 reserved for under and over range, readings held within 1 to
       254.
     - tests/logic/tb_tsense_ctrl.sv (under range and over range with
       nonzero offsets, start while busy, reset in mid-conversion, phase order),
       run by tests/test_logic.py.
   * - R7
     - Noise of the trim conversion and of the reading adds 0.21 C at 3 sigma
       in the fine range.
     - major
     - Noise is a line of the budget (0.025 C rms a conversion, Cs of about
       6 pF a side).
     - Not yet run: the .noise estimate of the chain is pending.
   * - R8
     - Serial sweeps take most of the CI time.
     - major
     - Sweeps run their temperatures as parallel ngspice processes, one thread
       and one folder each.
     - Measured conversion time in the README; CI wall time of each landing.
   * - R9
     - The ramp reset to vss and a sampled start level leak at 125 C
       (12 mV, about +9 C at ff).
     - serious
     - Ramp reset to vstart (0.42 V) so that the off switch has negative VGS,
       and vstart itself is the comparator's start level.
     - ramp_tran bench (leakage and slope at 27 and 125 C), sweep_wide at
       125 C.
   * - R10
     - Start-up was tested only with a supply ramp, whose displacement current
       can start a loop whose start-up branch is dead.
     - major
     - The startup bench also raises en with the supply standing and every loop
       settled at zero current, and reports the slower time. The sweeps start
       each conversion 50 us after such an en edge.
     - startup bench (both cases), sweep_wide, sweep_fine, fine_span.

2. Review of the first circuit
==============================

The netlists, benches and records of the first circuit were read as at a
design review. The only simulations of that reading were a lone resistor
segment, a probe of a head-scale override, the sensor pair with plain heads
of chosen coefficients, and the comparator alone with mismatch. Each finding
is entered below with the run that now covers it. Figures are from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The preamplifier gain of 0.42 to 0.53 passes the latch and follower
       mismatch to the input. comparator_offset, 30 samples at tt: 24.3 LSB
       of offset at one sigma, and a trip that moves from its 27 C value by
       -3.54 to +3.46 LSB at -40 C and -4.42 to +5.43 LSB at 125 C at three
       sigma, which the 27 C trim cannot remove. With the unused latb pin
       and its bench buffer removed, the same seeds draw other mismatch:
       33.4 LSB, -4.01/+3.90 and -4.86/+4.92 LSB.
     - serious
     - Not fixed. Three attempts with a second resistor-loaded stage and a
       StrongARM latch (doc/records/comparator_offset.rst) reached 5.3 LSB of
       offset and +-0.80 and -1.26/+1.12 LSB of drift, but the best of them
       tripped at the first decision at ff, 125 C, so the present comparator
       stays.
     - comparator_offset bench, rows comparator_drift_m40,
       comparator_drift_125 and comparator_offset (pending).
   * - R12
     - The curvature correction rests on the resistor heads, whose
       temperature coefficient the loaded models set to zero. With the kit's
       draft head coefficients the sensor residual is 4.51% at tt (4.41% ss,
       4.66% ff); with heads that track the body 0.78%.
     - serious
     - Not fixed. A bench-only segment model (benches/sensor_heads.inc,
       calibrated to the kit within 1e-6 mV) measures the dependence. Three
       attempts at a correction from generic poly bodies
       (doc/records/sensor_heads.rst); the third met every sensor gate with
       draft heads at 0.19% but widened the slope spread to 1.43% and cut the
       tc2-zero residual to 0.18%, so it was not taken. The datasheet names
       the dependence as the main risk.
     - sensor_heads bench, rows sensor_residual_draft_heads (pending) and
       sensor_heads_calibration.
   * - R13
     - Over and under range are decided before the offset is added, and the
       wide range has no centring. wide_spread, 30 samples at tt: the
       untrimmed wide held output of the sensor pair and gain stage spreads
       by 18.5 LSB at -40 C and 18.2 LSB at 125 C at one sigma, so a large
       share of dies reads 255 at 125 C (ff sits at 250) or 0 at -40 C.
     - serious
     - Not fixed. The spread comes mostly from the sensor pair's untrimmed
       offset; room for it needs a wide-range centring step, whose plan
       (a fixed charge) the review of the changed plan showed too small
       (case C1).
     - wide_spread bench and rows wide_held_spread_m40, wide_held_spread_125,
       comparator_offset, wide_room_low (met) and wide_room_high (pending).
   * - R14
     - The bridged copy of fine_in and the logic's registered range were both
       named d_fine, so two drivers met on the range node.
     - major
     - The bridged copy is d_fine_in.
     - range_change bench (a fine conversion then a wide one in one transient
       against a lone wide conversion, row range_change), test_build (every
       XSPICE output node has one driver).
   * - R15
     - The start-up of the gain stage's bias loop and of the ramp's reference
       loop was shown only inside whole conversions.
     - major
     - Both loops are started in the startup bench with the real bias
       generator and loads. The ramp's reference loop took 70.8 us at ss and
       -40 C; its Miller capacitor is now 5 pF with 0.88 Mohm (was 10 pF and
       0.55 Mohm), which gave 50.0 us there and at least 66 degrees of
       margin (doc/records/startup_loops.rst). Read as R23 asks and with x
       held at vss until ib flows, it now takes 43.9 us.
     - startup bench (supply ramp and en on a standing supply), rows
       startup_gain and startup_ramp.
   * - R16
     - Noise unmeasured (R7 of the plan). Now estimated at 2.30 C at three
       sigma at tt (1.89 C ss, 2.82 C ff) against the 0.21 C of the fine
       budget. The sensor pair's own noise, about 0.9 mV rms across Cs, is the
       cause; the OTA and kT/C give 0.20 C.
     - major
     - Not fixed. The plan sized Cs for kT/C alone; the sensor's noise needs
       a filter or averaging of its own.
     - noise bench, an estimate from .noise and the sampled kT/C, row
       noise_3sigma (pending).
   * - R17
     - The mismatch row holds the sensor pair and the gain stage only, while
       the comparator's offset and the ramp's mismatch also move a trimmed
       reading with temperature.
     - major
     - Recorded once, outside CI, with every block mismatched.
     - doc/records/channel_mismatch.rst.

3. Review of the changed plan
=============================

The changes proposed after the first circuit (a second preamplifier stage in
the comparator, an early end of conversion, a fixed centring charge in the
wide range, and command benches whose ngspice processes are bounded by the
run's count) were read by a reviewer with no part in them, given only the
specification, the plan and the changes. Of these, the early end of
conversion and the bounded process count were built. The comparator change
was attempted and not taken (R11), and the fixed wide centring charge was not
built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A comparator offset of 24 LSB at one sigma and the sensor pair's spread
       exceed the 18 codes that a fixed wide centring charge leaves at each
       end, and the second preamplifier stage multiplies its own pair offset
       by the inverse of the first stage's gain.
     - serious
     - Rows on the comparator's offset (at most 4 LSB at one sigma) and the
       wide held spread; the fixed charge was not built.
     - comparator_offset, wide_spread, wide_room_low and wide_room_high.
   * - C2
     - A second stage with res_high_po loads on a mirrored tail does not hold
       its output at 0.5 V over temperature, which can starve an NMOS latch at
       ss, 1.7 V, -40 C.
     - major
     - Not built (R11 attempts kept the followers or used a PMOS latch).
     - comparator_trip at ss, if a new comparator is taken.
   * - C3
     - A comparator drift of 1 LSB (0.84 C) added to the 4.27 C of the wide
       budget at 125 C gives 5.11 C, over the 5 C row.
     - major
     - The drift rows are held at +-1 LSB as the finding of R11 asks; the
       budget keeps 0.4 LSB as the design target.
     - comparator_drift_m40, comparator_drift_125.
   * - C4
     - The early end and a larger step alone leave a conversion at 77 to
       123 s, and running each command bench's conversions in series puts the
       14 of curvature on one lane.
     - major
     - Latch clock gated by the ramp reset and a pool of lanes shared by
       every command bench, sized so that signoff's cores and the pool add up
       to the machine's. A looser trtol (3 or 7) made the latch decide wrongly
       in some conversions and was not kept (doc/records/conversion_sim_time.rst),
       so the CPU time of a run is still over its bound (README).
     - conversion_sim_time record; CI time in the README; test_lanes.
   * - C5
     - A wide-spread row built from whole conversions of 30 samples would
       cost more than the run.
     - major
     - The spread is taken from the sample-and-amplify deck in the wide range
       at -40 and 125 C, and from the comparator bench, as root sum of
       squares in the room rows.
     - wide_spread, comparator_offset.
   * - C6
     - "18 + count + 3" would put done after cycle 274 for counts 254 and 255,
       and logic that ends on the cycle number could then read 255 for an
       in-range input.
     - minor
     - One rule: the conversion ends on the edge after the trip is
       registered, or at cycle 274 with no trip, so done comes 20 + count
       cycles after start (275 with no trip).
     - logic bench: counts 0, 1, 254, 255 and no trip with offsets of both
       signs, the length of every conversion, a start held across the ending
       edge and a reset in the last cycle.

4. Review of the aligned start
==============================

A conversion now begins on the clock edge that ends the four-clock refresh
pattern, 0 to 3 clocks after its start is taken (design notes 4.16). The
changed pin and phase rows were read by a reviewer with no part in them,
given only the specification, the plan and the change, who reasoned through
the cases without simulating. The findings and what was done are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The change does not say at which cycles the refresh and ramp
       reference phases fall. With cm2 at cycle 8 the last share would land
       just before the sampling switches open, and the plan still says the
       CMFB is refreshed each clock.
     - major
     - With cycle 0 on pattern 0, cm1 and p1 are high in cycles 0, 4 and 8,
       and cm2 and p2 in cycles 2 and 6, so the last share is in cycle 6,
       three cycles before the sampling switches open in cycle 9. The
       refresh runs on every fourth clock, as it has since the first
       circuit.
     - Logic bench: the phases stand at the same cycles in every conversion.
   * - S2
     - The held output common mode depends on the pattern phase (0.495 V
       against 0.555 V). At 0.555 V each comparator pair would carry up to
       135 mV at the trip near code 0, over the plan's 80 mV.
     - major
     - The aligned phase holds 0.495, 0.487 and 0.505 V at tt, ss and ff
       (conversion bench, vcm17, CI run of commit 2aab300), so a pair
       carries at most about 85 mV, at ff, 5 mV over the plan's figure. The
       held common mode is printed by the conversion bench and quoted in the
       README; the refresh itself was not changed.
     - conversion (vcm17) at tt, ss and ff.
   * - S3
     - A logic bench that never changes the inputs between the taking edge
       and cycle 0 passes a design that registers them at cycle 0.
     - major
     - Bench cases added: a start taken at each pattern value (cycle 0 on
       pattern 0, 3 - value clocks later), a second start while waiting with
       fine, trim and offset changed, en falling and a reset while waiting,
       and start held high.
     - tests/logic/tb_tsense_ctrl.sv.
   * - S4
     - The effect of rst_n on the pattern and phases is not stated, and a
       reset with en high jumps the pattern.
     - minor
     - rst_n clears the pattern and holds every phase low, as before. The
       jump disturbs the ramp reference as a restart of the pattern did
       (about 0.2 LSB), so a start must wait 50 us after a reset as after
       en; stated in the datasheet.
     - Logic bench reset cases; datasheet pin table.
   * - S5
     - The model's block benches must run the same pattern alignment as the
       channel.
     - minor
     - To be built with the model.
     - signoff/pending (behavioural_model).
   * - S6
     - The conversion bench always starts at the same place in the pattern,
       so it never sees the 3-clock wait.
     - minor
     - The worst case is set by analysis: 1 + 3 + 275 clocks (279 us)
       from the start pulse, under the 300 us row; the bench measures from
       the start pulse.
     - Datasheet pin table; logic bench wait check.
   * - S7
     - A start taken just before en falls is dropped, and done, which fell
       when the start was taken, stays low.
     - minor
     - Stated in the datasheet; starting within 3 clocks of en falling is
       outside the pin table's use.
     - Logic bench: en falling while waiting.
   * - S8
     - "The next edge that ends a pattern" can be read as four clocks when
       start is taken on that edge.
     - minor
     - The datasheet gives 0 to 3 clocks.
     - Datasheet pin table.

5. Review of a shared conversion bench, not built
=================================================

To save CPU time it was proposed that every command bench raise en with the
supply and start at 50 us, as the conversion bench does, and that the
conversion bench become a command that reads the wide sweep's conversion at
the corner temperature from the store of conversions. A reviewer with no part
in the proposal, given only the specification, the plan and the change, found
the faults below, and the change was not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At ss, 1.7 V and -40 C the supply and en are up only at 10 us, so a
       start at 50 us comes 40 us after en, inside the pin table's 50 us,
       while the ramp reference needs about 50 us there. Every accuracy row
       would then also measure a start-up shortfall that the pin table
       allows.
     - serious
     - Not built. The accuracy benches keep en at 10 us on the standing
       supply and the start 50 us later; the conversion bench keeps its own
       deck as the margin check of a start 50 us after the supply.
     - sweep_wide, sweep_fine, conversion.
   * - P2
     - With the change no whole conversion would raise en on a standing
       supply at any corner, and the two paths were measured equal only at
       tt, 27 C.
     - major
     - Not built; both paths stay in CI (conversion bench and the sweeps).
     - conversion, sweep_wide.
   * - P3
     - Moving the conversion rows into Python measurements without
       known-answer tests could pass a dropped sign or a halved charge under
       the one-sided power limit.
     - major
     - Not built; the conversion bench stays a deck.
     - conversion.
   * - P4
     - The saving was overstated (three short conversions of about 300 s).
     - minor
     - Not built.
     - -
   * - P5
     - A store without a write rule could serve a partly written conversion,
       and its name leaves out the kit models and the simulator build.
     - minor
     - The store locked each name and marked a conversion complete before
       it was read. It was later removed whole (R18), so nothing is served
       from an earlier run.
     - tests/test_runs.py.

6. Review of the corners and cost work
======================================

The netlists, benches, records and one CI run of the corners and cost work
were read as at a design review, with a clean-clone CI run, ``.noise`` of
the sensor pair alone on its sampling load at tt, ss and ff, the pair's
outputs at 1.7, 1.8 and 1.9 V, and the waveforms of the wide conversion at
tt, 27 C. The findings below that concern the sensor pair, the benches and
the die-level budget are entered here with the run that now covers them.
R21, R23 and R24 concern the drawn core and two start-up and leakage rows,
and are entered with the drawn core. R22 concerns the logic and is entered
with the logic's bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The store of conversions let a bench read the waveforms of a
       conversion that another bench or an earlier run had simulated, under
       a key that left out the kit's model files and the ngspice build, so a
       changed model could read stale codes without a word.
     - serious
     - The store is removed. Each command bench simulates every conversion
       that it reports in its own run folder and clears the folder's
       waveforms and log before ngspice starts; the curvature bench
       simulates its own 14 conversions, and make channel, sweep and trim
       simulate on every call.
     - tests/test_runs.py (two benches of one setting each simulate, a
       second run simulates again, a failed run leaves no waveforms), and
       every command bench of the CI run.
   * - R19
     - The sensor pair alone on its two 5.9 pF sampling loads gave 900 uV
       rms across the plates at tt (748 uV above 100 kHz), and the noise
       row read 2.30 to 2.82 C at three sigma against 0.21 C.
     - serious
     - The pair runs at four times the current with strong-inversion
       mirrors and gate capacitors on both outputs, and the gain stage has
       18 Cs units a side and an OTA with strong-inversion fold sinks. The
       pair gives 161 uV across 18 Cs units at tt, and the estimate reads
       0.39 to 0.49 C (CI run of commit 7dabaf0). Still missed; the flicker of the PTAT loop's mn1
       alone is above the pair's allowance.
     - noise bench, row noise_3sigma at tt, ss and ff (pending with its
       attempts in the sensor-pair and gain-stage noise records).
   * - R20
     - vptat - vctat moved by 4.4 mV for 100 mV of supply at tt (183.2,
       187.6 and 191.8 mV at 37 C), so a die trimmed at 1.8 V would read
       about 2.7 C low at 1.7 V. No corner moves the supply between trim and
       reading.
     - serious
     - Wide-swing PMOS cascodes on the loop and output mirrors, an NMOS
       cascode on the 1:8 device's drains biased from a long-channel diode.
       The shift is 0.056 to 0.084 C at the three corners, against 2.80 C
       before on the same bench.
     - sensor_supply bench, row sensor_supply (at most 0.1 C) at tt,
       ss and ff; a fine trim at 1.8 V read at 1.7 and 1.9 V, recorded
       once outside CI (supply record).
   * - R21
     - The curvature conversions included the sign-off netlist and then
       tc2_zero.inc, with no schematic core ahead of the netlist. Once the
       core has a layout key, both sets would run on the extracted core,
       while the specification judges the row on the schematic.
     - major (latent)
     - Both sets include the schematic sensor_core, ptat_cell and ctat_cell
       ahead of the sign-off netlist. ngspice keeps the first .subckt of a
       name and ignores a later one with a warning (a deck with 1 and
       2 kohm definitions of one name read 1 kohm), so the schematic core
       is simulated whatever the netlist holds. Other benches keep the
       netlist's core, which is now the extracted one.
     - tests/test_curvature_deck.py (ngspice keeps the first definition,
       and every deck of both sets, built with an extracted-looking
       sensor_core in the netlist, uses the schematic cells); curvature
       bench at tt, row curvature_gain.
   * - R22
     - In ``tsense_ctrl`` busy and the count ignored en. With en falling at
       cycle 100 every bias current stops, the latch decides on its own
       imbalance, and done rose with 255 or a plausible code that nothing
       marked invalid.
     - major
     - en low at a clock edge aborts the conversion. busy clears, done
       stays low (it is cleared when the start is taken), and the phases
       return to their reset values on that edge, smp half a clock later.
       A done already high when en falls while idle is kept, because its
       code was counted with the biases on.
     - tests/logic/tb_tsense_ctrl.sv (en falling in the ramp and on the
       ending edge, 4,366 checks passed); logic_bench around the model
       (en falling in sampling, amplify and the ramp), rows logic_failures
       and logic_unknown_outputs, 0 and 0 (signoff sim at tt, model); abort
       bench, row abort_no_done, done_rises 0 with en falling 25 us after
       start, 4 ramp cycles in, and the phases at reset 3 us later
       (signoff sim at tt, extracted sensor core and schematic blocks). The
       logic as it was gives done_rises 1 on the deck's first form, with en
       falling 60 us after start (plain ngspice at tt, scratch copy).
   * - R23
     - ramp_us was the last sample outside the 0.1% band on a 0.2 us grid,
       a lower bound, and read 50.0 us at ss and -40 C against the 50 us
       row.
     - moderate
     - The pattern averages are integrated on the simulator's steps and
       read on a 0.02 us grid, each figure the interpolated time after
       which the average stays in its band; the circuit as it was then
       read 49.88 us. While ib is off, leakage lifted x to about 1.58 V
       and the loop dragged it to 0.96 V after en. A weak pull-up against a
       mirror of ib now holds x at vss until ib flows (design note 3.12).
       The gain-stage figure is read the same way.
     - startup bench, row startup_ramp at tt, ss and ff, -40 and 125 C:
       43.9 us at worst (ss, -40 C, supply ramp, signoff sim, schematic
       core); ramp_loop, ramp_tran and a conversion at ss unchanged.
   * - R24
     - leak_pct is signed and its row bounded it from above only. At ff it
       reads -0.016%, so a leakage ten times the budget of that sign would
       pass.
     - moderate
     - ramp_tran prints the magnitude, leak_abs_pct, beside the signed
       figure, and the row ramp_leakage bounds the magnitude at 0.05%.
     - ramp_tran, row ramp_leakage at tt, ss and ff: 0.0031, 0.0024 and
       0.0158% (signoff sim, schematic).
   * - R25
     - At three sigma the comparator's trip drift is +-4.9 LSB (0.37 C in
       the fine range), which with the pair and gain-stage mismatch and the
       noise allowance passes +-0.5 C on a die.
     - major
     - Not built in this work. The comparator is unchanged and its three
       recorded attempts stand; an auto-zero during the ramp reset is the
       fix named, once the rest of the specification stands.
     - comparator_offset bench (rows pending), and the whole-channel
       mismatch record, run again with every block mismatched.
   * - K1
     - When the plates connect, vptat falls by 248 mV and vctat by 150 mV
       (tt, 27 C) and both recover within about 5 us of the 8 us of
       sampling. A quieter pair with less bandwidth would settle more
       slowly, and no row held the settling.
     - major
     - Twelve 20 x 20 um gate capacitors on each output hold the pair
       against the plates' charge. The sample is read where the summing
       nodes start to float (smpe), half a clock before the input switches
       open, because the sampled charge is fixed there.
     - conversion bench, row sample_settling (at most 26 uV, below the
       35 uV of 0.25 fine LSB at the fine gain of 9) at tt, ss and ff; 18.9,
       18.0 and 21.0 uV in the CI run of commit e08f0f5, after the vref
       divider was made of 2.1 kohm units (design note 1.17). On the
       extracted core the kick reached the output cascode gates, and the
       plates now wait at vref before sampling (section 8): 1, 8.49 and
       10 uV in the CI run of commit cbed821.

7. Review of the redrawn sensor pair and gain stage
===================================================

The plan for the redrawn pair (cascoded loops and output mirrors, four times
the current, strong-inversion mirrors, long resistor segments), the doubled
gain-stage capacitors with a quieter OTA, an optional wide centring step, and
the benches without the store of conversions was read by a reviewer with no
part in it, given only the specification, the plan, the earlier review and
the change. The reviewer ran ``.noise`` of the pair as built and of four
parallel copies on 11.8 pF, the PMOS saturation voltages from -40 to 125 C,
the pair's levels at ss and ff and a sampling-kick transient. The findings
and what was done are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Four times the current and twice the load leave the pair at about
       493 uV across 11.8 pF (four parallel copies, tt), because the loop
       amplifies its own devices' noise and more current widens the band as
       it lowers the density. xmn1 alone gave 664 of 915 uV in the noise
       record.
     - serious
     - Built with larger loop and mirror devices, strong-inversion mirrors
       and sink and gate capacitors on the outputs; 161 uV across 18 Cs
       units at tt. A capacitor on the sink diode node (175 uV, slower
       kick), a wider CTAT divider, larger loop devices and other sink
       sizes were measured and not taken. The band below 10 kHz alone
       (about 86 uV, flicker of the PTAT loop's mn1) is above the pair's
       allowance, so the row stays missed.
     - noise bench, row noise_3sigma (pending), sensor-pair redesign
       record, section 3.
   * - N2
     - At 1.7 V and 125 C the highest vptat leaves 0.463 V for the output
       mirror and its cascode, and two stacked devices need 0.467 V.
     - serious
     - The outputs sit about 22 mV lower than before, and the output
       cascodes take their gates from a tap of the mirror-leg resistor,
       so that mp3 sits just out of triode and mpc3 keeps its drop at
       1.7 V and 125 C.
     - sensor_supply at ss (1.7 V) and ff at 125 C, row sensor_supply met
       (0.056 and 0.084 C).
   * - N3
     - A cascode biased from the loop sits at 0 V with no current, and a
       kick released by n1 can end before the cascoded branch conducts.
     - major
     - The NMOS cascode takes its gate from a long-channel diode fed by the
       loop, and the start-up detector watches that diode node, not n1.
       The detector is 1 um wide, because the diode's leakage at 125 C held
       a 40 um one on.
     - startup bench, both cases at -40 and 125 C, rows startup_ptat and
       startup_ctat at tt, ss and ff.
   * - N4
     - The store saved 10 of 51 conversions, about 1,270 s at the 126 s a
       conversion of the last CI run, so the run passes 2 CPU-hours by more
       than before.
     - serious (project)
     - KLU in five transient block benches (about 180 s). No safe saving
       of the same size was found in the conversions; an earlier cycle 0
       moved the held output, so it was not taken.
     - The CI run's wall and CPU time (README, section 1): 22 min 36 s
       and 1.45 CPU-hours for commit e08f0f5, after equal units became one
       kit instance with mult and m (design note 4.20).
   * - N5
     - With Cs and Cf doubled and the same OTA, the amplify time constant
       rises to about 1.3 us and the settling error to about 0.25%.
     - moderate
     - The input pair runs at 6 uA a side (three times the current), with
       a differential output load that holds the closed-loop band at 259 to
       283 kHz.
     - gain_tran, row gain_settling (at most 8.1e-5% at tt, ss and ff).
   * - N6
     - The fine centring row runs at tt only, while the design codes at ss
       and ff lie near the ends of the array.
     - moderate
     - The fixed centring part places the design codes at 9 (ss), 15 (tt)
       and 22 (ff). The row keeps the 30 samples at tt, as the other
       mismatch rows do.
     - mismatch bench, rows fine_centring_code and fine_centring_room;
       sweep_fine prints each corner's centring code.
   * - N7
     - With the gain as it was, the untrimmed wide code at ff, 125 C is
       249, and the three-sigma spread of a die takes it past 254, so a
       wide centring step would be needed.
     - moderate
     - Not built. Cs is 18 units against 2 and 22 units of Cf, so the gains
       are 9 and 9/11 and the untrimmed wide codes fall to about 221 (ff,
       125 C) and 34 (ss, -40 C), inside the rows that leave room for the
       spread. The fine span is 177 codes.
     - sweep_wide, rows wide_room_low and wide_room_high at every corner;
       wide_spread (30 samples).
   * - N8
     - An averaged reading cannot carry the noise row, because consecutive
       conversions are 275 us apart and the flicker band stays.
     - minor
     - Not built. The noise row stays the single conversion.
     - noise bench.
   * - N9
     - The pair's supply row does not cover the whole channel's trim at
       1.8 V read at another supply.
     - minor
     - A fine trim at 1.8 V read at 1.7 and 1.9 V is recorded once outside
       CI.
     - supply record.
   * - N10
     - 26 uV does not match 0.25 fine LSB (31 uV at the fine gain of 10).
     - minor
     - The row stays at 26 uV, below 0.25 fine LSB (35 uV at the fine gain
       of 9), so it holds with margin.
     - conversion bench, row sample_settling.

8. Review of the plate precharge
================================

With the sensor core drawn and extracted, the sampling-settling row read
43.7, 73.9 and 35.6 uV at tt, ss and ff against 26 uV (conversion bench,
extracted core). The extraction couples vptat by 109 fF and vctat by 44 fF
to the output cascode gate pb of their cell, inside the mpc3 units, and pb
is fed through rc, so the kick of the plates left a tail of several
microseconds. The change reviewed gives the logic a phase pre, high while
idle and in cycle 0 and low from the first sampling cycle to the end of the
conversion, and two pfet_01v8_lvt switches that hold both plates at vref
while pre is high. The plan was read by a reviewer with no part in it, given
the specification, the plan and the circuits, who built it in a scratch copy
and ran the conversion at tt, ss and ff, a second conversion in one
transient at tt, and the logic bench with checks of the new phase.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The logic bench connects the logic by name with a wildcard, so a new
       output stops Icarus from building it, and its unknown-output check
       and phase checks would not see the new phase.
     - serious
     - The bench declares phase_pre, checks it for unknown values, requires
       it low in every busy cycle from the first sampling cycle, high
       whenever the logic is idle and after a reset, and never high with
       smpe, smp or amp.
     - tests/test_logic.py (logic bench, 3,427 checks passed).
   * - V2
     - The d_cosim wrapper tied its spare response bit to 0. Had the new
       output been left off the wrapper, preb would stay high and only the
       settling row would show it.
     - minor
     - The wrapper maps phase_pre to that bit, and the top drives preb from
       it through a kit inverter with its own wire load.
     - tests/test_build.py (every response bit comes from the logic and the
       top lists exactly that many), and the sampling-settling row.

The phase equals rst and not smpe in every state, but it is registered
rather than formed from them, because both fall on the cycle-9 edge and a
gate could glitch the plates to vref as the sample is fixed. The held
output common mode rose by about 10 mV (0.508, 0.500 and 0.522 V at cycle
17 at tt, ss and ff), which no row bounds; the codes at the corner
temperatures are unchanged at tt and ff (112, 222), and 33 at ss on the
extracted core. The settling row reads 1.0, 8.5 and 10 uV at tt, ss and ff
(conversion bench, extracted core, signoff sim).


9. Review of the model's agreement path
=======================================

The sweeps first took the model's block figures at the corner's own
temperature, and the fine agreement row read 2 LSB at ff against its
limit of 2 (design note 6.5). They were changed to simulate the model's
block benches at the corner's process and supply and at the range's trim
temperature (27 C wide, 37 C fine). That change was built and run in CI
(commit f3ec15b) before a reviewer with no part in it read the
specification, the plan's verification section, the model's sources and
benches and the design notes, and worked cases through them. Its findings
and what was done follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At ss and ff the INL rows use block figures at -40 and 125 C, while
       the agreement rows used figures at 27 and 37 C, so no row compared
       the INL rows' figures with transistors. At ff the model was 0.24
       codes off the 125 C conversion with 125 C figures (design note 6.5),
       which nothing measured any more.
     - moderate
     - At a corner whose own temperature is not 27 C, sweep_wide also
       simulates the block benches at that temperature and compares the
       model so built with its conversion there; model_delta_lsb is the
       larger of the two differences, both printed beside it.
     - sweep_wide at ss and ff (model_delta_trim_lsb,
       model_delta_corner_lsb).
   * - M2
     - The model's comparator bench fed each comparator an ideal 1 uA, while
       in the channel the bias follows the bias generator, its resistors
       and temperature. At ff the trip error at 0.30 V held depends on the
       preamplifier's headroom (design note 3.8).
     - moderate
     - Each comparator of the bench has its own bias generator on its own
       reference through 100 ohm. At ff the trip error at 0.30 V held moved
       from -0.23 to -0.86 mV and the INL from 0.20 to 0.46 LSB; at ss from
       0.05 to 0.11 mV (model bench, signoff sim).
     - model bench at tt, ss and ff; the agreement rows.
   * - M3
     - The agreement rows compare integer codes, so a model crossing 1.5
       codes from the transistors' interpolated code can read 1 LSB.
     - moderate
     - None. The specification and the plan judge the model against the
       transistor code, and the rows keep that figure. The transistors'
       interpolated codes are printed beside theirs in sweep_wide, and the
       model's fractional crossing is not formed.
     - Not covered; listed here.
   * - M4
     - Nothing tested that the model's decks take the given temperature.
     - minor
     - Tests of the deck text with and without a temperature.
     - tests/test_model.py.
   * - M5
     - The sweeps' parameter files were labelled with the corner alone.
     - minor
     - The label names the corner and the block temperature (ff_27c).
     - Parameter file comment line.
   * - M6
     - The plan's verification section says the model takes the sensor
       voltages from block benches; the agreement rows feed each
       transistor run's own sampled difference instead, so the sensor pair
       is outside these rows.
     - minor
     - None needed by the specification. The README says what the rows
       cover.
     - README, section 1.1.

10. Review of the ramp reference phases
=======================================

The ramp's steps alternated from clock to clock with the phases of its
switched-capacitor reference (design note 3.13). Two forms of the fix were
reviewed, each by a reviewer with no part in it who read the
specification, the plan and the change. The first, a packet in the first
half of every clock with twenty mirror units, took the ramp start-up to
51.4 us at ss, -40 C and cost about a fifth more simulation time per
conversion, so it was not built (curvature-gain record, section 5). The
second moves p1 and p2 to the falling edge. Its findings and what was done
follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P0
     - Read at 24 temperatures, the curvature gain was 2.26 (2.11 at seven
       evenly spread), because the ramp step alternated by 30% between
       clocks, +-0.074 LSB, about the residual as drawn.
     - major
     - p1 and p2 on the falling edge; 3.18 at 24 temperatures.
     - curvature bench at seven evenly spread temperatures;
       make curvature-dense.
   * - P1
     - A conversion takes 7% more transient iterations, and the conversion
       time listed as pending is not brought up to date.
     - moderate
     - The pending row and the README's cost section give the figure of
       this change's CI run.
     - CI run of this change; signoff/pending.
   * - P2
     - The change was simulated at tt only; the logic's falling-edge
       register now moves at every phase edge, where Icarus once reversed
       time (design note 4.7).
     - moderate
     - None beyond the runs. The sweeps, the curvature bench and the
       conversion deck of the CI run convert at tt, ss and ff with the
       changed logic.
     - CI run of this change.
   * - P3
     - p1 was decoded from the pattern at the falling edge, so it fired
       once at the first falling edge after en rose, and at reset release
       it depended on the order of events.
     - minor
     - p1 and p2 are decoded at the rising edge as before and moved to the
       falling edge, as smp is.
     - Logic testbench: en rising between edges, no phase before the
       pattern.
   * - P4
     - The testbench check took its expected phases from the logic's own
       pattern register.
     - minor
     - Expected phases come from the conversion's cycle count (p1 after
       the falling edge of cycles 0, 4, 8, p2 of 2, 6, 10); the abort
       checks read one delta after the edge.
     - Logic testbench.
   * - P5
     - The alternation figures were read 50 ns ahead of each edge; at the
       decision itself they are larger (18.2% at ff, -40 C).
     - minor
     - Both are given in the curvature-gain record, section 6.
     - Scratch ramp transients, recorded.

11. Gain-stage loop margins
===========================

The row below was found in a reading of the loop bench after the CI run
of commit 772f258. No change to the architecture followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A series voltage at the CMFB gate alone read 59.8 degrees at ff,
       -40 C; double injection gives 43.2 with the fine gain, against 45.
     - moderate
     - 4 pF from the CMFB node to vss in place of 2 pF: 51.4 degrees.
     - ota_loop, double injection, every corner at -40 and 125 C.

12. Datasheet against the product files
=======================================

The row below was found in a reading of the datasheet against
``scripts/tsense/trim.py`` and the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The datasheet gave the first cut's transfer constants, so a reading
       missed by up to 10 C, and its room rows left out the comparator's
       pending offset.
     - major
     - The constants of trim.py with their runs; the room rows' words
       narrowed, and the risk named.
     - Datasheet, sections 3 and 6.

