#!/usr/bin/env python3
# ============================================================================
# core_pex_summary.py  devices, wiring and resistor lengths of an extraction
# ============================================================================
import collections
import re
import sys

LIMIT_PCT = 0.05
SCALE = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+.\deE]+?)([kmunpf]?)", text.lower())
    return float(match.group(1)) * SCALE[match.group(2)]


def lengths(path):
    """Lengths of the res_high_po_0p35 instances of a netlist, in um."""
    result = []
    for line in open(path):
        words = line.split("$")[0].split()
        if words and words[0][0] in "Xx" and "sky130_fd_pr__res_high_po_0p35" in words:
            result += [number(word[2:]) for word in words if word.startswith("l=")]
    return sorted(result)


def main(extracted, schematics):
    devices = collections.Counter()
    count, total, outputs = 0, 0.0, 0.0
    for line in open(extracted):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("X"):
            devices.update(word for word in words if word.startswith("sky130_fd_pr__"))
        elif words[0].startswith("C"):
            count += 1
            total += number(words[3])
            if {"vptat", "vctat"} & set(words[1:3]):
                outputs += number(words[3])
    for model, number_of in sorted(devices.items()):
        print(f"{number_of:5d}  {model}")
    print(f"{count:5d}  wiring capacitors, {total * 1e15:.1f} fF in all, {outputs * 1e15:.1f} fF on vptat and vctat")

    # resistor lengths against the schematic, in sorted order
    drawn = lengths(extracted)
    typed = sorted(sum((lengths(path) for path in schematics), []))
    if len(drawn) != len(typed):
        print(f"error: {len(drawn)} poly resistors extracted, {len(typed)} in the schematic", file=sys.stderr)
        return 1
    worst = max(abs(a - b) / b * 100 for a, b in zip(drawn, typed))
    print(f"{len(drawn):5d}  poly resistors, extracted l at most {worst:.3f}% from the schematic (limit {LIMIT_PCT}%)")
    return 0 if worst <= LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2:]))
