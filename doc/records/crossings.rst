.. ===========================================================================
.. crossings.rst  block benches at the corner crossings
.. ===========================================================================

=====================================
Block benches at the corner crossings
=====================================

The sign-off corners pair slow transistors with low supply, cold and high
passives, and fast transistors with high supply, hot and low passives. The
specification allows 1.7 to 1.9 V and -40 to 125 C, and asks that passives
be crossed with transistors before the corners are closed, so the shortest
testbench of each block was run once, outside CI, at the six crossings
listed below. Every figure in this record comes from the schematic, because
no block is drawn yet.

==================  =======  =======  ======  ====  ====
Crossing            Process  vdd V    Temp C  Res   Cap
==================  =======  =======  ======  ====  ====
ss_lv_cold          ss       1.7      -40     high  high
ff_lv_hot           ff       1.7      125     low   low
ff_hv_cold          ff       1.9      -40     low   low
ss_hv_hot           ss       1.9      125     high  high
ss_fast_passives    ss       1.7      -40     low   low
ff_slow_passives    ff       1.9      125     high  high
==================  =======  =======  ======  ====  ====

ss_lv_cold is the ss sign-off corner itself. Every crossing sets vref to 1.2 V.

1. Runs
=======

Each bench was run once at all six crossings with
``signoff sim /tmp/crossings/crossings.toml BENCH --corner CROSSINGS -j 2``
from the project root. That scratch configuration (kind models, kit sky130)
holds the library, the cells and the block benches of the sign-off
configuration, with the six crossings above in place of the locked corners.
``signoff sim`` judges no row, and each table below compares the printed
figures with the project's rows. Rows that carry
``at = {temp = [-40, 125]}`` were run at the crossing's own temperature only.

The circuits and the other testbenches were those of commit ffd32cd. The
startup testbench in the tree at the time of the run was a working copy that
also starts the gain-stage bias and the ramp reference with the real loads.
That version was run as ``startup``, and the committed version of the
testbench was run beside it as ``startup_committed``. No ngspice run reported
an error, and no measure failed.

2. Sensor pair
==============

The sensor_dc testbench sweeps temperature from -40 to 125 C itself, so the
crossing's temperature has no effect there. The table below holds its
figures against the rows sensor_slope (at least 1.2 mV/C) and
sensor_residual (at most 0.2%).

==================  ===========  ==========  ==========  =========  ======
Crossing            Slope mV/C   Residual %  Supply uA   Zero C     Rows
==================  ===========  ==========  ==========  =========  ======
ss_lv_cold          1.6538       0.13919     13.05       -68.6      met
ff_lv_hot           1.6370       0.08909     16.48       -81.3      met
ff_hv_cold          1.6377       0.13118     16.94       -86.7      met
ss_hv_hot           1.6542       0.12127     13.41       -73.8      met
ss_fast_passives    1.6383       0.12901     17.49       -72.3      met
ff_slow_passives    1.6514       0.20248     12.68       -82.9      missed
==================  ===========  ==========  ==========  =========  ======

The residual at ff_slow_passives is 0.20248%, above the 0.2% of the row
sensor_residual. The slope row is met everywhere, and the six slopes lie
within 1.05% of their mean. The supply current follows the resistor setting
(12.7 to 13.4 uA at res high, 16.5 to 17.5 uA at res low), which shows that
the passive setting was applied apart from the transistor corner.

3. Start-up
===========

The committed startup testbench starts the sensor cells and the bias
generator from a supply ramp and from an en edge on a standing supply, with
NMOS diodes as the bias loads. The table below holds its figures (run
``startup_committed``) against the rows startup_ptat, startup_ctat and
startup_bias, each at most 50 us.

==================  =======  =======  =======  ======
Crossing            PTAT us  CTAT us  Bias us  Rows
==================  =======  =======  =======  ======
ss_lv_cold          16.79    17.67    10.69    met
ff_lv_hot           14.09    10.17    10.05    met
ff_hv_cold          11.81    11.61    10.09    met
ss_hv_hot           13.15    10.47    10.11    met
ss_fast_passives    15.29    15.91    10.59    met
ff_slow_passives    10.65    10.29    10.09    met
==================  =======  =======  =======  ======

The working copy of the testbench (run ``startup``) loads the bias generator
with the gain stage, the ramp and the comparator, and prints the gain-stage
bias (gain_us, pattern average) and the ramp reference (ramp_us, 0.1% band)
as well. No row of the configuration reads those two figures yet. Its
figures are listed below.

