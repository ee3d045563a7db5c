.. ===========================================================================
.. block_benches.rst  block bench figures of the first circuit
.. ===========================================================================

==============================
Block benches, first circuit
==============================

Every figure below comes from the schematic, from
``signoff sim signoff/cabslopetherm.toml BENCH --corner C`` (with
``--at temp=T`` where a temperature other than the corner's is named), run
while the blocks were designed. The CI run repeats the benches that carry rows.

1. Sensor pair
==============

The sensor_dc bench sweeps temperature from -40 to 125 C in the sensor pair
alone and fits a line to vptat - vctat.

=======  ===========  ============  ========  ===========
Corner   Slope mV/C   Residual %    Zero C    Supply uA
=======  ===========  ============  ========  ===========
tt       1.645        0.109         -76.9     14.66
ss       1.654        0.139         -68.6     13.05
ff       1.638        0.131         -86.7     16.94
=======  ===========  ============  ========  ===========

The slope spread over the three corners is 0.86%. With every poly resistor's
tc2 at zero (sensor_dc_tc2zero, tt) the residual is 0.515% of span, 4.7 times
the residual as drawn. The plan asked for at least 1% there, so that the
chain's curvature ratio holds with margin; that target is missed and the row
sensor_residual_tc2zero is pending. Start-up (startup bench, both the supply
ramp and the en edge on a standing supply, worst of -40 and 125 C at every
corner) took at most 16.8 us (PTAT), 17.7 us (CTAT) and 10.7 us (bias
generator), all at ss and -40 C.

2. Gain stage
=============

gain_tran converts a fixed 0.17 V input in both ranges, centring code 16.

=======  =========  =========  ==============  ===============  ========  ========
Corner   Wide gain  Fine gain  Fine offset V   Settling err %   Droop mV  CM out V
=======  =========  =========  ==============  ===============  ========  ========
tt       0.9089     9.987      1.539           0.0004           0.0007    0.503
ss       0.9089     9.989      1.584           0.0007           0.0008    0.499
ff       0.9088     9.981      1.493           0.0007           0.0034    0.509
=======  =========  =========  ==============  ===============  ========  ========

The fine offset above was taken before the fixed centring capacitor was raised
from 0.47 to 0.54 units (design note 2.7). ota_loop gave a differential phase
margin of at least 84.5 degrees, a common-mode margin of at least 59.5 degrees
and a DC gain of at least 72.8 dB (ff, 125 C) over tt, ss and ff at -40 and
125 C, with the operating point within 0.003 mV of the transient.

3. Ramp
=======

ramp_tran runs 50 us of settling, 18 us of reset and the 256 us ramp.

===========  ============  =======  ========  =========  ==========
Run          Slope mV/us   End V    INL mV    Leak %     Supply uA
===========  ============  =======  ========  =========  ==========
tt, 27 C     1.2549        0.7409   0.127     0.003      2.45
tt, 125 C    1.2547        0.7410   0.100     -0.015     2.47
ff, 125 C    1.2569        0.7421   0.113     -0.017     2.51
ff, 27 C     1.2560        0.7411   0.143     0.004      2.49
ss, -40 C    1.2551        0.7408   0.152     0.002      2.39
===========  ============  =======  ========  =========  ==========

The slope changes by -0.024% (tt) and +0.072% (ff) from 27 to 125 C. The ramp
loop phase margin (ramp_loop, from the overshoot of a 12 mV step on vref with
the clock running) was 74.5 to 74.9 degrees, and 69.1 degrees at ff and
125 C.

4. Comparator
=============

comparator_trip passes a slow ramp through the trip at held voltages of 0.05,
0.16 and 0.30 V.

===========  ==================================  ============  ==========
Run          Trip error at 50/160/300 mV (mV)    Linearity mV  Supply uA
===========  ==================================  ============  ==========
tt, 27 C     0.026 / 0.026 / -0.074              0.044         12.4
ss, -40 C    0.022 / 0.022 / -0.228              0.110         12.2
ss, 125 C    0.126 / 0.026 / -0.575              0.208         12.8
tt, 125 C    0.225 / 0.026 / -1.124              0.394         12.7
ff, 125 C    0.374 / 0.024 / -2.026              0.706         13.0
===========  ==================================  ============  ==========

The linearity target of 0.31 mV (0.25 LSB) was missed hot in this first
comparator. The cause (the second pair's short devices at 0.26 V
drain-source, hot and fast) and the changed loads and degeneration that meet
the row at every corner are in ``doc/records/comparator_trip_linearity.rst``.
The input range of each pair and its linearity over 80 mV were not measured
on their own.
