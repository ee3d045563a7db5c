.. ===========================================================================
.. conversion_sim_time.rst  simulation time of one whole conversion
.. ===========================================================================

==================================
Simulation time of one conversion
==================================

One wide conversion at tt and 27 C (``make channel``, schematic, the logic in
Icarus through d_cosim) is the unit of cost of every sign-off run, which
holds about fifty-five of them. The design target is 60 s of one core.

1. Where the time goes
======================

These figures were read from the first circuit, 100 us of its conversion deck
at tt and 27 C with ``rusage all``, and from ``perf record`` of 30 us of the
same deck.

* 71% of the time is device evaluation (matrix load), 10% factorisation and
  4% the solve. Icarus, its shim and the XSPICE digital models take less than
  0.3% of the samples.
* About 137 accepted time points a clock cycle with a 100 ns maximum step (167
  with 20 ns), almost all of them within 20 ns of a clock edge: the clock
  edge, the switch drivers, and the latch regenerating into its 0.5 pF loads
  for about 100 ns after the falling edge.
* 3.8 Newton iterations a time point, and one time point rejected for every
  three accepted.
* About 370 MOSFETs, a third of them in the kit's standard cells.

2. Attempts
===========

Times of attempts 5 to 9 are of 100 us of the conversion deck, run side by
side on this machine, so they compare with each other but carry the load of
the machine. The codes were read from whole conversions at tt, and a speed
change is kept only where the interpolated code at -40, 27 and 125 C agrees
with that of the first circuit within 0.1 LSB.

