#!/usr/bin/env python3
"""THD of a 3 mV, 10 Hz input at the output level that the feedback pseudo-resistor settles to."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent / "model"))

import ota_devices  # noqa: E402
import thd  # noqa: E402
from bench import BenchError, figures, need  # noqa: E402  (the model bench's reading of printed figures)

FREQUENCY = 10.0
PERIODS = 2
GAIN = 100.0
FEEDBACK_CAPACITANCE = 300e-15
RESIDUAL_LIMIT_V = 5e-3
SETTLED_RUNS = 3
POINTS_PER_PERIOD = 1000

# pseudo-resistor scan: offsets of the far end in V, then rounds of finer points inside the bracket
COARSE_OFFSETS = (-0.3, -0.1, -0.03, -0.01, 0.0, 0.01, 0.03, 0.1, 0.3)
FINE_POINTS = 5
BRACKET_V = 10e-3  # interpolation inside 10 mV is within 1 mV; finer rounds at slow_cold disagreed by more
SETTLE_V = 0.5e-3
REPEATS = (5, 10, 20)  # drive repetitions, more where the inner node settles slowly (slow_cold)

# The scan's mean currents are fA and less, far under ngspice's default abstol of 1 pA; with
# these tolerances they agree with reltol=1e-6 to 1e-4 of their value. gmin is the channel
# decks' (benches/fixture.spice): at slow_cold the default 1e-12 S across the devices' junctions
# passes more current than the pseudo-resistor itself. trtol=1 is the channel decks' too: at
# slow_cold the scan with 300 mV across a pair stopped with "timestep too small" 0.93 s into 1 s,
# and with trtol=1 it finishes with the same mean currents to 1e-4 (doc/failures.md).
SCAN_OPTIONS = "method=gear reltol=1e-4 abstol=1e-18 vntol=1e-6 gmin=1e-15 trtol=1"

NGSPICE_ERROR = re.compile(ota_devices.NGSPICE_ERROR.pattern + r"|checkvalid|timestep too small", re.IGNORECASE)


# WAVEFORMS
def window(time, value, frequency=FREQUENCY, periods=PERIODS, points=POINTS_PER_PERIOD):
    """Uniform samples of the last whole periods, with the drift of their period means taken out so that they repeat.

    Returns the sample times from zero, the samples, and the drift rate in V/s.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    length = periods / frequency
    if not time[-1] - time[0] >= length * (1 - 1e-9):
        raise BenchError(f"waveform of {time[-1] - time[0]:.4g} s is shorter than {periods} periods of {frequency} Hz")
    start = time[-1] - length
    grid = start + np.arange(periods * points) * length / (periods * points)
    samples = np.interp(grid, time, value)
    means = samples.reshape(periods, points).mean(axis=1)
    drift = np.polyfit(np.arange(periods) / frequency, means, 1)[0]
    return grid - start, samples - drift * (grid - grid.mean()), drift


def pwl(time, value, period):
    """A source value that repeats the samples with the given period, closed on its first value."""
    pairs = [f"{t:.9g} {v:.9g}" for t, v in zip([*time, period], [*value, value[0]])]
    lines = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "pwl(\n+ " + "\n+ ".join(lines) + "\n+ ) r=0"


def read(path):
    try:
        return thd.read_waveform(path)
    except thd.WaveformError as error:
        raise BenchError(str(error))


# ZERO OF THE MEAN CURRENT
def zero_offset(offsets, currents):
    """Offset where the mean current crosses zero, interpolated in the one bracket of sign change."""
    if len(offsets) != len(currents) or len(offsets) < 2:
        raise BenchError(f"{len(offsets)} offsets against {len(currents)} currents")
    order = np.argsort(offsets)
    offsets, currents = np.asarray(offsets, dtype=float)[order], np.asarray(currents, dtype=float)[order]
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(offsets)):
        raise BenchError("mean current or offset is not a number")
    if np.any(np.diff(offsets) <= 0):
        raise BenchError("an offset is listed twice")
    exact = np.flatnonzero(currents == 0)
    changes = np.count_nonzero(np.diff(np.sign(currents[currents != 0])))
    if changes > 1 or len(exact) > 1:
        raise BenchError(f"mean current changes sign more than once over {offsets.min():g} to {offsets.max():g} V")
    if len(exact):
        return float(offsets[exact[0]])
    if changes == 0:
        raise BenchError(f"mean current does not cross zero over {offsets.min():g} to {offsets.max():g} V: unbracketed")
    index = int(np.flatnonzero(np.diff(np.sign(currents)))[0])
    low, high = currents[index], currents[index + 1]
    return float(offsets[index] + (offsets[index + 1] - offsets[index]) * low / (low - high))


