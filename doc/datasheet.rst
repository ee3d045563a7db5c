.. ===========================================================================
.. datasheet.rst  cabslopetherm temperature-to-digital channel
.. ===========================================================================

======================================
cabslopetherm datasheet (preliminary)
======================================

1. Description
==============

cabslopetherm converts die temperature to an 8-bit code in 20 clock cycles
plus one for each count, at most 275.
Two self-biased MOS cells of one architecture give vptat and vctat. In each a
cascoded PMOS mirror sets the gate drive of an NMOS through res_high_po
resistors, and short resistor segments, whose heads carry no temperature
coefficient, set the quadratic term that cancels the curvature of the MOS
devices. The cells' loops and output mirrors are cascoded, so the outputs
follow temperature and not the supply. A fully differential
switched-capacitor stage subtracts the two outputs with a gain of 0.818
(wide range) or 9.0 (fine range). Its sampling plates wait at vref until
sampling starts, so that connecting them moves the sensor outputs little.
In the fine range a charge from vref,
set by the 5-bit centring code, is subtracted before the gain. The held output
is compared with a ramp whose current comes from vref across a switched
capacitor, so the code does not depend on the poly sheet resistance, the MIM
capacitance or the clock frequency. The comparator's latch is clocked only
while the ramp runs. The logic counts the decisions until the first trip,
ends the conversion on the next clock edge, and adds a digital offset.

The sensor core is drawn and extracted, and the other blocks are
schematics. Each table of this preliminary datasheet names the run that made
it and whether its figures come through the extracted core.

2. Pins
=======

The channel top is ``cabslopetherm`` in ``circuits/cabslopetherm.spice``. Its
pins are listed below.

===================  =========  ==================================================
Pin                  Direction  Function
===================  =========  ==================================================
vdd, vss             supply     1.7 to 1.9 V
vref                 analog in  1.2 V reference from the bench
en                   in         bias on; clk must run while en is high, and a
                                conversion may start 50 us after en rises
clk                  in         1 MHz conversion clock
rst_n                in         asynchronous reset of the logic
start                in         taken on a clock edge while idle; the conversion
                                begins 0 to 3 clocks later, on the edge that
                                ends the four-clock refresh pattern; ignored
                                while a conversion waits or runs
fine_in              in         1 selects the fine range, registered when start
                                is taken
trim4 to trim0       in         fine-range centring code, registered when start
                                is taken
offset7 to offset0   in         digital offset, two's complement, registered
                                when start is taken
code7 to code0       out        result (0 under range, 255 over range, else the
                                count plus the offset held within 1 to 254)
done                 out        high from the end of a conversion until the next
                                start is taken; rises 20 + count cycles after
                                the conversion begins, 275 with no trip
===================  =========  ==================================================

A start taken while en falls, or before a reset, is dropped, and done stays
low until a later conversion ends. From the start pulse a conversion takes at
most 1 + 3 + 275 clocks (279 us). A reset with en high restarts the refresh
pattern and disturbs the ramp reference, so a conversion should start 50 us
after the reset is released, as after en rises.

en low at a clock edge during a conversion aborts it, because every bias
current is cut. busy clears and done stays low for that conversion, the code
keeps its last value, and the switch phases return to their reset values on
that edge (smp half a clock later). A done that is already high when en falls
while idle stays high, and its code stays valid.

3. Transfer function
====================

The temperature is read from a trimmed code as origin + code x slope. The
constants below are product constants (``scripts/tsense/trim.py``), set from
the typical schematic runs named beside them.

=======  ==============  ===========  ========  ==================================================
Range    Slope           Origin       Trim at   Run
=======  ==============  ===========  ========  ==================================================
wide     0.9332 C/code   -77.37 C     27 C      sweep_wide, tt, integer codes (commit 025b979)
fine     0.08475 C/code  26.153 C     37 C      fine_span, tt, code 128 at 37 C (commit 71f3279)
=======  ==============  ===========  ========  ==================================================

.. figure:: plots/wide_sweep.png

   Wide range at tt, ss and ff, schematic: interpolated code (upper) and
   error after the one-point trim at 27 C from the integer codes (lower), from
   the sweep_wide runs of the CI run of the halved comparator
   (``doc/records/sweeps_halved_comparator.rst``). Drawn by
   ``scripts/plot_sweeps.py`` (``make plots``).