.. list-table::
   :header-rows: 1
   :widths: 6 40 18 36

   * - Attempt
     - Change
     - Time
     - Outcome
   * - 1
     - First integration: sky130_fd_sc_hd__buf_2 and inv_2 drivers, default
       sparse solver
     - 343 s
     - 52,901 time points, clustered at the clock edges
   * - 2
     - buf_1 and inv_1 drivers and the KLU solver
     - 245 s, 392 s when timed again on this machine
     - kept
   * - 3
     - xtrtol = 7 in place of the trtol = 1 that XSPICE forces
     - 40 s for the first 100 us
     - rejected then: the Icarus shim reported time reversal (see 9)
   * - 4
     - larger tstep (100 ns)
     - no gain
     - the time points sit at the clock edges
   * - 5
     - 100 ns maximum step between edges (tran tmax)
     - 112 s against 124 s
     - kept; 125 C code 240, interpolated 239.514 against 239.489
   * - 6
     - Gear integration, with and without the 100 ns step
     - 143 s and 117 s
     - rejected, slower
   * - 7
     - device bypass (option bypass=1)
     - 72 s against 95 s
     - rejected: the interpolated code at 125 C moved by -0.25 LSB with a
       20 ns step and by -1.05 LSB with 100 ns
   * - 8
     - dac_bridge edges of 1 ns in place of 200 ps
     - no gain (13,978 time points against 13,700)
     - rejected
   * - 9
     - The conversion ends on the edge after the trip; en rises at 10 us on
       the standing supply and the conversion starts 50 us later (was 20 and
       70 us); the decks pause at done and stop 1.2 us later; the output
       pins are driven by the logic's own model without kit buffers
     - 214 s a whole conversion at 27 C
     - kept; codes in the table below
   * - 10
     - Latch clock gated by the ramp reset (nor2_1), so that the latch
       rests in reset outside the ramp
     - 189 s against 214 s
     - kept; 27 C code 124, interpolated 123.108 against 123.102
   * - 11
     - xtrtol = 7, the default of ngspice's trtol, which the ngspice manual
       says costs a factor of two when XSPICE sets it to 1, with the 100 ns
       step of attempt 5
     - 91 s against 189 s at 27 C
     - rejected: at 125 C the latch decided 5 codes early (235 against 240,
       interpolated 240.34) with the preamplifier still at -3 mV; with the
       latch clock not gated it read 236 (design notes 4.8). With the
       default d_cosim delay of 1 ns the shim also printed four time
       reversals of under 0.1 ps in one conversion (three with 0.1 ns, none
       with 2, 3 and 5 ns in the first 80 us).
   * - 12
     - xtrtol = 3 and 2 with the 100 ns step, at 125 C
     - 213 s and 223 s against 310 s
     - correct codes (239.502 and 239.514) but slower than attempt 13
   * - 13
     - xtrtol = 7 with a 20 ns maximum step, d_cosim delay 2 ns
     - 185 s against 310 s at 125 C; ``make channel`` 120 s
     - agreed at tt (-40, 27 and 125 C), then rejected: in a clean-clone CI
       run the latch decided early at ff (code 246 with the interpolated
       code at 248.95 at 125 C, 134 against 135 at 27 C), and two fine
       conversions at tt printed time reversals. Gear integration with
       xtrtol = 7 decided early too (ff, 125 C: 246).
   * - 14
     - as 13 with a 50 ns maximum step
     - 133 s at 125 C, 82 s at 27 C
     - rejected: 125 C read 235, interpolated 240.30
   * - 15
     - xtrtol = 3 with the 100 ns step and the 2 ns d_cosim delay, against
       trtol 1 on the same netlists
     - 218 s against 282 s (ff, 125 C), 63 s against 101 s (ss, -40 C),
       117 s against 159 s (ff, 27 C), 215 s against 291 s (tt, 125 C)
     - agreed on those four conversions (interpolated codes 249.477 against
       249.464, 33.051 against 32.989, 134.064 against 134.090 and 239.652
       against 239.662, integer codes equal; xtrtol = 2 gave 134.099 at ff,
       27 C in 145 s), then rejected: in the next clean-clone CI run the
       latch decided a code late at ff, 90 C (210 with the interpolated code
       at 208.567) and a code early at tt, 90 C with tc2 at zero (198 against
       198.395), which the interpolation's check of the decision against the
       preamplifier's crossing failed. That run took 170 minutes of CPU time.
   * - 16
     - xtrtol = 7 with the 100 ns step, on 32 conversion decks of the last CI
       run (trtol 1) at tt and ff, rerun as they were
     - 60 s against 106 s at tt, 27 C; the other decks took 30 to 120 s
     - rejected: 18 of 32 disagreed. Decisions 1 to 5 codes early at 55 to
       125 C (tt, 125 C: 235 against 240), and in the fine range at ff the
       interpolated codes moved by +1.04 to +1.25 LSB (41.271 to 42.310 at
       30 C) with the decisions in step, so the held value moved too
       (design notes 4.14). Four time reversals in the fine 30 C deck at tt.
   * - 17
     - The comparator's latb pin, used by no device in it, and the kit buf_1
       that drove it from the clock, removed from the comparator, the top
       and the block benches
     - 78 s against 106 s at 27 C (plain ngspice on the same sign-off
       netlists, one core, machine otherwise idle); 21,407 accepted and
       5,671 rejected time points against 26,564 and 8,677
     - kept; interpolated codes at tt 43.242, 123.180 and 239.670 against
       43.243, 123.183 and 239.662 (``make channel``), integer codes equal;
       the whole wide sweep at tt agreed within 0.01 LSB at every
       temperature
   * - 18
     - A store of conversions in ``build/conversions``: a conversion is
       named by its deck past the title line, with each input netlist's
       path replaced by a hash of its contents, and by the logic image; the
       first bench that needs it simulates it under a lock, and the others
       read its waveforms (``scripts/tsense/channel.py``,
       ``tests/test_store.py``)
     - 10 of the 54 conversions of a CI run are not simulated again: the
       seven as-drawn conversions of the curvature bench (the wide sweep's
       own at tt), the lone wide conversion of range_change and the fine
       span's two (the fine sweep's own at tt when its centring code is
       16)
     - kept; the same deck on the same netlists gives the same waveforms,
       so no figure moves. The curvature bench no longer includes the core
       schematic a second time ahead of the sign-off netlists, which made
       its decks differ from the sweep's; both took the same subcircuits

The interpolated codes at tt, before the changes (the first circuit's CI run
in ``doc/records/sweeps_halved_comparator.rst``) and after them, are given
below. The integer codes are equal (44, 124 and 240). Attempt 13 agreed here
but was rejected at ff (see the table above); attempt 15 was compared
against trtol 1 at the corners named in its row.

