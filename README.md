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

Every figure below comes from the schematic, because no block is drawn yet.
All of them were made by one run, `signoff run signoff/cabslopetherm.toml`
through `.ci/run` in a fresh clone with an empty HOME (commit e08f0f5), at tt
(1.8 V, 27 C), ss (1.7 V, -40 C, res and cap high) and ff (1.9 V, 125 C, res
and cap low). The table is the run's own `spec/table.md`; Worst is the worst
over the corners, temperatures and samples that the row names, and Least and
Greatest span the values behind it.

That run ended SIGNOFF OPEN: every row that failed is on the pending list.

The CI runs are listed below, each timed by `/usr/bin/time -v bash .ci/run`
on a fresh clone on this 8-core machine. The ngspice time of the whole
conversions of the command benches is read from each conversion's log.

| Commit | ngspice at once | Wall | CPU time | Conversions | Their ngspice time |
|---|---|---|---|---|---|
| a6d8497 (before this work, with the store of conversions) | 6 | 31 min 41 s | 2.05 h (7,393 s) | 41 | 5,188 s |
| 7dabaf0 | 6 | 39 min 44 s | 2.87 h (10,318 s: 10,228.3 s user, 90.1 s system) | 50 decks | 7,974 s |
| e08f0f5 | 6 | 22 min 36 s | 1.45 h (5,220 s: 5,114.4 s user, 105.7 s system) | 50 decks | 4,204 s |