4. Trim
=======

The one-point trim sets the centring code (fine range only) and the digital
offset. ``make trim RANGE=fine`` converts at 37 C with the design centring
code 15. A reading in range gives the centring code that lands nearest code
128 through the design step of 20 codes a centring unit. A reading over or
under range is followed by conversions 8 centring units up or down. The
offset then puts the reading at the chosen code on the ideal code for 37 C.
The wide trim converts once at 27 C and sets the offset alone.

5. Performance
==============

The table below gives the main rows of the specification from the CI run of
commit 2af4883 (signoff run, fresh clone, worst of tt, ss and ff), the run
that the README's results table also comes from. Every figure but the
curvature gain comes through the extracted sensor core, with the other
blocks as schematics; the curvature gain is formed on the schematic core.

===================================================  ==========  ==============
Figure                                               Limit       Extracted core
===================================================  ==========  ==============
Wide error after trim at 27 C, -40/27/125 C          +/-5.0 C    1.07 C
Fine error after trim at 37 C, 30/37/45 C            +/-0.5 C    -0.118 C
Fine 3-sigma mismatch error after trim, 45 C (tt)    +/-0.8 C    0.075 C
Sensor-pair residual from the code                   0.8 %       0.10 %
Curvature gain (tt, schematic core)                  2.5         3.05
Conversion time (ff, code 222)                       300 us      244.5 us
Average supply power (tt)                            0.7 mW      0.185 mW
===================================================  ==========  ==============

Before trim the wide codes at the corner temperature were 112 (tt, 27 C), 34
(ss, -40 C) and 222 (ff, 125 C). The conversion time from the start pulse
falls with the code, after the wait of 0 to 3 clocks for the refresh
pattern. The curvature gain is read from the interpolated code at seven
temperatures evenly spread from -40 to 125 C, and at 24 it is 3.28
(``make curvature-dense``); its attempts are recorded in
``doc/records/curvature_gain.rst``. The ADC INL on the model is at most
0.49 LSB (ff) in either range. A fine trim at 1.8 V read at 1.7 and 1.9 V moves
by at most 0.086 C at 37 C (``doc/records/supply_trim.rst``, outside CI).

6. Main risks
=============

The figures above are those of a nominal die at each corner. The runs listed
below show where a real die can still fail, and each stands open in
``signoff/pending``.

=============================  =====================================================
Risk                           What the runs show
=============================  =====================================================
Resistor heads                 The curvature correction rests on the heads of the
                               short res_high_po segments, which the loaded models
                               give no temperature coefficient. With the kit's draft
                               head coefficients the sensor residual is 2.9 to 3.1%
                               (sensor_heads, tt, ss and ff), and with passives
                               crossed against transistors the pair's own residual
                               reaches 0.60% (doc/records/crossings.rst).
Sensor offset                  The untrimmed sensor pair and gain stage spread by
                               3.5 LSB at one sigma in the wide range (wide_spread,
                               30 samples, extracted core), and every one of 30 samples centres in
                               the fine range with at least 21.8 codes of room.
Comparator offset and drift    33.4 LSB of offset at one sigma, and up to 4.9 LSB of
                               drift from 27 to 125 C at three sigma
                               (comparator_offset, 30 samples, tt). The wide
                               range has no analog trim, so an offset beyond
                               the 33 codes of room leaves such a die under
                               range at -40 C or over range at 125 C.
Noise                          0.39 to 0.49 C at three sigma in the fine range, an
                               estimate from .noise and the sampled kT/C (noise),
                               set mostly by the sensor pair's own noise.
=============================  =====================================================

7. Layout of the sensor core
============================

