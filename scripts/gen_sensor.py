#!/usr/bin/env python3
# ============================================================================
# gen_sensor.py  types out the sensor cells and bias generator
# ============================================================================
"""Writes circuits/ptat_cell.spice, circuits/ctat_cell.spice and
circuits/bias_gen.spice. The cells repeat unit devices and resistor
segments, so they are typed out here from the sizes below. It also writes
benches/sensor_heads.inc, the bench-only copy of the cells whose poly
resistors are split into a plain head and a plain body."""

import argparse
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"

HIGH_PO = "sky130_fd_pr__res_high_po_0p35"
HIGH_PO_HEADS = "res_high_po_0p35_heads"

# Loop, mirror and cascode sizes, alike in both cells
LOOP = {
    "wn": 60.24, "ln": 1,          # mn1 and each mn2 unit, weak inversion
    "wp": 80, "lp": 20,            # mirror unit, pfet_01v8_lvt, strong inversion
    "wo": 32, "lo": 8,             # output mirror unit, less gate load on pa
    "wc": 128, "lc": 4,            # PMOS cascodes, moderate inversion
    "drain": 0.5,                  # mn2 drawn as two fingers on one drain
    "wnc": 60.24, "lnc": 1,        # NMOS cascode on the mn2 drains
    "wsn": 3, "lsn": 12,           # sink and diode unit, strong inversion
    "kick": 0.42,                  # start-up kick width
    "detect": 1,                   # start-up detector width
    "r1": 168.46, "r1par": 8,      # loop resistor, r1par strings in parallel
    "rpar": 4,                     # ra and rb, strings in parallel
    "rc": 90,                      # cascode gate drop in the mp1 leg
    "rca": 30,                     # part of rc above the output cascode gate
    "cout": 12, "wco": 20, "lco": 20,  # output gate capacitor units
}

# Output sizes: mirror units, shunt NMOS width, ra segments and their length,
# ra trim, rb, sink units, diode units and the diode's drain resistor
SIZES = {
    "ptat": {"mo": 10, "w3": 62.48, "nsega": 36, "lsega": 1.06, "ra": 37, "rb": 391.9,
             "ms": 5, "md": 2, "rd": 46},
    "ctat": {"mo": 4, "w3": 64.0, "ra": 831.11, "rb": 1124.7, "ms": 0, "md": 1},
}


def mos(name, d, g, s, b, model, w, l, note="", drain=1, units=1):
    """One MOSFET with junctions of a 0.29 um diffusion strip. drain scales the drain junction.

    units > 1 gives that many equal units on the same nets as one kit instance
    with mult and m: m multiplies the device, and the kit divides the unit's
    mismatch draw by the square root of mult, which is the spread of that many
    independent units in parallel. One instance costs ngspice one device
    evaluation a time point in place of one a unit."""
    area = round(w * 0.29, 4)
    perimeter = round(2 * (w + 0.29), 4)
    line = (f"X{name:<7} {d:<4} {g:<4} {s:<4} {b:<4} sky130_fd_pr__{model:<14} w={w:<5g} l={l:<5g} "
            f"ad={round(area * drain, 4):<6g} as={area:<6g} pd={round(perimeter * drain, 4):<6g} ps={perimeter:<6g}")
    if units > 1:
        line += f" mult={units} m={units}"
    return (line + (f"  $ {note}" if note else "")).rstrip() + "\n"


def res(name, a, b, l, note="", device=HIGH_PO):
    line = f"X{name:<7} {a:<4} {b:<4} vss  {device} l={l:g}"
    return line + (f"  $ {note}" if note else "") + "\n"


ENABLE = [
    "* enable inverter\n",
    mos('mip', 'enb', 'en', 'vdd', 'vdd', 'pfet_01v8', 0.42, 0.15),
    mos('min', 'enb', 'en', 'vss', 'vss', 'nfet_01v8', 0.42, 0.15),
]


def enable_and_mirror(title):
    """Enable inverter and the PMOS mirror of a self-biased loop."""
    lines = list(ENABLE)
    lines.append(f"\n* {title}\n")
    lines.append(mos('mp1', 'pa', 'pa', 'vdd', 'vdd', 'pfet_01v8', 2, 4, 'long L for mirror accuracy'))
    lines.append(mos('mp2', 'n1', 'pa', 'vdd', 'vdd', 'pfet_01v8', 2, 4))
    return lines


