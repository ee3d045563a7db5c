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
through `.ci/run` in a fresh clone with an empty HOME (commit a6d8497), at tt
(1.8 V, 27 C), ss (1.7 V, -40 C, res and cap high) and ff (1.9 V, 125 C, res
and cap low). The Bench column names the bench of that run, and Worst is the
worst over the corners, temperatures and samples that the row names.

The CI runs of this work are listed below, each timed by `/usr/bin/time -v
bash .ci/run` on a fresh clone on this 8-core machine. The ngspice time of
the 41 whole conversions of the command benches is read from each
conversion's log. The reference is one fixed deck (the first 130 us of the
wide conversion at tt, 27 C, plain ngspice, alone), timed near the run, and
shows how fast the machine was.

| Commit | ngspice at once | Wall | CPU time | Conversions | Reference |
|---|---|---|---|---|---|
| 30717c7 (before this work) | 6 | 28 min 8 s | 1.85 h (6,671 s) | 4,269 s | not timed |
| 27ac6c0 (the same circuits) | 6 | 33 min 7 s | 2.12 h (7,619 s) | 4,684 s | not timed |
| 2aab300 | 8 | 27 min 12 s | 2.30 h (8,267 s) | 5,652 s | 46.4 s before, 69.4 s after |
| 74b375f | 8 | 33 min 16 s | 2.88 h (10,351 s) | 7,423 s | 51.6 s after |
| a6d8497 | 6 | 31 min 41 s | 2.05 h (7,393 s: 7,329.2 s user, 64.0 s system) | 5,188 s | 50.7 s after |

The same deck took 41.4 s an hour before the first of these runs, so the
machine ran up to 1.7 times slower over the day, and eight ngspice processes
side by side cost 1.2 times the CPU time of one alone at a slow hour while
six cost the same (`doc/records/conversion_sim_time.rst`, section 6). The
changes of this work removed an estimated 800 s of CPU time at equal speed
(the ota_loop, noise, comparator_trip and ramp_tran benches, from their times
alone at tt scaled to three corners). The last run missed
the 30 minutes and the 2 hours that CI allows by 6% and 3%, at a machine
about a quarter slower than its fastest hour; neither bound is held with a
margin, and the item stands in `signoff/pending` (ci_cpu_time). No run on a
2-core machine was made. One conversion (the wide conversion at tt, 27 C,
plain ngspice on its sign-off deck, alone) took 78 s of one core when it was
last timed before this work and 116.3 s in this work at a slow hour, against
a target of 60 s; the attempts, and why every looser truncation control was
rejected, are in the same record.

