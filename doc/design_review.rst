.. ===========================================================================
.. design_review.rst  review findings and the runs that cover them
.. ===========================================================================

===============================
cabslopetherm design review
===============================

1. Findings
===========

The architecture was reviewed before any circuit existed, by reading and hand
calculation, and each finding below was folded into the plan. A second reading
of the plan added R10. The table gives the failing case, its severity, the fix
and the test or run that now covers it. Figures named in the last column are
in the README results table with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Comparator pairs each carry the whole held voltage (0.28 V at code 224)
       and a weakly inverted pair steers fully, so a 1% tail mismatch moves the
       trip by 16 codes. pfet_01v8 leaves 0.14 V of input range at ss, 1.7 V,
       -40 C.
     - serious
     - Pairs crossed (vop against the ramp, von against its start level), ramp
       started 80 mV below the output common mode, poly degeneration,
       pfet_01v8_lvt inputs.
     - comparator_trip bench (trip error at 0.05, 0.16 and 0.30 V, project
       row comparator_trip_linearity, met at tt, ss and ff), INL rows on the
       model (pending).
   * - R2
     - Seven rounded 8-bit codes leave up to 0.8 LSB after the fit, half of the
       0.8% residual row, and make the curvature ratio meaningless.
     - serious
     - Residual and curvature rows read the interpolated code (count less the
       fraction of the deciding period since the preamplifier crossed zero,
       the crossing placed between samples taken 50 ns ahead of the deciding
       edge and the edge before, clear of the latch's kickback); the
       integer-code residual is printed beside it. Curvature runs the core's
       schematic ahead of the sign-off netlist.
     - sweep_wide, curvature, tests of the interpolation (with a kickback
       glitch of either sign) and fit (tests/test_interp.py,
       tests/test_fit.py), sensor_dc and sensor_dc_tc2zero benches.
   * - R3
     - A plain .ac run of a switched-capacitor loop linearises a state with no
       current in the switched capacitor and floating summing nodes.
     - serious
     - Ramp loop margin from the overshoot of a small step with the clock
       running. Gain-stage loops linearised at the amplify phase with the
       floating nodes set from a transient, with the operating point checked
       against it.
     - ramp_loop and ota_loop benches at every corner, -40 and 125 C.
   * - R4
     - The wide error budget summed to 4.7 to 5.0 C against the 5.0 C row once
       the slope target, residual difference and ramp leakage were counted.
     - serious
     - One 1.2% slope-spread target, residual 0.2% booked as a difference,
       ramp leakage below 0.05% and slope change below 0.15% from 27 to 125 C.
     - sweep_wide at every corner, ramp_tran bench (slope at 27 and 125 C,
       leakage).
   * - R5
     - With one CMFB refresh a conversion, the first conversion after power-up
       starts with 0.2 V of common-mode error, beyond the comparator's range.
     - major
     - clk runs whenever en is high and the CMFB is refreshed every four
       cycles while idle and through sampling.
     - conversion bench (supply and en from discharged capacitors, output
       common mode at cycle 17 printed as vcm17).
   * - R6
     - An 8-bit counter wraps at 256, and an offset added before the clamp
       turns out-of-range readings into plausible codes.
     - major
     - 9-bit saturating count, offset in 10-bit signed arithmetic, code 0
       and 255 reserved for under and over range, readings held within 1 to
       254.
     - tests/logic/tb_tsense_ctrl.sv (under range and over range with
       nonzero offsets, start while busy, reset in mid-conversion, phase order),
       run by tests/test_logic.py.
   * - R7
     - Noise of the trim conversion and of the reading adds 0.21 C at 3 sigma
       in the fine range.
     - major
     - Noise is a line of the budget (0.025 C rms a conversion, Cs of about
       6 pF a side).
     - Not yet run: the .noise estimate of the chain is pending.
   * - R8
     - Serial sweeps take most of the CI time.
     - major
     - Sweeps run their temperatures as parallel ngspice processes, one thread
       and one folder each.
     - Measured conversion time in the README; CI wall time of each landing.
   * - R9
     - The ramp reset to vss and a sampled start level leak at 125 C
       (12 mV, about +9 C at ff).
     - serious
     - Ramp reset to vstart (0.42 V) so that the off switch has negative VGS,
       and vstart itself is the comparator's start level.
     - ramp_tran bench (leakage and slope at 27 and 125 C), sweep_wide at
       125 C.
   * - R10
     - Start-up was tested only with a supply ramp, whose displacement current
       can start a loop whose start-up branch is dead.
     - major
     - The startup bench also raises en with the supply standing and every loop
       settled at zero current, and reports the slower time. The sweeps start
       each conversion 50 us after such an en edge.
     - startup bench (both cases), sweep_wide, sweep_fine, fine_span.
