.. ===========================================================================
.. bench_changes.rst  own conversions, sampling settling and fine centring
.. ===========================================================================

===============================================
Bench changes for the redrawn sensor pair
===============================================

Every figure below comes from the schematic, from
``signoff sim signoff/cabslopetherm.toml BENCH --corner C -j 1`` on the
circuits of commit ec5ffdc, with the bench changes described here.

1. Conversions of a bench
=========================

Each command bench simulates every conversion that it reports, in its own
run folder (``$SIGNOFF_DIR``), and reads nothing that another bench or an
earlier run wrote. The curvature bench simulates its seven as-drawn and
seven tc2-zero conversions itself, and ``make channel``, ``make sweep`` and
``make trim`` simulate on every call. The curvature bench at tt, run this
way, gives a residual ratio of 3.5528 (0.091179% as drawn, 0.32394% with tc2
at zero), as in the last CI run, where its as-drawn conversions were the
wide sweep's. A conversion's folder is cleared of waveforms and log before
ngspice starts, so a failed run cannot be measured from an earlier one. The
lane pool, a set of lock files in ``build/slots``, still bounds the ngspice
processes of the command benches.

A CI run simulates 10 more conversions than with the store of conversions
that this replaces: the curvature bench's seven as-drawn conversions, the
lone wide conversion of range_change and the two of fine_span. The tests in
``tests/test_runs.py`` run the channel code with ngspice replaced by a stub
and show that two benches with the same setting each call the simulator,
that a second run calls it again, that waveforms are read from the run's own
folder only and that a failed run leaves none behind.

2. Sampling settling
====================

The conversion bench reads vptat - vctat at the end of sampling and again at
the end of cycle 17, when the plates have been off the pair for eight cycles.
The end of sampling is the falling edge of the sampling switch signal
(``xdut.smp``), found in the waveforms because a conversion waits 0 to 3
clocks for the refresh pattern. The settled value is read 8.4 us after that
edge.

The input switches' own edge moves the pair's outputs by several millivolts
for about 0.1 us while the switches open (11.5 mV at tt). That is the
switch edge coupling into the pair, not a settling error of the sample, so
``settle_uv`` reads the pair 2 ns before smp falls through 0.9 V, and
``settle_edge_uv`` prints the value at the crossing beside it. At every
corner smp still stands at the supply 2 ns before the crossing. The figures
are listed in the table below (conversion bench, wide range at the corner
temperature).

=======  ==============  ==============  ==============  ==========  ===============
Corner   Sampled mV      At the edge mV  Settled mV      settle_uv   settle_edge_uv
=======  ==============  ==============  ==============  ==========  ===============
tt       171.0257        182.5845        171.1199        94.2        11,464.6
ss       46.99541        50.68833        46.93031        65.1        3,758.0
ff       347.0770        352.0991        347.0406        36.4        5,058.5
=======  ==============  ==============  ==============  ==========  ===============

The row sample_settling (at most 26 uV, 0.25 fine LSB) is missed at every
corner. At tt the pair is settled to 171.12 mV well before the end of
sampling (171.122 mV 1 us before it). Half a clock before smp falls, rst and
smpe fall together, and that edge moves the pair by -280 uV and then
+450 uV within 40 ns. The pair has recovered to within about 100 uV when smp
falls half a clock later. At ss and ff the pair is within 20 and 16 uV of
its settled value 1 us before the end of sampling, and the same edge leaves
the 65.1 and 36.4 uV of the table. These waveforms come from scratch copies
of the run decks at each corner, stopped at 75 us with the pair, smp and rst
saved.

3. Fine centring on a die
=========================

The mismatch bench chooses each sample's centring code at 37 C from one run
at code 16, then reads the held output at 30, 37 and 45 C at that code. It
now prints the code that the sample wants before it is limited to 0 to 31
(``centre_wanted``), and the room left in the fine codes at 30 and 45 C
(``room_codes``), the smaller of the 30 C code less 1 and 254 less the 45 C
code. A held voltage v reads as fine code 128 + (v - 0.16 V) / 1.255 mV. The
transfer constants are set once, at the top of the bench's control block.

Of the 30 samples at tt, 27 want codes from 4 to 30 and keep at least 11.73
codes of room (sample 20). Three want a code beyond the 5-bit range, so their
fine readings at 30 and 45 C clip. They are listed in the table below.

======  =============  ===========  ===========  ===========  ==========
Sample  Code wanted    Code used    Code 30 C    Code 45 C    Room
======  =============  ===========  ===========  ===========  ==========
4       36             31           165.06       357.56       -103.56
7       36             31           151.12       347.45       -93.45
30      34             31           113.76       311.02       -57.02
======  =============  ===========  ===========  ===========  ==========

The rows fine_centring_code (1 to 30) and fine_centring_room (at least 0) are
therefore missed at tt, with 36 codes and -103.56 codes. The trim error rows
fine_mismatch_30 and fine_mismatch_45 are met for the same samples
(0.14232 C and -0.20515 C at three sigma), because they read differences of
held outputs, which do not clip in this bench.
