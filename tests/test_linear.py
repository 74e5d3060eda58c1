import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import linear  # noqa: E402

OMEGA = 2 * math.pi * 10


def pseudo_resistor(centre, scale=0.05, conductance=1e-13):
    """Mean current of an odd I-V about a centre voltage, driven by a 0.3 V, 10 Hz swing plus an offset."""
    phase = np.linspace(0, 2 * np.pi, 4000, endpoint=False)

    def measure(offsets, repeats):
        currents = [conductance * scale * np.mean(np.sinh((-0.3 * np.sin(phase) - offset - centre) / scale))
                    for offset in offsets]
        return currents, currents
    return measure


# KNOWN ANSWERS
def test_zero_is_where_the_odd_current_is_centred():
    assert linear.settled_offset(pseudo_resistor(-0.012)) == pytest.approx(0.012, abs=0.2e-3)
    assert linear.settled_offset(pseudo_resistor(0.047)) == pytest.approx(-0.047, abs=0.2e-3)


def test_zero_found_past_the_first_coarse_point():
    assert linear.settled_offset(pseudo_resistor(-0.2)) == pytest.approx(0.2, abs=0.2e-3)


def test_zero_is_linear_between_the_bracketing_offsets():
    assert linear.zero_offset([0.0, 0.01], [3e-15, -1e-15]) == pytest.approx(0.0075)
    assert linear.zero_offset([0.01, 0.0], [-1e-15, 3e-15]) == pytest.approx(0.0075)
    assert linear.zero_offset([-0.02, -0.01, 0.0], [-2e-15, -1e-15, 1e-15]) == pytest.approx(-0.005)


def test_zero_taken_in_either_order_of_the_offsets():
    offsets = [-0.1, -0.03, 0.0, 0.03, 0.1]
    currents = [5e-15, 1e-15, -0.5e-15, -2e-15, -9e-15]
    expected = linear.zero_offset(offsets, currents)
    assert expected == pytest.approx(-0.01)
    assert linear.zero_offset(offsets[::-1], currents[::-1]) == pytest.approx(expected)
    assert linear.bracket(offsets[::-1], currents[::-1]) == (-0.03, 0.0)


def test_zero_current_on_a_grid_point_is_that_point():
    assert linear.zero_offset([-0.01, 0.0, 0.01], [1e-15, 0.0, -1e-15]) == 0.0
    assert linear.bracket([-0.01, 0.0, 0.01], [1e-15, 0.0, -1e-15]) == (0.0, 0.0)


def test_first_step_brings_the_residual_back_to_the_input():
    assert linear.next_step([(0.0, 0.02)]) == pytest.approx(0.2e-3)
    assert linear.next_step([(0.0, -0.02)]) == pytest.approx(-0.2e-3)


def test_next_step_extrapolates_the_residual_through_two_runs():
    assert linear.next_step([(0.0, 0.02), (0.2e-3, 0.005)]) == pytest.approx(0.2e-3 / 0.75)
    assert linear.next_step([(0.2e-3, 0.005), (0.0, 0.02)]) == pytest.approx(0.2e-3 / 0.75)
    assert linear.next_step([(0.0, -0.076), (-0.76e-3, -0.02)]) == pytest.approx(-0.76e-3 * 0.076 / 0.056)


def test_next_step_with_an_unchanged_residual_adds_it():
    assert linear.next_step([(0.0, 0.01), (0.1e-3, 0.01)]) == pytest.approx(0.2e-3)


# WAVEFORMS
def test_window_keeps_the_last_two_periods_and_takes_out_the_drift():
    time = np.linspace(0, 0.4, 40001)
    value = 0.45 + 0.3 * np.sin(OMEGA * time) + 0.02 * time
    grid, samples, drift = linear.window(time, value)
    assert drift == pytest.approx(0.02, rel=1e-3)
    assert grid[0] == 0 and grid[-1] == pytest.approx(0.2, abs=1e-3)
    assert np.mean(samples) == pytest.approx(0.45 + 0.02 * 0.3, abs=1e-6)
    assert abs(samples[-1] - samples[0]) < 0.3 * OMEGA * (grid[1] - grid[0]) * 1.01