.. list-table::
   :header-rows: 1

   * - Temperature
     - First circuit
     - After 5 and 9
     - After 9, 10 and 13
   * - -40 C
     - 43.233
     - 43.229
     - 43.230
   * - 27 C
     - 123.109
     - 123.100
     - 123.110
   * - 125 C
     - 239.489
     - 239.510
     - 239.500

3. Result
=========

``make channel`` (wide, tt, 27 C, schematic) took 392 s of one core on this
machine before these changes. With the changes kept (attempts 5, 9, 10, 17 and 18,
trtol at 1) it takes the time given in the README. The 60 s target is missed
after the attempts above. Every attempt that loosened the truncation error
control (11, 13, 14, 15 and 16) made the latch decide wrongly in some
conversion, because its slow regeneration (design notes 3.5) is resolved
correctly only with tight control, and attempt 16 moved the fine held value
at ff by a whole LSB as well, so the truncation control stays tight. The
remaining time is the clock edges (about 125 time points a cycle while the
ramp runs, after attempt 17) and the 60 us of power-up and settling before
each start, which the pin table's 50 us after en sets. The startup bench
shows that the ramp's reference loop needs 50.0 us at ss and -40 C, so the
settling cannot be shortened either.

4. Sample-and-amplify decks
===========================

The mismatch and wide_spread decks run the sensor pair and the gain stage
through 72 us of power-up, sampling and amplification, four and two times a
sample, 30 samples each. With a 100 ns maximum step in place of 20 ns they
take 1,576 time points a transient in place of 4,269. At ss (schematic, no
mismatch, ``signoff sim`` of both decks side by side) the fine errors moved
from -0.027433 to -0.027312 C at 30 C and from 0.011408 to 0.011104 C at
45 C, and the wide held output from 34.123 and 232.93 LSB to the same values
within 0.001 LSB. The 100 ns step is kept in both.

5. CI runs with the store of conversions
========================================

Both runs below are ``.ci/run`` on a fresh clone with an empty HOME, timed by
``/usr/bin/time -v``, on the 8-core machine; the CPU time of each conversion
is the "Total elapsed time" that its own ngspice log prints (one thread).

.. list-table::
   :header-rows: 1

   * - Run
     - Conversions simulated
     - ngspice time of those
     - CPU time of the run
     - Wall time
   * - Store naming netlists by their whole contents (design notes 4.15),
       ngspice on all 8 cores
     - 51 in the sweeps, 3 in the conversion bench
     - 5,868 s (sweeps)
     - 8,920 s (2.48 h)
     - 27 min 38 s
   * - Store naming netlists without their comment lines, ngspice on six of
       the 8 cores
     - 41 in the sweeps, 3 in the conversion bench
     - 4,269 s (sweeps)
     - 6,671 s (1.85 h)
     - 28 min 8 s
   * - The same, on the next commit (two scripts tidied, the generated top
       byte for byte the same); every figure equal
     - 41 in the sweeps, 3 in the conversion bench
     - 4,684 s (sweeps)
     - 7,619 s (2.12 h)
     - 33 min 7 s
   * - Loop-gain and noise benches damped, comparator trip stopped at its
       trips, start aligned to the refresh pattern, ngspice on all 8 cores
       (commit 2aab300)
     - 41 in the sweeps, 3 in the conversion bench
     - 5,652 s (sweeps)
     - 8,267 s (2.30 h)
     - 27 min 12 s
   * - The same with comparator_trip's shorter ramps and ramp_tran's gated
       latch clock, ngspice on all 8 cores (commit 74b375f)
     - 41 in the sweeps, 3 in the conversion bench
     - 7,423 s (sweeps)
     - 10,351 s (2.88 h)
     - 33 min 16 s
   * - The same, ngspice on six of the 8 cores again (commit a6d8497)
     - 41 in the sweeps, 3 in the conversion bench
     - 5,188 s (sweeps)
     - 7,393 s (2.05 h)
     - 31 min 41 s

