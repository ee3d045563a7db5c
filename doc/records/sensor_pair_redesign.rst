.. ===========================================================================
.. sensor_pair_redesign.rst  cascoded sensor pair, design and attempts
.. ===========================================================================

==============================
Sensor pair, cascoded redesign
==============================

Both cells keep the architecture of the first circuit: a self-biased PTAT
loop sets a current, an output mirror feeds a shunt-regulated output (mn3
with the divider ra/rb from the output to its gate), and the PTAT cell sinks
five times the loop current from the tap through ra. The loop now runs at
about 3.2 uA a branch, four times the first circuit. Every PMOS mirror is
cascoded and drawn in strong inversion with long channels, and the PTAT
cell's sink is a strong-inversion mirror. The sizes are kept in
``scripts/gen_sensor.py``, which types out both cells and the bench-only
copy ``benches/sensor_heads.inc``. The bias generator is unchanged.

Every figure below comes from the schematic. Figures of a committed testbench
come from ``signoff sim signoff/cabslopetherm.toml BENCH --corner C``. Figures
of a scratch testbench (mismatch, noise, sampling kick, probes of currents)
come from ``signoff sim`` on a copy of the sign-off configuration that lists
that testbench. The scratch testbenches are described where they are used
and are not kept in the project.

1. Design
=========

1.1 Loop
--------

The loop mirror (mp1, mp2) is a wide-swing cascode. The mirror gates sit at
pa, the drain of the cascode mpc1, and the cascode gates sit at pc, below pa
by the drop across rc and rcb in the mp1 leg. mp1 and mp2 therefore see the
same drain voltage, a fixed drop below vdd. The eight mn2 units carry an NMOS
cascode (mnc), so their drains sit at 0.2 to 0.4 V whatever vdd does. The gate of
mnc is a long-channel strong-inversion diode (nd in the PTAT cell, fed by
mp4, and a single unit in the CTAT cell). It holds mnc in saturation at any
loop current, which a resistor in the mn1 leg did not do (section 3.3).

The junction leakage of the mn2 drains at x is drawn through mp1 and lifts
the loop current above 100 C. The mn2 units are drawn as two fingers on one
drain, which halves that leakage, and the heads in ra are counted against
what remains. The drain area and the head count must therefore change
together.

1.2 Output and sink
-------------------

Each output mirror unit mp3 has the W/L of mp1 and its own cascode mpc3. The
cascode gates sit at pb, a tap of rc, so that mp3 sits just out of triode and
mpc3 keeps enough drop at 1.7 V and 125 C with vptat at its highest. The
PTAT cell's sink is two mp4 units into two strong-inversion diode units
(mnd), mirrored by five units ms at g. rd drops the diode's drain to the
level of g, so that mnd and ms work at the same drain voltage at every
temperature. Twelve nfet gate units of 20 x 20 um hold each output against
the charge of the sampling plates and narrow the pair's noise band. ra keeps
short res_high_po segments, now 38 a string, and a long trim piece. Four
strings of ra and rb are placed side by side, and r1 is eight strings of
168.46 um, for matching.

1.3 Start-up and hold
---------------------

Each loop keeps one start-up branch. The weak pull-up of four long PMOS
devices lifts sd while the loop is off, and mkick then draws current from pc
into n1, through rc and mp1. The detector msd looks at the diode node (nd
in the PTAT cell) rather than at n1. It is 1 um wide, so that the diode's
leakage at 125 C (nd near 0.29 V with no loop current) does not hold sd low.
The en hold switches (moffp, moffn) are unchanged.

1.4 Sizes
---------

The main sizes, from the generator, are listed below.

