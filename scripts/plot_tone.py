#!/usr/bin/env python3
"""Plot the recorded tone: channel output and differential input against time."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    data = np.loadtxt(source)
    if data.ndim != 2 or data.shape[1] < 4:
        sys.exit(f"plot_tone: {source} does not hold time, v(out), time, vin columns")
    time, out, vin = data[:, 0], data[:, 1], data[:, 3]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.6), dpi=100)
    top.plot(time, out * 1e3, color="tab:blue")
    top.set_ylabel("out (mV)")
    bottom.plot(time, vin * 1e3, color="tab:gray")
    bottom.set_ylabel("input (mV)")
    bottom.set_xlabel("time (s)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tone.py TONE_OUT.txt PLOT.png")
    main(sys.argv[1], sys.argv[2])
