#!/usr/bin/env python3
"""Plot the channel's input-referred noise density, one curve a corner, from the noise bench."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from noise_integral import BAND_HZ, SpectrumError, integrate, read_spectrum  # noqa: E402
from plot_gain import CurveError, add_caption, parse_curves  # noqa: E402


def plot(spectra, caption, models=()):
    """Figure of (corner, frequency, density in V/rtHz) spectra with the band shaded and the caption under the axes; model spectra dashed."""
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    low, high = BAND_HZ
    axis.axvspan(low, high, color="tab:gray", alpha=0.15, lw=0, label=f"{low:g} to {high:g} Hz")
    colours = {}
    for corner, frequency, density in spectra:
        rms = integrate(frequency, density)
        line, = axis.loglog(frequency, density * 1e9, label=f"{corner}, {rms * 1e6:.2f} uVrms in band")
        colours[corner] = line.get_color()
    for corner, frequency, density in models:
        rms = integrate(frequency, density)
        axis.loglog(frequency, density * 1e9, "--", color=colours.get(corner), label=f"{corner} model, {rms * 1e6:.2f} uVrms")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("Ascivo channel, input-referred noise density", fontsize=10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    add_caption(figure, caption)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png", help="plot to write")
    parser.add_argument("spectra", nargs="+", metavar="CORNER=FILE", help="noise spectrum of one corner")
    parser.add_argument("--model", action="append", default=[], metavar="CORNER=FILE", help="model spectrum of one corner, drawn dashed")
    parser.add_argument("--caption", required=True, help="line under the plot: netlist and the command that ran the bench")
    args = parser.parse_args(argv)
    try:
        spectra = [(corner, *read_spectrum(path)) for corner, path in parse_curves(args.spectra)]
        models = [(corner, *read_spectrum(path)) for corner, path in parse_curves(args.model)]
        figure = plot(spectra, args.caption, models)
        figure.savefig(args.png, metadata={"Description": args.caption, "Source": "scripts/plot_noise.py"})
    except (OSError, SpectrumError, CurveError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
