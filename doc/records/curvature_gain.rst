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

2. Attempt 2: the comparator of its trip-linearity record
=========================================================

The comparator's loads and degeneration were halved for its trip linearity
hot (``doc/records/comparator_trip_linearity.rst``). The curvature bench
was then run through ``signoff sim ... curvature --corner tt`` (schematic):

==========================  ==============  ==============  =========
Run                         Residual %      Integer %       Ratio
==========================  ==============  ==============  =========
as drawn                    0.212           0.289
tc2 at zero                 0.378           0.336
ratio                                                       1.78
==========================  ==============  ==============  =========

The ratio fell. Four of the seven interpolated codes as drawn ended in
.502: the interpolation had taken the end of the latch's kickback glitch at
the rising clock edge for the preamplifier's zero crossing (design notes,
"Interpolated code locked on the latch's kickback"). The measurement was
mended to sample the preamplifier output 50 ns ahead of the deciding edge and
the edge before it. Read again from the same raw files (schematic, tt):

==========================  ==============  =========
Run                         Residual %      Ratio
==========================  ==============  =========
as drawn                    0.095
tc2 at zero                 0.352
ratio                                       3.70
==========================  ==============  =========

With the sample taken 20, 100 and 200 ns ahead instead of 50 ns, the ratio
is 3.76, 3.50 and 3.19, so the figure does not hang on the sampling instant.
The first attempt's 2.27 was read with the old interpolation and may have
been lowered by the same glitch; its raw files were not kept, so that was
not checked. The same bench through ``signoff sim`` with the mended
interpolation, and then the CI run of the halved comparator (signoff run,
fresh clone, schematic, tt), read 0.095% as drawn, 0.352% with tc2 at zero
and a ratio of 3.70. The row is met on the schematic and left the pending
list.


3. The redrawn sensor pair
==========================

The sensor pair was redrawn with cascoded loops at four times the current,
and the gain stage was resized to a fine gain of 9 (sensor-pair redesign and
gain-stage noise records). The curvature bench now simulates its own 14
conversions. Every figure below is from the schematic at tt, from
``signoff sim signoff/cabslopetherm.toml curvature --corner tt``, run on the
project and on scratch copies that differ only in the PTAT cell's ra (its
number of 1.06 um segments and the length of its trim piece), with the
gain stage's 1.5 pF refresh capacitors in every copy but the first.

The first form of the redrawn pair, with 38 segments, met the pair's own
targets (sensor_dc residual 0.083% at tt and 0.159% at ff, 0.355% with tc2
at zero) but gave a ratio of 2.29 through the chain, against at least 2.5.
Its codes, compared with the pair's own vptat - vctat at the seven
temperatures, show that the chain adds a curvature of its own, about
-0.03 uV per C squared referred to the pair, which adds to the pair's
negative curvature as drawn and takes from its positive curvature with tc2
at zero. Fewer segments with a longer trim piece turn the pair's curvature
positive, so that the chain's own is cancelled. The attempts are listed
below, with the pair's sensor_dc residual at ff (its design target is at
most 0.2%).

============  ===========  ===========  =======  ==============  ========
ra segments   As drawn %   tc2 zero %   Ratio    sensor_dc ff %  Taken
============  ===========  ===========  =======  ==============  ========
38, 32.892    0.0848       0.1938       2.29     0.159           no
32, 45        0.0364       0.2150       5.90     0.237           no
35, 39        0.0594       0.2038       3.43     0.198           no
36, 37        0.0694       0.2020       2.91     0.185           yes
============  ===========  ===========  =======  ==============  ========

More segments (42, 44 and 46 with shorter trim pieces) were run on the pair
alone only: its tc2-zero residual fell (0.344 to 0.333%) and its curvature
as drawn grew more negative, so they move the ratio the wrong way. The pair
with 32 segments misses its 0.2% target at ff, and 35 segments leaves it
0.002% of margin, so 36 segments and a 37 um trim piece were taken. The
vptat - vctat at 37 C moves from 187.62 to 187.94 mV at tt and the slope
from 1.6443 to 1.6492 mV/C.

4. Temperatures spread evenly
=============================

The chain adds an error of its own that changes from code to code, so the
ratio read at seven chosen temperatures depends on where they fall on it.
The curvature bench now converts at seven temperatures evenly spread from
-40 to 125 C (27.5 C apart), and ``make curvature-dense`` converts at 24
(about 7.2 C apart) and records its output in
``doc/records/curvature_dense_tt.txt``. Both were run on the circuit of
section 3 (schematic, tt, ``signoff sim``):

