import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_gain  # noqa: E402
import plot_noise  # noqa: E402

GAIN = CASES / "gain_bandpass.txt"
NOISE = CASES / "flat_100nv.txt"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def run(script, png, *curves, caption="transistors, extracted OTA"):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script), str(png), *map(str, curves),
                           "--caption", caption], capture_output=True, text=True)


def check_png(png):
    data = png.read_bytes()
    assert data.startswith(PNG_MAGIC)
    assert len(data) < 80_000


# GAIN CURVES
def test_gain_curve_is_plotted_as_read():
    frequency, gain = plot_gain.read_gain(GAIN)
    figure = plot_gain.plot([("tt", frequency, gain), ("fast_hot", frequency, gain - 1)], "caption line")
    axis = figure.axes[0]
    tt, fast_hot = axis.get_lines()
    assert tt.get_label() == "tt" and fast_hot.get_label() == "fast_hot"
    assert axis.get_xscale() == "log"
    assert np.allclose(tt.get_xdata(), [1e-5, 1e-3, 0.1, 10, 1e3, 1e5, 1e6])
    assert tt.get_ydata()[3] == pytest.approx(40)
    assert tt.get_ydata()[0] == pytest.approx(-40)
    assert fast_hot.get_ydata()[3] == pytest.approx(39)
    assert "caption line" in [text.get_text() for text in figure.texts]


def test_gain_command_writes_small_png(tmp_path):
    png = tmp_path / "gain.png"
    result = run("plot_gain.py", png, f"tt={GAIN}", f"slow_cold={GAIN}", f"fast_hot={GAIN}")
    assert result.returncode == 0, result.stderr
    check_png(png)


@pytest.mark.parametrize("text", ["", "\n  \n", "1e-5 -40\n", "1e-5 -40 0\n1e-3 0 0\n", "1e-3 0\n1e-5 -40\n",
                                  "0 -40\n1e-3 0\n", "1e-5 inf\n1e-3 0\n"])
def test_bad_gain_curve_fails(tmp_path, text):
    curve = tmp_path / "curve.txt"
    curve.write_text(text)
    png = tmp_path / "gain.png"
    result = run("plot_gain.py", png, f"tt={curve}")
    assert result.returncode != 0
    assert result.stderr.startswith("plot_gain:")
    assert not png.exists()


def test_missing_gain_curve_fails(tmp_path):
    png = tmp_path / "gain.png"
    result = run("plot_gain.py", png, f"tt={GAIN}", f"slow_cold={tmp_path / 'absent.txt'}")
    assert result.returncode != 0
    assert "absent.txt" in result.stderr
    assert not png.exists()


def test_garbled_gain_curve_fails(tmp_path):
    png = tmp_path / "gain.png"
    result = run("plot_gain.py", png, f"tt={CASES / 'garbled_gain.txt'}")
    assert result.returncode != 0
    assert "garbled_gain.txt:2" in result.stderr
    assert not png.exists()


def test_curve_without_corner_fails(tmp_path):
    png = tmp_path / "gain.png"
    assert run("plot_gain.py", png, GAIN).returncode != 0
    assert not png.exists()


# NOISE SPECTRA
def test_noise_density_in_nv_with_band_marked():
    frequency, density = plot_noise.read_spectrum(NOISE)
    figure = plot_noise.plot([("tt", frequency, density)], "caption line")
    axis = figure.axes[0]
    (line,) = axis.get_lines()
    assert axis.get_xscale() == "log" and axis.get_yscale() == "log"
    assert np.allclose(line.get_ydata(), 100)
    assert line.get_label() == "tt, 1.58 uVrms in band"
    (band,) = axis.patches
    assert band.get_x() == pytest.approx(0.5)
    assert band.get_x() + band.get_width() == pytest.approx(250)
    assert "caption line" in [text.get_text() for text in figure.texts]


def test_noise_command_writes_small_png(tmp_path):
    png = tmp_path / "noise.png"
    result = run("plot_noise.py", png, f"tt={NOISE}", f"slow_cold={NOISE}", f"fast_hot={NOISE}")
    assert result.returncode == 0, result.stderr
    check_png(png)


def test_missing_noise_spectrum_fails(tmp_path):
    png = tmp_path / "noise.png"
    result = run("plot_noise.py", png, f"tt={NOISE}", f"fast_hot={tmp_path / 'absent.txt'}")
    assert result.returncode != 0
    assert result.stderr.startswith("plot_noise:")
    assert not png.exists()


def test_empty_noise_spectrum_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    png = tmp_path / "noise.png"
    result = run("plot_noise.py", png, f"tt={empty}")
    assert result.returncode != 0
    assert result.stderr.startswith("plot_noise:")
    assert not png.exists()


def test_garbled_noise_spectrum_fails(tmp_path):
    png = tmp_path / "noise.png"
    result = run("plot_noise.py", png, f"tt={CASES / 'garbled_spectrum.txt'}")
    assert result.returncode != 0
    assert "garbled_spectrum.txt:2" in result.stderr
    assert not png.exists()


def test_spectrum_short_of_the_band_fails(tmp_path):
    spectrum = tmp_path / "short.txt"
    spectrum.write_text("1 1e-7\n10 1e-7\n100 1e-7\n")
    png = tmp_path / "noise.png"
    assert run("plot_noise.py", png, f"tt={spectrum}").returncode != 0
    assert not png.exists()


def test_model_spectrum_is_dashed_in_its_corner_colour():
    frequency, density = plot_noise.read_spectrum(NOISE)
    figure = plot_noise.plot([("tt", frequency, density)], "caption line", [("tt", frequency, 2 * density)])
    measured, model = figure.axes[0].get_lines()
    assert model.get_linestyle() == "--" and model.get_color() == measured.get_color()
    assert np.allclose(model.get_ydata(), 200)
    assert model.get_label() == "tt model, 3.16 uVrms"


def test_garbled_model_spectrum_fails(tmp_path):
    png = tmp_path / "noise.png"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_noise.py"), str(png), f"tt={NOISE}",
                             "--model", f"tt={CASES / 'garbled_spectrum.txt'}", "--caption", "c"], capture_output=True, text=True)
    assert result.returncode != 0 and result.stderr.startswith("plot_noise:")
    assert not png.exists()


def test_spectrum_without_corner_fails(tmp_path):
    png = tmp_path / "noise.png"
    result = run("plot_noise.py", png, NOISE)
    assert result.returncode != 0 and result.stderr.startswith("plot_noise:")
    assert not png.exists()