Every bench simulates the conversions that it reports, so the run simulates
50 conversion decks where the store of conversions let it share ten of them.
Since commit 7dabaf0, equal units on the same nets are one kit instance with
mult and m, and the unused switch drivers are gone
(`doc/records/conversion_sim_time.rst`, section 8), which halved the
conversions' ngspice time. The run of commit e08f0f5 is within the 30 minutes
and 2 CPU-hours that CI allows. No run on a 2-core machine was made; at this
CPU time it would take about 45 minutes of the 120 that CI allows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fine range, code rise from 30 to 45 C at the design centring code | at least 150, at most 254 | 178 | codes | tt | 178 | 178 | met on the schematic |
| Fine range, codes at 30 and 45 C are not clipped | at least 1, at most 254 | 227 | codes | tt | 49 | 227 | met on the schematic |
| One whole conversion, start to done | at most 300 | 244.5 | us | ff | 56.502 | 244.5 | met on the schematic |
| Wide range, untrimmed code at the corner temperature is not clipped | at least 1, at most 254 | 222 | codes | ff | 34 | 222 | met on the schematic |
| Average supply power over a conversion | at most 0.7 | 0.18468 | mW | tt | 0.18468 | 0.18468 | met on the schematic |
| Sensor-pair residual from the best-fit line, -40 to 125 C, from the code | at most 0.8 | 0.12527 | % | ss | 0.069302 | 0.12527 | met on the schematic |
| Residual with the resistors' quadratic coefficient zero, over the residual as designed | at least 2.5 | 3.1075 |  | tt | 3.1075 | 3.1075 | met on the schematic |
| Wide range error after trim at 27 C | at least -5, at most 5 | -0.9752 | C | tt | -0.9752 | 0.8912 | met on the schematic |
| Wide range error after trim, stretch | at least -3, at most 3 | -0.9752 | C | tt | -0.9752 | 0.8912 | met on the schematic (stretch) |
| Fine range error after trim at 37 C | at least -0.5, at most 0.5 | 0.05225 | C | tt | -0.03325 | 0.05225 | met on the schematic |
| Fine range error after trim, stretch | at least -0.25, at most 0.25 | 0.05225 | C | tt | -0.03325 | 0.05225 | met on the schematic (stretch) |
| Fine range, 3-sigma error after trim at 30 C, mismatch of sensor pair and gain stage | at least -0.8, at most 0.8 | -0.077109 | C | tt, 3sigma of 30 samples | -0.077109 | 0.056592 | met on the schematic |
| Fine range, 3-sigma error after trim at 45 C, mismatch of sensor pair and gain stage | at least -0.8, at most 0.8 | -0.078445 | C | tt, 3sigma of 30 samples | -0.078445 | 0.074439 | met on the schematic |
| ADC INL, wide range, on the model | at most 1 |  | LSB |  |  |  | not measured |
| ADC INL, fine range, on the model | at most 1 |  | LSB |  |  |  | not measured |
| Model against transistors, wide range, at every temperature | at most 1 |  | LSB |  |  |  | not measured |
| Model against transistors, fine range, at every temperature | at most 2 |  | LSB |  |  |  | not measured |
| Gain-stage differential loop, wide and fine gain | at least 60 | 79.232 | deg | ff temp=-40 | 79.232 | 103.17 | met on the schematic |
| Gain-stage common-mode loop | at least 45 | 59.833 | deg | ff temp=-40 | 59.833 | 65.678 | met on the schematic |
| Ramp current reference loop | at least 60 | 66.174 | deg | ff temp=125 | 66.174 | 74.919 | met on the schematic |
| PTAT cell start-up from a supply ramp | at most 50 | 35.696 | us | ss temp=125 | 22.579 | 35.696 | met on the schematic |
| CTAT cell start-up from a supply ramp | at most 50 | 22.892 | us | ss temp=125 | 15.46 | 22.892 | met on the schematic |
| Bias generator start-up from a supply ramp | at most 50 | 10.606 | us | ss temp=-40 | 10.041 | 10.606 | met on the schematic |
| Self-checking logic bench around the model | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus, unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routed logic, violations | at most 0 |  |  |  |  |  | not measured |
| Slope of vptat - vctat, sensor pair alone | at least 1.2 | 1.6442 | mV/C | ff | 1.6442 | 1.6581 | met on the schematic |
| Residual of vptat - vctat from its best-fit line, -40 to 125 C, sensor pair alone | at most 0.2 | 0.18523 | % | ff | 0.094391 | 0.18523 | met on the schematic |
| Residual of the sensor pair with the resistors' tc2 at zero | at least 1 | 0.3643 | % | tt | 0.3643 | 0.3643 | missed on the schematic |
| Residual of the sensor pair with the kit's draft head coefficients, bench-only segment model | at most 0.4 | 3.1382 | % | ff | 2.911 | 3.1382 | missed on the schematic |
| Bench-only segment model against the kit's cells, largest difference of vptat - vctat | at most 0.01 | 1.3738e-07 | mV | ss | 1.0003e-07 | 1.3738e-07 | met on the schematic |
| Shift of vptat - vctat at 1.7 and 1.9 V from 1.8 V, -40, 37 and 125 C, referred to C, sensor pair alone | at most 0.1 | 0.083324 | C | ff | 0.056085 | 0.083324 | met on the schematic |
| Gain stage settling error at the end of amplify | at most 0.05 | 6.4593e-05 | % | ss | 4.6492e-05 | 6.4593e-05 | met on the schematic |
| Held-output droop over the 256-cycle ramp | at most 0.3 | 0.0004 | mV | ff | 2e-05 | 0.0004 | met on the schematic |
| Ramp-node leakage as a share of the ramp current | at most 0.05 | 0.0030583 | % | tt | -0.015777 | 0.0030583 | met on the schematic |
| Ramp deviation from a straight line, 0.25 LSB | at most 0.31 | 0.1287 | mV | ss | 0.099106 | 0.1287 | met on the schematic |
| Trip error at 0.16 V held against the line through 0.05 and 0.30 V, 0.25 LSB | at most 0.31 | 0.081956 | mV | ff | 0.022056 | 0.081956 | met on the schematic |
| Comparator trip change from 27 to -40 C, 3 sigma of 30 samples, comparator alone | at least -1, at most 1 | -4.0096 | LSB | tt, 3sigma of 30 samples | -4.0096 | 3.901 | missed on the schematic |
| Comparator trip change from 27 to 125 C, 3 sigma of 30 samples, comparator alone | at least -1, at most 1 | 4.9173 | LSB | tt, 3sigma of 30 samples | -4.8607 | 4.9173 | missed on the schematic |
| Comparator input-referred offset, one sigma of 30 samples, comparator alone | at most 4 | 33.413 | LSB | tt, sigma of 30 samples | 33.413 | 33.413 | missed on the schematic |
| Gain-stage OTA bias start-up, supply ramp and en edge | at most 50 | 42.4 | us | ss temp=-40 | 30.4 | 42.4 | met on the schematic |
| Ramp reference start-up to 0.1% of its reference node, supply ramp and en edge | at most 50 | 50 | us | ss temp=-40 | 35 | 50 | met on the schematic |
| Fine range, 3-sigma noise of trim and reading, an estimate from .noise and the sampled kT/C | at most 0.21 | 0.4925 | C | ff | 0.38922 | 0.4925 | missed on the schematic |
| Settling error of vptat - vctat at the end of sampling, 0.25 fine LSB | at most 26 | 21 | uV | ff | 18.02 | 21 | met on the schematic |
| Wide code after a fine conversion, against a lone wide conversion | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Untrimmed wide held output at -40 C, one sigma of sensor pair and gain stage mismatch | at most 4 | 3.0949 | LSB | tt, sigma of 30 samples | 3.0949 | 3.0949 | met on the schematic |
| Untrimmed wide held output at 125 C, one sigma of sensor pair and gain stage mismatch | at most 4 | 2.6928 | LSB | tt, sigma of 30 samples | 2.6928 | 2.6928 | met on the schematic |
| Untrimmed wide code at -40 C, with room for the 3-sigma spread of a die | at least 18 | 34 | codes | ss | 34 | 47 | met on the schematic |
| Untrimmed wide code at 125 C, with room for the 3-sigma spread of a die | at most 237 | 222 | codes | ff | 212 | 222 | met on the schematic |
| Fine centring code of each mismatch sample, within 1 to 30 | at least 1, at most 30 | 12 | codes | tt sample 18 | 12 | 18 | met on the schematic |
| Fine codes at 30 and 45 C of each mismatch sample within 1 to 254 at its centring code | at least 0 | 21.452 | codes | tt sample 8 | 21.452 | 37.196 | met on the schematic |

