#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.signal import find_peaks

import noise_integral

# RECORD
SAMPLE_RATE_HZ = 1000.0
RECORD_S = 60.0
WARMUP_S = 10.0                  # ten relaxation times of the z equation, discarded
HEART_RATE_BPM = 60.0
R_WAVE_V = 1e-3                  # R peak above the TP level, differential at the electrodes

# McSharry, Clifford, Tarassenko and Smith, "A dynamical model for generating synthetic
# electrocardiogram signals", IEEE Transactions on Biomedical Engineering, 2003, section II
EVENTS = (                       # name, angle (rad), amplitude, width (rad)
    ("P", -math.pi / 3, 1.2, 0.25),
    ("Q", -math.pi / 12, -5.0, 0.1),
    ("R", 0.0, 30.0, 0.1),
    ("S", math.pi / 12, -7.5, 0.1),
    ("T", math.pi / 2, 0.75, 0.4),
)
RESPIRATION_HZ = 0.25
WANDER_V = 0.15e-3               # amplitude of z0, the baseline that z relaxes to

# ELECTRODES AND BODY
ELECTRODE_OFFSET_V = 0.3
MAINS_HZ = 50.0
MAINS_CM_V = 10e-3               # amplitude on the body, inside the OTA's common-mode range

# CHANNEL
NOMINAL_GAIN = 100.0             # Cin / Cf
BAND_HZ = noise_integral.BAND_HZ
NOISE_SEED = 1
CMRR_SAMPLES = 30
CORNERS = ("tt", "slow_cold", "fast_hot")
TP_WINDOW_S = 0.04


class EcgError(ValueError):
    pass


# GENERATOR
def _forcing(theta):
    total = 0.0
    for _, angle, amplitude, width in EVENTS:
        delta = (theta - angle + math.pi) % (2 * math.pi) - math.pi
        total -= amplitude * delta * math.exp(-delta * delta / (2 * width * width))
    return total


def whole_periods(duration, frequency, what):
    periods = duration * frequency
    if abs(periods - round(periods)) > 1e-9 or round(periods) < 1:
        raise EcgError(f"{what} of {frequency:g} Hz gives {periods:g} periods in {duration:g} s; the record must hold whole periods")


def synthesize(heart_rate_bpm=HEART_RATE_BPM, duration=RECORD_S, rate=SAMPLE_RATE_HZ,
               respiration_hz=RESPIRATION_HZ, wander=WANDER_V):
    """Time (s) and the cardiac and baseline parts of the differential electrode signal (V)."""
    whole_periods(duration, heart_rate_bpm / 60, "a heart rate")
    whole_periods(duration, respiration_hz, "a respiration")
    omega = 2 * math.pi * heart_rate_bpm / 60
    count = int(round(duration * rate))

    # z is carried as a cardiac and a baseline part, which add up to the paper's z because its
    # equation is linear in z; the cardiac part alone sets the scale
    def derivative(t, state):
        x, y, cardiac, baseline = state
        alpha = 1 - math.hypot(x, y)
        z0 = wander * math.sin(2 * math.pi * respiration_hz * t)
        return [alpha * x - omega * y,
                alpha * y + omega * x,
                _forcing(math.atan2(y, x)) - cardiac,
                -(baseline - z0)]

    # start at theta = -pi, half a beat before an R wave
    start = -math.pi - omega * WARMUP_S
    times = np.arange(count + 1) / rate
    solution = solve_ivp(derivative, (-WARMUP_S, duration), [math.cos(start), math.sin(start), 0.0, 0.0],
                         t_eval=times, max_step=0.005, rtol=1e-8, atol=1e-10)
    if not solution.success:
        raise EcgError(f"ECG integration failed: {solution.message}")
    cardiac, baseline = solution.y[2], solution.y[3]
    if abs(cardiac[-1] - cardiac[0]) > 1e-4 * np.ptp(cardiac):
        raise EcgError("the cardiac record is not periodic over its length")

    cardiac = cardiac[:-1]
    amplitude = np.mean(r_wave_amplitudes(cardiac, rate))
    return times[:-1], cardiac * R_WAVE_V / amplitude, baseline[:-1]


def r_peaks(record, rate):
    peaks, _ = find_peaks(record, height=np.min(record) + 0.6 * np.ptp(record), distance=int(0.3 * rate))
    if len(peaks) < 2:
        raise EcgError("fewer than two R peaks in the record")
    return peaks


