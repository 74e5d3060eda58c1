import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import noise_integral  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "model" / "noise_integral.py"), *map(str, args)],
                          capture_output=True, text=True)


# KNOWN ANSWERS
def test_flat_100nv_gives_1p58_uvrms():
    frequency, density = noise_integral.read_spectrum(CASES / "flat_100nv.txt")
    rms = noise_integral.integrate(frequency, density)
    assert rms == pytest.approx(1.58e-6, rel=0.005)
    assert rms == pytest.approx(100e-9 * math.sqrt(249.5), rel=1e-9)


def test_flicker_slope_integrates_to_log_band():
    frequency = np.logspace(-2, 5, 71)
    density = 1e-6 / np.sqrt(frequency)
    assert noise_integral.integrate(frequency, density) == pytest.approx(1e-6 * math.sqrt(math.log(500)), rel=1e-9)


def test_band_edges_matter():
    frequency = np.logspace(-2, 5, 141)
    density = np.where(frequency < 300, 100e-9, 10e-9)
    narrow = noise_integral.integrate(frequency, density, 0.5, 25)
    wide = noise_integral.integrate(frequency, density)
    assert narrow == pytest.approx(100e-9 * math.sqrt(24.5), rel=1e-6)
    assert wide > 3 * narrow


def test_command_prints_figure_and_spot():
    result = run(CASES / "flat_100nv.txt", "--spot", 10)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "vn_uvrms = 1.5796"
    assert lines[1] == "density_10hz_nv = 100.00"


# BAD INPUT
def test_band_in_wrong_order_fails():
    frequency, density = noise_integral.read_spectrum(CASES / "flat_100nv.txt")
    with pytest.raises(noise_integral.SpectrumError):
        noise_integral.integrate(frequency, density, 250, 0.5)
    assert run(CASES / "flat_100nv.txt", "--low", 250, "--high", 0.5).returncode != 0


def test_band_outside_spectrum_fails():
    frequency = np.logspace(0, 5, 51)
    with pytest.raises(noise_integral.SpectrumError):
        noise_integral.integrate(frequency, np.full_like(frequency, 1e-7))


def test_missing_spectrum_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "vn_uvrms" not in result.stdout


def test_garbled_spectrum_fails():
    result = run(CASES / "garbled_spectrum.txt")
    assert result.returncode != 0
    assert "vn_uvrms" not in result.stdout


def test_empty_spectrum_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert run(empty).returncode != 0


def test_falling_frequencies_fail(tmp_path):
    spectrum = tmp_path / "reversed.txt"
    spectrum.write_text("100 1e-7\n10 1e-7\n1 1e-7\n0.1 1e-7\n")
    assert run(spectrum).returncode != 0


# AN OUTPUT SPECTRUM REFERRED TO THE INPUT
def test_divide_refers_output_noise_to_the_input(tmp_path):
    # 100 nV/rtHz divided by 0.01 is 10 uV/rtHz: 157.96 uVrms over 0.5 to 250 Hz, 100 times the plain figure
    result = run(CASES / "flat_100nv.txt", "--divide", 0.01)
    assert result.stdout.splitlines()[0] == "vn_uvrms = 157.9557"
    # 10 uV/rtHz at the output over a gain of 100 is 100 nV/rtHz at the input, summed to 1 MHz
    flat = tmp_path / "flat_output.txt"
    frequency = np.logspace(-2, 6, 161)
    np.savetxt(flat, np.column_stack([frequency, np.full_like(frequency, 10e-6)]))
    result = run(flat, "--high", 1e6, "--divide", 100, "--name", "wide_in_uvrms")
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == f"wide_in_uvrms = {100e-9 * math.sqrt(1e6 - 0.5) * 1e6:.4f}"


def test_divide_must_be_positive():
    for factor in (0, -100, "nan"):
        result = run(CASES / "flat_100nv.txt", "--divide", factor)
        assert result.returncode != 0
        assert "vn_uvrms" not in result.stdout
