#!/usr/bin/env python3
# ============================================================================
# logic_parameters.py  writes the logic bench's model parameter file
# ============================================================================
import pathlib
import sys

# The model's loader reads no comment lines, so the parameter file cannot carry
# a banner. tests/test_logic.py checks that it equals this script's output.
ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = ROOT / "tests" / "cases" / "logic_bench_parameters.txt"

# Figures of the fixed set
GAIN_WIDE     = 0.818
GAIN_FINE     = 8.99
SETTLING      = 8.0e-7
CENTRE_CODE   = 15
CENTRE_VOLTS  = 1.525
CENTRING_STEP = 0.025
CENTRING      = (0, 9, 15, 22, 31)
TRIPS         = ((0.05, 21e-6), (0.16, 34e-6), (0.30, 46e-6))
DELAY_NS      = 30
RAMP_STEP_NS  = 100
RAMP_V_US     = 1.2538e-3
RAMP_US       = 257


def text():
    lines = ["corner logic_fixed",
             f"gain_wide {GAIN_WIDE} 0",
             f"gain_fine {GAIN_FINE}",
             f"settling {SETTLING:g}"]
    lines += [f"centring {code} {CENTRE_VOLTS + CENTRING_STEP * (code - CENTRE_CODE):.4f}" for code in CENTRING]
    lines += [f"comparator_trip {held} {error:g}" for held, error in TRIPS]
    lines += [f"delay_ns {DELAY_NS}", f"ramp_step_ns {RAMP_STEP_NS}"]

    # Ramp table, 10 points a line
    points = RAMP_US * 1000 // RAMP_STEP_NS + 1
    volts = [f"{RAMP_V_US * RAMP_STEP_NS / 1000 * index:.8g}" for index in range(points)]
    lines.append(f"ramp {points}")
    lines += [" ".join(volts[first:first + 10]) for first in range(0, points, 10)]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else TARGET
    target.write_text(text())