=============================  ======================================  ================================
Device                         Size                                    Reason
=============================  ======================================  ================================
mp1, mp2, mp4 (pfet_01v8_lvt)  w = 80, l = 20 um                       matching, W/L 4 for headroom
mp3 units                      w = 32, l = 8 um                        W/L of mp1, less load on pa
mpc1 to mpc4                   w = 128, l = 4 um                       moderate inversion, low drop
mn1, mn2 units                 w = 60.24, l = 1 um                     weak inversion at 3.2 uA
mnc                            w = 60.24, l = 1 um                     cascode on the mn2 drains
mnd, ms units                  w = 3, l = 12 um                        strong inversion for matching
r1                             8 strings of 168.46 um                  loop current, matching
rc, rcb                        30 and 60 um                            cascode gate drops
ra (PTAT)                      4 strings: 38 x 1.06 um and 32.892 um   heads for the curvature
rb (PTAT)                      4 strings of 391.9 um
ra, rb (CTAT)                  4 strings of 831.11 and 1124.7 um
rd                             46 um                                   diode drain at the level of g
mo (PTAT, CTAT)                10 and 4 units
mco units (nfet_01v8)          12 of w = 20, l = 20 um on each output  sampling kick, noise band
=============================  ======================================  ================================

2. Results
==========

The figures of commit 333be00 are listed below. Supply current is at 27 C.
The curvature ratio is the sensor_dc_tc2zero residual over the sensor_dc
residual at tt.

======  ==========  ==========  =======  ============  ==============  ===========  ===========
Corner  Slope mV/C  Residual %  Zero C   Supply uA     Residual tc2 0  vptat V      vctat V
======  ==========  ==========  =======  ============  ==============  ===========  ===========
tt      1.6443      0.0825      -77.0    65.15         0.3547          1.101-1.211  0.879-1.040
ss      1.6531      0.1297      -71.4    58.60         0.3029          1.110-1.219  0.894-1.059
ff      1.6394      0.1585      -83.6    74.61         0.4424          1.095-1.209  0.866-1.023
======  ==========  ==========  =======  ============  ==============  ===========  ===========

vptat - vctat at 37 C is 187.62 mV at tt (sensor_supply, 1.8 V). The
curvature ratio at tt is 4.30 (4.7 for the first circuit), and the slope
spread over the corners is 0.83%. Both outputs sit about 22 mV below the
first circuit's (vptat 1.125 to 1.233 V, vctat 0.900 to 1.065 V at tt). The
attempts to lift them are in section 3.5.

The new testbench ``benches/sensor_supply.sp`` sets the supply inside its
control section, because the corner fixes {vdd}. It fits the slope from -40
to 125 C at 1.8 V and reads vptat - vctat at 1.7, 1.8 and 1.9 V at -40, 37
and 125 C. Its row sensor_supply holds the largest shift from the 1.8 V
value, in C at that slope, to at most 0.1 C. The results are listed below.

======  ==============  ==============  ==============  ===========
Corner  Shift -40 C mV  Shift 37 C mV   Shift 125 C mV  shift_c C
======  ==============  ==============  ==============  ===========
tt      0.0696          0.0610          0.1040          0.063
ss      0.0719          0.0610          0.0930          0.056
ff      0.0684          0.0640          0.1370          0.084
======  ==============  ==============  ==============  ===========

The first circuit reads 4.546, 4.445 and 4.605 mV at tt (2.80 C) on the same
testbench.

Start-up (startup testbench, supply ramp and en edge, -40 and 125 C) is
listed below in us, the slower of the two cases.

======  ==================  ==================  ==================
Corner  PTAT -40 / 125 C    CTAT -40 / 125 C    Bias -40 / 125 C
======  ==================  ==================  ==================
tt      27.7 / 33.5         17.6 / 20.2         19.5 / 10.1
ss      33.0 / 35.6         21.1 / 24.2         23.5 / 10.1
ff      22.8 / 34.6         14.8 / 20.0         15.5 / 10.0
======  ==================  ==================  ==================

The bias generator's figures match the first circuit's on the same
testbench within 0.02 us at 125 C (10.068 against 10.082 us at tt), where the
shared time steps of the transient differ. The supply-ramp case alone
(bias_a) moved from 10.1 to 12.5 us at tt and -40 C, below the en-edge case
(19.5 us) that sets bias_us.

The figures of the mismatch, noise and sampling-kick testbenches are listed
below, at tt unless a row says otherwise.

=====================================================  =============  ==============
Figure                                                 This circuit   First circuit
=====================================================  =============  ==============
vptat - vctat, one sigma of 200 samples, -40 C         4.02 mV        26.32 mV
vptat - vctat, one sigma of 200 samples, 125 C         3.86 mV        26.44 mV
wide_spread held_m40_lsb, one sigma of 30              5.38 LSB       18.5 LSB
wide_spread held_125_lsb, one sigma of 30              4.74 LSB       18.2 LSB
noise across the plates, 10 Cs units a side            166 uV         884 uV
noise across the plates, 20 Cs units a side            159 uV         759 uV
kick settled to 26 uV, plates from the other output    2.72 us        3.18 us
kick settled to 26 uV, plates from 0.5 V               4.86 us        5.28 us
=====================================================  =============  ==============

