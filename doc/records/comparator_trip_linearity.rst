.. ===========================================================================
.. comparator_trip_linearity.rst  attempts at the comparator trip-linearity row
.. ===========================================================================

====================================
Comparator trip linearity attempts
====================================

The row asks that the comparator's trip error at 0.16 V held lie within
0.31 mV (0.25 LSB) of the line through the trip errors at 0.05 and 0.30 V.
The comparator_trip bench passes a slow ramp (0.05 mV a clock) through the
trip of three comparators held at those voltages, on the schematic.

1. The first circuit
====================

CI run of the first circuit (signoff run, fresh clone, schematic) and the
block-bench runs of ``doc/records/block_benches.rst``: 0.044 mV at tt, 27 C,
0.110 mV at ss, -40 C, and 0.706 mV at ff, 125 C, where the row was missed.

2. Attempt 1: loads and degeneration halved
===========================================

Cause, from DC sweeps of the preamplifier alone (one comparator a held
voltage, the ramp input swept through the point where pre_p equals pre_n,
the latch held in reset): the sweeps gave 0.69 mV at ff, 125 C, the same as
the transient, so the latch plays no part. At 0.30 V held the second pair's
gate is at 0.35 V and, hot and fast, its sources sit at 0.55 to 0.59 V over
loads at 0.29 V. Its L = 0.5 um devices then work at 0.26 V drain-source,
where drain-induced barrier lowering shifts their Vsg. The DC sweeps of the
candidates gave (linearity in mV):

=====================================  ==========  =======  ===========
Preamplifier                           ff, 125 C   tt, 27   ss, -40 C
=====================================  ==========  =======  ===========
first circuit: loads 0.1 Mohm, L 0.5   0.69        0.041    0.099
input L = 1 um                         0.25        -0.004   0.40
input L = 2 um                         0.15        (n.r.)   1.32
loads 50 kohm                          0.15        0.029    0.106
loads 50 kohm, degeneration 0.1 Mohm   0.075       -0.033   -0.019
=====================================  ==========  =======  ===========

(n.r.: not run.) Longer input devices raise the first pair's sources
towards its tails at ss, 1.7 V, so they trade one end for the other. Lower
loads give the second pair its headroom without moving the sources, and
halving the degeneration with them keeps the preamplifier's gain (0.42 to
0.53 in the DC sweeps, 0.56 to 0.67 before).

The chosen circuit, comparator_trip through ``signoff sim`` (schematic):

==============  ==================================  ============  ==========
Run             Trip error at 50/160/300 mV (mV)    Linearity mV  Supply uA
==============  ==================================  ============  ==========
tt, 27 C        0.024 / 0.024 / 0.124               0.044         12.4
ss, -40 C       0.022 / 0.022 / 0.072               0.022         12.3
ss, 125 C       0.026 / 0.026 / 0.076               0.022         12.8
tt, 125 C       0.026 / 0.026 / 0.026               0.000         12.8
ff, 125 C       0.074 / 0.024 / -0.226              0.082         13.0
==============  ==================================  ============  ==========

The row is met at every corner of the specification on the schematic. The
trip is read on a 0.05 mV grid, so a figure below that is a line-up of the
three trips rather than a measured zero; the bench declares the figure as
printed in mV for that reason.
