.. ===========================================================================
.. supply_trim.rst  fine trim at 1.8 V, readings at 1.7 and 1.9 V
.. ===========================================================================

==========================================
Fine trim at 1.8 V read at 1.7 and 1.9 V
==========================================

The sign-off corners trim and read at the same supply, so this record moves
the supply between the trim and the reading once, outside CI. Every figure
comes from the schematic at tt, on a fresh clone of commit 025b979 with an
empty HOME.

1. Runs
=======

The trim was ``make trim RANGE=fine`` (tt, 1.8 V, 37 C), which read code
131 at the design centring code 15 (interpolated 130.92) and set the
offset to -3. Each reading was one whole fine conversion at centring code 15,
``CABSLOPETHERM_RANGE=fine CABSLOPETHERM_CENTRE=15 signoff sim
signoff/cabslopetherm.toml channel --corner tt --at vdd=V --at temp=T``,
and its count was turned into a code and a temperature by the logic's
offset rule and the fine transfer constants of ``scripts/tsense/trim.py``
(0.08475 C a code, code 128 at 37 C).

2. Results
==========

The readings are listed below. The error is the temperature read after the
trim less the bench temperature.

======  ======  =====  ============  ==========  ==========
Supply  Temp C  Count  Interpolated  Code        Error C
======  ======  =====  ============  ==========  ==========
1.7 V   30      48     47.788        45          -0.033
1.7 V   37      131    130.53        128         0.001
1.7 V   45      226    225.02        223         0.052
1.9 V   30      49     48.557        46          0.052
1.9 V   37      132    131.39        129         0.086
1.9 V   45      227    226.04        224         0.137
======  ======  =====  ============  ==========  ==========

At 37 C the interpolated code moves by -0.39 and +0.47 codes for -0.1 and
+0.1 V, about -0.033 and +0.040 C, against the 0.1 C of the die budget for
the supply. With the first sensor pair the same move was about 2.7 C (the
pair alone, sensor_supply bench). Every reading lies within the fine range's
+-0.5 C, and the largest is +0.137 C at 1.9 V and 45 C. The readings at 30
and 45 C at 1.8 V were not made in this record.