| Row | Limit | Worst | Unit | Where | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| Fine range, code rise from 30 to 45 C at the design centring code | at least 150, at most 254 | 196 | codes | tt | fine_span | schematic | met on the schematic |
| Fine range, codes at 30 and 45 C are not clipped | at least 1, at most 254 | 229 | codes | tt | fine_span | schematic | met on the schematic |
| One whole conversion, start to done | at most 300 | 271.5 | us | ff | conversion | schematic | met on the schematic |
| Wide range, untrimmed code at the corner temperature is not clipped | at least 1, at most 254 | 249 | codes | ff | conversion | schematic | met on the schematic |
| Average supply power over a conversion | at most 0.7 | 0.075469 | mW | tt | conversion | schematic | met on the schematic |
| Sensor-pair residual from the best-fit line, -40 to 125 C, from the code | at most 0.8 | 0.26848 | % | ff | sweep_wide | schematic | met on the schematic |
| Residual with the resistors' quadratic coefficient zero, over the residual as designed | at least 2.5 | 3.5528 |  | tt | curvature | schematic | met on the schematic |
| Wide range error after trim at 27 C | at least -5, at most 5 | -1.5874 | C | ff | sweep_wide | schematic | met on the schematic |
| Wide range error after trim, stretch | at least -3, at most 3 | -1.5874 | C | ff | sweep_wide | schematic | met on the schematic (stretch) |
| Fine range error after trim at 37 C | at least -0.5, at most 0.5 | -0.08152 | C | ff | sweep_fine | schematic | met on the schematic |
| Fine range error after trim, stretch | at least -0.25, at most 0.25 | -0.08152 | C | ff | sweep_fine | schematic | met on the schematic (stretch) |
| Fine range, 3-sigma error after trim at 30 C, mismatch of sensor pair and gain stage | at least -0.8, at most 0.8 | 0.14232 | C | tt, 3sigma of 30 samples | mismatch (30 samples) | schematic | met on the schematic |
| Fine range, 3-sigma error after trim at 45 C, mismatch of sensor pair and gain stage | at least -0.8, at most 0.8 | -0.20515 | C | tt, 3sigma of 30 samples | mismatch (30 samples) | schematic | met on the schematic |
| ADC INL, wide range, on the model | at most 1 |  | LSB |  | model | - | not measured |
| ADC INL, fine range, on the model | at most 1 |  | LSB |  | model | - | not measured |
| Model against transistors, wide range, at every temperature | at most 1 |  | LSB |  | sweep_wide | - | not measured |
| Model against transistors, fine range, at every temperature | at most 2 |  | LSB |  | sweep_fine | - | not measured |
| Gain-stage differential loop, wide and fine gain | at least 60 | 84.574 | deg | ff temp=-40 | ota_loop | schematic | met on the schematic |
| Gain-stage common-mode loop | at least 45 | 58.988 | deg | ff temp=-40 | ota_loop | schematic | met on the schematic |
| Ramp current reference loop | at least 60 | 66.174 | deg | ff temp=125 | ramp_loop | schematic | met on the schematic |
| PTAT cell start-up from a supply ramp | at most 50 | 32.042 | us | ss temp=125 | startup | schematic | met on the schematic |
| CTAT cell start-up from a supply ramp | at most 50 | 32.211 | us | ss temp=125 | startup | schematic | met on the schematic |
| Bias generator start-up from a supply ramp | at most 50 | 23.501 | us | ss temp=-40 | startup | schematic | met on the schematic |
| Self-checking logic bench around the model | at most 0 |  |  |  | logic_bench | - | not measured |
| Reset test in Icarus, unknown outputs after reset | at most 0 |  |  |  | logic_bench | - | not measured |
| Setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  | logic_flow | - | not measured |
| Hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  | logic_flow | - | not measured |
| Routed logic, violations | at most 0 |  |  |  | logic_flow | - | not measured |
| Slope of vptat - vctat, sensor pair alone | at least 1.2 | 1.6377 | mV/C | ff | sensor_dc | schematic | met on the schematic |
| Residual of vptat - vctat from its best-fit line, -40 to 125 C, sensor pair alone | at most 0.2 | 0.13919 | % | ss | sensor_dc | schematic | met on the schematic |
| Residual of the sensor pair with the resistors' tc2 at zero | at least 1 | 0.51486 | % | tt | sensor_dc_tc2zero | schematic | missed on the schematic |
| Residual of the sensor pair with the kit's draft head coefficients, bench-only segment model | at most 0.4 | 4.6559 | % | ff | sensor_heads | schematic | missed on the schematic |
| Bench-only segment model against the kit's cells, largest difference of vptat - vctat | at most 0.01 | 8.7651e-07 | mV | tt | sensor_heads | schematic | met on the schematic |
| Gain stage settling error at the end of amplify | at most 0.05 | 0.00064782 | % | ff | gain_tran | schematic | met on the schematic |
| Held-output droop over the 256-cycle ramp | at most 0.3 | 0.00034 | mV | ff | gain_tran | schematic | met on the schematic |
| Ramp-node leakage as a share of the ramp current | at most 0.05 | 0.0030583 | % | tt | ramp_tran | schematic | met on the schematic |
| Ramp deviation from a straight line, 0.25 LSB | at most 0.31 | 0.1287 | mV | ss | ramp_tran | schematic | met on the schematic |
| Trip error at 0.16 V held against the line through 0.05 and 0.30 V, 0.25 LSB | at most 0.31 | 0.081956 | mV | ff | comparator_trip | schematic | met on the schematic |
| Comparator trip change from 27 to -40 C, 3 sigma of 30 samples, comparator alone | at least -1, at most 1 | -4.0096 | LSB | tt, 3sigma of 30 samples | comparator_offset (30 samples) | schematic | missed on the schematic |
| Comparator trip change from 27 to 125 C, 3 sigma of 30 samples, comparator alone | at least -1, at most 1 | 4.9173 | LSB | tt, 3sigma of 30 samples | comparator_offset (30 samples) | schematic | missed on the schematic |
| Comparator input-referred offset, one sigma of 30 samples, comparator alone | at most 4 | 33.413 | LSB | tt, sigma of 30 samples | comparator_offset (30 samples) | schematic | missed on the schematic |
| Gain-stage OTA bias start-up, supply ramp and en edge | at most 50 | 47.8 | us | ss temp=-40 | startup | schematic | met on the schematic |
| Ramp reference start-up to 0.1% of its reference node, supply ramp and en edge | at most 50 | 50 | us | ss temp=-40 | startup | schematic | met on the schematic |
| Fine range, 3-sigma noise of trim and reading, an estimate from .noise and the sampled kT/C | at most 0.21 | 2.817 | C | ff | noise | schematic | missed on the schematic |
| Wide code after a fine conversion, against a lone wide conversion | at most 1 | 0 | LSB | tt | range_change | schematic | met on the schematic |
| Untrimmed wide held output at -40 C, one sigma of sensor pair and gain stage mismatch | at most 4 | 18.519 | LSB | tt, sigma of 30 samples | wide_spread (30 samples) | schematic | missed on the schematic |
| Untrimmed wide held output at 125 C, one sigma of sensor pair and gain stage mismatch | at most 4 | 18.167 | LSB | tt, sigma of 30 samples | wide_spread (30 samples) | schematic | missed on the schematic |
| Untrimmed wide code at -40 C, with room for the 3-sigma spread of a die | at least 18 | 34 | codes | ss | sweep_wide | schematic | met on the schematic |
| Untrimmed wide code at 125 C, with room for the 3-sigma spread of a die | at most 237 | 249 | codes | ff | sweep_wide | schematic | missed on the schematic |

