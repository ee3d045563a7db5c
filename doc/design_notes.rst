.. ===========================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ===========================================================================

=============================
cabslopetherm design notes
=============================

1. Sensor pair and bias generator
=================================

Each failure below was met on the schematic while the block was designed, in
the sensor_dc, sensor_dc_tc2zero and startup benches or in scratch decks of
the same circuits.

1.1 Resistor corners and the slope
   With res_generic_po in the slope-setting ratio the slope of vptat - vctat
   ranged from 1.49 to 1.73 mV/C over the corners, because its corner shift
   differs from that of res_high_po. Every slope-setting resistor is now
   res_high_po, and the quadratic term comes from short segments whose heads
   carry no temperature coefficient.

1.2 Zero crossing near -270 C
   A PTAT drop added to a plain VGS crossed zero far below the range, because
   every VGS extrapolates to about the same voltage at 0 K. The cells now
   output VGS multiples of about 1.3 (PTAT) and 1.8 (CTAT), which moves the
   crossing to about -77 C.

1.3 Junction leakage at 125 C
   W = 80 um loop devices leaked enough at 125 C to bend vptat upward (2.98%
   residual). Loop devices of W/L about 15 keep weak inversion with a tenth of
   the junction area.

1.4 Off switch leaking into the mirror
   A minimum-length PMOS that holds the mirror gate at vdd while en is low
   leaked into it when hot (0.18% residual). It is now L = 1 um (0.11%).

1.5 Start-up kick never released
   A W = 10 um release device could not overcome its pull-up, so the kick
   stayed on and the loop current doubled. The release device is W = 40 um
   and the pull-up is four L = 20 um devices in series (0.1 uA).

1.6 CTAT output recovery at ss and -40 C
   After charge sharing with the 6 pF sampling capacitor the CTAT output was
   still 22 mV off after 8 us. Its output current was raised from 2 to 4
   units.

1.7 Decoupling on vstart
   A decoupling capacitor on vstart slowed its recovery from the ramp reset
   (0.58 mV left after 18 us). It was removed, and the vref divider is now 60
   units of 5 kohm.
