import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ota_devices  # noqa: E402


def roles_of(text):
    return ota_devices.find_roles(ota_devices.ota_devices(text))


# KNOWN ANSWERS
def test_schematic_roles_are_the_named_devices():
    roles = roles_of((ROOT / "ip" / "trfc_ota.spice").read_text())
    assert roles == {"tail": ["xm0"], "fvs_diode": ["xmbr"], "fvs": ["xmb"], "inner": ["xm1a"],
                     "outer": ["xm1b"], "branch": ["xm5"], "output_branch": ["xm6"]}


def test_extracted_roles_follow_connectivity():
    roles = roles_of((CASES / "ota_extracted_style.spice").read_text())
    assert roles["tail"] == ["x0", "x1"]
    assert roles["fvs_diode"] == ["x2"]
    assert roles["fvs"] == ["x4"]
    assert roles["inner"] == ["x5", "x6"]
    assert roles["outer"] == ["x8"]
    assert roles["branch"] == ["x17"]
    assert roles["output_branch"] == ["x18"]


def test_schematic_names_of_the_drawn_devices():
    schematic = ota_devices.schematic_devices(ota_devices.ota_devices((ROOT / "ip" / "trfc_ota.spice").read_text()))
    assert schematic["M3a"] == ["xm3a1", "xm3a2", "xm3a3"] and schematic["M3b"] == ["xm3b"]
    assert schematic["M9"] == ["xm9"] and schematic["M10"] == ["xm10"]
    extracted = ota_devices.schematic_devices(ota_devices.ota_devices((CASES / "ota_extracted_style.spice").read_text()))
    assert extracted == {"M1a": ["x5", "x6"], "M2a": ["x7"], "M1b": ["x8"], "M2b": ["x9"], "M3a": ["x13"], "M3b": ["x12"],
                         "M4a": ["x16"], "M4b": ["x15"], "M11": ["x11"], "M12": ["x14"], "M5": ["x17"], "M6": ["x18"],
                         "M7": ["x19"], "M8": ["x20"], "M9": ["x21"], "M10": ["x22"]}


def test_mirror_without_its_output_device_fails():
    text = (CASES / "ota_extracted_style.spice").read_text().replace("X13 a_70_80# a_13_14#", "X13 a_15_16# a_13_14#")
    with pytest.raises(ota_devices.NetlistError, match="M3"):
        ota_devices.schematic_devices(ota_devices.ota_devices(text))


def test_control_block_sums_segments_by_magnitude():
    devices = ota_devices.ota_devices((CASES / "ota_extracted_style.spice").read_text())
    block = ota_devices.control_block(ota_devices.find_roles(devices), devices, "xdut.xota")
    lines = block.splitlines()
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "set tail_saves = ( @n.xdut.xota.x0.nsg13_lv_pmos[ids] @n.xdut.xota.x1.nsg13_lv_pmos[ids] )" in lines
    assert 'set tail_ids = "abs(@n.xdut.xota.x0.nsg13_lv_pmos[ids]) + abs(@n.xdut.xota.x1.nsg13_lv_pmos[ids])"' in lines
    assert 'set outer_cgg = "@n.xdut.xota.x8.nsg13_hv_pmos[cgg]"' in lines


def test_compose_puts_signoff_files_after_the_title(tmp_path):
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("Title of the bench\n.include fixture.spice\nr1 a 0 1k\n.end\n")
    lines = ota_devices.compose(deck, "/h/header.spice", "/h/cells.spice", "/h/devices.spice").splitlines()
    assert lines[:4] == ["Title of the bench", ".include /h/header.spice", ".include /h/cells.spice",
                         ".include /h/devices.spice"]
    assert lines[4] == f".include {deck.parent.resolve() / 'fixture.spice'}"


# BAD INPUT
def test_missing_fvs_diode_fails():
    text = (CASES / "ota_extracted_style.spice").read_text().replace("X2 a_30_40# a_30_40#", "X2 a_30_40# vbn")
    with pytest.raises(ota_devices.NetlistError, match="MBR"):
        roles_of(text)


def test_segments_on_different_nets_fail():
    text = (CASES / "ota_extracted_style.spice").read_text().replace("X6 a_10_20# inp a_70_80#", "X6 a_10_20# inp a_99_99#")
    with pytest.raises(ota_devices.NetlistError, match="different nets"):
        roles_of(text)


def test_wrong_port_order_fails():
    text = (CASES / "ota_extracted_style.spice").read_text().replace("vdd vss inp inn out", "vdd vss inn inp out", 1)
    with pytest.raises(ota_devices.NetlistError, match="ports"):
        ota_devices.ota_devices(text)


def test_missing_subcircuit_and_missing_ends_fail():
    with pytest.raises(ota_devices.NetlistError, match="no subcircuit"):
        ota_devices.ota_devices("* empty\n.subckt other a b\n.ends\n")
    with pytest.raises(ota_devices.NetlistError, match="no .ends"):
        ota_devices.ota_devices(".subckt trfc_ota vdd vss inp inn out vbp vcn vcp vbn\nX0 a b c d sg13_lv_pmos w=1u l=1u\n")


def test_mos_line_with_too_few_nodes_fails():
    text = ".subckt trfc_ota vdd vss inp inn out vbp vcn vcp vbn\nX0 a b c sg13_lv_pmos w=1u l=1u\n.ends\n"
    with pytest.raises(ota_devices.NetlistError, match="four nodes"):
        ota_devices.ota_devices(text)


def test_command_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ota_devices.py"), str(ROOT / "benches" / "ota.sp")],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_with_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt trfc_ota vdd vss inp inn out vbp vcn vcp vbn\nX0 ??? \n.ends\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ota_devices.py"), str(ROOT / "benches" / "ota.sp")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "no device found" in result.stderr


def test_ngspice_error_fails_the_bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(CASES / "ota_extracted_style.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ota_devices.py"), str(ROOT / "benches" / "ota.sp"),
                             "--instance", "xota"], capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "ngspice exit" in result.stderr
    assert (tmp_path / "ota_devices.spice").exists()
