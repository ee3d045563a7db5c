.. ===========================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ===========================================================================

=============================
cabslopetherm design notes
=============================

1. Sensor pair and bias generator
=================================

Each failure below was met on the schematic while the block was designed, in
the sensor_dc, sensor_dc_tc2zero and startup benches or in scratch decks of
the same circuits.

1.1 Resistor corners and the slope
   With res_generic_po in the slope-setting ratio the slope of vptat - vctat
   ranged from 1.49 to 1.73 mV/C over the corners, because its corner shift
   differs from that of res_high_po. Every slope-setting resistor is now
   res_high_po, and the quadratic term comes from short segments whose heads
   carry no temperature coefficient.

1.2 Zero crossing near -270 C
   A PTAT drop added to a plain VGS crossed zero far below the range, because
   every VGS extrapolates to about the same voltage at 0 K. The cells now
   output VGS multiples of about 1.3 (PTAT) and 1.8 (CTAT), which moves the
   crossing to about -77 C.

1.3 Junction leakage at 125 C
   W = 80 um loop devices leaked enough at 125 C to bend vptat upward (2.98%
   residual). Loop devices of W/L about 15 keep weak inversion with a tenth of
   the junction area.

1.4 Off switch leaking into the mirror
   A minimum-length PMOS that holds the mirror gate at vdd while en is low
   leaked into it when hot (0.18% residual). It is now L = 1 um (0.11%).

1.5 Start-up kick never released
   A W = 10 um release device could not overcome its pull-up, so the kick
   stayed on and the loop current doubled. The release device is W = 40 um
   and the pull-up is four L = 20 um devices in series (0.1 uA).

1.6 CTAT output recovery at ss and -40 C
   After charge sharing with the 6 pF sampling capacitor the CTAT output was
   still 22 mV off after 8 us. Its output current was raised from 2 to 4
   units.

1.7 Decoupling on vstart
   A decoupling capacitor on vstart slowed its recovery from the ramp reset
   (0.58 mV left after 18 us). It was removed, and the vref divider is now 60
   units of 5 kohm.

1.8 Curvature correction resting on the heads
   Note 1.1 credited the quadratic term to short segments whose heads carry
   no temperature coefficient. In the loaded models that makes the heads the
   whole temperature coefficient of ra/r1 (about -178 ppm/K), and with the
   kit's draft head coefficients the residual of the pair is 4.51% at tt
   (sensor_heads). The dependence is measured through a bench-only copy of
   the cells whose segments are plain head and body resistors, because a
   .param cannot override the kit's head scale, which carries a GAUSS term.
   No correction has been taken yet (doc/records/sensor_heads.rst).

1.9 Hot-end rise of the residual
   vptat - vctat rose by 0.5 to 0.8 mV between 110 and 125 C in the attempts
   with generic poly. Junction leakage of the eight mn2 drains of the PTAT
   loop (35 um2 at pa, about 1 V reverse bias) adds to the mirror current
   when hot; zeroing their junction areas in a copy removed the rise. Shared
   drains halve it (attempt 3 of the heads record).

1.10 Sensor noise far above kT/C
   The PTAT loop amplifies its own device noise to about 1 uV per root hertz
   at 100 kHz, about 0.9 mV rms across Cs, which is about 0.54 C rms in the
   fine range against the 0.025 C of the budget. The plan sized Cs for kT/C
   alone. The redrawn pair (notes 1.11 to 1.16) gives 161 uV across 18 Cs
   units at tt, and the row stays pending.

1.11 Pair followed its supply
   vptat - vctat moved by 4.4 mV for 100 mV of supply at tt, because the
   drains of the 1:8 loop devices sat at vdd less a PMOS VSG and no mirror
   was cascoded. Wide-swing PMOS cascodes on the loop and output mirrors and
   an NMOS cascode on the 1:8 drains bring the shift to 0.056 to 0.084 C at
   the three corners (sensor_supply).

1.12 Slow low-current state of a resistor-biased cascode
   With the NMOS cascode's gate taken from a resistor in the mn1 leg, the
   loop started in 60 us at ss through a slow low-current state. The gate now
   comes from a long-channel diode fed by the loop, and the start-up
   detector watches that diode node. The detector is 1 um wide, because at
   125 C the diode's leakage alone held a 40 um detector on.

1.13 Output mirror moving with its drain voltage
   The pfet_01v8_lvt output mirror moved about 2% per volt even at
   l = 16 um. It is cascoded from a tap of the mirror-leg resistor, and 1.7 V
   at 125 C, with vptat at its highest, sets the room for it.

