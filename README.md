# cabslopetherm

cabslopetherm is a SKY130 temperature-to-digital channel for a wearable medical
chip. A MOS PTAT/CTAT sensor pair with second-order curvature cancellation
feeds a fully differential switched-capacitor gain stage. The held difference
is compared with a ramp, and the logic counts an 8-bit code. After a one-point
trim the channel reads 30 to 45 C (fine range) and -40 to 125 C (wide range)
from a 1.7 to 1.9 V supply, with a 1 MHz clock and a 1.2 V reference from the
bench.

```
 vptat  +-------------+  vop  +------------+  cmp  +------------------+
 ------>| gain_stage  |------>| comparator |------>| tsense_ctrl      |--> code[7:0]
 vctat  | SC, G or 11G|  von  | DDA, latch |       | FSM, counter,    |--> done
 ------>| trim[4:0]   |------>|   vramp ^  |       | offset adder     |<-- clk, rst_n, start
 ^      +-------------+       +--------|---+       +------------------+<-- fine, trim, offset
 |          ^ phases                   |                 | phases, through kit buffers
 sensor_core (ptat_cell, ctat_cell)  ramp (SC reference, cascoded PMOS, MIM, reset)
 bias_gen (beta multiplier) biases gain_stage, comparator and ramp; vref feeds ramp, centring, CM dividers
```

## 1. Results

The sensor core is drawn and extracted (`doc/datasheet.rst`, section 7), and
every bench that holds the sensor core simulates its extraction, with equal
units on the same nets merged as the schematic has them (`make extraction`).
The gain stage, ramp, comparator and bias generator are still schematics
with estimated wire loads. The curvature row stays on the schematic core, as
the specification asks, and so do the head-coefficient rows, whose bench
compares two schematic copies of the cells. The model rows are formed on
the real-number model, whose figures come from schematic block benches
(section 1.1). All figures below were made by one run of `make test`
through `.ci/run` in a fresh clone with an empty HOME (commit 2af4883, and
the same table from commit 655f12b), at
tt (1.8 V, 27 C), ss (1.7 V, -40 C, res and cap high) and ff (1.9 V, 125 C,
res and cap low).

The drawn core is signed off on its own by `signoff run
signoff/sensor_core.toml` (kind analog), which that run ended with SIGNOFF
PASS. Its figures are given below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Residual of vptat - vctat, -40 to 125 C, at most 0.2% (sensor_dc, extracted) | 0.0849% | 0.0959% | 0.1733% |

