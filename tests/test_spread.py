# ---------------------------------------------------------------
# test_spread.py  spread of a row over mismatch samples
# ---------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import spread  # noqa: E402

CASES = ROOT / "tests/cases"


def test_known_spread(capsys):
    assert spread.main(["req", str(CASES / "values_three_samples.csv")]) == 0
    out = capsys.readouterr().out
    assert "3 samples" in out
    assert "least 200" in out and "greatest 400" in out
    assert "mean 300" in out and "sigma 100 MOhm" in out


def test_other_rows_are_left_out():
    values, units, netlists = spread.read_values([CASES / "values_three_samples.csv"], "req")
    assert sorted(values) == [200, 300, 400]
    assert units == {"MOhm"} and netlists == {"extracted"}


@pytest.mark.parametrize("values", [[1.0, 5.0], [5.0, 1.0]])
def test_least_and_greatest_in_either_order(values):
    figures = spread.spread(values)
    assert figures["least"] == 1.0 and figures["greatest"] == 5.0


def test_missing_row_fails():
    assert spread.main(["wake", str(CASES / "values_three_samples.csv")]) == 1


def test_missing_file_fails(tmp_path):
    assert spread.main(["req", str(tmp_path / "absent.csv")]) == 1


def test_garbled_value_fails():
    assert spread.main(["req", str(CASES / "values_garbled.csv")]) == 1