In the first of these runs the wide conversion at tt, 27 C took 131.8 s; the
same deck took 78 s alone on the machine, and 102.6 s with the other six
wide conversions of its corner run beside it. Side-by-side runs therefore cost
up to 1.7 times the CPU time of a run alone, and ``make test`` leaves a
quarter of the cores without ngspice. The second and third runs did the
same work; the third took 14% more CPU time with nothing else of the project
running beside it, so the 2-hour bound is met in one and missed in the other
and stands in ``signoff/pending`` (ci_cpu_time). The README quotes both. Every integer code of its sweeps and of the conversion bench equals
that of the CI run before attempt 17, and its interpolated codes agree within
0.06 LSB (ss, -40 C: 33.044 against 32.989).


6. Block benches and the machine
================================

The block benches were timed one at a time with ``signoff sim`` at tt, and
single decks with ``rusage all`` in plain ngspice on copies of their sign-off
run folders (schematic). The changes and their outcomes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 18 36

   * - Attempt
     - Change
     - Time
     - Outcome
   * - 19
     - A noiseless 10 kohm resistor in series with each closure inductor of
       the AC copies in the ota_loop and noise benches (design notes 4.17)
     - ota_loop at tt 152 s against 30 s of CPU time for both temperatures;
       noise at tt 49 s against 12.5 s
     - kept; phase margins within 0.002 degrees and the noise figure equal
       in its seventh digit at tt, ss and ff
   * - 20
     - comparator_trip with trtol 1 and a 100 ns maximum step in place of the
       default trtol and a 2 ns step
     - 36 s against 83 s at tt
     - rejected: equal linearity at tt and ss, but at ff two of the three
       comparators decided 70 and 40 cycles early (2.64 mV against 0.082 mV)
   * - 21
     - the same with a 20 ns maximum step
     - 39 s at tt
     - rejected: at ff the third comparator decided 10 cycles early
       (0.193 mV)
   * - 22
     - comparator_trip stops once all three outputs are high, and reads its
       held inputs, start level and current before the trips
     - 54, 48 and 57 s at tt, ss and ff, against about 83 s
     - kept; linearity 0.043856, 0.022056 and 0.081956 mV against 0.043944,
       0.022 and 0.081956 mV
   * - 23
     - comparator_trip's slow ramps pass the trip over +-2.5 mV in 100 us in
       place of +-5 mV in 200 us, at the same 0.05 mV a clock, in a 115 us
       window
     - 35, 27 and 30 s at tt, ss and ff, against 54, 48 and 57 s
     - kept; the same decisions, linearity 0.043912, 0.022056 and
       0.081956 mV; the largest trip error of the nominal comparator is
       0.23 mV, a tenth of the window
   * - 24
     - ramp_tran's two load comparators clocked through a nor2_1 gated by
       the ramp reset, as in the channel, in place of a free-running buffer
     - 20,158 time points (16,823 accepted) against 23,789 at tt
     - kept; leakage 0.003058%, 0.002415% and -0.01578% against 0.003059%,
       0.002455% and -0.01638%, linearity at ss 0.1287 mV against
       0.12897 mV, at tt, ss and ff

Seven copies of the first 130 us of the wide conversion at tt, 27 C run side
by side took 40.5 to 41.7 s of CPU time each, against 41.4 s for one alone
and 41.6 to 42.3 s for four side by side. On that reading ``make test`` ran
ngspice on all 8 cores for the CI run of the aligned start and the one after
it. Two hours later, at a slower hour, the same deck took 51.6 s alone, 51.2
to 52.6 s with four side by side, 52.0 to 54.0 s with six, 53.8 to 61.7 s
with seven and 53.0 to 77.6 s with eight (mean 62.0 s), so ``make test`` runs
ngspice on three quarters of the cores again. The speed
of the machine itself moved by more than that within the hour: one deck of
the whole wide conversion at tt, 27 C took 96.6 s of ngspice with four other
conversions beside it, and 116.3 s of CPU time alone about twenty minutes
later, with the same netlists and logic image.

