import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import thd  # noqa: E402

OMEGA = 2 * math.pi * 10


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "thd.py"), *map(str, args)],
                          capture_output=True, text=True)


def output(harmonics, drift=0.0, seed=1):
    """0.4 s of a 10 Hz output on uneven time steps, as ngspice writes it."""
    steps = np.random.default_rng(seed).uniform(0.5e-6, 10e-6, 80000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 0.4], 0.4)
    value = 0.449 + drift * np.exp(-time / 0.37)
    for k, (amplitude, phase) in harmonics.items():
        value = value + amplitude * np.sin(k * OMEGA * time + phase)
    return time, value


def write(path, time, value):
    path.write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(time, value)))


def folder_of(tmp_path, thd_by_token):
    for token, percent in thd_by_token.items():
        write(tmp_path / f"linearity_{token}.txt", *output({1: (0.1, 0.0), 3: (percent * 1e-3, 0.7)}))
    return tmp_path


# KNOWN ANSWERS
def test_third_harmonic_gives_its_thd():
    assert thd.thd_pct(*output({1: (0.2, 0.0), 3: (0.01, 0.4)}), 10, 0.2) == pytest.approx(5.0, rel=0.01)
    assert thd.thd_pct(*output({1: (0.2, 0.0), 3: (0.005, 2.0)}), 10, 0.2) == pytest.approx(2.5, rel=0.01)


def test_harmonics_add_in_power():
    waveform = output({1: (0.1, 0.3), 2: (0.003, 1.0), 3: (0.004, -0.5)})
    assert thd.thd_pct(*waveform, 10, 0.2) == pytest.approx(5.0, rel=0.01)


def test_pure_sine_gives_near_zero():
    assert thd.thd_pct(*output({1: (0.3, 0.2)}), 10, 0.2) < 0.001


def test_tenth_harmonic_counts_and_eleventh_does_not():
    assert thd.thd_pct(*output({1: (0.1, 0.0), 10: (0.002, 0.0)}), 10, 0.2) == pytest.approx(2.0, rel=0.01)
    assert thd.thd_pct(*output({1: (0.1, 0.0), 11: (0.002, 0.0)}), 10, 0.2) < 0.01


def test_offset_and_high_pass_settling_do_not_count():
    waveform = output({1: (0.1, 0.0)}, drift=0.01)
    assert thd.thd_pct(*waveform, 10, 0.2) < 0.01


def test_window_is_whole_periods_before_the_end():
    time, value = output({1: (0.1, 0.0), 3: (0.002, 0.0)})
    early = time < 0.2
    value[early] += 0.01 * np.sin(2 * OMEGA * time[early])
    assert thd.thd_pct(time, value, 10, 0.15) == pytest.approx(2.0, rel=0.01)
    assert thd.thd_pct(time, value, 10, 0.05) > 3.0


# RANGE
def test_range_is_last_amplitude_before_thd_passes_the_limit():
    rising = {1.0: 0.1, 2.0: 0.4, 3.0: 0.9, 4.0: 1.6}
    assert thd.linear_range(rising) == 3.0
    assert thd.linear_range(dict(reversed(list(rising.items())))) == 3.0


def test_range_stops_at_an_early_failure():
    early = {1.0: 0.2, 2.0: 1.3, 3.0: 0.6, 4.0: 0.8}
    assert thd.linear_range(early) == 1.0
    assert thd.linear_range(dict(reversed(list(early.items())))) == 1.0


def test_range_takes_the_limit_itself():
    assert thd.linear_range({1.0: 0.5, 2.0: 1.0, 3.0: 1.01}) == 2.0


def test_range_treats_nan_as_failure():
    assert thd.linear_range({1.0: 0.5, 2.0: math.nan, 3.0: 0.7}) == 1.0


def test_range_is_none_when_the_smallest_fails():
    assert thd.linear_range({1.0: 1.5, 2.0: 0.5}) is None


# COMMAND
def test_command_prints_thd_and_range(tmp_path):
    folder = folder_of(tmp_path, {"1.0": 0.5, "2.2": 0.8, "3.0": 2.0})
    result = run(folder, "--frequency", 10, "--settle", 0.2, "2.2", "1.0", "3.0")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "thd_pct_2p2 = 0.8000"
    assert lines[1] == "thd_pct_1p0 = 0.5000"
    assert lines[2] == "thd_pct_3p0 = 2.0000"
    assert lines[3] == "linear_range_mv = 2.2"


def test_command_fails_when_no_amplitude_meets_the_limit(tmp_path):
    folder = folder_of(tmp_path, {"1.0": 1.2, "2.0": 3.0})
    result = run(folder, "--frequency", 10, "--settle", 0.2, "1.0", "2.0")
    assert result.returncode != 0
    assert "no amplitude" in result.stderr
    assert "linear_range_mv" not in result.stdout


# BAD INPUT
def test_missing_file_fails(tmp_path):
    folder = folder_of(tmp_path, {"1.0": 0.5})
    result = run(folder, "--frequency", 10, "--settle", 0.2, "1.0", "2.0")
    assert result.returncode != 0
    assert "linearity_2.0.txt" in result.stderr
    assert "linear_range_mv" not in result.stdout


def test_empty_file_fails():
    with pytest.raises(thd.WaveformError):
        thd.read_waveform(CASES / "thd_empty" / "linearity_1.0.txt")
    result = run(CASES / "thd_empty", "--frequency", 10, "--settle", 0.2, "1.0")
    assert result.returncode != 0
    assert "fewer than two points" in result.stderr


def test_garbled_file_fails():
    with pytest.raises(thd.WaveformError):
        thd.read_waveform(CASES / "thd_garbled" / "linearity_1.0.txt")
    result = run(CASES / "thd_garbled", "--frequency", 10, "--settle", 0.2, "1.0")
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "linear_range_mv" not in result.stdout


def test_falling_times_fail(tmp_path):
    time, value = output({1: (0.1, 0.0)})
    write(tmp_path / "reversed.txt", time[::-1], value)
    with pytest.raises(thd.WaveformError):
        thd.read_waveform(tmp_path / "reversed.txt")


def test_run_shorter_than_two_periods_after_settling_fails():
    time, value = output({1: (0.1, 0.0)})
    short = time <= 0.38
    with pytest.raises(thd.WaveformError):
        thd.thd_pct(time[short], value[short], 10, 0.2)


def test_flat_output_fails():
    time = np.linspace(0, 0.4, 4001)
    with pytest.raises(thd.WaveformError):
        thd.thd_pct(time, np.full_like(time, 0.449), 10, 0.2)