def test_window_shorter_than_two_periods_fails():
    time = np.linspace(0, 0.15, 1501)
    with pytest.raises(linear.BenchError):
        linear.window(time, np.sin(OMEGA * time))


def test_drive_repeats_closed_on_its_first_value():
    text = linear.pwl([0.0, 0.1], [0.3, -0.3], 0.2)
    assert text.startswith("pwl(") and text.endswith(") r=0")
    numbers = [float(field) for field in text.replace("pwl(", "").replace(") r=0", "").replace("+", "").split()]
    assert numbers == [0.0, 0.3, 0.1, -0.3, 0.2, 0.3]


# BAD INPUT
def test_unbracketed_zero_fails():
    with pytest.raises(linear.BenchError, match="unbracketed"):
        linear.zero_offset([-0.1, 0.0, 0.1], [3e-15, 2e-15, 1e-15])
    with pytest.raises(linear.BenchError, match="unbracketed"):
        linear.settled_offset(pseudo_resistor(-0.5))


def test_current_that_turns_twice_fails():
    with pytest.raises(linear.BenchError):
        linear.zero_offset([-0.1, 0.0, 0.1, 0.2], [1e-15, -1e-15, 1e-15, -1e-15])


def test_missing_or_garbled_current_fails():
    with pytest.raises(linear.BenchError):
        linear.zero_offset([-0.1, 0.0, 0.1], [1e-15, math.nan, -1e-15])
    with pytest.raises(linear.BenchError):
        linear.zero_offset([-0.1, 0.0, 0.1], [1e-15, -1e-15])
    with pytest.raises(linear.BenchError):
        linear.need({"current_last_0": 1e-15}, "current_last_1", "scan")


def test_unsettled_inner_node_fails():
    now, earlier = pseudo_resistor(-0.010), pseudo_resistor(-0.012)

    def drifting(offsets, repeats):
        return now(offsets, repeats)[0], earlier(offsets, repeats)[0]
    with pytest.raises(linear.BenchError, match="not settled"):
        linear.settled_offset(drifting)


def test_more_repetitions_where_the_inner_node_settles_slowly():
    settled, drifting = pseudo_resistor(-0.052), pseudo_resistor(-0.055)
    asked = []

    def measure(offsets, repeats):
        asked.append(repeats)
        return settled(offsets, repeats)[0], (drifting if repeats < 10 else settled)(offsets, repeats)[0]
    assert linear.settled_offset(measure) == pytest.approx(0.052, abs=0.5e-3)
    assert asked[:2] == [5, 10]
    assert set(asked[2:]) == {10}


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(linear.BenchError):
        linear.read(tmp_path / "linear_out.txt")
    with pytest.raises(linear.BenchError):
        linear.read(CASES / "thd_garbled" / "linearity_1.0.txt")


def test_figures_skip_lines_that_are_no_figure():
    values = linear.figures("current_last_0 = -2.0e-18\nnote = none\nrestore_pulses = 0\ncharge = 1 from= 0\n")
    assert values == {"current_last_0": -2.0e-18, "restore_pulses": 0.0}


# REPORT
def test_report_gives_thd_when_the_level_settled():
    lines, refusal = linear.report(0.42, 0.47, 0.449, 1e-3, 0, 0.17, 0.77, -2e-18, -6e-5)
    assert refusal is None
    assert lines[0] == "thd_pct = 0.4200"
    assert "rise_mv = 21.000" in lines and "residual_mv = 1.000" in lines


def test_report_withholds_thd_when_the_level_did_not_settle():
    for residual in (6e-3, -6e-3, math.nan):
        lines, refusal = linear.report(0.42, 0.47, 0.449, residual, 0, 0.17, 0.77, -2e-18, -6e-5)
        assert refusal and "no THD" in refusal
        assert not any(line.startswith("thd_pct") for line in lines)


def test_command_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "linear.py")], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "thd_pct" not in result.stdout


def test_command_with_a_missing_netlist_fails(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "linear.py")], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert "thd_pct" not in result.stdout
