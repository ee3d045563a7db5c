.. ===========================================================================
.. curvature_gain.rst  attempts at the curvature-gain row
.. ===========================================================================

=========================
Curvature gain attempts
=========================

The specification asks that the sensor-pair residual through the whole chain
be at least 2.5 times smaller as drawn than with the resistors' quadratic
coefficient at zero, at typical, on the schematic. The curvature bench
converts at seven temperatures from -40 to 125 C with the core as drawn and
with tc2 at zero (``benches/tc2_zero.inc``), and reads the interpolated code.

1. Attempt 1
============

The first circuit, CI run of the first circuit (signoff run, fresh clone,
schematic, tt).

==========================  ==============  ==============  =========
Run                         Residual %      Integer %       Ratio
==========================  ==============  ==============  =========
as drawn                    0.156           0.250
tc2 at zero                 0.354           0.330
ratio                                                       2.27
==========================  ==============  ==============  =========

The row is missed. The sensor pair alone (sensor_dc and sensor_dc_tc2zero, tt)
gives 0.109% and 0.515%, a ratio of 4.7. Through the chain the residual as
drawn grows to 0.156%, so the chain adds a curvature of its own of about
0.1% of span, and it partly cancels the tc2-zero curvature, which falls to
0.354%. The ratio is therefore set as much by the chain as by the sensor. Two
levers remain for the next attempts: a larger tc2-zero residual of the sensor
pair (the design target of 1%, now 0.515%), and the chain's own curvature
(the comparator's trip error, which grows with the held voltage, and the ramp
INL of about 0.13 mV). The row stays in signoff/pending with its best figure.
