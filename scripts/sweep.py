#!/usr/bin/env python3
# ============================================================================
# sweep.py  channel commands run as signoff command benches
# ============================================================================
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from tsense import channel, model, sweeps, trim  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["wide", "fine", "fine_span", "curvature", "curvature_dense", "channel", "trim", "range_change", "model"])
    parser.add_argument("--range", choices=["wide", "fine"], default="wide")
    parser.add_argument("--centre", type=int, default=trim.DESIGN_CENTRE)
    parser.add_argument("--offset", type=int, default=0)
    arguments = parser.parse_args()
    try:
        if arguments.what == "wide":
            sweeps.wide()
        elif arguments.what == "fine":
            sweeps.fine()
        elif arguments.what == "fine_span":
            sweeps.fine_span()
        elif arguments.what == "curvature":
            sweeps.curvature()
        elif arguments.what == "curvature_dense":
            sweeps.curvature(sweeps.DENSE_TEMPERATURES)
        elif arguments.what == "trim":
            sweeps.trim_point(arguments.range)
        elif arguments.what == "model":
            model.inl_bench(arguments.centre)
        elif arguments.what == "range_change":
            sweeps.range_change(sweeps.environment_number("SIGNOFF_TEMP", "27"))
        else:
            temperature = sweeps.environment_number("SIGNOFF_TEMP", "27")
            sweeps.one(temperature, arguments.range == "fine", arguments.centre, arguments.offset)
    except (channel.RunError, model.ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
