.. ===========================================================================
.. sensor_heads.rst  sensor pair against resistor-head coefficients
.. ===========================================================================

=====================================
Sensor pair and the resistor heads
=====================================

The PTAT cell's ra is 54 segments of res_high_po_0p35 at l = 1.06 um and
one of 1.2 um, about 35% of it contact heads. In the models that signoff
loads, the head of sky130_fd_pr__res_high_po has no temperature coefficient,
so the whole temperature coefficient of ra/r1 (about -178 ppm/K) comes from
the heads, and most of the curvature correction is that coefficient times
the PTAT voltage. The same model file keeps draft head coefficients marked as
still to be verified (tc1 = -4.3e-4, tc2 = +1.2e-5 at 30 C). This record
measures how far the sensor pair rests on them, and records three attempts
at a correction that does not.

Every figure here comes from the schematic (nothing is drawn yet), through
``signoff sim CONFIG BENCH --corner C`` on the sensor pair alone, with
temperature swept from -40 to 125 C in 5 C steps. Residuals are the largest
distance of vptat - vctat from its least-squares line, in % of span.

1. Bench-only segment model
===========================

The head scale ``sw_poly_head_res`` carries a GAUSS term in the kit, and a
later ``.param`` does not override it, so a head coefficient cannot be
reached through the kit's device. ``scripts/gen_sensor.py`` therefore also
writes ``benches/sensor_heads.inc``, a copy of both cells (ptat_cell_heads,
ctat_cell_heads, sensor_core_heads) in which every res_high_po_0p35 is a
plain head resistor in series with a plain body resistor. Both take their
values from the kit's own parameters and formulas (rhead_ps,
sw_poly_head_res, sw_sky130_fd_pr__res_high_po_rs, weff, leff), so they
follow the res corners. The body carries the kit's body coefficients and the
head carries head_tc1 and head_tc2 from the testbench, at tnom 30 C. The copy
has no mismatch terms and serves corner benches only.

``benches/sensor_heads.sp`` runs the kit cells and the copy side by side,
with a lone 1.06 um segment of each, and then steps the head coefficients.
The lone segment is listed below (run: sensor_heads, with the project's
configuration plus this bench, schematic).

======  ============================  ============================
Corner  Kit segment, -40/30/125 C     Copy, no head coefficient
======  ============================  ============================
tt      1980.9 / 2019.9 / 2097.9 ohm  1980.9 / 2019.9 / 2097.9 ohm
ss      2180.6 / 2223.6 / 2309.4 ohm  2180.6 / 2223.6 / 2309.4 ohm
ff      1756.8 / 1791.3 / 1860.1 ohm  1756.8 / 1791.3 / 1860.1 ohm
======  ============================  ============================

With the draft head coefficients the segment reads 2044.7 / 2019.9 /
2146.3 ohm at tt, and with heads that carry the body's coefficients
1959.3 / 2019.9 / 2140.8 ohm.

2. Sensor pair with the present circuit
=======================================

The results of the same runs are given below. The calibration case (the copy
with no head coefficient) agrees with the kit's cells within 1e-6 mV at
every point, so the copy stands in for the kit's device.

======  =====================  =====================  =====================  =====================
Corner  Kit cells              Copy, head tc zero     Draft head tc          Heads track body
======  =====================  =====================  =====================  =====================
tt      0.109% at 1.645 mV/C   0.109% at 1.645 mV/C   4.51% at 1.633 mV/C    0.775% at 1.765 mV/C
ss      0.139% at 1.654 mV/C   0.139% at 1.654 mV/C   4.41% at 1.642 mV/C    0.729% at 1.773 mV/C
ff      0.131% at 1.638 mV/C   0.131% at 1.638 mV/C   4.66% at 1.625 mV/C    0.811% at 1.761 mV/C
======  =====================  =====================  =====================  =====================

The design target of at most 0.4% with the draft coefficients is missed by
a factor of eleven. The present correction therefore holds only as long as
the heads have no temperature coefficient, which the kit's files do not
settle.

3. Attempts without the heads
=============================

Each attempt replaces the short ra segments by long resistors, so that heads
are below 1% of every resistor, and takes the correction from the body
coefficients of res_high_po (tc1 = 0.514e-3, tc2 = 1.22e-6) and
res_generic_po (tc1 = 8.92e-4, tc2 = 8.44e-7). The attempts were built from
copies of the cells under /tmp and judged against these gates: slope of
vptat - vctat at least 1.2 mV/C at tt, ss and ff, residual at most 0.2% at
every corner (sensor_dc), residual with every poly tc2 at zero at least 2.5
times the residual as drawn at tt (sensor_dc_tc2zero), start-up (startup),
and residual with the draft head coefficients at most 0.4%
(sensor_heads). In the tables, x is the share of the CTAT cell's rb that is
res_generic_po.

3.1 Attempt 1: generic rb in the CTAT cell
------------------------------------------

The PTAT cell's ra became one res_high_po_0p35 of 110.66 um, the same
resistance as the 55 segments, and the CTAT cell's rb became res_generic_po
of w = 0.4 um (8011.2 um at x = 1). The CTAT cell's output is its VGS times
(1 + ra/rb), so a res_generic_po rb gives ra/rb a negative tc1 and, through
it and the smaller tc2 of rb, a positive quadratic term in vctat. Both help,
and the tc2 part is about a third of the correction. Results at tt, ra/rb and
the PTAT cell otherwise unchanged (runs: sensor_dc and sensor_dc_tc2zero,
tt, schematic):