==================  =======  =======  =======  =======  ==========  =======
Crossing            PTAT us  CTAT us  Bias us  gain_us  gain_inst   ramp_us
==================  =======  =======  =======  =======  ==========  =======
ss_lv_cold          16.66    17.58    23.50    47.8     59.7        70.8
ff_lv_hot           27.86    27.97    10.03    31.4     39.7        43.0
ff_hv_cold          11.51    11.37    15.50    35.8     47.7        48.0
ss_hv_hot           29.89    32.04    11.50    35.8     47.7        67.8
ss_fast_passives    15.24    15.68    10.58    39.6     51.7        44.2
ff_slow_passives    33.81    36.13    11.50    35.8     96.5        55.4
==================  =======  =======  =======  =======  ==========  =======

The three start-up rows are met at every crossing in both versions. The ramp
reference takes longer than 50 us at ss_lv_cold, ss_hv_hot and
ff_slow_passives, which are the three crossings with res and cap high, and
the architecture lets a conversion start 50 us after en rises (cabslopetherm
architecture, section 2). At ff_slow_passives the OTA supply current leaves
its 1% band at some instant until 96.5 us of the 100 us run (gain_inst,
printed only), although its pattern average settles by 35.8 us.

4. Gain stage
=============

The gain_tran testbench converts a fixed 0.17 V input in both ranges with
centring code 16. The table below holds its figures against the rows
gain_settling (at most 0.05%) and gain_droop (at most 0.3 mV).

==================  =========  =========  ===============  ==========  ======
Crossing            Wide gain  Fine gain  Settling err %   Droop mV    Rows
==================  =========  =========  ===============  ==========  ======
ss_lv_cold          0.90891    9.9882     0.00040          0.00026     met
ff_lv_hot           0.90882    9.9811     0.00087          0.00034     met
ff_hv_cold          0.90889    9.9855     0                0           met
ss_hv_hot           0.90893    9.9858     0.00693          0.00489     met
ss_fast_passives    0.90893    9.9884     0.00004          0.00001     met
ff_slow_passives    0.90886    9.9809     0.00792          0.00553     met
==================  =========  =========  ===============  ==========  ======

The zeros at ff_hv_cold are below the printed resolution. The held fine
output at 0.17 V follows the passive setting, not the transistors
(-0.065 V at res and cap high, +0.023 V at res and cap low). No row reads it.

5. Ramp
=======

The ramp_tran testbench runs 50 us of settling, 18 us of reset and the
256 us ramp. The table below holds its figures against the rows
ramp_leakage (at most 0.05%) and ramp_linearity (at most 0.31 mV).

==================  ============  =========  ========  ==========  ======
Crossing            Slope mV/us   Leak %     INL mV    Supply uA   Rows
==================  ============  =========  ========  ==========  ======
ss_lv_cold          1.2551        0.0025     0.1537    2.39        met
ff_lv_hot           1.2581        -0.0164    0.1131    2.51        met
ff_hv_cold          1.2566        0.0038     0.1776    2.48        met
ss_hv_hot           1.2529        -0.0132    0.0876    2.44        met
ss_fast_passives    1.2570        0.0031     0.2038    2.30        met
ff_slow_passives    1.2543        -0.0129    0.0755    2.59        met
==================  ============  =========  ========  ==========  ======

The leakage is negative at the three hot crossings, where the ramp node
loses charge, and its size is within the row there too. The six slopes lie
within 0.41% of their mean. The largest INL is at ss_fast_passives
(0.204 mV, 66% of the row).

6. Comparator
=============

The comparator_trip testbench passes a slow ramp through the trip at held
voltages of 0.05, 0.16 and 0.30 V. The table below holds its figures
against the row comparator_trip_linearity (at most 0.31 mV).

==================  ==================================  ============  ==========  ======
Crossing            Trip error at 50/160/300 mV (mV)    Linearity mV  Supply uA   Row
==================  ==================================  ============  ==========  ======
ss_lv_cold          0.022 / 0.022 / 0.072               0.022         12.26       met
ff_lv_hot           0.077 / 0.027 / -0.174              0.060         12.56       met
ff_hv_cold          0.026 / 0.026 / 0.177               0.066         12.13       met
ss_hv_hot           0.026 / 0.026 / 0.076               0.022         13.22       met
ss_fast_passives    0.028 / 0.028 / 0.178               0.066         11.94       met
ff_slow_passives    0.127 / 0.027 / -0.573              0.208         13.47       met
==================  ==================================  ============  ==========  ======

The margin is least at ff_slow_passives (0.208 mV, 67% of the row), where
the trip error at 0.30 V held is -0.57 mV.

7. Loop stability
=================

