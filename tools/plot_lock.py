#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py   datasheet plot of a lock transient
# ------------------------------------------------------------------------------
"""Plots vctrl against time from the loop.dat files of signoff loop runs.

Usage: plot_lock.py OUTPUT.png TITLE LABEL=RUNFOLDER [LABEL=RUNFOLDER ...]
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_vctrl(folder):
    path = Path(folder) / "loop.dat"
    names = path.open().readline().split()
    table = np.loadtxt(path, skiprows=1)
    return table[:, names.index("time")], table[:, names.index("vctrl")]


def main(arguments):
    if len(arguments) < 3:
        print(__doc__, file=sys.stderr)
        return 1
    output, title, runs = arguments[0], arguments[1], arguments[2:]

    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    for run in runs:
        label, folder = run.split("=", 1)
        time, vctrl = read_vctrl(folder)
        axes.plot(time * 1e6, vctrl, linewidth=1.0, label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vctrl (V)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