1.14 Sink drifting over temperature
   A strong-inversion sink drifted by 0.5% from -40 to 125 C while its
   diode sat at another drain voltage than the sink units. A resistor in the
   diode's drain puts both at the level of g.

1.15 Mismatch draws reassigned by added devices
   Adding devices to a netlist moves the fixed mismatch draws of the others,
   so the 30-sample sigma of the pair alone moved from 3.4 to 4.9 mV with
   the seed. The pair's offset was judged on 200 samples (4.0 mV at -40 C).

1.16 Sampling kick through the mirror-gate line
   The plates' charge reached the loop through its slowest node, the mirror
   gates, and the pair took 8.3 us to settle at ss when the plates started
   from 0.5 V. Twelve 20 x 20 um gate capacitors on each output hold it,
   and the same case settles in 6.9 us.

1.17 Summing-node drift through the sampling capacitors
   While the plates sample, the summing nodes are reset to vcm, which the
   vref divider gives through about 73 kohm. The plates' charge at the start
   of sampling and the CMFB refresh on every clock moved vcm and the summing
   nodes by several millivolts, and their drift drove current through Cs
   into the sensor outputs, whose output resistances differ: vptat - vctat
   sat 30.6 uV from its settled value when smpe fell at ff, 125 C (the
   sampling-settling row allows 26 uV). Twelve more or six fewer gate
   capacitor units on the outputs and 10 or 40 pF on vcm changed it little
   (30.6, 24.6, 30.1 and 21.4 uV, scratch runs at ff); four divider strings
   in parallel gave 17.1 uV. The divider units are now 2.1 kohm in place of
   5.5 kohm (one string, same count, 9.5 uA from vref), and the row reads
   18.9, 18.0 and 21.0 uV at tt, ss and ff (conversion bench, schematic,
   signoff sim).

2. Gain stage
=============

These failures were met on the schematic in the gain_tran and ota_loop benches
and in the whole-channel conversion.

2.1 Mirror ratios off by 20 to 25%
   The kit's models depend on width, and nf did not correct it. Every mirror
   is now built from identical unit devices, repeated.

2.2 Output common mode 33 mV high
   The NMOS feeding the PMOS reference diode saw 1.1 V of Vds while the sinks
   saw 0.2 V, a 0.8 uA imbalance. The reference mirrors are cascoded from the
   fold-node cascode bias, and the output common mode is now within 9 mV.

2.3 DC gain of 55 dB at 125 C
   The fold node rose with temperature and pushed the NMOS cascode into triode
   at a 0.36 V output. Wide, long NMOS units (sinks 16/4, cascodes 32/8), a
   1 uA output branch, a longer input pair and a lower fold-node bias restored
   72.8 dB at the worst corner.

2.4 CMFB phase margin of 49 degrees
   The CMFB gate capacitance was comparable to the main CMFB capacitors and the
   larger cascodes added a pole at the fold node. The CMFB capacitors are 1 pF,
   with capacitance from the control node to vss (note 2.12).

2.5 Loop bench transient stalled
   The very large inductors that hold the operating point in the AC copies
   stopped the transient time step. They are small during the transient and
   raised by alter before the operating point and AC runs.

2.6 Bias loop with a zero-current state
   In the first whole-channel conversion from discharged capacitors the gain
   stage never biased: ib sat at vdd and the outputs at -0.22 V. The reference
   cascode is gated by cn, which comes from bp, which needs the cascode, so all
   three could stay off. The block benches started from an operating point and
   never saw it. A start-up inverter on cn now pulls bp down until the loop
   conducts, and the conversion bench starts every block from zero.

2.7 Fine range off centre
   At centring code 16 the typical fine codes were 175 at 30 C and over range
   at 45 C. The fixed centring capacitor was raised from 0.47 to 0.54 units a
   side, which gave 32 and 229.

2.8 OTA noise from weakly inverted fold sinks
   With Cs doubled for kT/C, the OTA still gave 635 uV at the held output at
   tt, and a copy of the noise testbench that prints each device's share put
   563 uV of it on the six 16/4 fold-sink units. In weak inversion at 1 uA
   they had a gm/Id of 21.9 per volt against 15.3 for the input pair. The
   sinks are now 12/16 units in strong inversion and the input pair runs at
   6 uA, so the OTA gives 314 uV at tt (gain-stage noise record).

