import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import ecg  # noqa: E402

RATE = ecg.SAMPLE_RATE_HZ
COUNT = int(ecg.RECORD_S * RATE)


class StandIn:
    """One-pole band-pass channel with a given input-referred density."""

    def __init__(self, gain=100.0, high_pass=1e-4, low_pass=1e7, density=None, corner="tt"):
        self.gain, self.high_pass, self.low_pass, self.corner = gain, high_pass, low_pass, corner
        self.density = density or (lambda frequency: np.full(len(frequency), 100e-9))

    def transfer(self, frequency):
        s = 1j * np.asarray(frequency, dtype=float)
        return self.gain * (s / self.high_pass) / (1 + s / self.high_pass) / (1 + s / self.low_pass)

    def input_noise(self, frequency):
        return self.density(np.asarray(frequency, dtype=float))


@pytest.fixture(scope="module")
def record():
    return ecg.synthesize()


def beat_levels(cardiac, peaks, rate, offset_s):
    return np.array([cardiac[(peak + int(round(offset_s * rate))) % len(cardiac)] for peak in peaks])


# GENERATOR
def test_rr_interval_at_60_bpm(record):
    time_s, cardiac, _ = record
    peaks = ecg.r_peaks(cardiac, RATE)
    assert len(peaks) == 60
    assert np.all(np.abs(np.diff(time_s[peaks]) - 1.0) <= 1 / RATE)
    assert time_s[peaks[0]] == pytest.approx(0.5, abs=0.005)


def test_rr_interval_at_75_bpm():
    time_s, cardiac, _ = ecg.synthesize(heart_rate_bpm=75)
    peaks = ecg.r_peaks(cardiac, RATE)
    assert len(peaks) == 75
    assert np.all(np.abs(np.diff(time_s[peaks]) - 0.8) <= 1 / RATE)


def test_r_wave_is_1_mv_above_tp_level(record):
    _, cardiac, _ = record
    peaks = np.array([second * 1000 + np.argmax(cardiac[second * 1000:(second + 1) * 1000]) for second in range(60)])
    tp = np.array([cardiac[(peak - 520) % COUNT:(peak - 480) % COUNT].mean() for peak in peaks[1:]])
    assert np.all(np.abs(cardiac[peaks[1:]] - tp - 1e-3) < 2e-6)


def test_wave_signs(record):
    _, cardiac, _ = record
    peaks = ecg.r_peaks(cardiac, RATE)
    tp = beat_levels(cardiac, peaks, RATE, -0.5)
    assert np.all(beat_levels(cardiac, peaks, RATE, -1 / 6) > tp + 0.1e-3)    # P
    assert np.all(beat_levels(cardiac, peaks, RATE, -1 / 24) < tp - 0.05e-3)  # Q
    assert np.all(beat_levels(cardiac, peaks, RATE, 1 / 24) < tp - 0.05e-3)   # S
    assert np.all(beat_levels(cardiac, peaks, RATE, 0.25) > tp + 0.1e-3)      # T


def test_baseline_wander_is_z0_through_the_z_equation(record):
    _, _, baseline = record
    expected = ecg.WANDER_V / math.sqrt(2) / math.hypot(1, 2 * math.pi * ecg.RESPIRATION_HZ)
    assert np.sqrt(np.mean(baseline ** 2)) == pytest.approx(expected, rel=0.002)
    assert ecg.band_rms(baseline, RATE, 0.24, 0.26) == pytest.approx(expected, rel=0.002)


def test_record_must_hold_whole_periods():
    with pytest.raises(ecg.EcgError):
        ecg.synthesize(heart_rate_bpm=72.5)
    with pytest.raises(ecg.EcgError):
        ecg.synthesize(respiration_hz=0.26)


# NOISE
def flat(frequency):
    return np.full(len(frequency), 100e-9)


def flicker(frequency):
    return 1e-6 / np.sqrt(frequency)


@pytest.mark.parametrize("density, expected", [
    (flat, 100e-9 * math.sqrt(249.5)),
    (flicker, 1e-6 * math.sqrt(math.log(500))),
])
def test_noise_rms_matches_density_integral(density, expected):
    noise = ecg.shaped_noise(density, COUNT, RATE)
    assert ecg.band_rms(noise, RATE) == pytest.approx(expected, rel=0.03)


def test_doubled_density_misses_the_integral():
    noise = ecg.shaped_noise(lambda frequency: 2 * flat(frequency), COUNT, RATE)
    assert ecg.band_rms(noise, RATE) != pytest.approx(100e-9 * math.sqrt(249.5), rel=0.03)
    assert ecg.band_rms(noise, RATE) == pytest.approx(200e-9 * math.sqrt(249.5), rel=0.03)


