.. ===========================================================================
.. noise_estimate.rst  noise of the sensor pair and fine gain stage
.. ===========================================================================

======================================================
Noise of the sensor pair and the fine-range gain stage
======================================================

Every figure below is an estimate on the schematic, from the noise testbench
(``benches/noise.sp``) run with ``signoff sim CONFIG noise --corner C`` at tt
(27 C), ss (-40 C) and ff (125 C), through a copy of the sign-off
configuration that lists the testbench. ngspice has no periodic noise
analysis and its devices are silent in transient, so the noise of one
conversion is formed from ``.noise`` runs and the sampled kT/C, and no
transient shows it.

1. Method
=========

Three parts are referred to the held output and added as uncorrelated:

- the sensor pair, sampled on Cs. Each output drives ten Cs units through
  the closed input switch pair, with the far plates on a quiet source. The
  noise across the plates is integrated from 1 Hz to 10 GHz, and the four
  switches' share is taken out (it belongs to the kT/C part). The result is
  multiplied by the fine gain, ten Cs units over one Cf unit.
- the OTA and the closed switches in amplify, fine range, centring code 16.
  As in the ota_loop testbench, a transient to cycle 17 sets the floating
  summing nodes, plates and CMFB node, which huge inductors then hold at DC.
  The output noise of vop - von is integrated from 1 Hz to 10 GHz, so the
  closed loop sets its own bandwidth.
- the charge frozen on each summing node when the reset opens, kT times every
  capacitance on the node. That capacitance over Cf is the noise gain
  measured in amplify. The Cs share (kT Cs over Cf squared) and the rest
  (Cf, the centring array and the OTA input) are printed apart. The plates'
  own charge is common mode once amplify shorts them, so it is not counted.

The sampling bandwidth is set by the sensor, not by the switch. The switch
and Cs alone give 20 ns (about 8 MHz), but the plate sees the sensor through
its output resistance of 18 to 32 kohm as well, so the corner of the input
filter is 0.69 to 1.62 MHz. That corner is read from the transimpedance of a
test current into vptat to the plate, and the plate noise is integrated over
the whole spectrum, so the filter is the circuit's own.

Noise below 1 Hz is left out. It moves a reading only as a drift between the
trim and the reading, and the linearised floating nodes of the gain stage
hold only well above their junction leakage. The held voltage is
16.4 mV per C (13.1 codes per C at 1.25 mV a code), and the trim conversion
and the reading each carry the noise, so the 3-sigma error is 3 sqrt(2)
times the rms of one conversion.

2. Results
==========

The figures below are rms values at the held output, differential, in uV,
unless a column says otherwise.

======  ======  ========  ======  =========  =========  =========  =======  ============
Corner  Sensor  Sensor,   OTA     kT/C, Cs   kT/C,      Total      rms C    3-sigma C
                >10 kHz                      reset
======  ======  ========  ======  =========  =========  =========  =======  ============
tt      8838    8064      635     375        164        8870       0.542    2.30
ss      7269    6478      524     312        137        7296       0.446    1.89
ff      10835   10049     747     461        200        10873      0.664    2.82
======  ======  ========  ======  =========  =========  =========  =======  ============

The allowance of the fine budget is 0.21 C at 3 sigma. It is missed by nine to
thirteen times at every corner, and the sensor pair is the cause. Without it the
OTA and the kT/C together give 756 uV at tt (0.046 C rms, 0.20 C at
3 sigma), within the allowance.

The intermediate figures are listed below.

======  ==========  ===========  ==========  =============  ============  ==========
Corner  Noise gain  Closed-loop  Unit cap    Sensor output  Sampling      OTA input
                    band, kHz    pF          kohm           corner, MHz   uV rms
======  ==========  ===========  ==========  =============  ============  ==========
tt      11.91       238          0.588       23.0           1.10          53.3
ss      11.94       234          0.663       31.9           0.69          43.9
ff      11.88       231          0.518       18.0           1.62          62.9
======  ==========  ===========  ==========  =============  ============  ==========

3. Sensor noise
===============

Most of the sensor's noise lies above 10 kHz (8.06 of 8.84 mV at tt), so it is
channel noise of the PTAT loop rather than flicker noise. A scratch run of the
sensor pair alone with Cs straight on its outputs (tt, 27 C) gave 915 uV
across the plates, of which the PTAT loop NMOS xmn1 gave 664 uV, the mirror
devices xmp1 and xmp2 324 and 266 uV and the loop resistor r1 271 uV. The
noise density of vptat - vctat there was about 1 uV per root hertz at 100 kHz
and 0.46 uV at 1 MHz, against about 20 nV for the 23 kohm output resistance
alone, so the loop amplifies its own device noise. The kT/C target of the plan (Cs of about 6 pF a side) did not include
it.

A smaller sampling bandwidth cannot close the gap alone: at a white density
it lowers the noise only as the square root of the bandwidth, and the
sensor's output must still settle within the 8 us of sampling. The sensor
pair needs a lower noise density, or the channel needs several samples a
conversion.

4. Checks
=========

- The poly resistors make noise in ``.noise``: the body of the PTAT cell's r1
  alone gives 261 uV (tt), 221 uV (ss) and 310 uV (ff) at the plates.
- The linearised amplify copy matches the transient within 0.0009 mV at the
  outputs and summing nodes and 0.0005 mV at the CMFB node.
- The sensor pair was at its operating current in every run (both loop nodes
  above 0.2 V).
- KLU is not used, because it breaks ``.noise``.
- The input switches' share at the plates (128 uV at the held output at tt)
  is below the kT/C of Cs (375 uV), as it must be with the sensor's output
  resistance in the same loop.

5. Not covered
==============

The OTA's own noise frozen on the summing node at the reset (beyond kT/C),
the noise of the bias current (the gain-stage copies are fed from an ideal
1 uA source), the comparator, the ramp and every correlation between the
parts are left out. Flicker noise below 1 Hz is left out as stated above.
The testbench took 38 s (ss), 53 s (tt) and 74 s (ff) of one core, from
``/usr/bin/time`` around ``signoff sim``.
