#!/usr/bin/env python3
# ============================================================================
# gen_sensor.py  types out the sensor cells and bias generator
# ============================================================================
"""Writes circuits/ptat_cell.spice, circuits/ctat_cell.spice and
circuits/bias_gen.spice. The cells repeat unit devices and resistor
segments, so they are typed out here from the sizes below. It also writes
benches/sensor_heads.inc, the bench-only copy of the cells whose poly
resistors are split into a plain head and a plain body."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"

HIGH_PO = "sky130_fd_pr__res_high_po_0p35"
HIGH_PO_HEADS = "res_high_po_0p35_heads"

# Cell sizes: unit NMOS width, loop resistor length, output mirror units,
# shunt NMOS width, ra segments and their length, ra trim, rb, sink units
SIZES = {
    "ptat": {"wn": 15.06, "r1": 84.23, "mo": 10, "w3": 15.62, "nsega": 54, "lsega": 1.06, "ra": 1.2, "rb": 391.9, "ms": 5},
    "ctat": {"wn": 15.06, "r1": 84.23, "mo": 4, "w3": 16.0, "ra": 869, "rb": 1124.7, "ms": 0},
}


def mos(name, d, g, s, b, model, w, l, note=""):
    """One MOSFET with junctions of a 0.29 um diffusion strip."""
    area = round(w * 0.29, 4)
    perimeter = round(2 * (w + 0.29), 4)
    line = (f"X{name:<7} {d:<4} {g:<4} {s:<4} {b:<4} sky130_fd_pr__{model:<14} w={w:<5g} l={l:<5g} "
            f"ad={area:<6g} as={area:<6g} pd={perimeter:<6g} ps={perimeter:<6g}")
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


def hold_and_start():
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
    lines.append(mos('msd', 'sd', 'n1', 'vss', 'vss', 'nfet_01v8', 40, 1, 'outruns the pull-up once the loop conducts'))
    lines.append(mos('msh', 'sd', 'enb', 'vss', 'vss', 'nfet_01v8', 0.42, 0.15))
    lines.append(mos('mkick', 'pa', 'sd', 'n1', 'vss', 'nfet_01v8', 0.42, 1))
    return lines


def cell(name, title, size, device=HIGH_PO):
    lines = []
    lines.append("*" + "-" * 77 + "\n")
    lines.append(f"* {title}\n")
    lines.append("*" + "-" * 77 + "\n")
    lines.append(f".subckt {name} vdd vss en out\n\n")
    lines += enable_and_mirror("PTAT loop, weak inversion")
    lines.append(mos('mn1', 'n1', 'n1', 'vss', 'vss', 'nfet_01v8', size['wn'], 1, 'weak inversion at 0.8 uA'))
    for i in range(8):
        lines.append(mos(f'mn2_{i}', 'pa', 'n1', 's2', 'vss', 'nfet_01v8', size['wn'], 1, 'ratio 8 to mn1' if i == 0 else ''))
    lines.append(res('r1', 's2', 'vss', size['r1'], 'loop current about 0.8 uA', device))
    lines.append("\n* output branch\n")
    for i in range(size['mo']):
        lines.append(mos(f'mp3_{i}', 'out', 'pa', 'vdd', 'vdd', 'pfet_01v8', 2, 4, f"{size['mo']} units of mp1" if i == 0 else ''))
    lines.append(mos('mn3', 'out', 'g', 'vss', 'vss', 'nfet_01v8', size['w3'], 1, 'shunt device, low output impedance'))
    segments = size.get('nsega', 0)
    if segments:
        lines.append("* ra is mostly short segments. Their heads have no temperature coefficient, so ra\n")
        lines.append("* carries a smaller tc2 than r1, and the PTAT drop gets the negative quadratic term\n")
        lines.append("* that cancels the curvature of the MOS devices.\n")
        nodes = ['out'] + [f'a{i}' for i in range(1, segments)] + ['ga']
        for i in range(segments):
            lines.append(res(f'ra_{i}', nodes[i], nodes[i + 1], size['lsega'], 'head about 35% of the segment' if i == 0 else '', device))
        lines.append(res('ra', 'ga', 'g', size['ra'], 'trims the VGS multiple', device))
    else:
        lines.append(res('ra', 'out', 'g', size['ra'], 'sets the VGS multiple with rb', device))
    lines.append(res('rb', 'g', 'vss', size['rb'], '', device))
    for i in range(size['ms']):
        lines.append(mos(f'ms_{i}', 'g', 'n1', 'vss', 'vss', 'nfet_01v8', size['wn'], 1, 'sink through ra, PTAT drop' if i == 0 else ''))
    lines += hold_and_start()
    lines.append("\n.ends " + name + "\n")
    return ''.join(lines)


def bias_gen():
    lines = []
    lines.append("*" + "-" * 77 + "\n* bias_gen.spice  bias and references, generated by scripts/gen_sensor.py\n" + "*" + "-" * 77 + "\n")
    lines.append(".subckt bias_gen vdd vss en vref ib_gain ib_ramp ib_comp vcm vstart\n\n")
    lines += enable_and_mirror("beta multiplier, 1 uA a branch")
    lines.append(mos('mn1', 'n1', 'n1', 'vss', 'vss', 'nfet_01v8', 20, 1, 'weak inversion at 1 uA'))
    for i in range(8):
        lines.append(mos(f'mn2_{i}', 'pa', 'n1', 's2', 'vss', 'nfet_01v8', 20, 1, 'ratio 8 to mn1' if i == 0 else ''))
    lines.append(res('r1', 's2', 'vss', 66, 'sets 1 uA at 27 C'))
    lines.append("\n* current outputs\n")
    lines.append(mos('mgain', 'ib_gain', 'pa', 'vdd', 'vdd', 'pfet_01v8', 2, 4, 'unit of mp1'))
    lines.append(mos('mramp', 'ib_ramp', 'pa', 'vdd', 'vdd', 'pfet_01v8', 2, 4))
    lines.append(mos('mcomp', 'ib_comp', 'pa', 'vdd', 'vdd', 'pfet_01v8', 2, 4))
    lines += hold_and_start()
    lines.append("\n* vref divider, 60 units of 5 kohm\n")
    lines.append("* Units of one length keep the ratios exact, heads included: vcm at 25/60 and vstart\n")
    lines.append("* at 21/60 of vref. The switch at the bottom opens the divider while en is low.\n")
    names = ['vref'] + [f'd{i}' for i in range(1, 60)] + ['dbot']
    names[60 - 25] = 'vcm'
    names[60 - 21] = 'vstart'
    for i in range(60):
        lines.append(res(f'rd{i}', names[i], names[i + 1], 4.6, 'unit, low source impedance for the ramp reset' if i == 0 else ''))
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
    lines.append("\n* wire loads to the gain stage inputs\n")
    lines.append("Cwp   vptat vss 5f\n")
    lines.append("Cwc   vctat vss 5f\n")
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
    text += "* The including bench must set head_tc1 and head_tc2.\n\n"
    text += HEAD_SEGMENT + "\n"
    text += cell("ptat_cell_heads", "PTAT cell, plain heads", sizes["ptat"], HIGH_PO_HEADS) + "\n"
    text += cell("ctat_cell_heads", "CTAT cell, plain heads", sizes["ctat"], HIGH_PO_HEADS) + "\n"
    text += sensor_core("sensor_core_heads", "ptat_cell_heads", "ctat_cell_heads")
    return text


def main():
    (CIRCUITS / "ptat_cell.spice").write_text(cell("ptat_cell", "ptat_cell.spice  PTAT cell, generated by scripts/gen_sensor.py", SIZES["ptat"]))
    (CIRCUITS / "ctat_cell.spice").write_text(cell("ctat_cell", "ctat_cell.spice  CTAT cell, generated by scripts/gen_sensor.py", SIZES["ctat"]))
    (CIRCUITS / "bias_gen.spice").write_text(bias_gen())
    (BENCHES / "sensor_heads.inc").write_text(heads_include(SIZES))


if __name__ == "__main__":
    main()