The ota_loop testbench gives the phase margins of the gain-stage
differential loop in both gains and of its common-mode loop, and ramp_loop
reads the ramp reference loop from the overshoot of a 12 mV step on vref.
The table below holds them against the rows ota_phase_margin (at least
60 deg), cmfb_phase_margin (at least 45 deg) and ramp_loop_phase_margin (at
least 60 deg).

==================  ==========  ============  ===========  ==========  ======
Crossing            OTA deg     CMFB deg      OTA gain dB  Ramp deg    Rows
==================  ==========  ============  ===========  ==========  ======
ss_lv_cold          95.56       69.35         79.6         74.49       met
ff_lv_hot           85.65       61.81         74.1         69.13       met
ff_hv_cold          84.57       58.99         78.6         74.66       met
ss_hv_hot           86.54       70.46         73.9         74.50       met
ss_fast_passives    94.07       64.67         79.6         74.34       met
ff_slow_passives    86.14       65.84         74.4         74.69       met
==================  ==========  ============  ===========  ==========  ======

The OTA and CMFB figures are the lesser of the wide and fine gains, and the
CMFB margin is least in the fine gain at every crossing. The transient
operating point agreed with the small-signal one within 0.0021 mV.

8. Misses and open points
=========================

One row was missed, and one figure without a row exceeds the time that the
architecture allows. Both are listed below.

==============================  ==================  ===========  ===========  ==========
Figure                          Crossing            Value        Limit        Run
==============================  ==================  ===========  ===========  ==========
sensor_residual                 ff_slow_passives    0.20248%     0.2% max     sensor_dc
ramp_us (no row)                ss_lv_cold          70.8 us      50 us        startup
ramp_us (no row)                ss_hv_hot           67.8 us      50 us        startup
ramp_us (no row)                ff_slow_passives    55.4 us      50 us        startup
==============================  ==================  ===========  ===========  ==========

The ramp_us figures come from the working copy of the startup testbench and
the committed ramp. The ramp's Miller network was changed in the working
tree after these runs, so ramp_tran, ramp_loop and startup were not repeated on
the changed ramp. Every bench completed at every crossing.

9. Simulation time
==================

The CPU time of each bench over the six crossings, user time from
``/usr/bin/time`` around ``signoff sim`` with two ngspice processes of one
thread each, is listed below. No run came near 5 minutes of CPU.

==================  ==========  ============
Bench               Total s     Per run s
==================  ==========  ============
sensor_dc           4           0.7
startup_committed   70          12
startup             323         54
gain_tran           60          10
ramp_tran           390         65
comparator_trip     639         107
ota_loop            617         103
ramp_loop           30          5
==================  ==========  ============

10. Redrawn sensor pair
=======================

The sensor pair was redrawn with cascoded loops and output mirrors at four
times the current (sensor-pair redesign record), and its two benches were
run again, on its final form (36 ra segments a string, section 5 of that record), at the six crossings with ``signoff sim
/tmp/crossings/crossings.toml sensor_dc sensor_supply --corner CROSSINGS
-j 1``, through a scratch configuration built as in section 1 with the
sensor_supply bench added. The other blocks' benches were not run again
here. The gain stage was resized in the same work, and its ota_loop and
gain_tran figures at ff with a 1.7 V supply are in the gain-stage noise
record. The results are listed below, schematic.

==================  ==========  ============  ==========  ==========
Crossing            Slope mV/C  Residual %    Supply uA   shift_c C
==================  ==========  ============  ==========  ==========
ss_lv_cold          1.6581      0.10422       58.604      0.056085
ff_lv_hot           1.6439      0.16829       74.448      0.083324
ff_hv_cold          1.6442      0.18523       74.611      0.083324
ss_hv_hot           1.6581      0.097837      58.734      0.056085
ss_fast_passives    1.6445      0.27709       79.374      0.11732
ff_slow_passives    1.6604      0.60083       55.189      0.046976
==================  ==========  ============  ==========  ==========

The supply shift is taken at 1.7, 1.8 and 1.9 V whatever the crossing's own
supply, so crossings of equal process and passives read the same.

The two crossings of passives against transistors miss the pair's design
targets: the residual reads 0.277% (ss transistors, low passives) and
0.601% (ff transistors, high passives) against at most 0.2%, and the supply
shift 0.117 C (ss, low passives) against at most 0.1 C. The first circuit
read 0.2025% at ff_slow_passives. The curvature correction still rests on the
zero temperature coefficient of ra's heads, and the res corner scales heads
and bodies by different factors, so the correction moves with it. Both stay
listed in ``signoff/pending`` (crossing_sensor_residual,
crossing_sensor_supply), because the corners file is locked and the
crossings are run outside CI. No fix was tried in this work; a correction
resting on body coefficients (the heads row of the same pending list) is the
lever named.
