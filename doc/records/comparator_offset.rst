.. ===========================================================================
.. comparator_offset.rst  attempts at the comparator offset and drift rows
.. ===========================================================================

======================================
Comparator offset and drift attempts
======================================

1. Bench
========

The comparator_offset bench drives one comparator as comparator_trip does
(held inputs, ramp and start level through 1 kohm, lat through a kit
buffer; until the unused latb pin was removed, latb through a second one)
with 0.16 V held about 0.5 V. The ramp input is a DC level, held
5 mV low for the first decision and stepped up before the second one, which
is read 350 ns after its edge. A binary search on that level finds the trip
at 27 C (13 steps over +-128 mV), then at -40 C and 125 C (10 steps over
+-16 mV about the 27 C trip), each step a transient of 1.85 us. The bench
prints the figures below.

=================  ===================================================
Figure             Meaning
=================  ===================================================
offset_lsb         trip at 27 C less 0.58 V, in LSB of 1.25 mV
drift_m40_lsb      trip at -40 C less trip at 27 C, in LSB
drift_125_lsb      trip at 125 C less trip at 27 C, in LSB
=================  ===================================================

The rows hold drift_m40_lsb and drift_125_lsb within +-1 LSB at three sigma
of 30 samples at tt. The bench sets reltol to 1e-4. At the default, a
nominal comparator moved its trip by up to 0.5 LSB between a 5 ns and a
0.2 ns maximum step, and with 1e-4 the 5 ns result lies within 0.04 LSB of
the 0.2 ns one (scratch runs of the nominal candidate of attempt 1 in plain
ngspice with the signoff start-up file, tt, schematic). One sample takes
about 10 s of one core, so 30 samples take about 300 s of CPU time.

Every figure below comes from ``signoff sim`` at tt (1.8 V) on the
schematic, 30 fixed-seed samples, unless a run says otherwise. Three sigma
is taken about the mean.

2. Attempt 0: the present comparator
====================================

The present comparator has a preamplifier gain of 0.42 to 0.53 from the
held input to pre_p - pre_n, then PMOS followers and a clocked NMOS latch
slowed by 0.5 pF on each output.

==============  ========  =======  ===================
Figure (LSB)    Mean      Sigma    Mean -/+ 3 sigma
==============  ========  =======  ===================
offset_lsb      -0.53     24.31    -73.5 / 72.4
drift_m40_lsb   -0.04     1.167    -3.54 / 3.46
drift_125_lsb   0.50      1.642    -4.42 / 5.43
==============  ========  =======  ===================

Both drift rows are missed. The zero crossing of pre_p - pre_n alone was
also found for the same 30 seeds, by DC sweeps of the ramp level in steps
of 0.1 mV with the latch in reset (plain ngspice, signoff start-up file):
10.4 LSB of offset at one sigma, and 0.236 LSB (-40 C) and 0.231 LSB
(125 C) of drift at one sigma. The first stage alone therefore leaves about
0.7 LSB at three sigma, and the rest of the drift comes from the followers
and the latch.

3. Attempt 1: two more gain stages and a PMOS latch
===================================================

Two resistor-loaded pfet_01v8_lvt pairs (4 uA tails, 0.24 Mohm loads of
res_high_po_0p35 at l = 220 um) follow the first stage and replace the
followers. The first extra pair has its bulk on vdd to keep its sources
clear of its loads. The latch is a PMOS-input StrongARM clocked by latb,
with NMOS reset switches, skewed inverters and a NAND set-reset latch, and
the 0.5 pF output capacitors are removed. The first stage is unchanged.

A DC run at tt (nominal, plain ngspice) gave stage gains of 6.3 and 5.8 at
27 C and 5.4 and 5.3 at 125 C, so 17.5 and 13.4 from the held input to the
latch.

==============  ========  =======  ===================
Figure (LSB)    Mean      Sigma    Mean -/+ 3 sigma
==============  ========  =======  ===================
offset_lsb      3.72      9.75     -25.5 / 33.0
drift_m40_lsb   0.11      0.466    -1.29 / 1.50
drift_125_lsb   -0.11     0.595    -1.90 / 1.67
==============  ========  =======  ===================