The first circuit's wide_spread figures are those of its pending rows. The
sigma of 30 samples moves with the draw. The output capacitors leave the
pair's DC unchanged, yet adding them reassigned the fixed draws, and
wide_spread moved from 4.47 and 3.94 LSB (commit fc6cc99) to the figures
above. The pair alone read 4.02 mV (fc6cc99) and 3.39 mV (333be00) with the
first seed, 4.90 mV with the second, and 4.02 mV over 200 samples.
wide_spread with the second seed (``--seed 2``) read 4.96 and 4.54 LSB. The
pair's supply current is 65.15 uA at tt against 14.66 uA, which adds about
0.09 mW to the channel's 0.075 mW.

2.1 Mismatch testbench
----------------------

The pair alone, en through 1 kohm, operating points at -40 and 125 C,
vptat - vctat printed in mV. Its rows ask for samples = 30 with the
statistic sigma, and ``--samples 200`` gave the figures above. The wide_spread figures come from
``signoff sim signoff/cabslopetherm.toml wide_spread --corner tt -j 2``
(sensor pair and gain stage, 30 samples).

2.2 Noise testbench
-------------------

The sensor part of the noise testbench: the pair, its input switch pairs
(nfet w = 1, pfet_01v8_lvt w = 2) and 10 or 20 Cs units a side, far plates on
a quiet source at vref*5/12, ``.noise`` of v(lpp, lpn) from 1 Hz, one run
for each band. The switches' own share is taken out as in the noise
testbench. The bands at 20 units are listed below in uV rms. They include the
switches, whose share of the total is below 1 uV.

======  ===========  ==========  ============  ===========  ======
Corner  1 Hz-1 kHz   1-10 kHz    10-100 kHz    >100 kHz     Total
======  ===========  ==========  ============  ===========  ======
tt      63.2         58.6        87.4          103.9        159.5
ss      62.3         57.5        86.3          82.2         145.3
ff      67.2         62.4        92.6          128.1        180.8
======  ===========  ==========  ============  ===========  ======

At 10 units the totals are 165.8 (tt), 150.2 (ss) and 187.8 uV (ff). The
first circuit gives 281, 228, 346 and 728 uV in the same bands at 10 units,
and 884 uV in all.

2.3 Sampling kick
-----------------

Two copies of the pair each connect to 20 Cs units a side through the input
switch pairs at 10.01 us, with real 5 ns edges through 1 kohm. Before that,
a wider switch pair holds each plate at a precharge level. In case a each
plate starts at the other output's level. In case b both plates start at the
summing-node level (0.5 V), which is the larger step for vctat's plate. The
time is the last instant at which vptat - vctat is more than 26 uV from its
value 30 us later. The results are listed below.

======  ===========  ===========  ==================  ==================
Corner  Case a, us   Case b, us   Error at 8 us, a    Error at 8 us, b
======  ===========  ===========  ==================  ==================
tt      2.72         4.86         -2.0 uV             -10.0 uV
ss      3.17         6.85         -0.9 uV             -17.7 uV
ff      2.40         4.14         -3.5 uV             -8.2 uV
======  ===========  ===========  ==================  ==================

Without the output capacitors case b took 8.30 us at ss (-27.8 uV at 8 us).
Its tail has a time constant of about 3 us and is shared by pa, pc and nd of
the PTAT cell, so the kick reaches the loop, which recovers through the gate
load on pa. The capacitors cut the step at the outputs from 137 to 12 mV at
ss, and with it the part that reaches the loop.

3. Attempts
===========

3.1 First cut (commit 2d32d50)
------------------------------

The first cut cascoded the loop as in section 1.1, but biased the gate of
mnc from a resistor rn above mn1 (nc = n1 + 3.2 uA x rn), drew the mirrors
in pfet_01v8_lvt at w = 16, l = 16 um, and left the output mirror
uncascoded (w = 8, l = 8 um). Its figures (signoff sim, tt, ss, ff) are
listed below.