The rows not met and the parts not built yet are listed in `signoff/pending`,
which CI prints. Every binding row that is built is met at tt, ss and ff.
Each conversion now begins on the edge that ends the four-clock refresh
pattern (design notes 4.16), so the codes moved. At the corner
temperatures the conversion bench, which raises en with the supply and
starts at 50 us, and the wide sweep, which raises en at 10 us and starts
50 us later, now read the same codes (124, 34 and 249 at tt, ss and ff; the
conversion bench read 124, 33 and 250 before, the sweep 124, 34 and 250).
The interpolated codes of the wide sweep moved by +0.13 to +0.49 LSB at tt,
+0.54 to +1.34 LSB at ss and -0.61 to +0.20 LSB at ff; the residual at
ff rose from 0.161% to 0.268%, the wide error at ff, 125 C from -0.74 to
-1.59 C, and the curvature gain from 3.37 to 3.55. The fine errors and the
mismatch rows did not move, and the fine span fell from 197 to 196 codes. The gain stage's output common mode in amplify (the
conversion bench's vcm17, 18.3 us after the start pulse) is 0.495, 0.487
and 0.505 V at tt, ss and ff, against the 0.5 V of the plan, so a
comparator pair carries at most about 85 mV at the trip (the ramp starts at
0.42 V).
The comparator rows moved in the run before this one because removing the
latb buffer from their bench changed the mismatch that the same seeds draw
(`doc/records/comparator_offset.rst`). The wide and fine errors above come from the integer code
after the one-point trim. The residual rows read the interpolated code, and
the integer-code residual is printed beside it in the sweep_wide and curvature
logs. Block figures at more temperatures are in
`doc/records/block_benches.rst`, at the crossings of the corners in
`doc/records/crossings.rst`, and with every block mismatched in
`doc/records/channel_mismatch.rst`.

![Wide range: interpolated code and error after the trim at 27 C at tt, ss and ff, schematic](doc/plots/wide_sweep.png)

The plot above is drawn by `make plots` (`scripts/plot_sweeps.py`, which
needs matplotlib) from the sweep_wide codes of the earlier CI run of the
halved comparator, recorded in `doc/records/sweeps_halved_comparator.rst`; it
is a schematic figure and was not redrawn from the run above. The upper
panel is the interpolated code, the lower one the error after the one-point
trim at 27 C formed from the integer codes, with the ±5 C limit dashed.

## 2. Set-up

The machine needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, GNU
make, Python 3 with numpy and pytest, the sky130A PDK under `$PDK_ROOT`, and
the sign-off tool `signoff`. The project's sign-off is `signoff run` on each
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
the corner's models and the schematic netlists.

| Command | What it does |
|---|---|
| `make channel RANGE=fine TEMP=37 [CORNER=tt] [CENTRE=15]` | one whole conversion on transistors, prints code, count, interpolated code, time and power (1.5 to 2 minutes of one core, with the hour of the machine) |
| `make sweep RANGE=wide CORNER=ss` | seven temperatures (wide) or the centring search and 30, 37, 45 C (fine), residual and error after trim, recorded in `doc/records/` |
| `make trim RANGE=fine [CORNER=tt]` | the one-point trim: centring code and offset at 37 C (fine) or offset at 27 C (wide) |
| `make plots` | redraws `doc/plots/wide_sweep.png` from the sweep record (needs matplotlib) |
| `make core-lvs`, `make core-pex` | not available until the sensor core is drawn |
| `make model-inl` | not available until the behavioural model is built |
| `make test` | the CI check |

An unknown RANGE or CORNER, or a TEMP outside -40 to 125 C, stops with an
error.

## 4. Layout of the tree

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; the top `cabslopetherm.spice` |
| `rtl/` | the conversion logic `tsense_ctrl.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks of the blocks and the channel |
| `scripts/` | sweeps, trim, fit and raw-file reader (`tsense/`), netlist generators |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest tests, the logic bench, planted faults |
| `doc/` | datasheet notes, design review, design notes, records, plots (generated by `scripts/plot_sweeps.py`) |