The sensor core is drawn flat in one Magic cell, ``sensor_core``, by
``layout/sensor_core.tcl``. The script places the kit's device generators and
draws its own wires from the sizes and device lists that
``scripts/gen_sensor.py --layout-params`` writes, so ``make layout`` redraws
a resized pair. The devices stand in rows, and each row has its own guard
ring: a p+ ring on vss around every NMOS and resistor row, and an n+ ring on
vdd in the n-well of every PMOS row. Tap columns between the transistors keep
every diffusion within 15 um of a tap. The rows are set in eight tiers on
both sides of a channel of metal3 spines in the middle of the core. The rows
of a tier share its straight metal2 tracks, which run below the devices
(sources, drains and lower resistor ends) and above them (gates and upper
ends), and vertical metal1 straps reach them. A net that leaves its tier, or
has pins both above and below its devices, runs along its track to its own
spine, where the ports vdd, vss, en, vptat and vctat are labelled. vss is the
only ground that taps the substrate.

The tiers are listed below from the bottom up, and the rows of each side from
the channel outward.

====  ==================================  ==================================
Tier  Left of the channel                 Right of the channel
====  ==================================  ==================================
1     PTAT ra, rc array                   PTAT sink, CTAT sink
2     PTAT mco row a, PTAT shunt          CTAT mco row a, CTAT shunt
3     PTAT mco row b, PTAT loop pair      CTAT mco row b, CTAT loop pair
4     PTAT switches, PMOS and NMOS        CTAT switches, PMOS and NMOS
5     PTAT cascode row a                  CTAT cascode row a, CTAT ra
6     PTAT cascode row b                  CTAT cascode row b, r1
7     PTAT mirror row a                   CTAT mirror row a, rb row a
8     PTAT mirror row b                   CTAT mirror row b, rb row b
====  ==================================  ==================================

.. figure:: plots/sensor_core_layout.png

   The drawn sensor core of commit 04d668c, wells, diffusion, poly and metal
   up to metal3. Drawn by ``scripts/plot_layout.py`` (``make layout-plot``).

Each output runs on the track next to its own devices, so its straps cross
no other track, and a vss track runs beside it along its whole length. Its
spine stands between two vss spines.

Every transistor array is mirrored about its centre, so each of its devices
has its centroid there. mp1, mp2, mp4, their cascodes, mn3 and mnc are drawn
as two halves of half the width, one on either side of the centre. The mirror
and cascode arrays of both cells are folded into two rows, row b directly
above row a and of the same width. Row a holds the mirrored order up to the
centre, and row b the rest in the same order, so every device keeps its
centroid at the centre point of the pair. Every row of an array ends in a
shorted dummy (gate, source, drain and bulk on the rail) at both sides, a
copy of the unit next to it. Every MOSFET keeps the schematic's length, and
its fingers add up to its width. The arrays of the two cells come from the
same code. The table below gives each row from left to right (D is a dummy).

============  ======  ============================================  ====================================
Array         Cell    Left to right                                 Drawn unit (w/l in um)
============  ======  ============================================  ====================================
Mirror a      PTAT    D, 5 mp3, 2 mp4, mp1, mp2, D                  mp3 32/8, halves 40/20
Mirror b      PTAT    D, mp2, mp1, 2 mp4, 5 mp3, D                  as row a
Mirror a      CTAT    D, 2 mp3, mp4, mp1, mp2, D                    as PTAT
Mirror b      CTAT    D, mp2, mp1, mp4, 2 mp3, D                    as PTAT
Cascode a     PTAT    D, 5 mpc3, 2 mpc4, mpc1, mpc2, D              mpc3 4 fingers 32/4, halves 2 fingers
Cascode b     PTAT    D, mpc2, mpc1, 2 mpc4, 5 mpc3, D              as row a
Cascode a     CTAT    D, 2 mpc3, mpc4, mpc1, mpc2, D                as PTAT
Cascode b     CTAT    D, mpc2, mpc1, mpc4, 2 mpc3, D                as PTAT
Loop pair     both    D, 4 mn2, mn1, 4 mn2, D                       2 fingers 30.12/1 on one drain
Shunt         both    D, mn3, mnc, mnc, mn3, D                      halves, 2 fingers each
Sink, diode   PTAT    D, 2 ms, mnd, ms, mnd, 2 ms, D                3/12
Sink, diode   CTAT    D, mnd, D                                     3/12
============  ======  ============================================  ====================================

The gate capacitors (mco) stand in two rows of six for each cell, and the
enable inverter, the off switches and the start-up devices in a PMOS and an
NMOS row for each cell, all without dummies.

