#!/usr/bin/env python3
# ============================================================================
# plot_sweeps.py  main curves of the wide range from the sweep record
# ============================================================================
"""Draw doc/plots/wide_sweep.png from the wide-range code table of a sweep
record in doc/records/ (by default sweeps_halved_comparator.rst).

The table holds, for each corner and temperature, the logic's integer code
with offset 0 and the interpolated code of the residual rows. The upper panel
is the interpolated code against temperature. The lower panel is the reading
error after the one-point trim at 27 C, formed from the integer codes with
the product's wide transfer and offset, as the sweep_wide bench forms it.
The figures are schematic figures; the plot's title names the record's
run from the record's own title.

Usage: python3 scripts/plot_sweeps.py [record] [png]   (make plots)
Needs matplotlib, which only this generator imports; CI does not run it.
"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tsense import trim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "records" / "sweeps_halved_comparator.rst"
PNG = ROOT / "doc" / "plots" / "wide_sweep.png"
WIDE_LIMIT_C = 5.0


def title(text):
    """The record's title: the line between its two rows of '=' at the top."""
    lines = [line for line in text.splitlines() if not line.startswith("..")]
    for index in range(len(lines) - 2):
        if lines[index].startswith("===") and lines[index + 2].startswith("===") and lines[index + 1].strip():
            return lines[index + 1].strip()
    raise ValueError("the record has no title between two rows of '='")


def wide_table(text):
    """{corner: (temperatures, integer codes, interpolated codes)} from the record."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("Corner") and " C " in line + " ":
            temperatures = [float(value) for value in re.findall(r"(-?\d+(?:\.\d+)?) C", line)]
            break
    else:
        raise ValueError("the record has no wide-range code table (a 'Corner  -40 C ...' header)")
    table = {}
    for line in lines[index + 2:]:
        if line.startswith("="):
            break
        fields = line.split()
        corner, cells = fields[0], " ".join(fields[1:])
        pairs = re.findall(r"(\d+) / (\d+(?:\.\d+)?)", cells)
        if len(pairs) != len(temperatures):
            raise ValueError(f"row '{line}' has {len(pairs)} code pairs, not {len(temperatures)}")
        table[corner] = (temperatures, [int(a) for a, _ in pairs], [float(b) for _, b in pairs])
    if not table:
        raise ValueError("the wide-range code table has no rows")
    return table


def trimmed_errors(temperatures, codes):
    offset = trim.offset_for(codes[temperatures.index(trim.WIDE.trim_c)], trim.WIDE)
    trimmed = [trim.logic_code(code, offset) for code in codes]
    return trim.errors(temperatures, trimmed, trim.WIDE, 0)


def main(argv):
    record = pathlib.Path(argv[1]) if len(argv) > 1 else RECORD
    png = pathlib.Path(argv[2]) if len(argv) > 2 else PNG
    text = record.read_text()
    table = wide_table(text)
    name = title(text)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5.0, 5.2), sharex=True, dpi=100)
    for corner, (temperatures, codes, interpolated) in table.items():
        upper.plot(temperatures, interpolated, marker="o", label=corner)
        lower.plot(temperatures, trimmed_errors(temperatures, codes), marker="o", label=corner)
    upper.set_ylabel("interpolated code")
    upper.set_title(f"Wide range, schematic ({name})", fontsize=9)
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    for level in (-WIDE_LIMIT_C, WIDE_LIMIT_C):
        lower.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    lower.set_ylim(-6.0, 6.0)
    lower.set_ylabel("error after trim at 27 C (C)")
    lower.set_xlabel("temperature (C)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, metadata={"Software": "scripts/plot_sweeps.py of cabslopetherm (generated file)"})
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
