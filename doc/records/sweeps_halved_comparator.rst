.. ===========================================================================
.. sweeps_halved_comparator.rst  sweep figures with the halved comparator loads
.. ===========================================================================

=========================================
Sweeps with the halved comparator loads
=========================================

These figures are the printed output of the sweep_wide, sweep_fine,
fine_span and curvature command benches in the CI run of the halved
comparator (signoff run, fresh clone, empty HOME, schematic, 59 minutes on 8
cores). That run has the comparator of
``doc/records/comparator_trip_linearity.rst`` (loads 50 kohm, degeneration
0.1 Mohm) and the interpolated code read between samples 50 ns ahead of the
decision edges (design notes, "Interpolated code locked on the latch's
kickback"). The figures of the first circuit are kept in
``doc/records/sweeps_first_circuit.rst``.

1. Wide range
=============

Codes are the logic's integer codes with offset 0, and the interpolated codes
are those of the residual rows. Errors are after the one-point trim at 27 C.

=======  ==============  ==============  ==============  ==============  ==============  ==============  ==============
Corner   -40 C           -15 C           5 C             27 C            55 C            90 C            125 C
=======  ==============  ==============  ==============  ==============  ==============  ==============  ==============
tt       44 / 43.233     73 / 72.991     97 / 96.844     124 / 123.109   157 / 156.353   198 / 197.67    240 / 239.489
ss       34 / 33.117     64 / 63.121     88 / 87.136     114 / 113.496   147 / 147.009   189 / 188.283   231 / 230.206
ff       55 / 54.966     85 / 84.205     108 / 107.892   135 / 134.021   168 / 167.279   209 / 208.283   250 / 249.312
=======  ==============  ==============  ==============  ==============  ==============  ==============  ==============

The table below gives the fit and the trim of each corner.

=======  ==========  ==========  ========  =======  ==========  ==========  ==========
Corner   Residual %  Integer %   Codes/C   Offset   Error -40   Error 27    Error 125
=======  ==========  ==========  ========  =======  ==========  ==========  ==========
tt       0.095       0.289       1.1888    0        -0.071      0.345       0.098
ss       0.143       0.183       1.1937    10       -0.071      0.345       0.941
ff       0.165       0.262       1.1793    -11      -0.071      0.345       -0.745
=======  ==========  ==========  ========  =======  ==========  ==========  ==========

The integer codes and so the errors after trim are those of the first
circuit except at -15 C at tt (73, was 74) and 55 C at ss (147, was 148);
neither moves an error at -40, 27 or 125 C. The wide code at ff and 125 C in
the conversion bench is 249 (245 before).

2. Fine range
=============

The centring search converts at 37 C with code 16, and 8 codes up or down
while the reading is out of range. Errors are after the trim at 37 C.

=======  ====================  ======  =======  =================  ======================
Corner   Trial codes           Centre  Offset   Codes 30/37/45 C   Errors 30/37/45 C
=======  ====================  ======  =======  =================  ======================
tt       16: 124               16      4        36/128/233         -0.005/-0.000/-0.005
ss       16: 0, 8: 164         10      8        36/128/234         -0.005/-0.000/0.071
ff       16: 255, 24: 133      24      -5       37/128/232         0.071/-0.000/-0.082
=======  ====================  ======  =======  =================  ======================

The code at 45 C at ss is 234 (233 with the first circuit), an error of
0.071 C. fine_span at tt: codes 32 and 229 at 30 and 45 C, a rise of 197 codes.

3. Curvature
============

At tt the residual as drawn is 0.095% (integer code 0.289%) and with tc2
at zero 0.352% (integer code 0.336%), a ratio of 3.70.
