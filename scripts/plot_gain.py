#!/usr/bin/env python3
"""Plot the channel's differential gain against frequency, one curve a corner, from the ac bench."""
import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


class CurveError(ValueError):
    pass


def read_gain(path):
    """Frequency (Hz) and gain (dB) of a wrdata file with exactly those two columns."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: needs a frequency and a gain, found {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number: {line.strip()!r}")
    if len(rows) < 2:
        raise CurveError(f"{path}: fewer than two points")
    frequency, gain = np.array(rows).T
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(frequency <= 0):
        raise CurveError(f"{path}: frequencies must be positive and gains finite")
    if np.any(np.diff(frequency) <= 0):
        raise CurveError(f"{path}: frequencies must rise")
    return frequency, gain


def parse_curves(pairs):
    """CORNER=FILE arguments as (corner, file) pairs, in the order given."""
    curves = []
    for pair in pairs:
        corner, separator, path = pair.partition("=")
        if not separator or not corner or not path:
            raise CurveError(f"{pair!r}: give each curve as CORNER=FILE")
        curves.append((corner, path))
    return curves


def plot(curves, caption):
    """Figure of (corner, frequency, gain) curves with the caption under the axes."""
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, frequency, gain in curves:
        axis.semilogx(frequency, gain, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.set_title("Ascivo channel, differential gain", fontsize=10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8)
    add_caption(figure, caption)
    return figure


def add_caption(figure, caption):
    """The caption in small type under the axes, wrapped at 100 characters."""
    lines = textwrap.wrap(caption, 100)
    figure.tight_layout(rect=(0, 0.03 * (len(lines) + 1), 1, 1))
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, va="bottom")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png", help="plot to write")
    parser.add_argument("curves", nargs="+", metavar="CORNER=FILE", help="gain curve of one corner")
    parser.add_argument("--caption", required=True, help="line under the plot: netlist and the command that ran the bench")
    args = parser.parse_args(argv)
    try:
        curves = [(corner, *read_gain(path)) for corner, path in parse_curves(args.curves)]
        figure = plot(curves, args.caption)
        figure.savefig(args.png, metadata={"Description": args.caption, "Source": "scripts/plot_gain.py"})
    except (OSError, CurveError) as error:
        print(f"plot_gain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