====================================  ===========  ===========  =======
Temperatures                          As drawn %   tc2 zero %   Ratio
====================================  ===========  ===========  =======
the sweep's seven, CI of 772f258                              3.46
seven, evenly spread                  0.1037       0.2189       2.11
24, evenly spread                     0.1239       0.2803       2.26
====================================  ===========  ===========  =======

The row is missed. With a quadratic removed as well as the line, the 24
codes as drawn still leave 0.105% of span, and their deviations change
sign from one temperature to the next by up to 0.1 LSB, so the pair's own
curvature is no longer what sets the residual as drawn.

5. A packet every clock, not taken
==================================

The ramp's switched-capacitor reference draws a packet from its reference
node every second clock, and each packet raises the ramp current for about
a clock (design notes, 3.13). The ramp block alone (ramp_tran deck, tt,
scratch) gave steps between decisions that alternated by 37, 29 and 23% at
-40, 27 and 125 C. In a first attempt p1 and p2 took the first half of
alternate clocks, so every clock drew one packet, and the reference mirror
had twenty units in place of ten, which kept the slope:

=================================  =====================================
Figure                             Result
=================================  =====================================
Step alternation, -40/27/125 C     below 0.002% (ramp block, tt)
Mean step at -40/27/125 C          1.2514, 1.2512, 1.2513 mV (1.2545 mV before, at 27 C)
Curvature, 24 temperatures         3.06 (0.0918% as drawn, 0.2808% with tc2 zero)
Ramp start-up, ss, -40 C           51.5 us against 50 (44.3 us before)
One wide conversion at tt          22% more transient iterations, 27% more time points
=================================  =====================================

The conversion figure comes from the same deck run side by side with the
present logic, and the start-up from the startup bench through ``signoff
sim`` at ss. A smaller Miller capacitor (4 pF) brought the start-up back
to 44.5 us, but the conversion cost would add about a fifth to the listed
conversion time and take CI past 2 CPU-hours, so the attempt was not
taken.

6. The packet at the decision
=============================

Registered on the falling edge, where the comparator decides, p1 and p2
start each packet at a decision, and its excess current falls evenly on
the two steps after it. The ramp block alone (ramp_tran deck with its
phase sources moved by half a clock, scratch) gave the alternations below,
read 50 ns ahead of each falling edge, where the interpolation samples the
preamplifier, and at the edge itself, where the latch decides (ahead /
at the edge):

==========  ===============  ===============  ===============
Corner      -40 C            27 C             125 C
==========  ===============  ===============  ===============
tt          4.8 / 11.1%      2.1%             0.1 / 4.0%
ss          0.8 / 6.0%                        -1.5 / 1.7%
ff          10.9 / 18.2%                      3.2 / 7.8%
==========  ===============  ===============  ===============

With the packet at the rising edge the same waves give 37.1 / 35.6% at tt,
-40 C. The worst, 18.2% at ff, -40 C, is about +-0.045 LSB at the
decisions.

The curvature bench at 24 temperatures (``signoff sim`` of curvature_dense,
the bench that ``make curvature-dense`` runs, schematic, tt) read:

====================================  ===========  ===========  =======
Temperatures                          As drawn %   tc2 zero %   Ratio
====================================  ===========  ===========  =======
24, evenly spread                     0.0911       0.2897       3.18
====================================  ===========  ===========  =======

With the gain stage's CMFB node at 4 pF to vss (design notes, 2.12),
``make curvature-dense`` on a fresh clone of commit 11542f4 read 0.0879%
as drawn, 0.2884% with tc2 at zero and a ratio of 3.28, in 9 min 19 s and
3,905 s of CPU time. The curvature bench of CI read 3.14 (commit f4f757f)
and 3.05 (commit 2af4883) at its seven temperatures.

These conversions were run with p1 and p2 decoded from the pattern at the
falling edge, which also gave one early p1 after en rose. They are now
decoded at the rising edge as before and moved to the falling edge, which
is the same from the first rising edge after en on. The same wide
conversion at tt, 24.6 C, run side by side with the previous logic, took
7% more transient iterations (107,230 against 100,213) and 8%
more time points. The extra points fall between en and the ramp, where the
p1 and p2 edges no longer coincide with those of the CMFB refresh. The
change is taken.