======  ==========  ==========  ===============  ============
Corner  Slope mV/C  Residual %  Residual tc2 0   shift_c C
======  ==========  ==========  ===============  ============
tt      1.6447      0.1116      0.4141 (3.71)    0.937
ss      1.6521      0.1659      0.3220           0.725
ff      1.6362      0.0815      0.3948           1.474
======  ==========  ==========  ===============  ============

Start-up took at most 39.7 us (ss, 125 C), and the mismatch testbench gave
3.80 and 3.44 mV. The levers were measured one at a time on this form
(mismatch testbench, tt, -40 C):

* mirrors from w = 8, l = 8 to w = 16, l = 16 um: 7.29 to 4.86 mV;
* r1 from four strings of 84.23 um to eight of 168.46 um: 4.86 to 3.73 mV;
* mn3 twice as wide: 4.86 to 4.72 mV;
* sink units from w = 3, l = 12 to w = 6, l = 20 um: 7.29 to 7.23 mV.

Two findings shaped the curvature. A weak-inversion sink from n1, as in the
first circuit, gave 0.138% as drawn and 0.526% with tc2 at zero, and the
strong-inversion sink gave 0.298% and 0.139%. Most of that change was the
sink ratio falling by 0.5% from -40 to 125 C, because mnd worked at 0.86 V
and ms at 0.56 V. rd cut that fall to 0.12% and gave 0.176% and 0.382%.
The hot-end rise of the mn2 drain leakage then limits the residual, and the
count of heads sets the balance. A scan of the count in an early form of
the first cut (54, 40, 27 and 14 segments, trim kept at the same resistance,
before the level was set) gave 0.176, 0.167, 0.327 and 0.482% as drawn, so the
correction still rests on the heads (section 3.6).

The first cut was kept as a baseline only. Its supply shift at 125 C (1.54 mV
at tt) came from the uncascoded output mirror. With its output mirror at
w = l = 16 um, before the mirror was shortened, start-up took 73.9 us at ss
and 125 C.

3.2 Supply
----------

A probe of the currents at 125 C (tt, mp3 at w = l = 16 um) showed mp3 at
0.48 V of drain voltage against a saturation voltage of 0.40 V at 1.7 V. At
-40 C an mp3 of w = 32, l = 16 um still moved 0.39% per 200 mV. Longer
output mirrors (w = l = 16 and 20 um) left the shift at 0.92 C (tt), and
wider ones changed the mirror ratio. The steps that followed are listed below (sensor_supply, C).

===================================================================  =====  =====  =====
Change                                                               tt     ss     ff
===================================================================  =====  =====  =====
mirrors W/L 2 (w = 32, l = 16 um), mp3 w = 16, l = 8 um              0.382  0.339  0.496
mp3 cascoded from pc, rc 90 um                                       0.494  0.384  0.762
mpc3 gate at a tap of rc, 40 um below pa                             0.355  0.251  0.629
cascodes w = 64, l = 2 um, tap 20 um                                 0.163  0.133  0.253
mirrors W/L 4 (w = 48, l = 12 um), mp3 w = 16, l = 4 um, tap 20 um   0.139  0.128  0.169
mirrors w = 80, l = 20 um, mp3 w = 32, l = 8 um, cascodes l = 4 um   0.071  0.062  0.097
after the curvature retune (section 3.5)                             0.063  0.056  0.084
===================================================================  =====  =====  =====

The cascode from pc alone met -40 and 37 C (0.095 and 0.109 mV at tt) but
left mpc3 at 0.19 V at 1.7 V and 125 C. The mirrors at W/L 2 also took
54 us to start at ss and 125 C.

3.3 Start-up
------------

With the mirrors at w = 48, l = 12 um the loop started in 60 us at ss, at
both -40 and 125 C. With the mnc gate at n1 + I rn there is no cascode bias
until the loop already carries current, and the loop lingered near a
low-current state (the mn2 drains near 10 mV). mnc was then biased from the
strong-inversion diode, which brought 125 C to 32 us but left -40 C at 63 us.
There the waveform showed pa falling at 12.5 mV/us for 40 us with the mn2
drains at 0 V. The start-up branch stops at about 0.1 uA once n1 lifts msd,
and the diode, with mnc, conducts only once pa has fallen by a threshold. A
wider kick (w = 4 um) and a kick at pc changed nothing. Moving msd to the
diode node brought -40 C to 16 us. At 125 C the w = 40 um detector then held
sd low on the diode's leakage (0.29 V) and the loop crept up in 85 us, so the
detector was narrowed to 1 um. The start-up is now within 36 us at every
corner and temperature.

