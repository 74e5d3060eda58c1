#!/usr/bin/env python3
"""Integrated input-referred noise of a channel from a .noise spectrum."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

BAND_HZ = (0.5, 250.0)


class SpectrumError(ValueError):
    pass


def read_spectrum(path):
    """Frequency (Hz) and density (V/rtHz) columns of a wrdata file; the last column is the density."""
    text = Path(path).read_text()
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number: {line.strip()!r}")
        if len(values) < 2:
            raise SpectrumError(f"{path}:{number}: needs a frequency and a density")
        rows.append((values[0], values[-1]))
    if len(rows) < 2:
        raise SpectrumError(f"{path}: fewer than two points")
    spectrum = np.array(rows)
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    if not np.all(np.isfinite(spectrum)) or np.any(frequency <= 0) or np.any(density < 0):
        raise SpectrumError(f"{path}: frequencies must be positive and densities finite and not negative")
    if np.any(np.diff(frequency) <= 0):
        raise SpectrumError(f"{path}: frequencies must rise")
    return frequency, density


def integrate(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """RMS of a density (V/rtHz) from low to high (Hz); power interpolated log-log between points."""
    if not low < high:
        raise SpectrumError(f"band {low} to {high} Hz: the low edge must lie below the high edge")
    if low < frequency[0] or high > frequency[-1]:
        raise SpectrumError(f"band {low} to {high} Hz lies outside the spectrum, {frequency[0]} to {frequency[-1]} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    total = 0.0
    for f0, f1, p0, p1 in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        slope = math.log(p1 / p0) / math.log(f1 / f0) if p0 > 0 and p1 > 0 else 0.0
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(total)


def density_at(frequency, density, at):
    """Density (V/rtHz) at one frequency, interpolated log-log."""
    if not frequency[0] <= at <= frequency[-1]:
        raise SpectrumError(f"{at} Hz lies outside the spectrum, {frequency[0]} to {frequency[-1]} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(np.maximum(density, 1e-300)))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectrum", help="wrdata file: frequency and input-referred density in V/rtHz")
    parser.add_argument("--low", type=float, default=BAND_HZ[0])
    parser.add_argument("--high", type=float, default=BAND_HZ[1])
    parser.add_argument("--name", default="vn_uvrms")
    parser.add_argument("--spot", type=float, action="append", default=[], help="also print the density at this frequency (Hz)")
    parser.add_argument("--divide", type=float, default=1.0,
                        help="divide the density by this factor first (an output spectrum over the gain refers it to the input)")
    args = parser.parse_args(argv)
    try:
        if not (math.isfinite(args.divide) and args.divide > 0):
            raise SpectrumError(f"--divide {args.divide}: the factor must be a positive number")
        frequency, density = read_spectrum(args.spectrum)
        density = density / args.divide
        rms = integrate(frequency, density, args.low, args.high)
        spots = [(at, density_at(frequency, density, at)) for at in args.spot]
    except (OSError, SpectrumError) as error:
        print(f"noise_integral: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {rms * 1e6:.4f}")
    for at, value in spots:
        print(f"density_{at:g}hz_nv = {value * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