2.9 Output common mode 40 mV low when hot
   CMFB sink units of the fixed sinks' size put several pF on cmc, and at
   125 C the common-mode loop found no crossing and left the outputs at
   0.46 V. The CMFB units are 6.2/8, whose VGS lies within 1.7 mV of the
   12/16 units, with a quarter of their gate area.

2.10 DC gain traded between ss and ff at 125 C
   With long sinks the fold level set by xmcnb puts the low output's cascode
   at the edge of saturation at ss and the sinks at ff. l = 1.5 gives 71.2 dB
   at ss and 72.2 dB at ff, against the plan's 72 dB; no row holds the DC
   gain, and the settling row holds with three decades of margin.

2.11 Gain-stage start-up past 50 us with the redrawn pair
   With the doubled network and the redrawn pair in the startup bench, the
   gain stage's OTA current came within 1% of its final value 50.2 us after
   en rose at ss, -40 C, against the 50 us row. A smaller ib capacitor and a
   stronger start-up kick changed nothing (50.2 and 50.4 us), so the
   common-mode refresh sets the time. The refresh capacitors are 1.5 pF,
   half again the main capacitors, so each refresh corrects more of the
   error, and the start-up reads 44.8 us (scratch copy, ss, -40 C). In the same copy
   ota_loop gave at least 59.8 degrees of common-mode margin and gain_tran
   a settling error of at most 6.5e-5% at tt, ss and ff.

2.12 CMFB margin read by a series injection alone
   The loop bench opened the common-mode loop with one voltage source at the
   CMFB gate. That ratio is the loop gain only when the gate's impedance is
   far above that of the node that drives it, and here both are capacitive
   and of the same order, so it read 59.8 degrees at ff, -40 C. Read by
   double injection, a series voltage and a shunt current at the same
   break, the fine gain gave 43.2 degrees there and 44.7 at ff, 125 C,
   against 45. The differential loop read 72.0 degrees against 79.2 before.
   The control node now has 4 pF to vss in place of 2 pF, which lowers the
   loop's crossover against the fold-node pole: 51.4 degrees at ff, -40 C.
   3 pF gave 47.6 degrees. The gain-stage start-up at ss, -40 C moves from
   41.1 to 45.1 us, and the noise estimate does not move.

3. Ramp and comparator
======================

These failures were met on the schematic in the ramp_tran, ramp_loop and
comparator_trip benches and in scratch decks of the same blocks.

3.1 Ramp loop phase margin of 33 degrees
   With the compensation capacitor from the gate to vdd the zero lay above the
   crossover. A Miller capacitor with a series resistor (pole splitting) gives
   about 75 degrees.

3.2 Reference node overshoot at power-up
   The reference node rose to 1.46 V and only the switched capacitor could
   discharge it. A 6 pF filter capacitor, a 1 uA degenerated OTA tail and 1 pF
   from the gate to vdd removed it.

3.3 Reference OTA offset of 75 mV
   The degenerated OTA's load mirror did not match the reference units' Vsg.
   It was resized with L = 8 um, which also cut the slope drift at ff from
   0.24% to 0.07%.

3.4 PMOS latch never regenerated
   The pfet_01v8 cross-coupled pair stayed off and the strong tail drove the
   input pair into triode. An NMOS latch behind PMOS followers, with its tail
   node reset, replaced it.

3.5 Decisions changed with the time step
   At a 2 ns maximum step, inputs of 1 mV were decided wrongly. 0.5 pF on the
   latch outputs slowed regeneration to what the simulator resolves.

3.6 Latch set and clear together, 4 mV offset
   Set and clear pulsed together until the inverters after the latch were
   skewed, and unequal gate loads on the latch outputs gave about 4 mV of
   offset until those inverters were matched.

3.7 Slow followers at ff
   At ff the followers shifted only 0.2 V and the latch did not decide within
   500 ns. Narrower, longer followers and a W/L = 1/1 tail fixed it.

3.8 Trip error grew hot with the held voltage
   At ff and 125 C the trip moved by -2.0 mV at 0.30 V held against +0.37 mV
   at 0.05 V, a linearity error of 0.71 mV. At the highest held voltage the
   second pair has its lowest gate (0.35 V); hot and fast its sources fell to
   0.55 V over loads at 0.29 V, and its short (L = 0.5 um) devices worked at
   0.26 V drain-source, where drain-induced barrier lowering moved their Vsg
   and so their share of the current. DC sweeps of the preamplifier alone
   reproduced the figure (0.69 mV). Longer input devices cured it at ff but
   raised the first pair's sources into its tails' headroom at ss, 1.7 V and
   -40 C (1.3 mV at L = 2 um). Loads of 50 kohm put pre_p and pre_n near
   0.15 V instead, which gives the second pair 0.4 V, and degeneration of
   0.1 Mohm keeps the preamplifier gain at 0.42 to 0.53. The block bench now
   reads 0.082 mV at ff (doc/records/comparator_trip_linearity.rst).

