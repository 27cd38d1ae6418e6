# ---------------------------------------------------------------
# test_coupling.py  control coupling read from an extraction
# ---------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import coupling  # noqa: E402

CASE = ROOT / "tests/cases/extracted_coupling.spice"


def report(capsys, *args):
    code = coupling.main([str(CASE), "--sensitive", "in", "xfb_vp", "--control", "pd", "rs_i", *args])
    lines = capsys.readouterr().out.splitlines()
    values = {line.split("=")[0].strip(): float(line.split("=")[1].split()[0]) for line in lines}
    return code, values, lines


def test_both_orders_of_a_pair_add_up(capsys):
    code, values, lines = report(capsys)
    assert code == 0
    assert values["coupling_rs_i_in_ff"] == pytest.approx(0.35)


def test_small_coupling_in_attofarads(capsys):
    code, values, lines = report(capsys)
    assert values["coupling_pd_xfb_vp_ff"] == pytest.approx(0.012)
    assert values["coupling_pd_in_ff"] == 0.0


def test_worst_and_aim(capsys):
    code, values, lines = report(capsys)
    assert values["coupling_worst_ff"] == pytest.approx(0.35)
    assert any("rs_i_in" in line and "over the 0.2 fF aim" in line for line in lines)
    assert not any("pd_xfb_vp" in line and "over" in line for line in lines)


def test_values_with_units():
    assert coupling.value("2e-15") == pytest.approx(2e-15)
    assert coupling.value("0.3f") == pytest.approx(3e-16)
    assert coupling.value("12a") == pytest.approx(1.2e-17)


def test_absent_net_fails(capsys):
    assert coupling.main([str(CASE), "--sensitive", "gen1", "--control", "pd"]) == 1


def test_garbled_value_fails():
    assert coupling.main([str(ROOT / "tests/cases/extracted_garbled.spice"), "--sensitive", "in",
                          "--control", "rs_i"]) == 1


def test_missing_file_fails(tmp_path):
    assert coupling.main([str(tmp_path / "absent.spice")]) == 1