def test_noise_seed_is_fixed():
    first = ecg.shaped_noise(flat, COUNT, RATE)
    assert np.array_equal(first, ecg.shaped_noise(flat, COUNT, RATE))
    assert not np.allclose(first, ecg.shaped_noise(flat, COUNT, RATE, seed=2))


def test_negative_density_fails():
    with pytest.raises(ecg.EcgError):
        ecg.shaped_noise(lambda frequency: -flat(frequency), COUNT, RATE)


# CHANNEL
def test_tone_through_high_pass_is_settled():
    channel = StandIn(high_pass=0.43)
    time_s = np.arange(COUNT) / RATE
    output = ecg.through(channel, np.sin(2 * math.pi * 0.5 * time_s), RATE)
    assert np.max(np.abs(output)) == pytest.approx(abs(channel.transfer([0.5])[0]), rel=1e-6)


def test_offset_is_blocked(record):
    output = ecg.through(StandIn(), np.full(COUNT, ecg.ELECTRODE_OFFSET_V), RATE)
    assert np.max(np.abs(output)) < 1e-12


def test_mains_residual_for_known_cmrr():
    channel = StandIn()
    assert ecg.mains_residual(channel, 80.0) == pytest.approx(10e-3 / math.sqrt(2) * 100 / 1e4, rel=1e-6)
    assert ecg.mains_residual(channel, 60.0) == pytest.approx(10 * ecg.mains_residual(channel, 80.0), rel=1e-9)

    time_s = np.arange(COUNT) / RATE
    common_mode = ecg.MAINS_CM_V * np.sin(2 * math.pi * 50 * time_s)
    output = ecg.through(channel, common_mode / 1e4, RATE)
    assert ecg.band_rms(output, RATE, 49.9, 50.1) == pytest.approx(ecg.mains_residual(channel, 80.0), rel=1e-6)


@pytest.mark.parametrize("gain, error", [(98.0, -2.0), (103.0, 3.0)])
def test_r_wave_error_for_known_gain(record, gain, error):
    _, cardiac, _ = record
    output = ecg.through(StandIn(gain=gain), cardiac, RATE)
    assert ecg.r_wave_error_pct(output, cardiac, RATE) == pytest.approx(error, abs=0.02)


def test_r_wave_error_of_a_low_pass_is_negative(record):
    _, cardiac, _ = record
    output = ecg.through(StandIn(low_pass=40.0), cardiac, RATE)
    assert ecg.r_wave_error_pct(output, cardiac, RATE) < -1


def test_corner_figures(record):
    signals = ecg.electrode_signals()
    figures, output = ecg.corner_figures(StandIn(), 80.0, signals)
    assert figures["noise_in_uvrms"] == pytest.approx(1.58, rel=0.03)
    assert figures["noise_out_uvrms"] == pytest.approx(100 * figures["noise_in_uvrms"], rel=1e-3)
    assert figures["noise_density_uvrms"] == pytest.approx(1.5796, rel=1e-3)
    assert figures["mains_out_uvrms"] == pytest.approx(70.71, rel=1e-3)
    assert abs(figures["r_wave_error_pct"]) < 0.02
    assert abs(np.mean(output)) < 1e-9


def test_channel_returning_nan_fails():
    channel = StandIn()
    channel.transfer = lambda frequency: np.full(len(frequency), np.nan)
    with pytest.raises(ecg.EcgError):
        ecg.through(channel, np.zeros(COUNT), RATE)


# CMRR FROM VALUES.CSV
def reversed_case(tmp_path):
    lines = (CASES / "ecg_values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    return path


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_cmrr_is_the_lowest_sample_of_its_corner(tmp_path, order):
    path = CASES / "ecg_values.csv" if order == "as written" else reversed_case(tmp_path)
    assert ecg.worst_cmrr(path, "tt", samples=3) == (79.1412, "tt sample 2")
    assert ecg.worst_cmrr(path, "fast_hot", samples=3) == (70.25, "fast_hot sample 3")


def test_missing_sample_fails():
    with pytest.raises(ecg.EcgError):
        ecg.worst_cmrr(CASES / "ecg_values.csv", "tt", samples=4)
    with pytest.raises(ecg.EcgError):
        ecg.worst_cmrr(CASES / "ecg_values.csv", "slow_cold", samples=3)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ecg.EcgError):
        ecg.worst_cmrr(CASES / "ecg_values_garbled.csv", "tt", samples=3)
    headless = tmp_path / "values.csv"
    headless.write_text("cmrr,tt sample 1,82.5\n")
    with pytest.raises(ecg.EcgError):
        ecg.worst_cmrr(headless, "tt", samples=1)
    percent = tmp_path / "percent.csv"
    percent.write_text("row,where,value,unit,netlist\ncmrr,tt sample 1,82.5,%,schematic\n")
    with pytest.raises(ecg.EcgError):
        ecg.worst_cmrr(percent, "tt", samples=1)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ecg.EcgError):
        ecg.worst_cmrr(tmp_path / "values.csv", "tt", samples=3)


