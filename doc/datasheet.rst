.. ===========================================================================
.. datasheet.rst  cabslopetherm temperature-to-digital channel
.. ===========================================================================

======================================
cabslopetherm datasheet (preliminary)
======================================

1. Description
==============

cabslopetherm converts die temperature to an 8-bit code in 275 clock cycles.
Two self-biased MOS cells of one architecture give vptat and vctat. In each a
PMOS mirror sets the gate drive of an NMOS through res_high_po resistors, and
short resistor segments, whose heads carry no temperature coefficient, set the
quadratic term that cancels the curvature of the MOS devices. A fully
differential switched-capacitor stage subtracts the two outputs with a gain of
0.909 (wide range) or 9.99 (fine range). In the fine range a charge from vref,
set by the 5-bit centring code, is subtracted before the gain. The held output
is compared with a ramp whose current comes from vref across a switched
capacitor, so the code does not depend on the poly sheet resistance, the MIM
capacitance or the clock frequency. The logic counts the decisions and adds a
digital offset.

All figures in this preliminary datasheet come from the schematic. Each table
names the run that made it.

2. Pins
=======

The channel top is ``cabslopetherm`` in ``circuits/cabslopetherm.spice``. Its
pins are listed below.

=================  =========  ==================================================
Pin                Direction  Function
=================  =========  ==================================================
vdd, vss           supply     1.7 to 1.9 V
vref               analog in  1.2 V reference from the bench
en                 in         bias on; clk must run while en is high, and a
                              conversion may start 50 us after en rises
clk                in         1 MHz conversion clock
rst_n              in         asynchronous reset of the logic
start              in         starts a conversion; ignored while busy
fine_in            in         1 selects the fine range
trim4 to trim0     in         fine-range centring code, registered at start
offset7 to offset0 in         digital offset, two's complement
code7 to code0     out        result (0 under range, 255 over range, else the
                              count plus the offset held within 1 to 254)
done               out        high from the end of a conversion until the next
                              start
=================  =========  ==================================================

3. Transfer function
====================

The temperature is read from a trimmed code as origin + code x slope. The
constants below are product constants (``scripts/tsense/trim.py``), set from
the typical schematic runs named beside them.

=======  ==============  ===========  ========  ===================================
Range    Slope           Origin       Trim at   Run
=======  ==============  ===========  ========  ===================================
wide     0.8427 C/code   -77.15 C     27 C      sweep_wide, tt, integer codes
fine     0.07614 C/code  27.254 C     37 C      fine_span, tt (code 128 at 37 C)
=======  ==============  ===========  ========  ===================================

4. Trim
=======

The one-point trim sets the centring code (fine range only) and the digital
offset. ``make trim RANGE=fine`` converts at 37 C with the design centring
code 16. A reading in range gives the centring code that lands nearest code
128 through the design step of 20 codes a centring unit. A reading over or
under range is followed by conversions 8 centring units up or down. The
offset then puts the reading at the chosen code on the ideal code for 37 C.
The wide trim converts once at 27 C and sets the offset alone.