Each resistor that the schematic has as one device is one device in the
layout, so the extraction carries the same heads and bodies as the
simulation. A long resistor is a snake of an odd number of legs. Magic
extracts nx times the leg, less 4.29 um, plus 0.13 um a leg, and the fewest
legs that bring this within 0.03% of the schematic are drawn. A leg is at
most 34.5 um long, 40.8 um in rb, which stands beside the mirror rows, and
13 um in the rc array, which stands in the low first tier. The 36 segments
of the PTAT ra stay straight 1.06 um devices. Strings of the same kind from
both cells alternate in one array where both cells have them. A plain poly
strip as long as the resistor beside it, without the resistor implants,
closes each end of every array, because Magic extracts a res_high_po dummy
with both ends on vss as a device of one node, which the netlist cannot
hold. The PTAT ra groups alternate in direction, so the node between two
groups is a short track shared by those two alone. The resistor arrays are
listed below.

=========  =================================================  ======================================
Array      Order (each end closed by a poly strip)            Drawn device
=========  =================================================  ======================================
r1         PTAT and CTAT r1 alternating, 8 of each            snake, 5 legs of 34.42 um
rc         rc PTAT, rc CTAT, rcb PTAT, rcb CTAT, rd PTAT      snakes, rc 3 legs, rcb and rd 5 legs
PTAT ra    36 groups of 4 segments, then 4 trim pieces        segments straight, trim 3 legs
rb a, b    PTAT and CTAT rb alternating, 2 of each a row      snakes of 11 (PTAT) and 29 legs (CTAT)
CTAT ra    4 ra                                               snake, 25 legs of 33.29 um
=========  =================================================  ======================================

Every extracted resistor length lies within 0.027% of the schematic
(``make core-pex`` on commit 04d668c, extracted layout). The figures below
come from the sign-off run ``signoff run signoff/sensor_core.toml -j 1`` on
commit 04d668c, which ended SIGNOFF PASS with DRC (Magic's full rules and the
kit's KLayout deck) and LVS clean and the planted fault caught by LVS. The
schematic column comes from ``signoff sim signoff/sensor_core.toml sensor_dc
--schematic`` at each corner, on the circuits of the same commit.

==================================================  =====  ========  ========  ========
Figure                                              Limit  tt        ss        ff
==================================================  =====  ========  ========  ========
Residual of vptat - vctat, -40 to 125 C, extracted  0.2 %  0.0849 %  0.0959 %  0.1733 %
Residual of vptat - vctat, -40 to 125 C, schematic  0.2 %  0.0944 %  0.1042 %  0.1852 %
==================================================  =====  ========  ========  ========

The core takes 146,694 um\ :sup:`2` (sensor_core.area_um2 of that run, a
427.7 by 343.0 um outline). Its extracted wiring capacitance is 12.5 pF in
all (sensor_core.wiring_fF). The couplings of the outputs in the extraction
of ``make core-pex`` on commit 04d668c are given below in fF. The larger ones
lie inside the output cascodes mpc3. Extracted alone by Magic, one mpc3 unit
of the kit's generator (4 fingers of 32/4) couples its drain stripes by
10.4 fF to the gate beside them, by 2.1 fF to the source stripes and by
4.2 fF to the n-well, so the ten PTAT units alone give 104, 21 and 42 fF and
the four CTAT units 42, 8 and 17 fF. The wiring adds at most 5 fF to any of
these nets.

===========================  =====  =====
Net                          vptat  vctat
===========================  =====  =====
vss                          250    237
pb (mpc3 gate)               109    44
vdd (mpc3 n-well)            41     22
d3 (mpc3 source)             24     10
g (mn3 gate)                 4.2    4.1
Any other net, at most       1.3    1.6
===========================  =====  =====

The channel's benches simulate this extraction with the equal units on the
same nets merged into one kit instance with mult and m, as the schematic has
them, and the shorted dummies dropped (``make extraction``,
``scripts/merge_units.py``). Every wiring capacitor and resistor stays as
Magic wrote it. The sensor pair's residual at tt moved from 0.083957% to
0.083955% with the merge (sensor_dc, first drawing of the core, extracted).