def hold_and_start(kick=0.42, node='pa', sense='n1', detect=40):
    """Off switches and start-up branch shared by every self-biased loop."""
    lines = []
    lines.append("\n* hold at zero current while en is low\n")
    lines.append(mos('moffp', 'pa', 'en', 'vdd', 'vdd', 'pfet_01v8', 0.42, 1, 'long L, a short one leaks into pa when hot'))
    lines.append(mos('moffn', 'n1', 'enb', 'vss', 'vss', 'nfet_01v8', 0.42, 1))
    lines.append("\n* start-up\n")
    lines.append(mos('msu1', 'su1', 'enb', 'vdd', 'vdd', 'pfet_01v8', 0.42, 20, 'weak pull-up, four in series, about 0.1 uA'))
    lines.append(mos('msu2', 'su2', 'enb', 'su1', 'vdd', 'pfet_01v8', 0.42, 20))
    lines.append(mos('msu3', 'su3', 'enb', 'su2', 'vdd', 'pfet_01v8', 0.42, 20))
    lines.append(mos('msu4', 'sd', 'enb', 'su3', 'vdd', 'pfet_01v8', 0.42, 20))
    lines.append(mos('msd', 'sd', sense, 'vss', 'vss', 'nfet_01v8', detect, 1, 'outruns the pull-up once the loop conducts' if sense == 'n1' else 'outruns the pull-up once nd conducts, not on its leakage when hot'))
    lines.append(mos('msh', 'sd', 'enb', 'vss', 'vss', 'nfet_01v8', 0.42, 0.15))
    lines.append(mos('mkick', node, 'sd', 'n1', 'vss', 'nfet_01v8', kick, 1, '' if node == 'pa' else 'through rc and mp1, until the diode at nd conducts'))
    return lines


def parallel(name, a, b, l, count, note="", device=HIGH_PO):
    """count copies of one resistor segment side by side, the first under name."""
    lines = [res(name, a, b, l, note, device)]
    for j in range(1, count):
        lines.append(res(f"{name}_p{j}", a, b, l, "", device))
    return lines


def loop(device):
    """Cascoded PTAT loop shared by both cells."""
    lines = ["\n* PTAT loop, cascoded\n"]
    lines.append("* Junction leakage of the mn2 drains at x is drawn through mp1 and lifts the loop\n")
    lines.append("* current above 100 C. The heads in ra are counted against it, so the mn2 drain\n")
    lines.append("* area must not change without a new count.\n")
    lines.append(mos('mp1', 'd1', 'pa', 'vdd', 'vdd', 'pfet_01v8_lvt', LOOP['wp'], LOOP['lp'], 'strong inversion, long L for matching'))
    lines.append(mos('mpc1', 'pa', 'pc', 'd1', 'vdd', 'pfet_01v8_lvt', LOOP['wc'], LOOP['lc']))
    lines.append(res('rc', 'pa', 'pb', LOOP['rca'], 'output cascode gate, mp3 just out of triode', device))
    lines.append(res('rcb', 'pb', 'pc', LOOP['rc'] - LOOP['rca'], 'keeps mp1, mp2 and mp4 out of triode', device))
    lines.append(mos('mnc', 'pc', 'nd', 'x', 'vss', 'nfet_01v8', LOOP['wnc'], LOOP['lnc'], 'keeps the mn2 drains off vdd'))
    lines.append(mos('mn2', 'x', 'n1', 's2', 'vss', 'nfet_01v8', LOOP['wn'], LOOP['ln'], '8 units, ratio 8 to mn1, two fingers on one drain', LOOP['drain'], 8))
    lines += parallel('r1', 's2', 'vss', LOOP['r1'], LOOP['r1par'], 'loop current about 3.2 uA', device)
    lines.append(mos('mp2', 'd2', 'pa', 'vdd', 'vdd', 'pfet_01v8_lvt', LOOP['wp'], LOOP['lp']))
    lines.append(mos('mpc2', 'n1', 'pc', 'd2', 'vdd', 'pfet_01v8_lvt', LOOP['wc'], LOOP['lc']))
    lines.append(mos('mn1', 'n1', 'n1', 'vss', 'vss', 'nfet_01v8', LOOP['wn'], LOOP['ln'], 'weak inversion at 3.2 uA'))
    return lines