3.9 Offset of the comparator passed to the input
   The preamplifier's gain of 0.42 to 0.53 passes the latch and follower
   mismatch to the input: 24.3 LSB of offset at one sigma and up to 5.4 LSB
   of drift from 27 to 125 C at three sigma (comparator_offset, 30 samples,
   tt). Three attempts with a second gain stage and a StrongARM latch cut it
   to 5.3 LSB and about 1.2 LSB, but the best tripped at the first decision
   at ff, so the present comparator stays (doc/records/comparator_offset.rst).
   In the PMOS StrongARM of those attempts the tail node floated to -2.5 V in
   reset until an NMOS reset was added to it.

3.10 Trip moved with the time step in the offset bench
   At the default reltol the preamplifier nodes near 0.15 to 0.4 V are
   solved to about 0.3 mV referred to the input, and a nominal comparator
   moved its trip by up to 0.5 LSB between a 5 ns and a 0.2 ns maximum step.
   The offset bench sets reltol to 1e-4, which brings the two within
   0.04 LSB.

3.11 Ramp reference start-up beyond 50 us
   Node x settled with the 5.5 us time constant of the Rz-Cc pair, and while
   en was low it drifted toward the supply because no phase runs then.
   Start-up took 70.8 us at ss and -40 C. Cc of 5 pF with Rz of 0.88 Mohm
   (4.4 us) gives 50.0 us, with at least 66 degrees of phase margin.

3.12 Ramp reference start from a leakage-lifted node
   Read as the time after which the pattern average stays within 0.1%, the
   reference took 49.9 us after en at ss and -40 C (startup bench,
   schematic). While ib is off no phase runs and leakage lifts x to about
   1.58 V. After en the OTA slews g down from the supply and the Miller
   capacitor drags x to about 0.96 V. Two pfet_01v8 of 0.42/20 um in series
   against an NMOS of four times the ib diode's W/L now drive a node that
   holds x at vss through a 0.42/4 um NMOS until ib flows: 35.5 us for the
   en edge, 43.9 us at worst with the supply ramp. Not taken, from scratch
   copies of the startup deck: anti-parallel NMOS across Rz (53.0 us at ss,
   -40 C), g pulled to vss with x (44.7 us at ff, -40 C), and g precharged
   by an NMOS follower with x at vref (47.4 us) or at vss (45.6 us).

3.13 Ramp steps alternating from clock to clock
   The switched capacitor draws a packet from x every second clock, and
   through the Miller capacitor each packet pulls g and raises the ramp
   current for about a clock. With p1 and p2 starting at the rising edge,
   half a clock before a decision, the ramp steps between decisions
   alternated by 30% (1.438 and 1.070 mV at tt, 27 C), a code-to-code error
   of +-0.074 LSB. Read at 24 temperatures through the chain, it took the
   curvature gain to 2.26. p1 and p2 now start at the falling edge, where
   the comparator decides, so each packet's excess current falls evenly on
   the two steps after it: 2.1% alternation at tt, 27 C, and at ff, -40 C
   10.9% where the interpolation samples and 18.2% at the decision (ramp
   block alone), with a curvature gain of 3.18 at 24 temperatures. A packet in the first half of every clock with twenty
   mirror units made every step alike, but cost 22% more simulation time
   a conversion and took the ramp start-up to 51.5 us at ss, -40 C, so it
   was not taken (doc/records/curvature_gain.rst, sections 5 and 6).

4. Channel and benches
======================

4.1 d_cosim bit order
   d_cosim takes the first node of a bracketed list as the most significant
   bit of the Verilog vector. The first top netlist listed the least
   significant bit first, and the phases came out of the wrong pins. The top
   is now typed out by scripts/gen_top.py with the most significant bit first.

4.2 Icarus state lost in a second analysis
   A second transient in one ngspice run restarts d_cosim with no ports, so a
   channel bench cannot change temperature between conversions. Every
   whole-channel bench that needs two temperatures runs one ngspice process a
   conversion (scripts/sweep.py).