def bracket(offsets, currents):
    """The two neighbouring offsets whose mean currents have opposite signs (or the one with zero current, twice)."""
    zero = zero_offset(offsets, currents)
    ordered = sorted(offsets)
    low = max((offset for offset in ordered if offset <= zero), default=zero)
    high = min((offset for offset in ordered if offset >= zero), default=zero)
    return low, high


def settled_offset(measure, coarse=COARSE_OFFSETS, points=FINE_POINTS, width=BRACKET_V, repeats=REPEATS):
    """Zero of the mean current, by a coarse grid and then finer grids inside the bracket.

    measure(offsets, repeats) returns the mean current at each offset over the last and the
    next-to-last of that many repetitions of the drive; the zero must agree between the two to
    SETTLE_V, with the fewest repetitions of REPEATS that bring it there, and no fewer in the
    finer rounds.
    """
    offsets, tried = list(coarse), 0
    while True:
        # a finer round keeps the repetitions that settled the round before
        for tried, count in enumerate(repeats[tried:], tried):
            last, before = measure(offsets, count)
            zero, previous = zero_offset(offsets, last), zero_offset(offsets, before)
            if abs(zero - previous) <= SETTLE_V:
                break
        else:
            raise BenchError(f"the pseudo-resistor's inner node has not settled after {repeats[-1]} repetitions: zero at "
                             f"{zero * 1e3:.2f} mV in the last, {previous * 1e3:.2f} mV in the one before")
        low, high = bracket(offsets, last)
        if high - low <= width:
            return zero
        offsets = list(low + (high - low) * np.arange(1, points + 1) / (points + 1))
        offsets = [low, *offsets, high]