The core takes 146,694 um2 (sensor_core.area_um2, a 427.7 by 343.0 um
outline), with 12.5 pF of extracted wiring capacitance. DRC (Magic's full
rules and the kit's KLayout deck) and LVS are clean, and the planted layout
fault (a group of PTAT ra segments left out of its array) is caught by LVS.

![The drawn sensor core, extracted and signed off](doc/plots/sensor_core_layout.png)

The channel's configuration, `signoff/cabslopetherm.toml`, ended SIGNOFF
OPEN: every row that failed is on the pending list. The table below is its
own `spec/table.md`, with one more column that says whether the row's bench
holds the extracted sensor core, its schematic, or no sensor core; signoff's
Status column says "on the schematic" for every row that holds any
schematic block. Worst is the worst over the corners, temperatures and
samples that the row names, and Least and Greatest span the values behind
it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Sensor core |
|---|---|---|---|---|---|---|---|---|
| Fine range, code rise from 30 to 45 C at the design centring code | at least 150, at most 254 | 177 | codes | tt | 177 | 177 | met on the schematic | extracted |
| Fine range, codes at 30 and 45 C are not clipped | at least 1, at most 254 | 225 | codes | tt | 48 | 225 | met on the schematic | extracted |
| One whole conversion, start to done | at most 300 | 244.5 | us | ff | 56.502 | 244.5 | met on the schematic | extracted |
| Wide range, untrimmed code at the corner temperature is not clipped | at least 1, at most 254 | 222 | codes | ff | 34 | 222 | met on the schematic | extracted |
| Average supply power over a conversion | at most 0.7 | 0.18522 | mW | tt | 0.18522 | 0.18522 | met on the schematic | extracted |
| Sensor-pair residual from the best-fit line, -40 to 125 C, from the code | at most 0.8 | 0.10387 | % | ss | 0.061666 | 0.10387 | met on the schematic | extracted |
| Residual with the resistors' quadratic coefficient zero, over the residual as designed | at least 2.5 | 3.0526 |  | tt | 3.0526 | 3.0526 | met on the schematic | schematic |
| Wide range error after trim at 27 C | at least -5, at most 5 | 1.0676 | C | ss | -0.7988 | 1.0676 | met on the schematic | extracted |
| Wide range error after trim, stretch | at least -3, at most 3 | 1.0676 | C | ss | -0.7988 | 1.0676 | met on the schematic (stretch) | extracted |
| Fine range error after trim at 37 C | at least -0.5, at most 0.5 | -0.118 | C | ss | -0.118 | 0.05225 | met on the schematic | extracted |
| Fine range error after trim, stretch | at least -0.25, at most 0.25 | -0.118 | C | ss | -0.118 | 0.05225 | met on the schematic (stretch) | extracted |
| Fine range, 3-sigma error after trim at 30 C, mismatch of sensor pair and gain stage | at least -0.8, at most 0.8 | -0.075542 | C | tt, 3sigma of 30 samples | -0.075542 | 0.057 | met on the schematic | extracted |
| Fine range, 3-sigma error after trim at 45 C, mismatch of sensor pair and gain stage | at least -0.8, at most 0.8 | 0.075186 | C | tt, 3sigma of 30 samples | -0.070986 | 0.075186 | met on the schematic | extracted |
| ADC INL, wide range, on the model | at most 1 | 0.4898 | LSB | ff | 0.18991 | 0.4898 | met on the schematic | none |
| ADC INL, fine range, on the model | at most 1 | 0.4898 | LSB | ff | 0.18991 | 0.4898 | met on the schematic | none |
| Model against transistors, wide range, at every temperature | at most 1 | 1 | LSB | ff | 0 | 1 | met on the schematic | extracted |
| Model against transistors, fine range, at every temperature | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic | extracted |
| Gain-stage differential loop, wide and fine gain | at least 60 | 71.884 | deg | ff temp=125 | 71.884 | 92.704 | met on the schematic | none |
| Gain-stage common-mode loop | at least 45 | 51.358 | deg | ff temp=-40 | 51.358 | 63.373 | met on the schematic | none |
| Ramp current reference loop | at least 60 | 66.135 | deg | ff temp=125 | 66.135 | 74.919 | met on the schematic | none |
| PTAT cell start-up from a supply ramp | at most 50 | 36.871 | us | ss temp=125 | 23.052 | 36.871 | met on the schematic | extracted |
| CTAT cell start-up from a supply ramp | at most 50 | 22.787 | us | ss temp=-40 | 14.871 | 22.787 | met on the schematic | extracted |
| Bias generator start-up from a supply ramp | at most 50 | 10.622 | us | ss temp=-40 | 10.058 | 10.622 | met on the schematic | extracted |
| Self-checking logic bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | none |
| Reset test in Icarus, unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met | none |
| Setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured | no bench yet |
| Hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured | no bench yet |
| Routed logic, violations | at most 0 |  |  |  |  |  | not measured | no bench yet |
| Wide code after a fine conversion, against a lone wide conversion | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic | extracted |
| Rising edges of done after en falls in the ramp of a wide conversion | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| Slope of vptat - vctat, sensor pair alone | at least 1.2 | 1.6439 | mV/C | ff | 1.6439 | 1.6571 | met | extracted |
| Residual of vptat - vctat from its best-fit line, -40 to 125 C, sensor pair alone | at most 0.2 | 0.17332 | % | ff | 0.084859 | 0.17332 | met | extracted |
| Residual of the sensor pair with the resistors' tc2 at zero | at least 1 | 0.35512 | % | tt | 0.35512 | 0.35512 | missed | extracted |
| Residual of the sensor pair with the kit's draft head coefficients, bench-only segment model | at most 0.4 | 3.1382 | % | ff | 2.911 | 3.1382 | missed | schematic |
| Bench-only segment model against the kit's cells, largest difference of vptat - vctat | at most 0.01 | 1.3738e-07 | mV | ss | 1.0003e-07 | 1.3738e-07 | met | schematic |
| Shift of vptat - vctat at 1.7 and 1.9 V from 1.8 V, -40, 37 and 125 C, referred to C, sensor pair alone | at most 0.1 | 0.083338 | C | ff | 0.056721 | 0.083338 | met | extracted |
| Gain stage settling error at the end of amplify | at most 0.05 | 6.4536e-05 | % | ss | 4.6642e-05 | 6.4536e-05 | met on the schematic | none |
| Held-output droop over the 256-cycle ramp | at most 0.3 | 0.0005 | mV | ff | 1e-05 | 0.0005 | met on the schematic | none |
| Ramp-node leakage as a share of the ramp current, either sign | at most 0.05 | 0.016456 | % | ff | 0.0024153 | 0.016456 | met on the schematic | none |
| Ramp deviation from a straight line, 0.25 LSB | at most 0.31 | 0.12781 | mV | ss | 0.098784 | 0.12781 | met on the schematic | none |
| Trip error at 0.16 V held against the line through 0.05 and 0.30 V, 0.25 LSB | at most 0.31 | 0.081956 | mV | ff | 0.022056 | 0.081956 | met on the schematic | none |
| Comparator trip change from 27 to -40 C, 3 sigma of 30 samples, comparator alone | at least -1, at most 1 | -4.0096 | LSB | tt, 3sigma of 30 samples | -4.0096 | 3.901 | missed on the schematic | none |
| Comparator trip change from 27 to 125 C, 3 sigma of 30 samples, comparator alone | at least -1, at most 1 | 4.9173 | LSB | tt, 3sigma of 30 samples | -4.8607 | 4.9173 | missed on the schematic | none |
| Comparator input-referred offset, one sigma of 30 samples, comparator alone | at most 4 | 33.413 | LSB | tt, sigma of 30 samples | 33.413 | 33.413 | missed on the schematic | none |
| Gain-stage OTA bias start-up, supply ramp and en edge | at most 50 | 45.148 | us | ss temp=-40 | 30.699 | 45.148 | met on the schematic | extracted |
| Ramp reference start-up to 0.1% of its reference node, supply ramp and en edge | at most 50 | 44.629 | us | ss temp=-40 | 35.342 | 44.629 | met on the schematic | extracted |
| Fine range, 3-sigma noise of trim and reading, an estimate from .noise and the sampled kT/C | at most 0.21 | 0.49043 | C | ff | 0.38736 | 0.49043 | missed on the schematic | extracted |
| Settling error of vptat - vctat at the end of sampling, 0.25 fine LSB | at most 26 | 11.1 | uV | ff | 0.7 | 11.1 | met on the schematic | extracted |
| Untrimmed wide held output at -40 C, one sigma of sensor pair and gain stage mismatch | at most 4 | 3.5456 | LSB | tt, sigma of 30 samples | 3.5456 | 3.5456 | met on the schematic | extracted |
| Untrimmed wide held output at 125 C, one sigma of sensor pair and gain stage mismatch | at most 4 | 3.5324 | LSB | tt, sigma of 30 samples | 3.5324 | 3.5324 | met on the schematic | extracted |
| Untrimmed wide code at -40 C, with room for the 3-sigma spread of the sensor pair and gain stage, with the comparator at its 4 LSB target | at least 18 | 34 | codes | ss | 34 | 47 | met on the schematic | extracted |
| Untrimmed wide code at 125 C, with room for the 3-sigma spread of the sensor pair and gain stage, with the comparator at its 4 LSB target | at most 237 | 222 | codes | ff | 212 | 222 | met on the schematic | extracted |
| Fine centring code of each mismatch sample, within 1 to 30 | at least 1, at most 30 | 11 | codes | tt sample 29 | 11 | 19 | met on the schematic | extracted |
| Fine codes at 30 and 45 C of each mismatch sample within 1 to 254 at its centring code | at least 0 | 21.76 | codes | tt sample 8 | 21.76 | 37.45 | met on the schematic | extracted |

The CI runs are listed below, each timed by `/usr/bin/time -v bash .ci/run`
on a fresh clone on this 8-core machine. The ngspice time of the whole
conversions of the command benches is read from each conversion's log.

| Commit | ngspice at once | Wall | CPU time | Conversions | Their ngspice time |
|---|---|---|---|---|---|
| a6d8497 (before this work, with the store of conversions) | 6 | 31 min 41 s | 2.05 h (7,393 s) | 41 | 5,188 s |
| 7dabaf0 | 6 | 39 min 44 s | 2.87 h (10,318 s: 10,228.3 s user, 90.1 s system) | 50 decks | 7,974 s |
| e08f0f5 | 6 | 22 min 36 s | 1.45 h (5,220 s: 5,114.4 s user, 105.7 s system) | 50 decks | 4,204 s |
| b640b33 (drawn core; SIGNOFF FAIL on the head-coefficient calibration, design note 5.7) | 6 | 24 min 19 s | 1.68 h (6,044 s: 5,937.7 s user, 106.3 s system) | 50 decks | not kept |
| dff7bea | 6 | 30 min 35 s | 1.97 h (7,109 s: 6,941.4 s user, 167.2 s system) | 50 decks | 6,547 s |
| cbed821 (longest chains first, two thirds of the lanes to signoff) | 6 | 27 min 23 s | 1.93 h (6,952 s: 6,794.6 s user, 157.5 s system) | 50 decks | 6,272 s |
| 36e98fe (unit merge in one pass, same netlist) | 6 | 24 min 9 s | 1.80 h (6,477 s: 6,357.4 s user, 119.3 s system) | 50 decks | 4,805 s |
| 730cb63 (model, logic bench, abort bench, two more faults) | 6 | 30 min 45 s | 1.96 h (7,059 s: 6,916.2 s user, 142.5 s system) | 51 decks | not kept |
| 68ae0c1 (model's ramp bench lighter, whole-channel checks at tt earlier) | 6 | 34 min 41 s | 2.14 h (7,705 s: 7,520.5 s user, 184.2 s system) | 51 decks | not kept |
| f3ec15b (model's block benches beside the sweeps' conversions) | 6 | 25 min 55 s | 1.94 h (6,988 s: 6,873.3 s user, 115.2 s system) | 51 decks | not kept |
| 7f72ae4 (model agreement also at the corner's temperature, comparator bench on the bias generator) | 6 | 27 min 47 s | 1.97 h (7,089 s: 6,947.1 s user, 142.3 s system) | 51 decks | not kept |
| 772f258 (model scripts tidied, same figures) | 6 | 24 min 33 s | 1.76 h (6,347 s: 6,226.8 s user, 119.8 s system) | 51 decks | not kept |
| f4f757f (ramp reference phases on the falling edge, curvature at evenly spread temperatures) | 6 | 39 min 34 s | 2.95 h (10,628 s: 10,519.4 s user, 108.5 s system) | 51 decks | 6,699 s (the 50 of the command benches) |
| 2af4883 (CMFB node with 4 pF to vss, loops by double injection) | 6 | 28 min 9 s | 2.09 h (7,516 s: 7,434.9 s user, 80.8 s system) | 51 decks | 4,748 s (the 50 of the command benches) |
| 655f12b (one helper for the curvature temperatures, same figures; the last run) | 6 | 27 min 57 s | 2.13 h (7,675 s: 7,595.0 s user, 80.1 s system) | 51 decks | 4,840 s (the 50 of the command benches) |

Every bench simulates the conversions that it reports, so the run simulates
50 conversion decks (51 with the abort bench from 730cb63 on). Since commit 7dabaf0, equal units on the same nets are
one kit instance with mult and m (`doc/records/conversion_sim_time.rst`,
section 8), which halved the conversions' ngspice time. The drawn core adds
about a fifth to a conversion: the wide conversion at tt, 27 C took 59.8 s
with the extracted core and 49.8 s with the schematic core (plain ngspice on
copies of the deck of the run of dff7bea, side by side with nothing else
running). The same deck took 97.7 s inside that run, with six ngspice
processes at once, and the runs of b640b33 and dff7bea, whose circuits and
benches differ only in the head-coefficient bench, differ by a quarter in
wall and CPU time, so the load of the machine moves these figures as much as
the design does. The run of dff7bea missed the 30 minutes by 35 s. In the
run of cbed821 the benches with the longest chains of conversions start
first and signoff gets two thirds of the lanes (section 2), with the same
figures in every row, and the run is within the 30 minutes and 2 CPU-hours
that CI allows, by 2.6 minutes and 0.07 hours. The run of 36e98fe, whose
simulated netlists are byte-identical, printed the same table in 24 min 9 s
and 1.80 CPU-hours.

The model bench, the sweeps' model runs, the abort bench, the logic bench
and the two new faults add about 0.14 CPU-hours. The run of 730cb63 missed
the 30 minutes by 45 s at 1.96 CPU-hours, and the run of 68ae0c1, whose
conversions are the same, took 2.14 CPU-hours because the same wide
conversions took 3,403 s of ngspice time against 2,072 s (read from their
logs), another sign of the machine's load. In the run of f3ec15b the
sweeps run the model's block benches beside their conversions, and the run
is within the 30 minutes and 2 CPU-hours by 4.1 minutes and 0.06 hours.
The run of 7f72ae4, which adds a second set of block benches to the wide
sweep at ss and ff, is within them by 2.2 minutes and 0.03 hours, and the
run of 772f258, with the same circuits and benches, by 5.4 minutes and 0.24
hours; a slower hour of the machine can use up the difference.

The runs of f4f757f and 2af4883 were made on one machine three quarters of
an hour apart, and took 2.95 and 2.09 CPU-hours with nearly the same
conversions, so its speed moved by two fifths within the morning. Its
sweep_wide deck at tt, 27 C took 110.3 s with the logic of the commit
before f4f757f and 117.9 s with its own in the first run's hour, and 96.1
and 98.7 s after the second run, two plain ngspice runs side by side,
against 59.8 s for the same deck in the run of dff7bea (`signoff/pending`,
conversion_sim_time). The ramp reference's phases on the falling edge add
7% to the transient iterations of a conversion (109,383 against 101,995
for that deck). The run of 655f12b, whose circuits are those of 2af4883,
took 2.13 CPU-hours. All three runs miss the 2 CPU-hours, and the first
misses the 30 minutes too. No run on a 2-core machine was made; at 2.1 CPU-hours it
would take about an hour of the 120 minutes that CI allows.

### 1.1 Behavioural model and logic

The behavioural model is a real-number SystemVerilog model (`model/`) of the
gain stage, ramp and comparator around the real `tsense_ctrl`, run in
Icarus. Its figures come from three block benches of its own
(`benches/model_ramp.sp`, `model_comparator.sp`, `model_gain.sp`), each
biased by the bias generator on a 100 ohm reference as in the channel,
which the model bench and both sweeps simulate through the sign-off
netlist: the ramp's voltage against time from its reset, the comparator's
trip error at held voltages of 0.05, 0.16 and 0.30 V and its delay, and the
gain stage's two lines and settling. The model bench (`make model-inl`)
runs the model over every code of both ranges at each corner. The sweeps
run it with the sensor difference that each of their transistor
conversions sampled, with the block benches at the corner's process and
supply and at the range's trim temperature (27 C wide, 37 C fine), and at
ss and ff the wide sweep also compares a model built at the corner's own
temperature with its conversion there (design review, section 9). The
rows compare the model's code with the transistor code.

In the runs of f4f757f and 2af4883 the INL is 0.49 LSB at worst (ff, model, block
figures from the schematic blocks), the model agrees with the transistors
within 1 LSB in the wide range and 0 LSB in the fine range (extracted
sensor core, schematic blocks), and four planted faults are caught: the
wide feedback extension left switched in for the fine range
(fine_span_typical), the PTAT ra segments left out of the drawn core
(LVS), the ramp reset switch with its body on the ramp node (inl_wide,
6.41 LSB at ff) and the offset added with zero extension in the logic
(logic_failures, 4 failures). The logic now aborts a conversion when en
falls (design review R22): the logic bench around the model checks it with
the other sequences (1,564 checks, no failure, no unknown output after
reset), and the abort bench shows no done on transistors at tt.

![INL of both ranges on the model at tt](doc/plots/model_inl.png)

The plot is drawn by `make model-inl` (`scripts/plot_inl.py`, which needs
matplotlib) from the tables that the model bench wrote in its own run at tt
on a fresh clone of commit 7876e8c (0.19 LSB in both ranges). The INL is read from transitions
placed to a tenth of a code, so up to 0.2 LSB of each figure is that
resolution; wide and fine read alike because the model's gain stage is
linear and both ranges share the ramp and comparator.

The rows not met and the parts not built yet are listed in `signoff/pending`,
which CI prints. Every binding row that is built is met at tt, ss and ff,
through the drawn core wherever a bench holds the sensor core. The drawn
core's extraction moved the sampling settling from 18.9 to 43.7 uV at tt and
to 73.9 uV at ss, against 26 uV, because the kick of the sampling plates
coupled into the output cascode gates inside mpc3; the plates now wait at
vref until sampling starts, by a new logic phase (`doc/design_review.rst`,
section 8), and the row reads 1 to 10 uV. The ramp reference's start-up is
now read as the time after which it stays in its band, on a 0.02 us grid,
and its node is held at vss until its current flows (44.3 us at worst,
against 50.0 us read on the coarse grid before); the ramp leakage row bounds
the magnitude (design review R21, R23 and R24). The curvature row is formed
on the schematic core ahead of the sign-off netlist, from seven
temperatures evenly spread from -40 to 125 C; `make curvature-dense` reads
24 and gave 3.28 at tt on a fresh clone of commit 11542f4 (schematic,
`doc/records/curvature_gain.rst`, section 6). The ramp reference draws its packets at the falling clock
edge, where the comparator decides, so that consecutive ramp steps no
longer alternate (design note 3.13). The loop bench reads both gain-stage loops by
double injection, a series voltage and a shunt current at one break, and
the CMFB control node has 4 pF to vss for its margin (design note 2.12). Block figures at the
crossings of the corners, a fine trim read at 1.7 and 1.9 V, and a
whole-channel mismatch run are kept in `doc/records/` (crossings, supply
trim and channel mismatch records, schematic, outside CI); the pair misses
its own residual target with passives crossed against transistors, and the
whole-channel spread at three sigma is about 0.97 C, set by the
comparator's drift (both listed in `signoff/pending`).

![Wide range: interpolated code and error after the trim at 27 C at tt, ss and ff, schematic](doc/plots/wide_sweep.png)

The plot above is drawn by `make plots` (`scripts/plot_sweeps.py`, which
needs matplotlib) from the sweep_wide codes of the CI run of commit 7dabaf0,
recorded in `doc/records/sweeps_redrawn_pair.rst`; it is a schematic figure,
made before the core was drawn. The upper
panel is the interpolated code, the lower one the error after the one-point
trim at 27 C formed from the integer codes, with the ±5 C limit dashed.

## 2. Set-up

The machine needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, GNU
make, Python 3 with numpy and pytest (matplotlib for the plots), Magic, netgen and KLayout (its Python
module under `$PYTHON_EXE` for the layout plot), the sky130A PDK under
`$PDK_ROOT`, and the sign-off tool `signoff`. The project's sign-off is `signoff run` on each
configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

```
python3 -m pip install numpy pytest matplotlib   # matplotlib for the plots only
make channel            # one wide conversion on transistors at tt, 27 C, prints the code
make test               # pytest, then signoff run on every configuration
```

`.ci/run` installs what is missing and runs `make test`.

`make test` runs ngspice on three quarters of the machine's cores (both cores
of a 2-core machine): eight copies of one conversion deck side by side on
this 8-core machine took 1.2 times the CPU time of one alone on average and
up to 1.5 times, while six took the same as one
(`doc/records/conversion_sim_time.rst`, section 6). signoff gets two thirds
of those cores (`signoff run -j`), and the channel's command benches run
their extra ngspice processes in a pool of the rest, so that no more ngspice
processes run at once than that. The benches with the longest chains of
conversions (curvature and the fine sweep) are listed first, so that they
start while every job slot is free. The pool is a set of lock files in `build/slots`, one for each lane.

Every bench simulates the conversions that it reports in its own run folder,
and reads nothing that another bench or an earlier run wrote, so `make
channel`, `make sweep` and `make trim` simulate on every call.

## 3. Commands

The commands below drive the benches through `signoff sim`, so each run gets
the corner's models and the netlists of the sign-off configuration: the
sensor core extracted from its layout, the other blocks as schematics.

| Command | What it does |
|---|---|
| `make channel RANGE=fine TEMP=37 [CORNER=tt] [CENTRE=15]` | one whole conversion on transistors, prints code, count, interpolated code, time and power (1.5 to 2 minutes of one core, with the hour of the machine) |
| `make sweep RANGE=wide CORNER=ss` | seven temperatures (wide) or the centring search and 30, 37, 45 C (fine), residual and error after trim, recorded in `doc/records/` |
| `make curvature-dense` | the curvature row's conversions at 24 temperatures at tt, about 48 conversions, recorded in `doc/records/curvature_dense_tt.txt` |
| `make trim RANGE=fine [CORNER=tt]` | the one-point trim: centring code and offset at 37 C (fine) or offset at 27 C (wide) |
| `make plots` | redraws `doc/plots/wide_sweep.png` from the sweep record (needs matplotlib) |
| `make layout` | draws the sensor core into `build/layout/sensor_core.gds` from the sizes in `scripts/gen_sensor.py` |
| `make core-lvs` | layout versus schematic of the sensor core through signoff, with DRC left out |
| `make extraction` | the sensor core's extraction with equal units merged, `build/extracted/sensor_core_units.spice`, which every channel bench simulates (part of `make all`) |
| `make core-pex` | capacitance extraction of the sensor core into `build/extracted/sensor_core.spice`, with its device count, wiring capacitance and every poly resistor length against the schematic |
| `make layout-plot` | redraws `doc/plots/sensor_core_layout.png` from the GDS (needs the klayout module) |
| `make model-inl [CORNER=tt]` | simulates the model's block benches at the corner, runs the real-number model over every code of both ranges, prints both INL figures and draws `doc/plots/model_inl.png` (needs matplotlib) |
| `make test` | the CI check |

An unknown RANGE or CORNER, or a TEMP outside -40 to 125 C, stops with an
error.

## 4. Layout of the tree

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; the top `cabslopetherm.spice` |
| `layout/` | the Magic script that draws the sensor core |
| `rtl/` | the conversion logic `tsense_ctrl.sv` and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model of the channel around `tsense_ctrl` |
| `benches/` | ngspice decks of the blocks and the channel, the model's block benches and its conversion bench |
| `scripts/` | sweeps, trim, fit, raw-file reader and the model's figures and INL (`tsense/`), netlist generators, plots |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest tests, the logic bench, planted faults |
| `doc/` | datasheet notes, design review, design notes, records, plots (generated by `scripts/plot_sweeps.py`) |