3.4 Offset
----------

With the mirrors at W/L 4 the mismatch testbench read 5.65 mV, then 4.94 mV
at w = 64, l = 16 um and 4.55 mV at w = 80, l = 20 um, next to the longest
channel of the pfet_01v8_lvt models (20.2 um). The final circuit reads
4.02 and 3.86 mV over 200 samples. Through the gain stage (wide_spread,
fc6cc99) that was 4.47 LSB at -40 C and 3.94 LSB at 125 C, so the -40 C row
missed 4 LSB by 0.47 LSB. With the pair at 4.02 mV (about 2.9 LSB at the
wide gain of 0.909) the gain stage's own share is about 3.4 LSB, so the pair
would need about 2.9 mV for that row.

3.5 Curvature and levels
------------------------

Each change of the loop moved the curvature. A solver stepped the PTAT
cell's ra trim and the CTAT cell's ra to hold the slope at 1.645 mV/C and
vptat - vctat at 187.6 mV at 37 C, for each head count. The results that
decided the circuit are listed below (tt, and the residual at ss and ff).

=================  =====  ===========  =============  ======  ======
Form               Heads  Residual tt  tc2 0 (ratio)  ss      ff
=================  =====  ===========  =============  ======  ======
full mn2 drains    50     0.147        0.498 (3.40)   0.227   0.184
full mn2 drains    46     0.167        0.516 (3.09)   0.180   0.234
mn2 drains shared  40     0.092        0.346 (3.77)   0.153   0.133
mn2 drains shared  38     0.083        0.355 (4.30)   0.130   0.159
mn2 drains shared  36     0.093        0.364 (3.92)   0.106   0.184
=================  =====  ===========  =============  ======  ======

38 heads with shared mn2 drains were kept. The outputs then sit about 22 mV
below the first circuit's. Stepping both rb as well to restore the minima of
vptat and vctat drove the residual to 1.14%. Narrowing both mn3 by a quarter
brought both minima within 7 mV of the first circuit's but left 0.125% at tt
(ratio 3.32) and 0.271% at ff. A half step, both mn3 narrowed by 12% with 40
heads, lifted both minima by about 11 mV (vptat 1.111 V, vctat 0.893 V at
tt) and gave 0.092% at tt, 0.160% at ss and 0.189% at ff (ratio 4.11). None
was kept. The last leaves 0.011% of margin at ff, and the lower levels also
leave mpc3 more drop at 1.7 V and 125 C.

3.6 Resistor heads
------------------

The correction still rests on the heads of ra. sensor_heads reads 3.13%
(tt), 3.05% (ss) and 3.28% (ff) with the kit's draft head coefficients,
against 4.51% for the first circuit, and 0.55%, 0.49% and 0.65% with heads
that track the body. The head-count scan of section 3.1 shows that fewer
heads raise the residual, and the mixes of res_high_po and res_generic_po
tried on the first circuit did not hold the curvature ratio. No mix was
tried on this circuit.

3.7 Noise
---------

The noise testbench gave 201 uV at 20 units (tt) before the output
capacitors (commit fc6cc99). Its
largest parts, grouped by device over the units and strings, in the run with
12 capacitor units on nd (175 uV), were the PTAT mn1 (84 uV, of which 80 uV
flicker), the CTAT cell's ra and rb (73 and 60 uV), the sink ms (58 uV), mp1 (41 uV), mnd
(40 uV), the CTAT mn3 (39 uV), mn2 (38 uV) and r1 (38 uV). The levers were
measured one at a time on that circuit, without retuning the DC (20 units,
tt):