# COMMAND
def spec_folder(tmp_path, values="ecg_values.csv", model=None):
    spec = tmp_path / "spec"
    (spec / "model" / "tt").mkdir(parents=True)
    if values:
        shutil.copy(CASES / values, spec / "values.csv")
    if model:
        shutil.copy(CASES / model, spec / "model" / "tt" / "model.json")
    return spec


def run(spec):
    return subprocess.run([sys.executable, str(ROOT / "model" / "ecg.py"), str(spec), "--corner", "tt", "--samples", "3"],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    spec = spec_folder(tmp_path)
    monkeypatch.setattr(ecg, "load_channel", lambda spec, corner: StandIn(corner=corner))
    png = tmp_path / "ecg.png"
    assert ecg.main([str(spec), "--corner", "tt,fast_hot", "--samples", "3", "--png", str(png)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("tt: model estimate from ")
    assert "tt.cmrr_db = 79.14" in lines
    assert "fast_hot.cmrr_db = 70.25" in lines
    assert "tt.mains_out_uvrms = 78.06" in lines
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert names[:6] == ["tt.cmrr_db", "tt.noise_out_uvrms", "tt.noise_in_uvrms", "tt.noise_density_uvrms",
                         "tt.mains_out_uvrms", "tt.r_wave_error_pct"]
    assert 0 < png.stat().st_size < 100_000


def test_command_on_a_real_model_file(tmp_path):
    from test_channel import channel_with, ota

    spec = spec_folder(tmp_path)
    channel_with(ota(nfa=1e24)).save(spec / "model" / "tt" / "model.json")
    result = run(spec)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["tt.cmrr_db"]) == 79.14
    assert float(figures["tt.noise_in_uvrms"]) == pytest.approx(float(figures["tt.noise_density_uvrms"]), rel=0.05)

    channel_with(ota(), corner="fast_hot").save(spec / "model" / "tt" / "model.json")
    result = run(spec)
    assert result.returncode != 0
    assert "fast_hot" in result.stderr


def test_missing_model_fails(tmp_path):
    result = run(spec_folder(tmp_path))
    assert result.returncode != 0
    assert "model.json" in result.stderr
    assert " = " not in result.stdout


def test_garbled_model_fails(tmp_path):
    result = run(spec_folder(tmp_path, model="ecg_model_garbled.json"))
    assert result.returncode != 0
    assert "model.json" in result.stderr
    assert "cannot be imported" not in result.stderr
    assert " = " not in result.stdout


def test_missing_values_stop_the_command(tmp_path, monkeypatch, capsys):
    spec = spec_folder(tmp_path, values=None)
    monkeypatch.setattr(ecg, "load_channel", lambda spec, corner: StandIn(corner=corner))
    assert ecg.main([str(spec), "--corner", "tt", "--samples", "3"]) != 0
    assert " = " not in capsys.readouterr().out


class FakeModule:
    def __init__(self, load):
        self.Channel = type("Channel", (), {"load": staticmethod(load)})


def test_model_of_another_corner_fails(tmp_path, monkeypatch):
    spec = spec_folder(tmp_path, model="ecg_model_garbled.json")
    monkeypatch.setitem(sys.modules, "channel", FakeModule(lambda path: StandIn(corner="fast_hot")))
    with pytest.raises(ecg.EcgError, match="fast_hot"):
        ecg.load_channel(spec, "tt")
    monkeypatch.setitem(sys.modules, "channel", FakeModule(lambda path: StandIn(corner="tt")))
    assert ecg.load_channel(spec, "tt").corner == "tt"


def test_model_that_cannot_be_read_fails(tmp_path, monkeypatch):
    def refuse(path):
        raise ValueError("not a model")

    spec = spec_folder(tmp_path, model="ecg_model_garbled.json")
    monkeypatch.setitem(sys.modules, "channel", FakeModule(refuse))
    with pytest.raises(ecg.EcgError, match="model.json"):
        ecg.load_channel(spec, "tt")
