# ---------------------------------------------------------------
# test_rule_check.py  LU.b and wide-line space on known cases
# ---------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "tests/cases")]

import layout_cases  # noqa: E402
import rule_check  # noqa: E402


def figures(path, capsys):
    code = rule_check.main([str(path)])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, value = line.split("#")[0].split("=")
        value = value.strip()
        values[name.strip()] = None if value == "none" else float(value)
    return code, values


# substrate ties
def test_tie_distance_is_the_gap_to_the_tie(tmp_path, capsys):
    path = tmp_path / "tie16.gds"
    layout_cases.nplus_and_tie(path, 16)
    code, values = figures(path, capsys)
    assert values["tie_distance_um"] == pytest.approx(16.0, abs=0.03)
    assert code == 0


def test_tie_too_far_fails(tmp_path, capsys):
    path = tmp_path / "tie30.gds"
    layout_cases.nplus_and_tie(path, 30)
    code, values = figures(path, capsys)
    assert values["tie_distance_um"] == pytest.approx(30.0, abs=0.03)
    assert code == 1


@pytest.mark.parametrize("left, right", [(3, 7), (7, 3)])
def test_tie_distance_takes_the_worst_point(tmp_path, capsys, left, right):
    # the farthest N+ point lies between the ties, 3 + 10 + 7 = 20 um apart
    path = tmp_path / f"between{left}{right}.gds"
    layout_cases.nplus_between_ties(path, left, right)
    code, values = figures(path, capsys)
    assert values["tie_distance_um"] == pytest.approx(10.0, abs=0.03)


def test_active_without_contact_is_no_tie(tmp_path, capsys):
    path = tmp_path / "nocontact.gds"
    layout_cases.uncontacted_tie(path)
    code, values = figures(path, capsys)
    assert values["tie_distance_um"] == float("inf")
    assert code == 1


# space beside wide lines
@pytest.mark.parametrize("wide_above", [False, True])
def test_wide_metal2_space_is_measured(tmp_path, capsys, wide_above):
    path = tmp_path / "m2ok.gds"
    layout_cases.wide_line_pair(path, layout_cases.METAL2, 0.5, 0.30, 5, wide_above=wide_above)
    code, values = figures(path, capsys)
    assert values["metal2to5_wide_space_um"] == pytest.approx(0.30, abs=1e-3)
    assert code == 0


def test_wide_metal2_too_close_fails(tmp_path, capsys):
    path = tmp_path / "m2bad.gds"
    layout_cases.wide_line_pair(path, layout_cases.METAL2, 0.5, 0.20, 5)
    code, values = figures(path, capsys)
    assert values["metal2to5_wide_space_um"] == pytest.approx(0.20, abs=1e-3)
    assert code == 1


def test_narrow_lines_are_not_judged(tmp_path, capsys):
    path = tmp_path / "m2narrow.gds"
    layout_cases.wide_line_pair(path, layout_cases.METAL2, 0.35, 0.20, 5)
    code, values = figures(path, capsys)
    assert values["metal2to5_wide_space_um"] is None
    assert code == 0


def test_short_run_is_not_judged(tmp_path, capsys):
    path = tmp_path / "m2short.gds"
    layout_cases.wide_line_pair(path, layout_cases.METAL2, 0.5, 0.20, 0.8)
    code, values = figures(path, capsys)
    assert values["metal2to5_wide_space_um"] is None
    assert code == 0


def test_metal1_has_its_own_space(tmp_path, capsys):
    path = tmp_path / "m1.gds"
    layout_cases.wide_line_pair(path, layout_cases.METAL1, 0.4, 0.23, 5)
    code, values = figures(path, capsys)
    assert values["metal1_wide_space_um"] == pytest.approx(0.23, abs=1e-3)
    assert code == 0


def test_ten_micron_lines_need_0p6(tmp_path, capsys):
    path = tmp_path / "m3wide.gds"
    layout_cases.wide_line_pair(path, (30, 0), 11, 0.5, 12)
    code, values = figures(path, capsys)
    assert values["metal1to5_10um_space_um"] == pytest.approx(0.5, abs=1e-3)
    assert code == 1


def test_topmetal2_wide_space(tmp_path, capsys):
    path = tmp_path / "tm2.gds"
    layout_cases.wide_line_pair(path, layout_cases.TOPMETAL2, 6, 4, 60, narrow_width=2)
    code, values = figures(path, capsys)
    assert values["topmetal2_wide_space_um"] == pytest.approx(4.0, abs=1e-3)
    assert code == 1


@pytest.mark.parametrize("below, above", [(0.30, 0.26), (0.26, 0.30)])
def test_least_space_over_both_sides(tmp_path, capsys, below, above):
    path = tmp_path / "sides.gds"
    layout_cases.wide_line_two_neighbours(path, layout_cases.METAL2, below, above)
    code, values = figures(path, capsys)
    assert values["metal2to5_wide_space_um"] == pytest.approx(0.26, abs=1e-3)


# bad input
def test_missing_file_fails(tmp_path, capsys):
    assert rule_check.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    assert rule_check.main([str(path)]) == 2