The DC crossings of each stage output for 16 of the seeds gave one-sigma
drifts of 0.23 LSB (pre_p - pre_n), 0.30 and 0.27 LSB (second stage) and
0.35 and 0.34 LSB (third stage) at -40 and 125 C. The latch, with inputs
of w = 1 um, l = 0.5 um and cross-coupled devices of l = 0.15 um, added the
largest share.

4. Attempt 2: larger gain-stage and latch devices
=================================================

The second-stage pair is w = 80 um, l = 1 um, the third w = 40 um,
l = 1 um, the latch inputs w = 4 um, l = 1 um and its cross-coupled devices
l = 0.5 um.

==============  ========  =======  ===================
Figure (LSB)    Mean      Sigma    Mean -/+ 3 sigma
==============  ========  =======  ===================
offset_lsb      3.70      9.28     -24.1 / 31.5
drift_m40_lsb   0.09      0.354    -0.98 / 1.15
drift_125_lsb   -0.03     0.445    -1.36 / 1.30
==============  ========  =======  ===================

5. Attempt 3: wider first-stage inputs
======================================

Attempt 2 with the four first-stage input devices widened from 4 um to
16 um at l = 0.5 um.

==============  ========  =======  ===================
Figure (LSB)    Mean      Sigma    Mean -/+ 3 sigma
==============  ========  =======  ===================
offset_lsb      1.49      5.31     -14.4 / 17.4
drift_m40_lsb   0.00      0.267    -0.80 / 0.80
drift_125_lsb   -0.07     0.397    -1.26 / 1.12
==============  ========  =======  ===================

The -40 C row is met and the 125 C row is missed. The drift at 125 C is
about 1.5 times that at -40 C, as for offsets that scale with absolute
temperature.

The comparator_trip bench was run on this candidate at tt and ff, and not
at ss. The results are listed below.

======  ================================  ============  ==========  ==========
Run     Trip error at 50/160/300 mV (mV)  Linearity mV  Supply uA   CPU s
======  ================================  ============  ==========  ==========
tt      -1.125 / -1.175 / -1.625          0.170         16.4        148
ff      -4.975 / -4.975 / -4.975          (not valid)   17.2        142
======  ================================  ============  ==========  ==========

At ff, 125 C every comparator tripped at the first decision of the slow
ramp, 5 mV below the ideal trip, so the trip lies outside the bench's
window and the linearity figure means nothing. The static trip of
comparator_offset at ff (nominal, no mismatch) is -0.21 LSB, so the fault
is dynamic and was not traced. At ff, 125 C, with the ramp at its start
level, the second-stage sources sat 0.05 V above the higher of its two
loads (operating point, plain ngspice), so that pair has little headroom
there. The present comparator takes 105 s in the same bench at
tt (``/usr/bin/time`` around ``signoff sim``), so the candidate is also
slower to simulate.

6. Status
=========

No candidate meets every row, so the present comparator stays in the
design, and both drift rows remain missed with it. The best figures are
those of attempt 3, which misses drift_125_lsb (-1.26 to 1.12 LSB) and
breaks the trip-linearity row at ff.

7. After the latb pin was removed
=================================

The comparator's latb pin, which no device inside it used, was removed with
the kit buffer that drove it in this bench (design notes 4.12). The same 30
seeds then drew other mismatch, because that buffer's devices no longer take
their draws, and the present comparator read (``signoff sim`` at tt,
schematic, 30 samples):

==============  ===================================
Figure (LSB)    Mean -/+ 3 sigma
==============  ===================================
offset_lsb      -61.1 / 66.9 (sigma 33.4)
drift_m40_lsb   -4.01 / 3.90 (sigma 1.32)
drift_125_lsb   -4.86 / 4.92 (sigma 1.63)
==============  ===================================

The drift sigmas agree with attempt 0 within the spread of a 30-sample
estimate; the offset sigma is 1.37 times that of attempt 0, at the edge of
that spread (about +-26% at 95% for 30 samples). All three rows stay missed.