# PSEUDO-RESISTOR DECK
def scan_deck(includes, near, far, well, offsets, repeats):
    """pseudo_res instances from a driven near end to the far end plus an offset each, the near
    device's well on the recorded well node and the far device's on its own end, with their mean
    currents from near to far over the last two repetitions of the drive."""
    period = PERIODS / FREQUENCY
    lines = ["Ascivo linear: mean current of the pseudo-resistor against the far end's offset",
             *(f".include {path}" for path in includes),
             f"vnear near 0 {pwl(near[0], near[1], period)}",
             f"vfar far 0 {pwl(far[0], far[1], period)}",
             f"vwell well 0 {pwl(well[0], well[1], period)}"]
    for index, offset in enumerate(offsets):
        lines += [f"vsense{index} near a{index} 0", f"voffset{index} b{index} far {offset:.9g}",
                  f"xpr{index} a{index} b{index} well b{index} pseudo_res"]
    stop = repeats * period
    spacing = 1 / (FREQUENCY * POINTS_PER_PERIOD)
    lines += [f".options {SCAN_OPTIONS}", ".control",
              "save " + " ".join(f"i(vsense{index})" for index in range(len(offsets))),
              f"tran {spacing:.6g} {stop:.6g} 0 {spacing:.6g}"]
    for index in range(len(offsets)):
        for name, begin in (("last", stop - period), ("before", stop - 2 * period)):
            lines += [f"meas tran charge_{name}_{index} integ i(vsense{index}) from={begin:.6g} to={begin + period:.6g}",
                      f"let current_{name}_{index} = charge_{name}_{index} / {period:.6g}",
                      f'echo "current_{name}_{index} = $&current_{name}_{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# SIMULATION
def run_deck(folder, name, text):
    """Write a deck, run ngspice in its folder and return the name = number lines it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {result.returncode}; {errors[:3]}")
    return figures(result.stdout)


class Bench:
    def __init__(self, work, header, netlist, far_end, well_node, rest_node, deck):
        self.work, self.header, self.netlist = Path(work).resolve(), Path(header).resolve(), Path(netlist).resolve()
        self.far_end, self.well_node, self.rest_node, self.deck = far_end, well_node, rest_node, deck
        self.scans = 0

    def channel(self, name, level_step):
        """Channel run with the tone and a step of the output's level; its waveforms and restore pulses."""
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        settings = folder / "settings.spice"
        settings.write_text(f".control\nset far_end = {self.far_end}\nset well_node = {self.well_node}\nset rest_node = {self.rest_node}\n"
                            f"alterparam level_step = {level_step:.9g}\n.endc\n")
        values = run_deck(folder, name, ota_devices.compose(self.deck, self.header, self.netlist, settings))
        if "restore_pulses" not in values:
            raise BenchError(f"{name}: the run did not start from the checked operating point")
        waveforms = {key: read(folder / f"linear_{key}.txt") for key in ("out", "rest", "near", "far", "well")}
        return waveforms, values["restore_pulses"]

    def scan(self, waveforms):
        """Offset of the far end that brings the pseudo-resistor's mean current to zero, and the mean current at no offset."""
        near = window(*waveforms["near"])[:2]
        far = window(*waveforms["far"])[:2]
        well = window(*waveforms["well"])[:2]
        self.scans += 1
        folder = self.work / f"scan_{self.scans}"
        rounds, at_zero = 0, {}

        def measure(offsets, repeats):
            nonlocal rounds
            rounds += 1
            values = run_deck(folder, f"round_{rounds}", scan_deck((self.header, self.netlist), near, far, well, offsets, repeats))
            last = [need(values, f"current_last_{index}", "scan") for index in range(len(offsets))]
            before = [need(values, f"current_before_{index}", "scan") for index in range(len(offsets))]
            at_zero.update((offset, current) for offset, current in zip(offsets, last) if offset == 0)
            return last, before

        offset = settled_offset(measure)
        return offset, at_zero.get(0.0, math.nan)


# LEVEL
def next_step(runs):
    """Differential input step for the next run, from (step, residual) pairs of the runs so far: where
    the residual extrapolates to zero through the last two runs, or else the last step plus the
    residual brought back to the input."""
    step, residual = runs[-1]
    if len(runs) > 1:
        previous_step, previous_residual = runs[-2]
        if residual != previous_residual and step != previous_step:
            return step - residual * (step - previous_step) / (residual - previous_residual)
    return step + residual / GAIN


# FIGURES
def report(thd_value, level, rest, residual, pulses, low, high, current, drift):
    """The bench's lines, and why thd_pct is left out when the level did not settle."""
    lines = [f"rise_mv = {(level - rest) * 1e3:.3f}", f"level_v = {level:.4f}", f"residual_mv = {residual * 1e3:.3f}",
             f"restore_pulses = {pulses:g}", f"out_min_v = {low:.4f}", f"out_max_v = {high:.4f}"]

    # cross-check from the run from rest: the scan's mean current against Cf times the drift
    lines += [f"pseudo_res_fa = {current * 1e15:.4g}", f"cf_drift_fa = {FEEDBACK_CAPACITANCE * drift * 1e15:.4g}"]
    if not abs(residual) <= RESIDUAL_LIMIT_V:
        return lines, (f"the output's level is {residual * 1e3:.2f} mV from where the pseudo-resistor's mean current is "
                       f"zero, over the {RESIDUAL_LIMIT_V * 1e3:g} mV allowed: no THD at the settled level")
    return [f"thd_pct = {thd_value:.4f}", *lines], None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--far-end", default="xdut.fb", help="node at the far end of gn's pseudo-resistor")
    parser.add_argument("--well", default="xdut.vcm", help="node of the well of that pseudo-resistor's device on gn")
    parser.add_argument("--rest", default="vref", help="node at the output's resting level")
    parser.add_argument("--deck", default=str(BENCHES / "linear.sp"))
    args = parser.parse_args(argv)

    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"linear: {missing.args[0]} is not set; run this as a signoff command bench", file=sys.stderr)
        return 2

    try:
        bench = Bench(work, header, netlist, args.far_end, args.well, args.rest, args.deck)

        # TONE FROM REST
        waveforms, pulses = bench.channel("tone", 0.0)
        residual, current = bench.scan(waveforms)
        _time, out, drift = window(*waveforms["out"])
        runs = [(0.0, residual)]

        # TONE AT THE SETTLED LEVEL
        # The output's shape changes with its level (clipping nears at slow_cold), so the level is
        # sought again from each run's own waveforms, a few runs at most.
        for run in range(1, SETTLED_RUNS + 1):
            step = next_step(runs)
            waveforms, pulses = bench.channel(f"settled_{run}", step)
            residual, _current = bench.scan(waveforms)
            runs.append((step, residual))
            if abs(residual) <= RESIDUAL_LIMIT_V:
                break

        time, out = waveforms["out"]
        level = float(np.mean(window(time, out)[1])) + residual
        rest = float(np.mean(window(*waveforms["rest"])[1]))
        kept = time >= time[-1] - PERIODS / FREQUENCY
        thd_value = thd.thd_pct(time, out, FREQUENCY, time[-1] - PERIODS / FREQUENCY)
    except (BenchError, thd.WaveformError, OSError, ota_devices.NetlistError) as error:
        print(f"linear: {error}", file=sys.stderr)
        return 1

    lines, refusal = report(thd_value, level, rest, residual, pulses, out[kept].min(), out[kept].max(), current, drift)
    print("\n".join([*lines, f"channel_runs = {len(runs)}"]))
    if refusal:
        print(f"linear: {refusal}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
