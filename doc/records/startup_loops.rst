.. ===========================================================================
.. startup_loops.rst  start-up of the gain-stage bias and ramp reference
.. ===========================================================================

==================================================
Start-up of the gain-stage bias and ramp reference
==================================================

Every figure below comes from the schematic. The startup testbench was run
with ``signoff sim CONFIG startup --corner C --at temp=-40,125`` at tt, ss
and ff, through a copy of the sign-off configuration, so each corner gave
one run at -40 C and one at 125 C.

1. Testbench
============

The startup testbench starts every self-biased block in two cases. In case
(a) the supply ramps from zero in 10 us and en follows it. In case (b) the
supply stands, en is low at the operating point, so that every loop rests at
zero current, and en rises at 5 us. Each figure is the later of the two
cases, counted from the start of the supply ramp or from the en edge.

The gain stage and the ramp are fed by the real bias generator and loaded as
in the channel. The gain stage is idle (rst high, Cf shorted), its inputs are
the sensor outputs and its outputs drive the comparator's preamplifier. The
ramp is held in reset and drives the comparator, and vstart and vcm come from
the bias generator's divider. Every switch control passes through
sky130_fd_sc_hd__buf_1 and inv_1 cells from pulse sources with 1 ns edges
through 1 kohm. p2 and cm2 rise 1.5 us after en crosses half the supply, p1
and cm1 two clocks later, each high one clock in four, as the logic does. The
comparator latch is held in reset, because its preamplifier input load does
not depend on the latch clock and clocking it nearly tripled the run time.

Both loops are disturbed once in each 4 us pattern by design, so each is read
as a trailing average over one pattern. The settling bands are listed below.

==============  =====================================================  ===============
Figure          Band                                                   Use
==============  =====================================================  ===============
gain_us         1% of the final OTA supply current, pattern average    row
gain_inst_us    1% of the final OTA supply current, every instant      printed only
ramp_us         0.1% of the final pattern average of node x            row
ramp_coarse_us  1% of the final pattern average of node x              printed only
==============  =====================================================  ===============

A 0.1% error of x is a 0.1% error of the ramp slope, 0.26 LSB at the full
count of 256.

2. Results
==========

The figures of the two new loops are listed below in us, with the ramp's
Miller network changed as in section 4.

=======  ======  ======  ======  =======  ==========  ======  ======  =======  ===========
Corner   Temp C  gain a  gain b  gain_us  gain_inst   ramp a  ramp b  ramp_us  ramp_coarse
=======  ======  ======  ======  =======  ==========  ======  ======  =======  ===========
tt       -40     36.6    40.2    40.2     51.8        36.0    42.6    42.6     33.2
tt       125     25.0    32.0    32.0     43.8        37.8    37.4    37.8     30.4
ss       -40     40.4    47.8    47.8     59.7        44.0    50.0    50.0     36.6
ss       125     29.4    39.4    39.4     47.7        38.2    45.6    45.6     33.2
ff       -40     32.6    35.6    35.6     47.7        37.2    35.4    37.2     31.4
ff       125     24.4    31.4    31.4     39.7        35.0    33.0    35.0     30.2
=======  ======  ======  ======  =======  ==========  ======  ======  =======  ===========

Neither loop was left at zero current in any run. The final OTA supply
current was 6.48 to 13.74 uA, the final output common mode 0.497 to 0.505 V,
and the final average of x 1.1956 to 1.2002 V. Both loops meet 50 us at every
corner. The worst ramp figure, 50.0 us at ss and -40 C in case (b), meets the
limit with no margin on the 0.2 us grid of the reading. The worst gain-stage
figure is 47.8 us, also at ss and -40 C in case (b).

The earlier rows of the testbench changed with the real loads, as listed
below in us (the ramp change moved them by at most 0.1 us).

=======  ======  =======  =======  =======
Corner   Temp C  ptat_us  ctat_us  bias_us
=======  ======  =======  =======  =======
tt       -40     15.5     15.1     19.5
tt       125     28.0     30.0     10.1
ss       -40     16.7     17.6     23.5
ss       125     32.0     32.2     10.1
ff       -40     11.5     11.4     15.5
ff       125     27.9     28.1     10.0
=======  ======  =======  =======  =======