def r_wave_amplitudes(record, rate, peaks=None):
    """Each R peak above the mean of a TP window half an RR interval before it; the record wraps."""
    if peaks is None:
        peaks = r_peaks(record, rate)
    interval = np.median(np.diff(peaks))
    half = int(round(TP_WINDOW_S * rate / 2))
    offsets = np.arange(-half, half + 1)
    windows = (peaks - int(round(interval / 2)))[:, None] + offsets
    return record[peaks] - np.take(record, windows, mode="wrap").mean(axis=1)


def r_wave_error_pct(output, cardiac, rate, gain=NOMINAL_GAIN):
    """Output R waves against gain times the input's, in percent; output peaks sought within 25 ms."""
    peaks = r_peaks(cardiac, rate)
    reach = int(round(0.025 * rate))
    windows = peaks[:, None] + np.arange(-reach, reach + 1)
    found = windows[np.arange(len(peaks)), np.argmax(np.take(output, windows, mode="wrap"), axis=1)]
    found %= len(output)
    measured = np.mean(r_wave_amplitudes(output, rate, found))
    expected = gain * np.mean(r_wave_amplitudes(cardiac, rate, peaks))
    return 100 * (measured / expected - 1)


# NOISE AND SPECTRA
def shaped_noise(density, count, rate, seed=NOISE_SEED):
    """Gaussian noise of a one-sided density (V/rtHz, a function of frequency), no DC."""
    white = np.random.default_rng(seed).standard_normal(count)
    frequency = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros(len(frequency))
    shape[1:] = _checked(density(frequency[1:]), len(frequency) - 1, "input_noise")
    if np.any(shape < 0):
        raise EcgError("input_noise returned a negative density")
    return np.fft.irfft(np.fft.rfft(white) * shape * math.sqrt(rate / 2), count)


def band_rms(record, rate, low=BAND_HZ[0], high=BAND_HZ[1]):
    spectrum = np.fft.rfft(record)
    frequency = np.fft.rfftfreq(len(record), 1 / rate)
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / len(record)


# The record is filtered as one period of a periodic input, with no padding. It holds whole
# beats, breaths and mains cycles, so the circular result is the settled response; padding
# would have to outlast the 240 s high-pass time constant at slow_cold.
def through(channel, record, rate):
    """The record through channel.transfer, with the DC bin cleared because Cin blocks DC."""
    frequency = np.fft.rfftfreq(len(record), 1 / rate)
    gain = np.zeros(len(frequency), dtype=complex)
    gain[1:] = _checked(channel.transfer(frequency[1:]), len(frequency) - 1, "transfer")
    return np.fft.irfft(np.fft.rfft(record) * gain, len(record))


def _checked(values, count, what):
    values = np.asarray(values)
    if values.shape != (count,) or not np.all(np.isfinite(values)):
        raise EcgError(f"channel.{what} must return {count} finite values")
    return values


def mains_residual(channel, cmrr_db, common_mode_rms=MAINS_CM_V / math.sqrt(2)):
    """Residual 50 Hz at the output (Vrms): common mode times the differential gain over the CMRR."""
    gain = abs(_checked(channel.transfer(np.array([MAINS_HZ])), 1, "transfer")[0])
    return common_mode_rms * gain / 10 ** (cmrr_db / 20)


# SIGNOFF RESULTS
def worst_cmrr(values_csv, corner, samples=CMRR_SAMPLES):
    """Lowest CMRR (dB) of the cmrr row's mismatch samples at one corner, and its place."""
    path = Path(values_csv)
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise EcgError(f"{path}: {error.strerror}")
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise EcgError(f"{path}: needs the columns row, where and value")

    found = {}
    for line in table:
        if line["row"] != "cmrr":
            continue
        place = re.fullmatch(r"(\S+) sample (\d+)", line["where"] or "")
        if not place or place[1] != corner:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise EcgError(f"{path}: cmrr at {line['where']}: not a number: {line['value']!r}")
        if not math.isfinite(value) or line.get("unit", "dB") != "dB":
            raise EcgError(f"{path}: cmrr at {line['where']}: {value} {line.get('unit')}, not a number of dB")
        found[int(place[2])] = (value, line["where"])

    # a sample that did not finish leaves no line, so count them
    if sorted(found) != list(range(1, samples + 1)):
        raise EcgError(f"{path}: cmrr at {corner}: {len(found)} samples found, samples 1 to {samples} expected")
    return min(found.values())


