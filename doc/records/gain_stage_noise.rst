.. ===========================================================================
.. gain_stage_noise.rst  gain-stage noise, range and centring
.. ===========================================================================

===========================================
Gain stage noise, range and centring
===========================================

Every figure below comes from the schematic, from
``signoff sim signoff/cabslopetherm.toml BENCH --corner C`` (``-j 2``, each
bench at its own temperatures) unless a run names a scratch copy. A scratch
copy is a bench with extra prints or changed constants, run through a
configuration that lists only that copy, and is not part of the project.
The noise figures are estimates from ``.noise`` and the sampled kT/C, as in the
record "Noise of the sensor pair and the fine-range gain stage".

1. Design
=========

The capacitor network is doubled in unit count and trimmed for range. The
fine gain becomes 9 and the wide gain 9/11, so the fine gain stays eleven
times the wide gain. The unit is the 17 um by 17 um cap_mim_m3_1 cell
(0.588 pF at tt).

The network is listed below, a side.

=========================  ================  ================
Element                    Before            After
=========================  ================  ================
Cs                         10 units          18 units
Cf, fine                   1 unit            2 units
Cf, wide                   11 units          22 units
Centring step              1 cell of 6.2 fF  2 cells of 6.2 fF
Centring array, bit k      2^k cells         2^(k+1) cells
Fixed centring capacitor   w = l = 12.55     w = l = 16.62
Output load, differential  none              2 x 0.52 pF
=========================  ================  ================

The output load is drawn between vop and von in both orientations, so it
loads the differential loop only. It holds the closed-loop band at 259 to
283 kHz over the corners, where the OTA's integrated noise is low and
amplify still settles far inside its 8 us.

The OTA keeps its folded-cascode topology and bias. Its changed devices are
listed below, a side unless named.

==================  ============================  ==============================
Device              Before                        After
==================  ============================  ==============================
tail                4 uA (m=4 of 2/2)             12 uA (m=12 of 2/2)
input pair          64/4, 2 uA                    192/4, 6 uA
fold sinks, fixed   2 x 16/4, 1 uA each           6 x 12/16, 1 uA each
fold sinks, CMFB    1 x 16/4                      2 x 6.2/8
sink references     16/4                          12/16
NMOS cascodes       32/8, 1 uA                    64/8, 2 uA
PMOS sources        1 x 2/2, 1 uA                 2 x 2/2, 1 uA each
PMOS cascodes       4/2                           8/2
xmcnb (fold level)  l = 1.3                       l = 1.5
==================  ============================  ==============================

The fold sinks gave most of the OTA's noise. In a scratch copy of the noise
testbench that prints each device's share (tt), the six former sink units
gave 563 uV at the held output and the input pair 221 uV. In weak inversion
at 1 uA the 16/4 units had a gm/Id of 21.9 per volt against 15.3 for the
input pair, and lone nfet_01v8 devices showed a channel-noise factor near 2
(scratch ngspice runs, tt, 27 C). The long 12/16 units run in strong
inversion with a saturation voltage of 0.08 V (ss, -40 C) to 0.14 V (125 C),
and the fold nodes sit at 0.17 to 0.22 V (scratch copy of ota_loop, wide
range). The CMFB units are 6.2/8, whose VGS lies within 0.4 to 1.7 mV of the
12/16 units at 1 uA and 0.2 V of drain voltage (scratch DC runs, tt, -40 to
125 C), with a quarter of the gate area.

The gain stage draws 19.2 uA at tt (gain_tran, ``i_gain_ua``), 18.3 uA at
ss and 20.1 uA at ff. The former gain stage drew 9.2 uA at tt in the same
bench (scratch configuration naming the former netlists), so the change
adds 10.1 uA, about 18 uW at 1.8 V.

2. Noise
========

The noise testbench drives 18 Cs units a side in its sensor-on-load part,
uses the new network in its gain-stage copies, and converts to degrees with
the held slope of the sensor pair's typical slope (1.645 mV/C) times the
fine gain of 9, 14.8 mV/C. The kT/C terms are taken against the two-unit
fine Cf. The figures below are rms values at the held output, differential,
in uV. The gain stage's share is the OTA and both kT/C terms together.

======  ======  ======  ==========  ===========  ==========  =========
Corner  Sensor  OTA     kT/C, Cs    kT/C, reset  Gain stage  3-sigma C
======  ======  ======  ==========  ===========  ==========  =========
tt      6991    314.0   251.8       113.2        418.1       2.01
ss      5745    248.0   209.0       94.8         337.9       1.65
ff      8582    387.7   309.1       137.5        514.6       2.46
======  ======  ======  ==========  ===========  ==========  =========