def string(name, a, b, segments, length, trim, count, device):
    """ra as equal segments and a trim piece, each count wide."""
    nodes = [a] + [f'{name}{i}' for i in range(1, segments)] + [f'{name}t']
    lines = []
    for i in range(segments):
        lines += parallel(f'{name}_{i}', nodes[i], nodes[i + 1], length, count, 'head about 35% of the segment' if i == 0 else '', device)
    lines += parallel(name, f'{name}t', b, trim, count, 'trims the VGS multiple', device)
    return lines


def cell(name, title, size, device=HIGH_PO):
    count = LOOP['rpar']
    lines = []
    lines.append("*" + "-" * 77 + "\n")
    lines.append(f"* {title}\n")
    lines.append("*" + "-" * 77 + "\n")
    lines.append(f".subckt {name} vdd vss en out\n\n")
    lines += ENABLE
    lines += loop(device)

    lines.append("\n* output branch\n")
    lines.append(mos('mp3', 'd3', 'pa', 'vdd', 'vdd', 'pfet_01v8_lvt', LOOP['wo'], LOOP['lo'], f"{size['mo']} units, W/L of mp1", units=size['mo']))
    lines.append(mos('mpc3', 'out', 'pb', 'd3', 'vdd', 'pfet_01v8_lvt', LOOP['wc'], LOOP['lc'], f"{size['mo']} units, hold the mp3 drains a fixed drop below vdd", units=size['mo']))
    lines.append(mos('mn3', 'out', 'g', 'vss', 'vss', 'nfet_01v8', size['w3'], 1, 'shunt device, low output impedance'))
    lines.append(mos('mco', 'vss', 'out', 'vss', 'vss', 'nfet_01v8', LOOP['wco'], LOOP['lco'], f"{LOOP['cout']} units, gate capacitor, holds out against the sampling kick", units=LOOP['cout']))
    segments = size.get('nsega', 0)
    if segments:
        lines.append("* ra is mostly short segments. Their heads have no temperature coefficient, so ra\n")
        lines.append("* carries a smaller tc2 than r1, and the PTAT drop gets the negative quadratic term\n")
        lines.append("* that cancels the curvature of the MOS devices.\n")
        lines += string('ra', 'out', 'g', segments, size['lsega'], size['ra'], count, device)
    else:
        lines += parallel('ra', 'out', 'g', size['ra'], count, 'sets the VGS multiple with rb', device)
    lines += parallel('rb', 'g', 'vss', size['rb'], count, '', device)

    lines.append("\n* strong-inversion diode, mnc gate and sink bias\n")
    lines.append("* mnc takes its gate from this long-channel diode, not from the loop, so that the\n")
    lines.append("* mn2 drains stay out of triode at any loop current and start-up is quick.\n")
    md = size['md']
    lines.append(mos('mp4', 'd4', 'pa', 'vdd', 'vdd', 'pfet_01v8_lvt', LOOP['wp'], LOOP['lp'], f"{md} units of mp1" if md > 1 else 'unit of mp1', units=md))
    lines.append(mos('mpc4', 'nd', 'pc', 'd4', 'vdd', 'pfet_01v8_lvt', LOOP['wc'], LOOP['lc'], units=md))
    diode_drain = 'ndd' if size['ms'] else 'nd'
    lines.append(mos('mnd', diode_drain, 'nd', 'vss', 'vss', 'nfet_01v8', LOOP['wsn'], LOOP['lsn'], 'strong inversion, long L', units=md))
    if size['ms']:
        lines.append(res('rd', 'nd', 'ndd', size['rd'], 'drops the diode drain to the level of g', device))
        lines.append("\n* sink through ra, PTAT drop\n")
        lines.append(mos('ms', 'g', 'nd', 'vss', 'vss', 'nfet_01v8', LOOP['wsn'], LOOP['lsn'], f"{size['ms']} units, {size['ms']} times the loop current", units=size['ms']))

    lines += hold_and_start(LOOP['kick'], 'pc', 'nd', LOOP['detect'])
    lines.append("\n.ends " + name + "\n")
    return ''.join(lines)