4.3 Mismatch bench without its own centring
   At the design centring code a sample's offset put its held fine output
   above 0.6 V at 45 C, where the OTA saturates, so the bench read a trim error
   that a trimmed part would not have. The bench now chooses the centring code
   for each sample from a first run at 37 C, as the trim does.

4.4 Channel benches timed out in CI
   In the first full run every whole-channel bench was stopped at the
   30-minute default limit. With the sweeps' conversions, curvature and the
   conversion decks all started at once, about forty ngspice processes shared
   the 8 cores and none finished in time. The channel benches now allow 60
   (conversion) and 90 minutes (the command benches). The whole run then took
   64 minutes.

4.5 Centring search cost
   The first centring search converted at three trial codes in parallel and
   then at the chosen one. It now converts at the design code and uses the
   design step of 20 codes a centring unit, and moves 8 units up or down only
   when the reading is out of range (ss and ff needed one such step).

4.6 Interpolated code locked on the latch's kickback
   With the comparator of note 3.8 the curvature bench read a curvature gain
   of 1.78 at tt, down from 2.27, and four of the seven interpolated codes
   as drawn ended in .502. The latch resets at the rising clock edge, half a
   period before each deciding edge, and its kickback moves the preamplifier
   output by about 0.7 mV, more than the output moves in a period near the
   trip. The interpolation took the last zero of the raw waveform in the
   deciding period, which was then the end of that glitch. It now samples
   the preamplifier output 50 ns ahead of the deciding edge and of the edge
   before it, where the output has settled, and places the crossing on the
   line between the two samples (scripts/tsense/interp.py, with a test of a
   1 mV glitch of either sign at every rising edge). Read from the same
   transients, the curvature gain is 3.70 (doc/records/curvature_gain.rst).

4.7 Icarus time reversal at trtol 7
   With trtol at ngspice's default of 7 (XSPICE forces 1 otherwise), the
   Icarus shim printed four time reversals of under 0.1 ps in one conversion,
   each just after a falling clock edge that moved the logic's
   negative-edge register. d_cosim had stepped Icarus to the end of a time
   step that ngspice then rejected. A clock-to-output delay of 2 ns on
   d_cosim (1 ns by default) removed them in one wide conversion but not in
   the fine ones of a CI run. With trtol 1, which the decks keep (note 4.8),
   none was seen, and a channel run fails on any such error line.

4.8 Wrong decisions at trtol 7
   With trtol 7 and a 100 ns maximum step the latch decided 5 codes early at
   125 C (code 235 against 240) while the preamplifier output was still
   -3 mV. With 20 ns steps tt agreed, but a clean-clone CI run showed the same
   early decisions at ff (246 against 250 at 125 C). The latch's slow
   regeneration (note 3.5) is resolved only with tight truncation control.
   At trtol 3 four spot checks agreed with trtol 1, but a CI run then showed
   a code late at ff, 90 C and a code early at tt, 90 C. The channel decks
   keep the trtol of 1 that XSPICE forces, and the interpolation now fails a
   conversion whose decision lies more than a quarter period from the
   preamplifier's crossing.

4.9 $isunknown on a known vector
   In the reset test of the logic bench, Icarus 13's $isunknown returned 1 for
   a 25-bit vector of outputs that printed with no x or z bit, once, after a
   reset in the last cycle of a conversion. The bench tests the reduction XOR
   of the outputs against x instead, which is x exactly when a bit is x or z.

4.10 Scratch mismatch runs without the sign-off start-up file
   ngspice run by hand without signoff's start-up file (ngbehavior=hsa,
   numdgt=10) drew different mismatch from the same seed. Scratch mismatch
   runs point SPICE_USERINIT_DIR at a copy of that file.

4.11 KLU stalled the startup transient at 125 C
   With the gain stage, ramp and comparator added to the startup bench, the
   KLU solver advanced 3 us in 15 minutes at 125 C. The startup deck uses the
   default solver.

4.12 An unused latch-clock buffer cost a fifth of every conversion
   The top drove the comparator's latb pin, which no device inside the
   comparator used, from the clock through a kit buf_1. Driven by the 5 ns
   edges of the clock pin, that buffer alone added about 5,000 accepted and
   3,000 rejected time points to a wide conversion at 27 C (21,407 accepted
   against 26,564, 5,671 rejected against 8,677; 78 s against 106 s of one
   core, plain ngspice on the sign-off netlists, tt, schematic). The pin and
   its buffers are gone from the comparator, the top and the block benches.

