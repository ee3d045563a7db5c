.. ===========================================================================
.. channel_mismatch.rst  fine error after trim with every block mismatched
.. ===========================================================================

=============================================
Fine error after trim, every block mismatched
=============================================

The fine_mismatch rows hold the sensor pair and the gain stage, as the
specification asks. This record runs the whole channel with mismatch in every
block (sensor pair, bias generator, gain stage, ramp and comparator), so that
the comparator's offset and its drift and the ramp's mismatch are included.
It was run once, outside CI.

1. Run
======

The sweep_fine command bench (centring search and offset at 37 C, then 30 and
45 C, schematic) ran at tt for 10 fixed-seed samples through a scratch
configuration whose rows on ``sweep_fine.error_30c`` and
``sweep_fine.error_45c`` carry ``samples = 10`` (``signoff sim -j 3``, about
83 minutes of CPU time). Ten samples, not 30, were run because each sample is
three to five whole conversions. The ramp of this run has the Miller
network of the first circuit (10 pF, 0.55 Mohm); the later change to 5 pF and
0.88 Mohm, made for the ramp's start-up, was not rerun here.

2. Results
==========

Each sample's centring code and its errors after the one-point trim at 37 C
are listed below, in C.

=======  ======  ==========  ==========
Sample   Centre  Error 30 C  Error 45 C
=======  ======  ==========  ==========
1        19      0.376       -0.310
2        30      0.071       -0.005
3        24      0.147       -0.005
4        none    no reading  no reading
5        11      0.071       -0.158
6        5       0.223       -0.310
7        none    no reading  no reading
8        21      0.223       -0.158
9        18      -0.081      -0.158
10       4       -0.690      0.528
=======  ======  ==========  ==========

Two samples of ten (4 and 7) read over range at 37 C at every centring code
tried (16, 24 and 31), so no trim brings them into the fine range. The
untrimmed offset of the sensor pair is about 11 times larger in the fine range
than in the wide one, where wide_spread gives 18.5 LSB at one sigma, and the
centring scale spans about 0.8 V of held output.

Of the eight trimmed samples, the error at 30 C has a mean of 0.043 C and a
standard deviation of 0.325 C (three sigma about the mean: -0.93 to
+1.02 C), and the error at 45 C a mean of -0.072 C and a standard deviation of
0.268 C (-0.88 to +0.73 C). Sample 10 misses the fine range's +-0.5 C at both
temperatures. With the sensor pair and the gain stage alone the mismatch rows
read 0.14 and -0.20 C at three sigma, which suggests that most of the
whole-channel spread comes from the comparator's drift and the ramp. That
split was not run.


3. Redrawn sensor pair and gain stage
=====================================

The same run was made again on the redrawn sensor pair and the gain stage of
fine gain 9 (commit 025b979 with the refresh capacitors of 7dabaf0), through
a scratch configuration of the same form with rows on
``sweep_fine.error_30c`` and ``sweep_fine.error_45c`` carrying
``samples = 10`` (``signoff sim -j 3``, one pool lane a sample, 5,979 s of
user CPU time). Every block was mismatched. The ramp is that of the CI run.

Each sample's centring code and its errors after the one-point trim at 37 C
are listed below, in C.

=======  ======  ==========  ==========
Sample   Centre  Error 30 C  Error 45 C
=======  ======  ==========  ==========
1        12      0.221       -0.287
2        17      -0.372      0.476
3        16      0.221       -0.202
4        18      -0.457      0.476
5        17      0.306       -0.287
6        17      0.051       -0.033
7        19      -0.203      0.306
8        17      0.051       -0.033
9        15      -0.372      0.306
10       17      0.136       -0.117
=======  ======  ==========  ==========

Every sample is centred, with codes from 12 to 19, and every trimmed reading
lies within the fine range's +-0.5 C. The error at 30 C has a mean of
-0.042 C and a standard deviation of 0.284 C, and the
error at 45 C a mean of 0.061 C and a standard deviation of
0.303 C, so three sigma about the mean reaches about
0.97 C. The worst readings (-0.457 C at 30 C for sample 4, +0.476 C
at 45 C for samples 2 and 4) leave little margin, and with the sensor pair
and gain stage alone the mismatch rows read -0.066 and -0.100 C at three
sigma, so most of the spread is the comparator's drift and the ramp, as
before. Ten samples, not 30, were run.