def load_channel(spec, corner):
    path = Path(spec) / "model" / corner / "model.json"
    if not path.is_file():
        raise EcgError(f"{path}: missing")
    try:
        from channel import Channel
    except ImportError as error:
        raise EcgError(f"{path}: the channel model cannot be imported: {error}")
    try:
        channel = Channel.load(path)
    except (ValueError, KeyError, TypeError) as error:
        raise EcgError(f"{path}: {error}")
    if channel.corner != corner:
        raise EcgError(f"{path}: holds corner {channel.corner!r}, not {corner!r}")
    return channel


# ONE CORNER
def electrode_signals(rate=SAMPLE_RATE_HZ):
    whole_periods(RECORD_S, MAINS_HZ, "mains")
    time_s, cardiac, baseline = synthesize(rate=rate)
    common_mode = MAINS_CM_V * np.sin(2 * math.pi * MAINS_HZ * time_s)
    return time_s, cardiac, baseline, common_mode


def corner_figures(channel, cmrr_db, signals, rate=SAMPLE_RATE_HZ, seed=NOISE_SEED):
    time_s, cardiac, baseline, common_mode = signals

    # the offset only reaches the DC bin, which through() clears
    differential = cardiac + baseline + ELECTRODE_OFFSET_V + common_mode / 10 ** (cmrr_db / 20)
    noise = shaped_noise(channel.input_noise, len(time_s), rate, seed)
    noise_out = through(channel, noise, rate)
    output = through(channel, differential, rate) + noise_out

    grid = np.geomspace(*BAND_HZ, 400)
    density = _checked(channel.input_noise(grid), len(grid), "input_noise")
    figures = {
        "noise_out_uvrms": band_rms(noise_out, rate) * 1e6,
        "noise_in_uvrms": band_rms(noise, rate) * 1e6,
        "noise_density_uvrms": noise_integral.integrate(grid, density) * 1e6,
        "mains_out_uvrms": mains_residual(channel, cmrr_db) * 1e6,
        "r_wave_error_pct": r_wave_error_pct(through(channel, cardiac, rate), cardiac, rate),
    }
    return figures, output


# PLOT
def plot(path, time_s, reference, outputs, title, start=10.0, beats=3):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    shown = (time_s >= start) & (time_s < start + beats * 60 / HEART_RATE_BPM)
    figure, axes = pyplot.subplots(len(outputs), 1, sharex=True, figsize=(7, 5.5), dpi=90)
    for axis, (corner, output) in zip(np.atleast_1d(axes), outputs.items()):
        axis.plot(time_s[shown], NOMINAL_GAIN * reference[shown] * 1e3, color="0.7", lw=1.5,
                  label=f"{NOMINAL_GAIN:g} x electrodes")
        axis.plot(time_s[shown], output[shown] * 1e3, color="C0", lw=0.7, label="output, noise and 50 Hz included")
        axis.set_ylabel(f"{corner}\nout - vref (mV)")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="upper right", fontsize=8)
    axes[-1].set_xlabel("time (s)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="60 s synthetic ECG through the channel model at each corner")
    parser.add_argument("spec", help="spec folder of a signoff run of the model and cmrr benches")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=CMRR_SAMPLES, help="mismatch samples of the cmrr row")
    parser.add_argument("--seed", type=int, default=NOISE_SEED)
    parser.add_argument("--png", help="plot of a few beats at every corner")
    args = parser.parse_args(argv)
    spec = Path(args.spec)
    run = spec.parent

    try:
        signals = electrode_signals()
        outputs = {}
        for corner in args.corner.split(","):
            channel = load_channel(spec, corner)
            cmrr_db, where = worst_cmrr(spec / "values.csv", corner, args.samples)
            figures, outputs[corner] = corner_figures(channel, cmrr_db, signals, seed=args.seed)
            print(f"{corner}: model estimate from {spec / 'model' / corner / 'model.json'}, transient noise seed "
                  f"{args.seed}, CMRR {cmrr_db:.2f} dB at {where} of {spec / 'values.csv'}")
            print(f"{corner}.cmrr_db = {cmrr_db:.2f}")
            for name, value in figures.items():
                print(f"{corner}.{name} = {value:.4g}")
    except (OSError, EcgError, noise_integral.SpectrumError) as error:
        print(f"ecg: {error}", file=sys.stderr)
        return 1

    if args.png:
        date = time.strftime("%Y-%m-%d", time.gmtime((spec / "values.csv").stat().st_mtime))
        plot(args.png, signals[0], signals[1] + signals[2], outputs,
             f"Synthetic ECG through the channel, model estimate (run {run}, {date}, noise seed {args.seed})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