4.13 Held output common mode set by how en rises
   The same wide conversion at tt with en rising together with the supply
   (0 to 10 us) instead of at 10 us on a standing supply read 0.15, 0.31 and
   0.39 LSB higher at -40, 27 and 125 C (interpolated 43.393, 123.491 and
   240.058 against 43.242, 123.180 and 239.670; plain ngspice on the
   sign-off netlists, schematic). The held difference vop - von was the same
   in both (0.15556 V at 27 C), but its common mode was 0.495 V in one and
   0.555 V in the other. The cause was not the power-up itself but where the
   start fell in the four-clock refresh pattern (4.16).

4.14 Looser truncation control moved the fine held value at ff
   32 single conversions of a CI run at tt and ff were rerun from their own
   decks with xtrtol = 7 and the 100 ns maximum step (the ss decks did not
   load outside their run folder, and the run was stopped there). 18 of them
   disagreed with trtol 1: wrong decisions at 55 to 125 C (235 against 240 at
   tt, 125 C), and in the fine range at ff the interpolated codes moved by
   +1.04 to +1.25 LSB with the decisions in step with them, so the held value
   too, not only the latch, needs the tight control. trtol stays at 1
   (doc/records/conversion_sim_time.rst, attempt 16).

4.15 Stored conversions not shared between benches
   In the first CI run with the store of conversions, the curvature bench,
   the fine span and range_change simulated again the conversions that the
   sweeps had made (51 conversions in place of 41), because signoff writes
   the bench's name into the first line of each bench's header and cells,
   and the store hashed those files whole. The store then hashed them without
   their comment lines. It has since been removed, and every bench
   simulates what it reports (design review, R18).

4.16 Reading moved with the start's place in the refresh pattern
   The logic began a conversion on the first edge at which start was seen,
   while the pattern that times the CMFB refresh and the ramp reference's
   phases ran freely from en. The last refreshes during sampling therefore
   fell on different cycles from one conversion to the next. Moving the
   start of the wide conversion at tt, 27 C by 0, 1, 2 and 3 clocks read
   123.180, 123.488, 123.575 and 123.258 (schematic, plain ngspice on the
   sign-off netlists), with the same held difference and a held common mode
   of 0.495 to 0.555 V. Restarting the pattern at start left 0.2 LSB between
   the two power-up paths, because the jump in the pattern disturbs the ramp
   reference. A start is now taken while idle and its conversion begins on
   the edge that ends a pattern, 0 to 3 clocks later, so cycle 0 always
   falls on pattern 0. The four starts and both power-up paths then read
   123.488 to 123.492. The logic bench checks that the refresh and ramp
   phases stand at the same cycles in every conversion.

4.17 Closure inductors of the loop-gain bench rang
   The AC copies in the ota_loop and noise benches are closed at DC by
   1 uH inductors while the transient copies run. With the summing-node
   capacitance they formed an undamped resonance (about 65 MHz for the
   6 pF of a summing node) that set the time step of the whole transient, 20,649 accepted and 9,580 rejected
   points in 58 us against 1,826 without the copies (71 s against 3 s of one
   core at tt, -40 C). A noiseless 10 kohm resistor in series with each
   inductor damps it. The transient then takes 11 s. Every phase margin
   and the noise figure agree within 0.002 degrees and in the seventh digit
   at tt, ss and ff (signoff sim), and the DC gains at tt within 0.003 dB.

4.18 Sampling settling read after the sample was fixed
   The first form of the settling row read vptat - vctat 2 ns before the
   input switches opened, and found 36 to 94 uV there, because the smpe and
   rst edge half a clock earlier kicks the pair by about 0.5 mV. The summing
   nodes float from that edge on, so the sampled charge is fixed there and
   the later kick does not reach the held output. The row now reads the
   pair 2 ns before smpe falls; the value before smp falls is printed
   beside it.

4.19 Switch drivers with nothing to drive
   The top placed a kit buf_1 and inv_1 on every control line, but no switch
   used rstb, smpeb, cm1b, cm2b or the true centring lines ctr0 to ctr4: nine
   kit cells, 28 MOSFETs, switched at the logic's edges and were evaluated
   at every time point of every conversion. They and the gain stage's
   matching unused pins are removed; the top places only the polarities
   that a switch uses.