The rows not met and the parts not built yet are listed in `signoff/pending`,
which CI prints. Every binding row that is built is met at tt, ss and ff.
This work redrew the sensor pair (cascoded loops and output mirrors at four
times the current, strong-inversion mirrors, gate capacitors on both
outputs) and resized the gain stage (18 Cs units a side, fine gain 9 and
wide gain 9/11, an OTA with strong-inversion fold sinks and 1.5 pF
common-mode refresh capacitors). The pair's supply shift fell from 2.80 C to
0.083 C, its untrimmed spread through the gain stage from 18.5 to 3.1 LSB at
one sigma, and the noise estimate from 2.82 to 0.49 C at three sigma, still
above its 0.21 C (`doc/records/sensor_pair_redesign.rst`,
`doc/records/gain_stage_noise.rst`). The wide codes at the corner
temperatures fell with the gain to 112, 34 and 222 at tt, ss and ff, and the
transfer constants of `scripts/tsense/trim.py` and the design centring code
(15) were set again from the typical sweeps. A fine trim at 1.8 V read at
1.7 and 1.9 V moves by at most 0.086 C at 37 C (`doc/records/supply_trim.rst`,
outside CI). The wide and fine errors come from the integer code after the
one-point trim, and the residual rows read the interpolated code. Block
figures at the crossings of the corners are in `doc/records/crossings.rst`,
where the pair misses its own residual target with passives crossed against
transistors (listed in `signoff/pending`). With every block mismatched, all
ten samples of a whole-channel run centre and read within ±0.5 C, but their
spread is about 0.97 C at three sigma, set by the comparator's drift
(`doc/records/channel_mismatch.rst`, section 3, outside CI).

![Wide range: interpolated code and error after the trim at 27 C at tt, ss and ff, schematic](doc/plots/wide_sweep.png)

The plot above is drawn by `make plots` (`scripts/plot_sweeps.py`, which
needs matplotlib) from the sweep_wide codes of the CI run above, recorded in
`doc/records/sweeps_redrawn_pair.rst`; it is a schematic figure. The upper
panel is the interpolated code, the lower one the error after the one-point
trim at 27 C formed from the integer codes, with the ±5 C limit dashed.

## 2. Set-up

The machine needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, GNU
make, Python 3 with numpy and pytest, Magic, netgen and KLayout (its Python
module under `$PYTHON_EXE` for the layout plot), the sky130A PDK under
`$PDK_ROOT`, and the sign-off tool `signoff`. The project's sign-off is `signoff run` on each
configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

```
make channel            # one wide conversion on transistors at tt, 27 C, prints the code
make test               # pytest, then signoff run on every configuration
```

`.ci/run` installs what is missing and runs `make test`.

`make test` runs ngspice on three quarters of the machine's cores (both cores
of a 2-core machine): eight copies of one conversion deck side by side on
this 8-core machine took 1.2 times the CPU time of one alone on average and
up to 1.5 times, while six took the same as one
(`doc/records/conversion_sim_time.rst`, section 6). signoff gets half of
those cores (`signoff run -j`), and the channel's command benches run their
extra ngspice processes in a pool of the other half, so that no more ngspice
processes run at once than that. The pool is a set of lock files in `build/slots`, one for each lane.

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
| `make trim RANGE=fine [CORNER=tt]` | the one-point trim: centring code and offset at 37 C (fine) or offset at 27 C (wide) |
| `make plots` | redraws `doc/plots/wide_sweep.png` from the sweep record (needs matplotlib) |
| `make layout` | draws the sensor core into `build/layout/sensor_core.gds` from the sizes in `scripts/gen_sensor.py` |
| `make core-lvs` | layout versus schematic of the sensor core through signoff, with DRC left out |
| `make extraction` | the sensor core's extraction with equal units merged, `build/extracted/sensor_core_units.spice`, which every channel bench simulates (part of `make all`) |
| `make core-pex` | capacitance extraction of the sensor core into `build/extracted/sensor_core.spice`, with its device count, wiring capacitance and every poly resistor length against the schematic |
| `make layout-plot` | redraws `doc/plots/sensor_core_layout.png` from the GDS (needs the klayout module) |
| `make model-inl` | not available until the behavioural model is built |
| `make test` | the CI check |

An unknown RANGE or CORNER, or a TEMP outside -40 to 125 C, stops with an
error.

## 4. Layout of the tree

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; the top `cabslopetherm.spice` |
| `layout/` | the Magic script that draws the sensor core |
| `rtl/` | the conversion logic `tsense_ctrl.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks of the blocks and the channel |
| `scripts/` | sweeps, trim, fit and raw-file reader (`tsense/`), netlist generators |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest tests, the logic bench, planted faults |
| `doc/` | datasheet notes, design review, design notes, records, plots (generated by `scripts/plot_sweeps.py`) |