=========================================================  =========  ==============================
Lever                                                      Noise uV   DC and other effects
=========================================================  =========  ==============================
none (commit fc6cc99)                                      201
output gate capacitors, 6 units a side                     155 (ss)   kick case b 7.17 us at ss
output gate capacitors, 12 units a side (kept)             159        kick case a 2.72 us
output gate capacitors, 24 units a side                    145        kick case a 4.40 us
gate capacitors on nd, 4 units of 20 x 20 um               183        kick case b 7.09 us (tt)
gate capacitors on nd, 12 units                            175        kick case b 7.61 us (tt)
12 units on nd, CTAT ra and rb four times wider, mo 6      155        slope 1.466 mV/C, +6 uA
12 units on nd, mn1 and mn2 w = 120.48, l = 2 um           159        1 Hz-1 kHz 63 to 40 uV
12 units on nd, mnd and ms w = 2, l = 16 um                168        residual 2.99% before retune
=========================================================  =========  ==============================

The solver could not hold the curvature with mn1 and mn2 at l = 2 um: 0.51%
as drawn at 38 heads and 0.41% at 30 (both overcorrected), and 0.31% at 22
and 0.28% at 14 heads, with both outputs about 40 mV lower still. Against the first
circuit, the four-fold current and the larger devices took the noise at
10 units from 884 to 247 uV, and the output capacitors to 166 uV. Every
lever above leaves the pair at 2.4 to 3.4 times the allowance of about 60 uV,
and the band below 10 kHz alone (86 uV at tt) is above it, so the flicker
noise of the loop devices must fall before any filter helps. The capacitors
on nd were not kept, because they slow case b of the sampling kick. The
output capacitors were kept at 12 units, because 24 units slow case a to
4.97 us at ss for 14 uV less noise.

3.8 Sampling kick
-----------------

The output capacitors of section 1.2 bring case b within 26 uV at every
corner. Before them, three changes aimed at case b at ss were tried and
dropped: a diode of its
own for the mnc gate in the PTAT cell (8.50 us, 3.1 uA more), four
pfet_01v8_lvt gate units of 20 x 20 um on pb (8.50 us), and the sink
cascodes mpc4 at a quarter of their width (8.10 us, -26.5 uV at 8 us, DC not
retuned). The tail decays with the loop's slowest pole, the gate load on pa
over the gm of mp1, which the matching sets.

4. Open items
=============

The items below stay open, each with its best figure. The wide_spread rows,
missed above with the gain stage of the first circuit, are met once the pair
runs with the resized gain stage of fine gain 9: 3.23 and 2.86 LSB at one
sigma at -40 and 125 C (``signoff sim signoff/cabslopetherm.toml
wide_spread --corner tt -j 2``, 30 samples, the 38-segment form of this
record).

==============================  ===============================  ===================================
Item                            Best figure                      Target
==============================  ===============================  ===================================
pair noise at 20 Cs units       159 uV (tt), 145 at 24 units     about 60 uV
sensor_residual_draft_heads     2.91% (ss, section 5)            at most 0.4%
sensor_residual_tc2zero         0.364% (tt, section 5)           at least 1%
output levels                   22 mV below the first circuit    near the first circuit's
==============================  ===============================  ===================================


5. Curvature retuned through the chain
======================================

Through the whole chain at tt the 38-segment form gave a curvature ratio
of 2.29 against the binding row's 2.5, because the chain adds a negative
curvature of its own (the curvature record, section 3). ra of the PTAT cell
now has 36 segments and a 37 um trim piece a string, which turns the pair's
own curvature slightly positive. The figures of the final pair are listed
below (``signoff sim signoff/cabslopetherm.toml sensor_dc sensor_dc_tc2zero
sensor_heads sensor_supply --corner tt,ss,ff``, schematic).

======  ==========  ==========  ==============  ============  ===========
Corner  Slope mV/C  Residual %  Residual tc2 0  Draft heads   shift_c C
======  ==========  ==========  ==============  ============  ===========
tt      1.6492      0.0944      0.3643          2.987%        0.063
ss      1.6581      0.1042      0.3126          2.911%        0.056
ff      1.6442      0.1852      0.4519          3.138%        0.083
======  ==========  ==========  ==============  ============  ===========

vptat - vctat at 37 C is 187.94 mV at tt, and the supply current is
unchanged (65.15 uA at tt). The ratio through the chain is 2.91 at tt
(scratch copy of the project with this pair, curvature bench).

