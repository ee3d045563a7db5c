.. ===========================================================================
.. sweeps_redrawn_pair.rst  sweep figures of the redrawn pair and gain stage
.. ===========================================================================

=========================================
Sweeps of the redrawn pair and gain stage
=========================================

These figures are the printed output of the sweep_wide command bench in the
CI run of commit 7dabaf0 (signoff run, fresh clone, empty HOME, schematic),
with the redrawn sensor pair and the gain stage of fine gain 9 and wide gain
9/11.

1. Wide range
=============

Codes are the logic's integer codes with offset 0, and the interpolated codes
are those of the residual rows. Errors are after the one-point trim at 27 C.

=======  ==============  ==============  ==============  ==============  ==============  ==============  ==============
Corner   -40 C           -15 C           5 C             27 C            55 C            90 C            125 C
=======  ==============  ==============  ==============  ==============  ==============  ==============  ==============
tt       40 / 39.0151    67 / 66.0259    88 / 87.5346    112 / 111.224   142 / 141.363   179 / 178.787   217 / 216.414
ss       34 / 33.1388    61 / 60.3644    83 / 82.1563    107 / 106.104   137 / 136.34    174 / 173.984   212 / 211.804
ff       47 / 46.1519    73 / 72.6102    95 / 94.1178    118 / 117.659   148 / 147.575   185 / 184.66    222 / 221.558
=======  ==============  ==============  ==============  ==============  ==============  ==============  ==============

The table below gives the fit and the trim of each corner.

=======  ==========  ==========  ========  =======  ==========  ==========  ==========
Corner   Residual %  Integer %   Codes/C   Offset   Error -40   Error 27    Error 125
=======  ==========  ==========  ========  =======  ==========  ==========  ==========
tt       0.069       0.193       1.0748    0        -0.042      0.148       0.134
ss       0.129       0.281       1.0824    5        -0.975      0.148       0.134
ff       0.148       0.258       1.0643    -6       0.891       0.148       -0.799
=======  ==========  ==========  ========  =======  ==========  ==========  ==========
