#!/usr/bin/env python3
# ============================================================================
# plot_inl.py  INL of both ranges from a model bench run
# ============================================================================
"""Usage: python3 scripts/plot_inl.py RUN_FOLDER PNG   (make model-inl)

RUN_FOLDER is the model bench's own folder of one corner, which holds the
inl_wide.txt and inl_fine.txt that the bench wrote in that run. Needs
matplotlib."""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read(path):
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing; run the model bench first (make model-inl)")
    header = path.read_text().splitlines()[0]
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise SystemExit(f"error: {path} is not a table of count, input and INL")
    corner = re.search(r" at (\S+):", header)
    return table, corner[1] if corner else "?"


def main(folder, png):
    folder = pathlib.Path(folder)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for axis, name in zip(axes, ("wide", "fine")):
        table, corner = read(folder / f"inl_{name}.txt")
        axis.plot(table[:, 0], table[:, 2], ".", markersize=2)
        axis.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(-1.0, color="grey", linestyle="--", linewidth=0.8)
        axis.set_ylim(-1.2, 1.2)
        axis.set_ylabel("INL (LSB)")
        axis.set_title(f"{name} range, largest {np.max(np.abs(table[:, 2])):.2f} LSB", fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("code")
    figure.suptitle(f"INL on the model, block figures from the schematic blocks at {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