The last CI run in section 5 took more CPU time than the one before it
although about 700 s of work had been removed, because the machine was slower:
the 130 us deck above took 46.4 s alone just before that run and 69.4 s and
61.5 s just after it, against 41.4 s an hour earlier, and the same 41
conversions took 5,652 s of ngspice against 4,684 s. The CPU time of a CI run
on this machine therefore moves by up to about 1.7 times with the hour, and
the 2-hour bound is not held with the work as it stands.

7. Benches without the store of conversions
===========================================

The store of conversions (attempt 18) is removed, so every bench simulates
the conversions that it reports, and a CI run simulates 51 conversions in
the command benches where it simulated 41. The benches were timed one at a
time at tt with
``/usr/bin/time -v signoff sim signoff/cabslopetherm.toml BENCH --corner tt --out build/t_BENCH -j 1``
(schematic, user plus system time), with other work running on the machine.
Runs of one deck repeated within the hour differed by up to 20%, so the
figures below compare only to within about that.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Bench
     - Runs at tt
     - CPU time at tt
     - Corners in CI
   * - conversion
     - one wide conversion at 27 C
     - 104.4 s (41.0 s at ss, 144.9 s at ff)
     - tt, ss, ff
   * - channel
     - one wide conversion at 27 C (``make channel``)
     - 95.8 s
     - none
   * - fine_span
     - fine conversions at 30 and 45 C, centring code 16
     - 181.1 s
     - tt
   * - range_change
     - a fine conversion then a wide one in one deck, and a lone wide
       conversion, at 27 C (two lanes)
     - 178.7 s
     - tt
   * - curvature
     - seven wide conversions as drawn and seven with tc2 at zero (two
       lanes)
     - 1,351.9 s
     - tt
   * - mismatch
     - 30 samples, four transients of 72 us each
     - 484.1 s
     - tt
   * - wide_spread
     - 30 samples, two transients of 72 us each
     - 260.5 s
     - tt
   * - comparator_offset
     - 30 samples
     - 174.7 s
     - tt
   * - startup
     - -40 and 125 C
     - 69.0 s (79.0 s at ss, 72.2 s at ff)
     - tt, ss, ff
   * - ramp_tran
     - one transient of 326 us
     - 48.8 s (53.8 s at ss, 45.5 s at ff)
     - tt, ss, ff
   * - comparator_trip
     - one transient of up to 115 us
     - 33.5 s (24.2 s at ss, 27.3 s at ff)
     - tt, ss, ff
   * - ota_loop
     - -40 and 125 C
     - 27.8 s
     - tt, ss, ff
   * - noise
     - one corner
     - 14.2 s
     - tt, ss, ff
   * - ramp_loop
     - -40 and 125 C
     - 9.6 s
     - tt, ss, ff
   * - gain_tran
     - one transient of 314 us
     - 8.5 s (11.1 s at ss, 9.4 s at ff)
     - tt, ss, ff
   * - sensor_heads, sensor_dc_tc2zero, sensor_dc
     - DC sweeps
     - 2.4 s, 1.7 s and 1.4 s
     - tt, ss, ff (sensor_dc_tc2zero tt)

The 10 conversions that the store saved are all at tt: the seven as-drawn
conversions of the curvature bench, the lone wide conversion of range_change
and the two of fine_span. In the runs above they took 649.4 s, 83.5 s and
180.0 s (38.9 and 141.1 s) of ngspice time by their own logs, 913 s in all,
so they add about 1,000 s of CPU time to a CI run at a slower hour. The
curvature bench's seven tc2-zero conversions took 707.3 s. The first 60 us of the wide conversion
at tt, 27 C (supply ramp, en at 10 us, start at 60 us) took 17.8 s of the
100.1 s of the whole deck and 3,928 of its 21,464 accepted time points, from
``rusage all`` of plain ngspice on a copy of the ``make channel`` run folder.