4.20 Unit devices evaluated one by one
   Equal units on the same nets (mirror and sink units, cascodes, the
   sensor's gate-capacitor units, the ramp mirror) were typed out one
   instance a unit, 106 kit MOSFET instances more than the circuit needs,
   and device evaluation is about 70% of a conversion's time. They are now
   one kit instance each with mult=N m=N. The kit divides a device's
   mismatch draw by the square root of l w mult, so such an instance has
   the spread of N independent units, which a scratch run of 200 samples
   showed (doc/records/conversion_sim_time.rst, section 8). Parallel poly
   resistor strings stay typed out: ngspice drops m on the kit's
   two-level resistor cell, and one instance with m=4 carried the current
   of one strip.

5. Layout of the sensor core
============================

5.1 Latch-up rule in Magic's full deck
   Magic's full rules hold every diffusion within 15 um of a tap (LU.2,
   LU.3). The ring around each row alone left the middle of the tall devices
   too far from it, so a tap column now runs between every pair of
   transistors.

5.2 Via enclosure at the straps and track ends
   Straps narrower than the via and tracks that ended flush with their vias
   failed the via1 and via2 enclosure rules. Straps are 0.26 um with a
   0.26 um via1, tracks run 0.2 um past the spine via, and spines are 0.5 um
   wide with a 0.3 um overhang.

5.3 Snake legs off the manufacturing grid
   Legs that were not on the 0.01 um grid extracted long (PTAT rb 393.17
   against 391.9 um, CTAT ra 833.51 against 831.11 um). Magic extracts a
   snake as nx x leg - 4.29 + 0.13 x nx um, so each leg is rounded to
   0.01 um and the odd leg count nearest to the length is taken. Every
   extracted length is now within 0.027% of the schematic (make core-pex).

5.4 Dummy resistors shorted to vss
   A res_high_po with both ends on vss extracted as a device with one node,
   or with a width of several metres, and the extraction was refused. The
   dummy segments at the ends of the resistor arrays are plain poly strips.

5.5 Drawn units simulated one by one
   The extracted core holds every drawn unit and dummy as its own instance
   (258 MOSFETs against 72 after merging), and a wide conversion at tt took
   91.7 s of analysis against 58.7 s with the schematic core, with the same
   time points (plain ngspice on copies of one conversion deck). The
   channel now simulates Magic's extraction with equal units on the same
   nets merged into one kit instance with mult and m, as the schematic has
   them, and shorted dummies dropped (scripts/merge_units.py). The sensor
   pair's residual moved from 0.083957 to 0.083955% at tt (sensor_dc).

5.6 Sampling kick into the output cascode gates
   On the extracted core, vptat - vctat was 43.7, 73.9 and 35.6 uV from its
   settled value when the sample was fixed at tt, ss and ff (conversion
   bench), against 18.9, 18.0 and 21.0 uV on the schematic. The drain
   stripes of the mpc3 units couple vptat by 109 fF and vctat by 44 fF to
   their gates (pb), which rc feeds, so the plates' kick of about 250 mV
   left a tail of several microseconds. In scratch copies of the extracted
   deck at tt, that coupling moved to vss gave 25.1 uV, doubled 62.7 uV;
   twice the output gate capacitors gave 41.9 uV, mp3 at twice its length
   62.5 uV, and mpc3 at a quarter of its area 23.0 uV with the supply row
   missed (0.107 C, schematic). The plates now wait at vref until sampling
   starts (design review, section 8), and the row reads 1.0, 8.5 and 10 uV.


5.7 Head-coefficient calibration against the drawn core
   The head-coefficient bench compared its bench-only copy of the cells with
   sensor_core, which the sign-off netlist now gives as the drawn core, so
   the calibration row read 0.20 to 0.34 mV against 0.01 mV (CI run, commit
   b640b33) and measured the layout, not the copy. The generator now also
   writes a copy of the cells with the kit's resistors under its own names
   (sensor_core_kit), and the bench compares the two schematics: 1.4e-7 mV
   at ss (signoff sim).

6. Behavioural model
====================

Each failure below was met while the real-number model and its block
benches were built, in the model bench (signoff sim, schematic blocks) or in
Icarus runs of the model alone.

6.1 Icarus crash on an array element as a task output
   Icarus 13 ended with a segmentation fault, before printing anything, when
   the parameter reader passed an element of a real array (a centring
   figure, a ramp point) as the output argument of a task. Every number is
   now read into a scalar and copied. Icarus also failed on a case
   statement over strings and has no associative arrays, so the reader
   compares strings with if and keeps the centring figures in a fixed array
   of 32 with a flag a code.