def bias_gen():
    lines = []
    lines.append("*" + "-" * 77 + "\n* bias_gen.spice  bias and references, generated by scripts/gen_sensor.py\n" + "*" + "-" * 77 + "\n")
    lines.append(".subckt bias_gen vdd vss en vref ib_gain ib_ramp ib_comp vcm vstart\n\n")
    lines += enable_and_mirror("beta multiplier, 1 uA a branch")
    lines.append(mos('mn1', 'n1', 'n1', 'vss', 'vss', 'nfet_01v8', 20, 1, 'weak inversion at 1 uA'))
    lines.append(mos('mn2', 'pa', 'n1', 's2', 'vss', 'nfet_01v8', 20, 1, '8 units, ratio 8 to mn1', units=8))
    lines.append(res('r1', 's2', 'vss', 66, 'sets 1 uA at 27 C'))
    lines.append("\n* current outputs\n")
    lines.append(mos('mgain', 'ib_gain', 'pa', 'vdd', 'vdd', 'pfet_01v8', 2, 4, 'unit of mp1'))
    lines.append(mos('mramp', 'ib_ramp', 'pa', 'vdd', 'vdd', 'pfet_01v8', 2, 4))
    lines.append(mos('mcomp', 'ib_comp', 'pa', 'vdd', 'vdd', 'pfet_01v8', 2, 4))
    lines += hold_and_start()
    lines.append("\n* vref divider, 60 units of 2.1 kohm\n")
    lines.append("* The summing nodes are reset to vcm while the plates sample, so the divider's\n")
    lines.append("* source impedance sets how far they drift, and the drift drives current through\n")
    lines.append("* Cs into the sensor outputs. Units of 5.5 kohm left vptat - vctat 31 uV from its\n")
    lines.append("* value at the end of sampling at ff, 125 C; these leave about 22 uV.\n")
    lines.append("* Units of one length keep the ratios exact, heads included: vcm at 25/60 and vstart\n")
    lines.append("* at 21/60 of vref. The switch at the bottom opens the divider while en is low.\n")
    names = ['vref'] + [f'd{i}' for i in range(1, 60)] + ['dbot']
    names[60 - 25] = 'vcm'
    names[60 - 21] = 'vstart'
    for i in range(60):
        lines.append(res(f'rd{i}', names[i], names[i + 1], 1.15, 'unit, low source impedance for the ramp reset and the summing nodes' if i == 0 else ''))
    lines.append(mos('mdiv', 'dbot', 'en', 'vss', 'vss', 'nfet_01v8', 8, 0.15, 'about 150 ohm, 0.05% of the bottom leg'))
    lines.append("\n.ends bias_gen\n")
    return ''.join(lines)


def sensor_core(name, ptat, ctat):
    """Sensor pair as circuits/sensor_core.spice has it, on other cell names."""
    lines = []
    lines.append("*" + "-" * 77 + "\n* sensor pair\n" + "*" + "-" * 77 + "\n")
    lines.append(f".subckt {name} vdd vss en vptat vctat\n\n")
    lines.append(f"Xptat vdd vss en vptat {ptat}\n")
    lines.append(f"Xctat vdd vss en vctat {ctat}\n")
    lines.append(f"\n.ends {name}\n")
    return ''.join(lines)


HEAD_SEGMENT = f"""\
*-----------------------------------------------------------------------------
* res_high_po segment, head and body apart
*-----------------------------------------------------------------------------
* The kit's sky130_fd_pr__res_high_po, retyped with its own parameters and
* formulas, so that the values follow the res corners. Its head model carries
* no temperature coefficient, and its head scale sw_poly_head_res holds a GAUSS
* term that a later .param does not override. The head here takes head_tc1 and
* head_tc2 from the bench instead, at the body's tnom. Mismatch terms are left
* out, so this copy serves corner benches only.
.subckt {HIGH_PO_HEADS} r0 r1 b l=1 w=0.35
.param rhead_ps = 345.8312
+ rbody_dw = {{-0.001 + sw_polycd*2e6}}
+ weff     = {{w + rbody_dw - 0.0672*max(0.69 - w, 0) + 2*sw_polycd}}
+ leff     = {{l + 0.247}}

Rhead  r0 rb  head_model  w={{weff + 0.1558}} l=1
Rbody  rb r1  body_model  w={{weff}}          l={{leff}}

Xc0    r0 b   sky130_fd_pr__model__parasitic__cap_p2ps w={{weff}} l={{l + 2.08}} m=0.5
Xc1    r1 b   sky130_fd_pr__model__parasitic__cap_p2ps w={{weff}} l={{l + 2.08}} m=0.5

.model head_model r rsh={{rhead_ps*sw_poly_head_res}}
+ tc1={{head_tc1}} tc2={{head_tc2}} tnom=30
.model body_model r rsh={{sw_sky130_fd_pr__res_high_po_rs}}
+ tc1={{tc1sky130_fd_pr__res_generic_pobody}} tc2={{tc2sky130_fd_pr__res_generic_pobody}} tnom=30
.ends {HIGH_PO_HEADS}
"""