The gain stage's share is within the 530 uV allowance at every corner,
against 756 uV at tt before. The row noise_3sigma stays missed because the
sensor pair in this worktree is the present one, whose noise on the larger
load is still 5.7 to 8.6 mV at the held output. With the pair at its target
of 540 uV at the held output, the tt sum would be 683 uV, 0.046 C rms and
0.20 C at three sigma (arithmetic on the figures above).

The intermediate figures are listed below.

======  ==========  ===========  ============  ==========  ===================
Corner  Noise gain  Closed-loop  Sampling      OTA input   Linearised against
                    band, kHz    corner, MHz   uV rms      transient, mV
======  ==========  ===========  ============  ==========  ===================
tt      10.82       282.7        0.585         29.0        0.0006
ss      10.85       259.3        0.373         22.9        0.0005
ff      10.78       270.9        0.849         36.0        0.0013
======  ==========  ===========  ============  ==========  ===================

The noise gain includes the larger input pair's capacitance, because it is
measured in the amplify copy. It fell from 11.91 to 10.82 at tt.

3. Loops, settling and start-up
===============================

The figures below are from ota_loop, the least of -40 and 125 C and of both
gains at each corner, and from gain_tran at the corner temperature.

====================================  ========  ========  ========  =====
Figure                                tt        ss        ff        Row
====================================  ========  ========  ========  =====
Differential phase margin, deg        82.5      86.7      79.2      60
CM phase margin, deg                  61.8      65.2      59.8      45
DC gain, dB                           72.7      71.2      72.2
Wide gain                             0.8181    0.8180    0.8180
Fine gain                             8.990     8.991     8.981
Settling error, %                     4.6e-5    8.1e-5    7.2e-5    0.05
Held droop, mV                        0.00002   0.00005   0.0003    0.3
Output common mode, V                 0.499     0.496     0.499
====================================  ========  ========  ========  =====

The least DC gain is in the wide range at 125 C, where the bench holds
0.30 V at the input and one output sits near 0.37 V. The plan's target of
72 dB is missed by 0.8 dB at ss and by none at ff. At ss the low output's
cascode is at the edge of weak-inversion saturation, and at ff the fold
sinks are, so the fold level set by xmcnb trades one against the other
(l = 1.3 gave 71.4 dB at ss and 71.1 dB at ff).

At the crossing of ff with a 1.7 V supply, ota_loop gave at least
81.4 degrees, 60.4 degrees of CM margin and 71.6 dB at 125 C, and gain_tran
(ff and ss at 1.7 V) a settling error of at most 8.1e-5 % and a droop of
at most 0.0004 mV (``--at vdd=1.7``).

Start-up is listed below in us, the worst of -40 and 125 C at every corner,
beside the same bench on the former gain stage (scratch configuration
naming the former netlists).

==============  ========  =======  ===========
Row             Before    After    Limit
==============  ========  =======  ===========
startup_ptat    32.04     38.89    50
startup_ctat    32.21     39.49    50
startup_bias    23.50     10.61    50
startup_gain    47.8      49.8     50
startup_ramp    50.0      49.8     50
==============  ========  =======  ===========

The sensor cells' start-up at ss and 125 C moved from 32.0 to 38.6 us with
the new gain stage alone, the bench's sampling loads still at 6 pF, and to
38.9 us with those loads at 10.6 pF, the new Cs. The path through the idle
gain stage was not isolated. The gain-stage figure follows the SC CMFB as
it settles from outputs at the supply, with the refresh pulling ib on every
pattern, and keeps 0.2 us of margin.

4. Range and centring
=====================

One centring step moves the held output by 25.24 mV at tt (27.73 mV at ss,
22.79 mV at ff), 2.80 mV of vptat - vctat at the fine gain of 9. The design
centring code at 37 C was read from a scratch copy of the sample-and-amplify
deck without mismatch (bias generator, sensor pair, gain stage and kit
drivers, 37 C), as the code that brings the held output to 0.16 V.

======  ================  ====================  =============
Corner  Held at code 16   Code for 0.16 V held  Design code
======  ================  ====================  =============
tt      0.1370 V          15.09                 15
ss      -0.0157 V         9.03                  9
ff      0.3109 V          21.99                 22
======  ================  ====================  =============

The fixed capacitor places the corners symmetrically in 8 to 23, which
leaves nine codes of the array below the ss code and above the ff code for
the spread of a die. At tt the code of 16 that the sweeps start from holds
0.137 V, about 18 fine codes below 128.

The wide and fine codes scale with the gain. gain_tran gives
0.8181/0.9089 = 0.900 for the wide gain and 8.990/9.987 = 0.900 for the
fine gain at tt against the first circuit's block benches. A few
whole-channel runs confirm the scaling, as listed below. The former codes
are the schematic figures of the last CI results.