6.2 Ramp table read inside the latch's kick
   The first ramp table put decision 176 of the wide range 0.54 codes off
   its line at ss (INL 0.54 LSB, DNL 0.60 LSB), while the ramp itself is
   straight within 0.1 LSB. At each latch edge the comparator kicks the
   ramp node by about 1.5 mV for some 5 ns, and the table point 0.3 ns ahead
   of the edge was interpolated across the kick wherever the time step
   straddled it. The table is now read with 2 ns before and 20 ns after
   every edge of the latch clock and of the ramp reset left out: 0.21 LSB at
   ss.

6.3 Planted model fault not seen by the INL rows
   The first circuit slips tried for the model's fault moved no INL row past
   1 LSB (model bench, read with the ramp table of 6.2 before its fix),
   because the ramp's output unit is 8 um long and the comparator's
   pairs see the same 80 mV at the trip: the ramp's output cascode left out
   gave 0.36 LSB at tt, one degeneration resistor a tenth of its length a
   comparator gain error of 41% that an end-point INL cannot see (0.27 LSB
   at tt), the two pairs wired uncrossed 0.33 LSB at tt, and the
   preamplifier loads at twice their length 0.90 LSB at ff. The planted
   fault is the ramp reset switch with its body on the ramp node, whose
   source junction is forward biased as the ramp rises: 6.52 LSB at ff
   (model bench, ramp bench as committed).

6.4 Fine-range model held low by 1 mV
   With the gain stage's model bench on an ideal 1 uA bias and a 1 kohm
   reference, the model's fine held output was 0.83 to 0.91 mV below the
   transistors' at tt, 1.06 to 1.12 mV at ss and 1.23 to 1.28 mV at ff
   (sweep_fine, read at the ramp's start), and the fine agreement row read
   2 LSB at ss and ff against its limit of 2. The wide held output agreed
   within 0.04 mV. In the channel the bias generator's divider current
   lowers vref by about 1 mV across its 100 ohm, and the fine output is the
   small difference of two terms near 1.5 V that both scale with vref and
   with the OTA's loop gain. Each stage of the bench now has its own bias
   generator on its own reference through 100 ohm, and the ramp bench takes
   its bias, start level and reference the same way: the fine held output
   at tt is now 0.15 to 0.27 mV above the transistors' (model bench at tt
   against the earlier sweep_fine run).

6.5 Model figures of the corner's temperature away from it
   With its block figures taken at the corner's own temperature, the model
   crossed 0.40 to 0.66 codes earlier than the transistors' interpolated
   codes at ff for conversions from -40 to 90 C, and 0.24 codes later at
   125 C (sweep_wide at ff, blocks at 125 C); with the ramp and comparator
   at 27 C the same conversions agreed within 0.15 codes up to 90 C and
   0.77 at 125 C. The fine agreement row read 2 LSB at ff against its limit
   of 2. The ramp and comparator move with temperature near the hot end,
   and the model holds one set of figures. The sweeps now simulate the
   model's block benches at the corner's process and supply and at their
   range's trim temperature (27 C wide, 37 C fine), in the middle of their
   conversions: the fine codes of that ff run then agree exactly, and the
   wide ones at ss within 0 LSB (sweep_wide at ss). The INL rows keep the
   corner's own temperature, and at ss and ff the wide sweep also compares
   a model built at that temperature with its conversion there (design
   review, section 9).

6.6 Scratch block run stopped on a kit model check
   The model's ramp bench, run by hand at ss and 37 C without signoff's
   start-up file, stopped in ngspice's parameter check of the ramp's weak
   pull-up (pfet_01v8, w 0.42, l 20: Pclm -0.001 is not positive), while
   the same deck under signoff ran (sweep_fine at ss in the CI run of
   commit 68ae0c1). As with 4.10, scratch
   runs of the model's benches point SPICE_USERINIT_DIR at a copy of that
   file.

6.7 Comparator bench on an ideal bias
   The model's comparator bench fed each comparator an ideal 1 uA, which
   neither the corner's resistors nor its temperature move, while in the
   channel the bias generator sets it. With a bias generator and a 100 ohm
   reference for each comparator, the trip error at 0.30 V held moved from
   -0.23 to -0.86 mV at ff and the INL from 0.20 to 0.46 LSB (model bench,
   signoff sim), because the preamplifier's headroom at 125 C follows its
   bias (3.8).
