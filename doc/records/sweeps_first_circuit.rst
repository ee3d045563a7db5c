.. ===========================================================================
.. sweeps_first_circuit.rst  sweep figures of the first circuit
.. ===========================================================================

================================
Sweeps of the first circuit
================================

These figures are the printed output of the sweep_wide, sweep_fine and
curvature command benches in the CI run of the first circuit (signoff run,
fresh clone, schematic). ``make sweep RANGE=wide CORNER=C`` prints the same
lines for one corner and writes them to ``doc/records/sweep_wide_C.txt``.

1. Wide range
=============

Codes are the logic's integer codes with offset 0, and the interpolated codes
are those of the residual rows. Errors are after the one-point trim at 27 C.


=======  ==============  ==============  ==============  ==============  ==============  ==============  ==============
Corner   -40 C           -15 C           5 C             27 C            55 C            90 C            125 C
=======  ==============  ==============  ==============  ==============  ==============  ==============  ==============
tt       44 / 43.5       74 / 73.5       97 / 96.92      124 / 123.5     157 / 156.51    198 / 197.75    240 / 239.52
ss       34 / 33.5       64 / 63.5       88 / 87.5       114 / 113.54    148 / 147.5     189 / 188.5     231 / 230.5
ff       55 / 54.99      85 / 84.51      108 / 107.96    135 / 134.5     168 / 167.51    209 / 208.64    250 / 249.5
=======  ==============  ==============  ==============  ==============  ==============  ==============  ==============

The table below gives the fit and the trim of each corner.

=======  ==========  ==========  ========  =======  ==========  ==========  ==========
Corner   Residual %  Integer %   Codes/C   Offset   Error -40   Error 27    Error 125
=======  ==========  ==========  ========  =======  ==========  ==========  ==========
tt       0.156       0.250       1.1868    0        -0.071      0.345       0.098
ss       0.240       0.243       1.1931    10       -0.071      0.345       0.941
ff       0.173       0.262       1.1802    -11      -0.071      0.345       -0.745
=======  ==========  ==========  ========  =======  ==========  ==========  ==========

2. Fine range
=============

The centring search converts at 37 C with code 16, and 8 codes up or down
while the reading is out of range. Errors are after the trim at 37 C.


=======  ====================  ======  =======  =================  ======================
Corner   Trial codes           Centre  Offset   Codes 30/37/45 C   Errors 30/37/45 C
=======  ====================  ======  =======  =================  ======================
tt       16: 124               16      4        36/128/233         -0.005/-0.000/-0.005
ss       16: 0, 8: 164         10      8        36/128/233         -0.005/-0.000/-0.005
ff       16: 255, 24: 133      24      -5       37/128/232         0.071/-0.000/-0.082
=======  ====================  ======  =======  =================  ======================

3. Curvature
============

At tt the residual as drawn was 0.156% (integer code
0.250%) and with tc2 at zero 0.354% (integer code
0.330%), a ratio of 2.27.
