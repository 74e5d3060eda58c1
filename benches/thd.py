#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

HARMONICS = range(2, 11)
LIMIT_PCT = 1.0
FILE_NAME = "linearity_{}.txt"
POINTS_PER_PERIOD = 2000


class WaveformError(ValueError):
    pass


def read_waveform(path):
    """Time (s) and value columns of a wrdata file of one vector."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise WaveformError(f"{path}:{number}: needs a time and a value: {line.strip()!r}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()!r}")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two points")
    waveform = np.array(rows)
    if not np.all(np.isfinite(waveform)):
        raise WaveformError(f"{path}: values must be finite")
    if np.any(np.diff(waveform[:, 0]) <= 0):
        raise WaveformError(f"{path}: times must rise")
    return waveform[:, 0], waveform[:, 1]


def harmonic_amplitudes(time, value, frequency, settle):
    """Amplitudes of harmonics 1 to 10 over the whole periods, at least two, that end with the waveform."""
    periods = math.floor((time[-1] - max(settle, time[0])) * frequency + 1e-9)
    if periods < 2:
        raise WaveformError(f"fewer than two whole periods of {frequency} Hz between {settle} s and the end, {time[-1]} s")
    start = time[-1] - periods / frequency
    grid = start + np.arange(periods * POINTS_PER_PERIOD) / (frequency * POINTS_PER_PERIOD)
    samples = np.interp(grid, time, value)

    # DRIFT
    # The output's level still moves inside the window (high-pass settling, rectification in the
    # pseudo-resistors), and a plain DFT leaks that drift into the harmonics. The slope of the
    # per-period means is taken out first, because a whole period of any harmonic averages to zero.
    means = samples.reshape(periods, POINTS_PER_PERIOD).mean(axis=1)
    slope = np.polyfit(np.arange(periods) / frequency, means, 1)[0]
    samples = samples - slope * (grid - grid.mean())

    # HARMONICS
    phase = 2 * np.pi * frequency * (grid - start)
    k = np.arange(1, max(HARMONICS) + 1)[:, None]
    return 2 * np.abs(np.exp(-1j * k * phase) @ samples) / len(samples)


def thd_pct(time, value, frequency, settle):
    amplitudes = harmonic_amplitudes(time, value, frequency, settle)
    if not amplitudes[0] > 1e-9 * np.max(np.abs(value)):
        raise WaveformError(f"no {frequency} Hz fundamental in the window")
    harmonics = amplitudes[[k - 1 for k in HARMONICS]]
    return 100 * math.sqrt(np.sum(harmonics ** 2)) / amplitudes[0]


def linear_range(thd_by_amplitude, limit=LIMIT_PCT):
    """Largest amplitude at or under which every THD meets the limit; None when the smallest fails."""
    largest = None
    for amplitude in sorted(thd_by_amplitude):
        if not thd_by_amplitude[amplitude] <= limit:
            break
        largest = amplitude
    return largest


def figure_name(token):
    return "thd_pct_" + token.replace(".", "p")


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of each linearity run and the channel's linear input range")
    parser.add_argument("folder", help="run folder with one wrdata file of the output an amplitude")
    parser.add_argument("amplitudes", nargs="+", help="peak input amplitudes (mV) as the deck names its files")
    parser.add_argument("--frequency", type=float, required=True, help="input frequency (Hz)")
    parser.add_argument("--settle", type=float, required=True, help="start-up time left out (s)")
    parser.add_argument("--limit", type=float, default=LIMIT_PCT, help="THD limit (%%)")
    args = parser.parse_args(argv)

    # AMPLITUDE LIST
    values = {}
    for token in args.amplitudes:
        try:
            amplitude = float(token)
        except ValueError:
            amplitude = math.nan
        if not amplitude > 0 or amplitude in values.values():
            print(f"thd: amplitude {token!r} is not a positive number or is listed twice", file=sys.stderr)
            return 1
        values[token] = amplitude

    # THD A RUN
    thd_by_token = {}
    errors = []
    for token in args.amplitudes:
        try:
            time, value = read_waveform(Path(args.folder) / FILE_NAME.format(token))
            thd_by_token[token] = thd_pct(time, value, args.frequency, args.settle)
        except WaveformError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"thd: {error}", file=sys.stderr)
        return 1
    for token in args.amplitudes:
        print(f"{figure_name(token)} = {thd_by_token[token]:.4f}")

    # RANGE
    largest = linear_range({values[token]: thd for token, thd in thd_by_token.items()}, args.limit)
    if largest is None:
        print(f"thd: no amplitude meets {args.limit} % THD, the smallest is {min(values.values())} mV", file=sys.stderr)
        return 1
    print(f"linear_range_mv = {largest:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
