import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
from noise_integral import SpectrumError  # noqa: E402


# PARSING, KNOWN ANSWERS
def test_figures_reads_echo_and_print_lines():
    text = "vref_v = 0.449\n@n.xota.x0.nsg13_hv_pmos[gm] = 4.27e-05\nDoing analysis at TEMP = 27\ngain = not a number\n"
    values = bench.figures(text)
    assert values["vref_v"] == 0.449
    assert values["@n.xota.x0.nsg13_hv_pmos[gm]"] == 4.27e-05
    assert "gain" not in values


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="vref_v"):
        bench.need({"out_v": 0.45}, "vref_v", "ota")
    with pytest.raises(bench.BenchError, match="vref_v"):
        bench.need({"vref_v": float("nan")}, "vref_v", "ota")


def test_spice_numbers():
    assert bench.spice_number("200f") == pytest.approx(2e-13)
    assert bench.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert bench.spice_number("3e-15") == pytest.approx(3e-15)
    assert bench.spice_number("4.7p") == pytest.approx(4.7e-12)
    with pytest.raises(bench.BenchError):
        bench.spice_number("c=200f")


def test_wire_loads_of_the_channel():
    loads = bench.wire_loads((ROOT / "ip" / "ecg_channel.spice").read_text())
    assert sorted(loads) == ["gn", "gp"]
    assert all(line.startswith("cparasitic c=") for lines in loads.values() for line in lines)


def test_channel_without_wire_load_fails():
    text = ".subckt ecg_channel vdd vss inp inn out ibias\nxcwp gp vss cparasitic c=200f\n.ends\n"
    with pytest.raises(bench.BenchError, match="gn"):
        bench.wire_loads(text)


def test_wire_capacitance_by_node_and_far_end():
    text = (CASES / "ota_extracted_style.spice").read_text()
    assert bench.wire_capacitance(text, "trfc_ota", "out") == pytest.approx(3.1e-15)
    assert bench.wire_capacitance(text, "trfc_ota", "out", {"vss"}) == pytest.approx(3.1e-15)
    assert bench.wire_capacitance(text, "trfc_ota", "out", {"inn"}) == 0
    assert bench.wire_capacitance(text, "trfc_ota", "a_10_20#") == pytest.approx(12.5e-15)


# BAD INPUT
def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="noise_spectrum"):
        bench.channel_noise(tmp_path)
    (tmp_path / "noise_spectrum.txt").write_text((CASES / "garbled_spectrum.txt").read_text())
    with pytest.raises(SpectrumError):
        bench.channel_noise(tmp_path)


def test_missing_device_quantity_fails():
    devices = [("x0", "x1", "inp", "t", "t", "sg13_hv_pmos")]
    with pytest.raises(bench.BenchError, match="ids"):
        bench.ota_from({}, {role: ["x0"] for role in bench.OTA_ROLES}, {"x0": "sg13_hv_pmos"}, devices)


def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


def test_deck_figures_and_errors(tmp_path):
    _folder, values = bench.run_deck(tmp_path, "good", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n")
    assert values["vb"] == pytest.approx(0.75)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.run_deck(tmp_path, "missing", "no vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="unknown"):
        bench.run_deck(tmp_path, "unknown", "no cell\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")


def test_noise_groups_cover_every_source_once():
    roles = [role for group in bench.NOISE_GROUPS.values() for role in group]
    assert sorted(roles) == sorted(list(bench.OTA_ROLES) + ["pseudo_res_gn", "pseudo_res_gp"])