=====  ===========  ==========  =======  ===============  =======
x      Slope mV/C   Residual %  Zero C   Residual tc2 0   Ratio
=====  ===========  ==========  =======  ===============  =======
0      1.765        0.778       -70.3
0.5    1.839        0.464       -66.4
1.0    1.912        0.148       -62.7    0.319            2.16
=====  ===========  ==========  =======  ===============  =======

The ratio misses 2.5, and the slope is 16% above the present 1.645 mV/C,
which would move every wide-range code.

3.2 Attempt 2: generic r1 and ra in the PTAT cell as well
---------------------------------------------------------

The PTAT cell's r1 (605.9 um) and ra (697.0 um) became res_generic_po of
w = 0.4 um, so that ra/r1 stays flat and ra/rb gains a positive tc1 (a
negative quadratic term in vptat). ra was scaled to 0.878 of its former
resistance and the CTAT cell's ra to 0.805 (699.5 um), which puts the slope
and the zero back near those of the present circuit. Results at tt (same
runs):

=====  ===========  ==========  =======  ===============  =======
x      Slope mV/C   Residual %  Zero C   Residual tc2 0   Ratio
=====  ===========  ==========  =======  ===============  =======
0.9    1.644        0.151       -83.4    0.315            2.08
0.95   1.650        0.122       -83.0    0.295            2.41
1.0    1.656        0.119       -82.6    0.273            2.30
=====  ===========  ==========  =======  ===============  =======

The residual could not be brought below about 0.12%, because vptat - vctat
rises by 0.5 to 0.8 mV between 110 and 125 C. With the junction areas of the
PTAT cell's loop devices set to zero in a copy, the rise disappears, and
with those of the ms and mn3 devices set to zero it stays. It is the
junction leakage of the PTAT loop, mainly of the eight mn2 drains (35 um2 at
pa, about 1 V reverse bias), which adds to the mirror current when hot.
Halving the mn2 drain area alone removes most of the rise (attempt 3). The present circuit has
the same rise and balances it with a stronger correction.

3.3 Attempt 3: shared mn2 drains
--------------------------------

As attempt 2, with the mn2 drains drawn as shared diffusions (ad = 2.1837,
pd = 15.35 each, half the area), the CTAT cell's ra at 732.6 um (0.843) and
the PTAT cell's ra at 0.882 of its former resistance. The hot-end rise falls
to a small share, so less correction is needed, and x = 0.65 is the best of
0.6, 0.65 and 0.7. At w = 0.4 um the generic resistors met the gates at tt
(0.050%) but not at ss (0.241%) or ff (0.212%), because the width bias of
res_generic_po moves its resistance by 6.4% at the process corners against
3.4% for res_high_po_0p35, which detunes the mix. At w = 0.7 um the two move
alike. The sizes of the final form are listed below.

=======================  ==========================================
Resistor                 Size
=======================  ==========================================
PTAT r1                  res_generic_po, w = 0.7, l = 1134.3 um
PTAT ra                  res_generic_po, w = 0.7, l = 1310.8 um
PTAT rb                  res_high_po_0p35, l = 391.9 um (unchanged)
CTAT ra                  res_high_po_0p35, l = 732.6 um
CTAT rb                  res_high_po_0p35, l = 393.29 um, in series
                         with res_generic_po, w = 0.7, l = 9748.5 um
=======================  ==========================================

Its results (runs: sensor_dc, sensor_dc_tc2zero, sensor_heads and startup,
schematic) are listed below.

======  ===========  ==========  =======  ===============  ==============  ==============
Corner  Slope mV/C   Residual %  Zero C   Residual tc2 0   Draft heads %   Start-up us
======  ===========  ==========  =======  ===============  ==============  ==============
tt      1.638        0.050       -75.4    0.181 (3.60)     0.060           14.07
ss      1.619        0.189       -83.5                     0.181           17.25
ff      1.642        0.183       -74.6                     0.191           11.43
======  ===========  ==========  =======  ===============  ==============  ==============

The start-up column is the slower of the PTAT and CTAT cells over the two
start-up cases and -40 and 125 C. Every gate holds. With heads that track
the body the residual is 0.052%, 0.187% and 0.185%, so the pair no longer
rests on the head model.

The attempt was not taken into the circuits, because it is weaker than the
present circuit in three ways that the gates do not see:

* the slope spread over tt, ss and ff (largest minus smallest over the tt
  slope) grows from 0.98% to 1.43%, above the 1.2% that the wide-range error
  budget books for it;
* the residual with tc2 at zero falls from 0.515% to 0.181% of span, further
  from the 1% design target, and the whole chain adds a curvature of about
  0.1% of its own, so the binding curvature-gain row through the chain,
  now 3.70, would likely fall below 2.5;
* the residual at ss and ff (0.189% and 0.183%) keeps less than 0.012% of
  margin to 0.2%, against 0.06% now.

It also rests on shared mn2 drains that the layout must honour, and it needs
about 12 mm of w = 0.7 um generic poly. The present circuit stays, with the
draft-head residual as its known risk.