def heads_include(sizes):
    """Bench-only copy of the sensor pair with plain head and body resistors."""
    text = "*" + "=" * 76 + "\n"
    text += "* sensor_heads.inc  bench-only sensor cells, generated by scripts/gen_sensor.py\n"
    text += "*" + "=" * 76 + "\n"
    text += "* Plain resistors stand in for the kit's res_high_po here, and only here,\n"
    text += "* because the kit's model cannot give its heads a temperature coefficient.\n"
    text += "* The including bench must set head_tc1 and head_tc2. The copy with the kit's\n"
    text += "* resistors under its own names is the reference of the calibration: signoff\n"
    text += "* puts the drawn core in place of sensor_core, and the copies are schematics.\n\n"
    text += HEAD_SEGMENT + "\n"
    text += cell("ptat_cell_heads", "PTAT cell, plain heads", sizes["ptat"], HIGH_PO_HEADS) + "\n"
    text += cell("ctat_cell_heads", "CTAT cell, plain heads", sizes["ctat"], HIGH_PO_HEADS) + "\n"
    text += sensor_core("sensor_core_heads", "ptat_cell_heads", "ctat_cell_heads") + "\n"
    text += cell("ptat_cell_kit", "PTAT cell, kit resistors", sizes["ptat"]) + "\n"
    text += cell("ctat_cell_kit", "CTAT cell, kit resistors", sizes["ctat"]) + "\n"
    text += sensor_core("sensor_core_kit", "ptat_cell_kit", "ctat_cell_kit")
    return text


def devices(text):
    """Device lines of a typed-out cell as Tcl lists: MOSFETs, then resistors."""
    mosfets, resistors = [], []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split("$")[0].split()
        values = dict(word.split("=") for word in words if "=" in word)
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nets = words[1:words.index(model)]
        if "fet" in model:
            mosfets.append(f"{{{words[0][1:]:<8} {model[14:]:<14} {' '.join(f'{net:<4}' for net in nets)} "
                           f"{values['w']:<6} {values['l']:<5} {values.get('m', '1')}}}")
        else:
            resistors.append(f"{{{words[0][1:]:<9} {nets[0]:<4} {nets[1]:<4} {values['l']}}}")
    return mosfets, resistors


def layout_params(path):
    """Sizes and device lists of both cells as Tcl, for the layout script."""
    rule = "# " + "=" * 76 + "\n"
    text = rule + "# " + path.name + "  sensor cell sizes, generated by scripts/gen_sensor.py\n" + rule
    for key, value in LOOP.items():
        text += f"set loop({key}) {value:g}\n"
    for cell_name, size in SIZES.items():
        text += "\n"
        for key, value in size.items():
            text += f"set size({cell_name},{key}) {value:g}\n"
    for cell_name, title in (("ptat", "PTAT cell"), ("ctat", "CTAT cell")):
        mosfets, resistors = devices(cell(f"{cell_name}_cell", title, SIZES[cell_name]))
        text += f"\n# {title}: name model d g s b w l m\nset mosfets({cell_name}) {{\n"
        text += "".join(f"    {entry}\n" for entry in mosfets) + "}\n"
        text += f"# {title}: name a b l\nset resistors({cell_name}) {{\n"
        text += "".join(f"    {entry}\n" for entry in resistors) + "}\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main():
    parser = argparse.ArgumentParser(description="Types out the sensor cells and bias generator.")
    parser.add_argument("--layout-params", type=pathlib.Path, metavar="TCL",
                        help="write the cell sizes and device lists as Tcl and nothing else")
    args = parser.parse_args()
    if args.layout_params:
        layout_params(args.layout_params)
        return
    (CIRCUITS / "ptat_cell.spice").write_text(cell("ptat_cell", "ptat_cell.spice  PTAT cell, generated by scripts/gen_sensor.py", SIZES["ptat"]))
    (CIRCUITS / "ctat_cell.spice").write_text(cell("ctat_cell", "ctat_cell.spice  CTAT cell, generated by scripts/gen_sensor.py", SIZES["ctat"]))
    (CIRCUITS / "bias_gen.spice").write_text(bias_gen())
    (BENCHES / "sensor_heads.inc").write_text(heads_include(SIZES))


if __name__ == "__main__":
    main()
