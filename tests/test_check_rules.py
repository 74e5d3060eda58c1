import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "check_rules.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "layout"))

import check_rules  # noqa: E402
import rule_cases  # noqa: E402
from rule_cases import TOP  # noqa: E402

SIDES = ["left", "right", "above", "below"]


def figures(case, tmp_path):
    return check_rules.measure(case.write(tmp_path / "case.gds"), TOP)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def wide(case, tmp_path, metal):
    found = figures(case, tmp_path)
    others = [name for name in check_rules.METALS if name != metal]
    assert all(found[f"wide_space_{name}"] == 0 for name in others)
    assert found["wide_space_violations"] == found[f"wide_space_{metal}"]
    return found[f"wide_space_{metal}"]


# FIGURE LINES
def test_prints_every_figure(tmp_path):
    result = run(rule_cases.line_pair("metal1", 0.5, 0.2, 0.2, 2.0, "right").write(tmp_path / "case.gds"), TOP)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "lub_violations = 0",
        "wide_space_metal1 = 1",
        "wide_space_metal2 = 0",
        "wide_space_metal3 = 0",
        "wide_space_metal4 = 0",
        "wide_space_metal5 = 0",
        "wide_space_topmetal2 = 0",
        "wide_space_violations = 1",
    ]


def test_clean_block_gives_zero(tmp_path):
    assert set(figures(rule_cases.clean_block(), tmp_path).values()) == {0}


# METAL1 (M1.e)
@pytest.mark.parametrize("side", SIDES)
def test_metal1_narrow_line_too_close(tmp_path, side):
    assert wide(rule_cases.line_pair("metal1", 0.5, 0.2, 0.2, 2.0, side), tmp_path, "metal1") == 1


@pytest.mark.parametrize("overlap, count", [(1.0, 0), (1.01, 1)])
def test_metal1_run_is_the_overlap_of_staggered_lines(tmp_path, overlap, count):
    assert wide(rule_cases.staggered_pair("metal1", 0.5, 0.2, 0.2, overlap), tmp_path, "metal1") == count


def test_two_wide_lines_make_one_gap(tmp_path):
    assert wide(rule_cases.facing_wide_lines("metal1", 0.5, 0.2, 3.0), tmp_path, "metal1") == 1


def test_narrow_line_between_two_wide_lines_makes_two_gaps(tmp_path):
    assert wide(rule_cases.narrow_between_wide("metal1", 0.5, 0.2, 0.2, 3.0), tmp_path, "metal1") == 2


