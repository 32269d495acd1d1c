#!/usr/bin/env python3
"""Virtual-ground step of the first integrator after a DAC1 edge, with and without the assistant.

Reads the table of one `assist` bench run and writes doc/assist_vg.png.
"""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nyadel import assist
from nyadel.waveform import read_table

SPAN = (-1e-9, 6e-9)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="assist.txt of one assist run")
    parser.add_argument("png")
    parser.add_argument("--label", default="")
    options = parser.parse_args()

    columns = read_table(options.table, assist.COLUMNS)
    time = columns["time"]
    edges = {
        "DAC1 step, assistant on": assist.pulse_start(time, columns["d"], rising=False),
        "same step through R1, op-amp alone": assist.pulse_start(time, columns["input"], rising=True),
    }

    figure, axes = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    for label, edge in edges.items():
        inside = (time >= edge + SPAN[0]) & (time <= edge + SPAN[1])
        shifted = (time[inside] - edge) * 1e9
        before = assist.baseline(time, columns["vg"], edge)
        opamp = assist.baseline(time, columns["opamp"], edge)
        axes[0].plot(shifted, (columns["vg"][inside] - before) * 1e3, label=label)
        axes[1].plot(shifted, np.abs(columns["opamp"][inside] - opamp) * 1e6, label=label)
    axes[0].set_ylabel("X differential (mV)")
    axes[1].set_ylabel("op-amp 1 step (uA)")
    axes[1].set_xlabel("time after the edge (ns)")
    axes[0].legend(fontsize=8)
    axes[0].set_title(f"First integrator after a DAC1 edge {options.label}".strip(), fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.png, dpi=80)


if __name__ == "__main__":
    main()