The attempts to regain that time are listed below. No row, temperature,
sample or corner was dropped and no truncation control was changed. The
times of attempts 25 to 27 are from plain ngspice on copies of one sample's
sign-off deck (wide_spread sample 1, mismatch sample 4), alternated, three
runs of each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 18 36

   * - Attempt
     - Change
     - Time
     - Outcome
   * - 25
     - KLU in place of the default sparse solver in the mismatch and
       wide_spread decks
     - one deck 7.2 s against 8.1 s (wide_spread) and 12.2 s against 13.4 s
       (mismatch); whole benches at tt 197.0 s against 260.5 s
       (wide_spread) and 421.3 s against 484.1 s (mismatch); 222.6 s and
       401.7 s when repeated with the committed decks
     - kept; every printed figure of all 30 samples of both benches equal
       in all ten printed digits
   * - 26
     - The sample-and-amplify transient stopped at 68 us in place of 72 us,
       since the held output is read at 67.9 us
     - 7.2 s against 7.2 s (wide_spread, with KLU)
     - rejected, no gain. The last 4 us hold 55 of the 1,558 time points
   * - 27
     - Cycle 0 of the sample-and-amplify decks at 30 us in place of 50 us,
       every phase 20 us earlier, the 4 us refresh pattern kept in step
     - 5.4 and 5.5 s against 6.7 to 9.7 s (wide_spread, with KLU)
     - rejected. The held output moved by +0.017 LSB at -40 C and +0.031 LSB
       at 125 C. Three quarters of the time points fall before cycle 0, at
       the refresh pattern's edges, but the lead is the one that a
       conversion gets. When supply and en ramp together, the gain stage's
       OTA current comes within 1% of its final value, as a pattern
       average, 36.6 us after the ramp starts at tt and -40 C, and at every
       instant only after 44.8 us (startup bench, case a), so an earlier
       cycle 0 samples a state that the channel never reaches
   * - 28
     - KLU in the gain_tran, comparator_trip and ramp_tran decks
     - at tt, ss and ff: gain_tran 7.5, 8.2 and 7.4 s against 8.5, 11.1 and
       9.4 s; comparator_trip 23.8, 22.1 and 22.3 s against 33.5, 24.2 and
       27.3 s; ramp_tran 34.4, 44.0 and 35.7 s against 48.8, 53.8 and 45.5 s
     - kept. Every figure of gain_tran and comparator_trip is equal at all
       three corners. ramp_tran is equal at ss, and its linearity moved in
       the fourth digit at tt (0.1087983 against 0.109018 mV) and ff
       (0.09910023 against 0.09908773 mV), its leakage at tt in the sixth
       (0.003058274 against 0.003058261%). The solver was the only change,
       so these are differences of round-off, in both directions, and the
       worst corner (ss) is unchanged
   * - 29
     - KLU in the startup deck
     - at tt, the 125 C run had not finished after 18 min 27 s of CPU time,
       against 69.0 s for both temperatures with the default solver
     - rejected and stopped
   * - 30
     - KLU in the comparator_offset deck
     - 244.2 s against 174.7 s at tt
     - rejected, slower. The 3-sigma drift to -40 C moved from -4.0096 to
       -4.0133 LSB
   * - 31
     - The command benches' decks save only the 15 vectors that the
       measurement reads, without vop, von, vptat and vctat
     - 86.4, 87.1 and 91.2 s against 100.1, 97.3 and 81.2 s (the wide
       conversion at tt, 27 C, plain ngspice, alternated); the device load
       time and the time outside load, factorisation, solve and truncation
       moved in the same proportion (57.4 and 7.7 s against 64.8 and 8.8 s)
     - rejected, no measurable gain. The waveforms that the measurement
       reads are equal point for point

Attempts 25 and 28 save about 180 s of CPU time a CI run at the speeds above
(63 s on mismatch, 64 s on wide_spread and 57 s on the three corners of
gain_tran, comparator_trip and ramp_tran), against the 1,000 s that the 10
conversions add. Nothing else that was measured saves time without moving a
reading or changing a bench's conditions, so the CPU-time bound of a CI run
is expected to be missed by more than before. Estimated from the last CI
run (7,393 s) with 1,000 s added and 180 s saved, a run at that machine
speed would take about 8,200 s, 2.3 hours.

The lead of every conversion is set by the pin table's 50 us from en to a
start and the 10 us supply ramp of the command benches, which raise en on a
standing supply. Raising en with the supply, as the conversion bench does,
would save at most about a sixth of the 17.8 s lead of each conversion, but
it would change the start-up that the sweeps simulate, and it was not made.