# METAL2 TO METAL5 (Mn.e)
@pytest.mark.parametrize("metal", ["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("side", SIDES)
def test_metaln_narrow_line_too_close(tmp_path, metal, side):
    assert wide(rule_cases.line_pair(metal, 0.5, 0.2, 0.23, 2.0, side), tmp_path, metal) == 1




# LINES WIDER THAN 10 UM (M1.f, Mn.f)
@pytest.mark.parametrize("metal", ["metal1", "metal3"])
@pytest.mark.parametrize("side", SIDES)
def test_very_wide_line_needs_0p6(tmp_path, metal, side):
    assert wide(rule_cases.line_pair(metal, 12.0, 0.4, 0.5, 20.0, side), tmp_path, metal) == 1


def test_very_wide_line_close_breaks_both_rules(tmp_path):
    assert wide(rule_cases.line_pair("metal4", 12.0, 0.3, 0.22, 20.0, "above"), tmp_path, "metal4") == 2


# TOPMETAL2 (TM2.bR)
@pytest.mark.parametrize("side", SIDES)
def test_topmetal2_line_too_close(tmp_path, side):
    assert wide(rule_cases.line_pair("topmetal2", 6.0, 2.0, 4.0, 60.0, side), tmp_path, "topmetal2") == 1


def test_topmetal2_inside_ind_is_not_checked(tmp_path):
    assert wide(rule_cases.wide_inside_ind(), tmp_path, "topmetal2") == 0


# THRESHOLDS OF EACH RULE
# Each row moves one of gap, width or run across the rule's threshold, the other two held:
# rule, metal, wide line's width, second line's width, gap, run, side, value moved, its two
# values and the count each must give.
THRESHOLDS = [
    ("M1.e", "metal1", 0.5, 0.2, 0.2, 2.0, "right", "gap", [(0.21, 1), (0.22, 0)]),
    ("M1.e", "metal1", 0.5, 0.2, 0.2, 2.0, "left", "wide", [(0.30, 0), (0.31, 1)]),
    ("M1.e", "metal1", 0.5, 0.2, 0.2, 2.0, "below", "run", [(1.0, 0), (1.01, 1)]),
    ("Mn.e", "metal2", 0.5, 0.2, 0.22, 2.0, "above", "gap", [(0.23, 1), (0.24, 0)]),
    ("Mn.e", "metal2", 0.5, 0.2, 0.22, 2.0, "right", "wide", [(0.39, 0), (0.40, 1)]),
    ("Mn.e", "metal2", 0.5, 0.2, 0.22, 2.0, "left", "run", [(1.0, 0), (1.01, 1)]),
    ("Mn.f", "metal3", 12.0, 0.4, 0.5, 20.0, "right", "wide", [(10.0, 0), (10.01, 1)]),
    ("Mn.f", "metal3", 12.0, 0.4, 0.5, 20.0, "below", "run", [(10.0, 0), (10.01, 1)]),
    ("M1.f", "metal1", 12.0, 0.4, 0.5, 20.0, "left", "gap", [(0.59, 1), (0.6, 0)]),
    ("TM2.bR", "topmetal2", 6.0, 2.0, 4.0, 60.0, "right", "gap", [(4.99, 1), (5.0, 0)]),
    ("TM2.bR", "topmetal2", 6.0, 2.0, 4.0, 60.0, "left", "wide", [(5.0, 0), (5.01, 1)]),
    ("TM2.bR", "topmetal2", 6.0, 2.0, 4.0, 60.0, "above", "run", [(50.0, 0), (50.01, 1)]),
]
THRESHOLD_CASES = [
    pytest.param(metal, dict(wide=w, narrow=n, gap=g, run=r, side=side) | {moved: value}, count,
                 id=f"{rule}-{metal}-{moved}-{value}")
    for rule, metal, w, n, g, r, side, moved, values in THRESHOLDS
    for value, count in values
]


@pytest.mark.parametrize("metal, shape, count", THRESHOLD_CASES)
def test_threshold(tmp_path, metal, shape, count):
    assert wide(rule_cases.line_pair(metal, **shape), tmp_path, metal) == count


# LU.B
@pytest.mark.parametrize("direction", SIDES)
@pytest.mark.parametrize("distance, count", [(19.0, 0), (21.0, 1)])
def test_nplus_distance_to_tie(tmp_path, direction, distance, count):
    assert figures(rule_cases.nplus_beside_tie(distance, direction), tmp_path)["lub_violations"] == count


@pytest.mark.parametrize("far_corner, count", [(19.0, 0), (21.0, 1)])
def test_large_nplus_far_corner(tmp_path, far_corner, count):
    assert figures(rule_cases.large_nplus(far_corner), tmp_path)["lub_violations"] == count


@pytest.mark.parametrize("degrees", [22.5, 45.0])
@pytest.mark.parametrize("distance, count", [(19.5, 0), (20.5, 1)])
def test_distance_is_euclidean(tmp_path, degrees, distance, count):
    assert figures(rule_cases.nplus_at_angle(distance, degrees), tmp_path)["lub_violations"] == count


@pytest.mark.parametrize("inner, count", [(40.0, 0), (44.0, 1)])
def test_nplus_inside_tie_ring(tmp_path, inner, count):
    assert figures(rule_cases.tie_ring(inner), tmp_path)["lub_violations"] == count


def test_each_far_nplus_area_counts_once(tmp_path):
    assert figures(rule_cases.near_and_far_nplus(), tmp_path)["lub_violations"] == 2


def test_nplus_in_nwell_is_not_checked(tmp_path):
    assert figures(rule_cases.nplus_in_well(), tmp_path)["lub_violations"] == 0


def test_nplus_under_pwell_block_is_not_checked(tmp_path):
    assert figures(rule_cases.nplus_under_pwell_block(), tmp_path)["lub_violations"] == 0


def test_pplus_in_nwell_is_no_substrate_tie(tmp_path):
    assert figures(rule_cases.pplus_in_well_is_no_tie(), tmp_path)["lub_violations"] == 1


# BAD INPUT
def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "check_rules:" in result.stderr


def test_missing_gds_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.gds", TOP))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert_fails(run(path, TOP))


def test_truncated_gds_fails(tmp_path):
    whole = rule_cases.clean_block().write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_fails(run(path, TOP))


def test_absent_top_cell_fails(tmp_path):
    assert_fails(run(rule_cases.clean_block().write(tmp_path / "case.gds"), "trfc_ota"))


def test_undefined_child_cell_fails(tmp_path):
    assert_fails(run(rule_cases.undefined_child(tmp_path / "case.gds"), TOP))


def test_missing_activ_fails(tmp_path):
    case = rule_cases.Case().box(rule_cases.METAL["metal1"], 0, 0, 1, 1)
    assert_fails(run(case.write(tmp_path / "case.gds"), TOP))


# NETLIST OF THE CELL
def test_netlist_that_defines_the_cell_passes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt {TOP.upper()} a b\nr1 a b 1k\n.ends\n")
    result = run(rule_cases.clean_block().write(tmp_path / "case.gds"), TOP, "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert "wide_space_violations = 0" in result.stdout.splitlines()


def test_netlist_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt trfc_ota vdd vss\n.ends\n")
    assert_fails(run(rule_cases.clean_block().write(tmp_path / "case.gds"), TOP, "--netlist", netlist))


def test_missing_netlist_fails(tmp_path):
    assert_fails(run(rule_cases.clean_block().write(tmp_path / "case.gds"), TOP, "--netlist", tmp_path / "absent.spice"))