The bias generator's figure grew in case (b) (19.5 us at tt, -40 C, against
about 5 us with a diode load) because its gain output now feeds the OTA,
whose ib node the CMFB refresh pulls. The sensor cells' case (b) figures at
125 C grew from 3 to 7 us to 28 to 32 us once the gain-stage inputs were
placed on the sensor outputs. That cause was not traced further.

3. Gain-stage bias
==================

Sampled just before each cm2 refresh, the OTA supply current reaches its band
14 us (case a) and 25 us (case b) after start at tt, -40 C (raw file of a
scratch run of the same deck), so the bias loop itself starts quickly. What
follows is the CMFB. While en is low the outputs drift to the supply (1.80 V
in case b), and each refresh then moves the output common mode about halfway
to its target. Until it is within about 15 mV, each cm1 phase connects a
refresh capacitor far from ib to the ib node and pulls the OTA current down,
by as much as 93% 20 us after en (tt, -40 C). The pattern average meets the
band by 47.8 us at worst. At every instant the current is within 1% only by
59.7 us (ss, -40 C), which gain_inst_us reports. 50 us after en rises, the
output common mode is within about 4 mV of its final value at tt, -40 C.

4. Ramp reference
=================

As first drawn, the ramp reference missed 50 us at tt and -40 C (59.4 us) and
in every run at ss (70.8 us at -40 C, 63.0 us at 125 C), and met it at ff
(48.0 us). Node x approached its final value with a time constant of about
6 us at tt and 9 us at ss and -40 C, the pole-zero pair of the Miller network
(Rz of 0.55 Mohm and Cc of 10 pF, 5.5 us at nominal res). In case (b) x has
also drifted to 1.58 V (ss) and 1.68 V (tt) at -40 C while en was low,
because no phase runs then and the mirror leaks into x. The SC resistor and
the Miller capacitor then discharge x slowly, and x undershoots to 0.91 V
(ss) and 0.98 V (tt) before the loop recovers, which added up to 22 us to
case (a).

The attempts below were made on scratch copies of the ramp, with the ramp
loop testbench at ff and 125 C, where its margin is least, and the startup
testbench at ss and -40 C.

=======  =========================  ============  =========================
Attempt  Change                     Phase margin  ramp a / ramp b, ss -40 C
=======  =========================  ============  =========================
0        as first drawn             69.1 deg      61.6 / 70.8 us
1        Cc 5 pF, Rz 0.55 Mohm      53.1 deg      not run
2        Cc 5 pF, Rz 1.1 Mohm       74.7 deg      50.4 / 55.4 us
3        Cc 5 pF, Rz 0.88 Mohm      66.2 deg      44.0 / 50.0 us
=======  =========================  ============  =========================

Attempt 2 kept Rz Cc at 5.5 us, so the slow tail stayed (7.2 us at ss and
-40 C). Attempt 3 cuts Rz Cc to 4.4 us and is now in circuits/ramp.spice:
XCC is w = l = 49.5 um (5 pF, was 70 um and 10 pF) and XRZ is l = 800 um
(0.88 Mohm, was 500 um and 0.55 Mohm). With it the ramp loop testbench gave
74.9, 74.9, 74.5, 74.6, 74.9 and 66.2 degrees at tt, ss and ff, -40 and
125 C (at least 60). The ramp_tran testbench, rerun at tt, ss and ff with the change,
gave the figures below.

=======  ============  ========  =========  ===================
Corner   Slope mV/us   INL mV    Leak %     Error of x at 50 us
=======  ============  ========  =========  ===================
tt       1.2538        0.110     0.0031     0.0006%
ss       1.2538        0.129     0.0024     -0.0101%
ff       1.2560        0.098     -0.0164    -0.0027%
=======  ============  ========  =========  ===================

The drift of x while en is low remains, and holding x
near vss while the ramp has no bias current would give case (b) margin. That
was not tried.

5. Simulation time
==================

One run of the testbench (both cases, one temperature) took 45 to 68 s of one
core, from ``/usr/bin/time`` around ``signoff sim`` (89 s at ss, 91 s at tt
and 107 s at ff of user time for the two runs of one corner, with the ramp as
changed, and 116 to 135 s before the change on a busier machine). The KLU
solver stalled the transient at 125 C (3 us of simulated time in 15 minutes),
so the default solver is used. A clocked comparator latch raised a 100 us run
at tt, -40 C from 52 s to 140 s (both with KLU).