================================  ======  ========  ===================  ===========
Run                               Before  After     Row                  Limit
================================  ======  ========  ===================  ===========
conversion, ss, -40 C, wide code  34      31        wide_room_low        at least 18
conversion, ff, 125 C, wide code  249     225       wide_room_high       at most 237
conversion, tt, 27 C, wide code   124     112
conversion, tt, power, mW         0.075   0.094     power                at most 0.7
fine_span, tt, span in codes      196     177       fine_span_typical    at least 150
fine_span, tt, codes at 30, 45 C          27, 204   fine_code_typical    1 to 254
================================  ======  ========  ===================  ===========

The conversion bench gives one code at the corner temperature, so the wide
rows themselves, which read sweep_wide at every corner, are still to be
run. The fine span was taken at centring code 16, the code the sweeps start
from, which at tt reads 37 C near code 110 instead of 128.

5. Mismatch
===========

The mismatch testbench holds the fine slope and the centring step of the
former gain, so it was run as a scratch copy with the fine slope scaled to
0.01483 V/C (0.01648 times 0.9) and the step kept at 25.2 mV, 30 fixed-seed
samples at tt.

=================  ================  ===================  ========
Row                Mean -/+ 3 sigma  Sigma                Limit
=================  ================  ===================  ========
fine_mismatch_30   -0.091 / 0.131    0.037 C              0.8 C
fine_mismatch_45   -0.162 / 0.086    0.041 C              0.8 C
=================  ================  ===================  ========

The centring codes of the 30 samples spread from 4 to 31 (8.2 at one sigma),
and three samples stop at 31, so their 37 C reading is not centred. The
sensor pair's untrimmed offset is the cause, as in the fine centring item
of the pending list.

6. Attempts
===========

Each attempt below was run at tt unless a corner is named, and the noise
figures come from a scratch copy of the noise testbench that also prints
each OTA device's share.

6.1 Doubled network, 8/16 sinks, no output load
-----------------------------------------------

The network of section 1 without the output load, and an OTA with a 12 uA
tail, 6 uA pair, 2 uA cascode branch and sinks of 8/16 (1 uA units, six
fixed and two CMFB a side, all of one size), fold level raised with xmcnb at
l = 1.7. The OTA gave 421 uV and the gain stage 503 uV at tt, with a
closed-loop band of 589 kHz. The sinks still gave 343 uV, the pair 184 uV.
ota_loop gave at least 81.6 degrees and 99.6 degrees of CM margin, but a DC
gain of 65.0 dB in the wide range at 125 C, with the output common mode at
0.47 V and the low output's cascode at 0.13 V of drain-source voltage. Not
kept, for the gain and the common mode, and because the sinks still gave
most of the noise.

6.2 12/16 sinks, fold level restored, output load
-------------------------------------------------

Sinks and references became 12/16, xmcnb went back to l = 1.3, and the
differential output load was added. The OTA gave 307 uV at tt and 379 uV at
ff, with a band of 283 kHz. ota_loop at tt and 125 C found no crossing of
the wide CM loop gain, and the output common mode stayed near 0.46 V. The
four CMFB units of 12/16 put several picofarads of gate on cmc beside the
1 pF CMFB capacitors. Not kept.

6.3 Short CMFB units
--------------------

The CMFB units became 6.2/8. The output common mode came back to 0.49 V at
tt and 125 C, the CM margin to 59.4 degrees or more and every row of this
record was met, with a least DC gain of 71.1 dB at ff and 125 C. Kept as the
first cut.

6.4 Trials on the first cut
---------------------------

- Sinks and references of 7.5/10: startup_gain 48.8 us at ss (from 49.8),
  OTA noise 318.7 uV at tt and 388.8 uV at ff (from 311.9 and 383.4), DC
  gain 70.8 dB at ff and 125 C. Not kept, for the noise and the gain.
- ib decoupling capacitor raised from 12 um to 30 um a side: startup_gain
  50.6 us at ss, missed. Not kept.
- xmcnb at l = 1.5: least DC gain 71.2 dB at ss (71.1 dB at ff before), ff
  and tt at 72.2 and 72.7 dB. Kept, with the figures of sections 2 to 5.

7. Not covered
==============

The sweeps (sweep_wide, sweep_fine, curvature, range_change) were not run
on this network. The product transfer constants of the trim script follow the
typical sweeps and will move by the gain ratio. The crossings of the
corners were not run on the new OTA. The gain stage's own offset and the
centring-array mismatch are inside the mismatch figures only.