8. Units as one kit instance, and drivers with no load
======================================================

Device evaluation is about 70% of a conversion's time, and it is paid once
a kit instance and time point. Equal units on the same nets were typed out
one instance a unit, and nine switch drivers of the top drove no switch.
Both are changed in the circuits (design notes 4.19 and 4.20); no bench,
row, temperature or truncation control changed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 18 36

   * - Attempt
     - Change
     - Time
     - Outcome
   * - 32
     - Equal parallel kit MOSFETs as one instance with mult=N m=N (106
       instances fewer: sensor cells, bias generator, OTA sinks and
       sources, ramp mirror)
     - 65.0 s against 91.4 s, the wide conversion at tt, 27 C of the CI
       run of commit 7dabaf0, plain ngspice, the two run side by side,
       user time; 19,974 accepted time points against 19,991
     - kept; count 112 both, interpolated code 111.2202 against 111.2227
   * - 33
     - As 32, with equal parallel poly resistor strings and MIM units as
       one instance with m as well
     - 22 s
     - rejected: the conversion tripped at the first decision. ngspice
       drops m on the kit's two-level resistor cell: one
       res_high_po_0p35 of l = 10 um with mult=4 m=4 carried 91.6 uA at
       1 V, the same as one strip, against 366.5 uA for four strips
   * - 34
     - As 32, with the nine unused switch drivers and the gain stage's
       unused pins removed (top regenerated)
     - conversion bench at tt: 86.3 s against 131.4 s for the netlists of
       commit 3ed0d8f, the two ``signoff sim ... conversion --corner tt
       -j 1`` run side by side, user plus system time
     - kept; code 112, power 0.1847 mW and the sampling-settling figure
       (17.4 uV) equal to those of the CI run of commit 7dabaf0

The mismatch of a mult instance was checked against repeated units in one
scratch deck at tt with the kit's mismatch switched on: 200 groups of six
nfet_01v8 units (w = 12, l = 16 um, the OTA's sink unit) beside 200
instances with mult=6 m=6, and 200 groups of ten pfet_01v8_lvt units (w =
32, l = 8 um, the PTAT output mirror unit) beside 200 instances with
mult=10 m=10, all at one bias (VGS 0.75 V, VDS 0.9 V in magnitude), one
operating point. The relative sigma of the drain current was 0.084% for the
six units and 0.089% for mult=6, and 0.128% for the ten units and 0.117%
for mult=10; the means agree within 0.02%. Copies made with m alone would
share one draw of a single unit's spread, 2.4 and 3.2 times wider. Each
sigma of 200 samples is known to about 5%, so the check shows the kit's
scaling, not a difference below about 10%.

The same wide conversion deck run six times side by side on this machine
took 85.6 to 97.8 s of user time against 82.2 and 81.8 s alone just before
and after, so running ngspice on six cores adds about a tenth. The same deck
alone took 65.0 s and 82.2 s twenty minutes apart, so the speed of the
machine moves the CPU time of a CI run more than the number of lanes does.

9. Ramp reference phases on the falling edge
============================================

The ramp reference's phases moved to the falling clock edge (design note
3.13). The sweep_wide deck at tt, 27 C of the CI run of commit f4f757f was
run twice side by side on that run's machine, once with the logic of that
commit and once with the logic of the commit before it, plain ngspice with
signoff's start-up settings:

=================  ===========  ===========  =====================
Logic              Elapsed      User         Transient iterations
=================  ===========  ===========  =====================
before             110.3 s      108.9 s      101,995
falling edge       117.9 s      116.4 s      109,383
=================  ===========  ===========  =====================

The change adds 7% of iterations and 8% of time points, most of them
between en and the ramp, where the p1 and p2 edges no longer coincide with
those of the CMFB refresh. After the CI run of commit 2af4883 the pair
took 96.1 s (before) and 98.7 s (falling edge) on the same machine. That
CI run took 2.09 CPU-hours and the run of f4f757f, with nearly the same
conversions, 2.95, so the machine's speed moved by two fifths within the
morning. The same deck took 59.8 s in the run of commit dff7bea (README,
section 1).
