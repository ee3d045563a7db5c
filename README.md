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

Every figure below comes from the schematic (no block is drawn yet) and names
the run that made it. `signoff run` is the CI run of
`signoff/cabslopetherm.toml` at tt (1.8 V, 27 C), ss (1.7 V, -40 C, res and
cap high) and ff (1.9 V, 125 C, res and cap low); worst means the worst of
those corners and of the temperatures a row names.

RESULTS_TABLE

Rows not met, and parts not built yet, are listed in `signoff/pending`, which
CI prints.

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

## 3. Commands

The commands below drive the benches through `signoff sim`, so each run gets
the corner's models and the schematic netlists.

| Command | What it does |
|---|---|
| `make channel RANGE=fine TEMP=37 [CORNER=tt] [CENTRE=16]` | one whole conversion on transistors, prints code, count, interpolated code, time and power |
| `make sweep RANGE=wide CORNER=ss` | seven temperatures (wide) or the centring search and 30, 37, 45 C (fine), residual and error after trim, recorded in `doc/records/` |
| `make trim RANGE=fine [CORNER=tt]` | the one-point trim: centring code and offset at 37 C (fine) or offset at 27 C (wide) |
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
| `doc/` | datasheet notes, design review, design notes, records |
