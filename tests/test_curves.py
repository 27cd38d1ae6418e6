# ---------------------------------------------------------------
# test_curves.py  record readers and figures of the curves
# ---------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import curves  # noqa: E402

CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "tools/curves.py"
PLOTS = ["transimpedance.png", "transimpedance_deviation.png", "noise.png", "transfer.png",
         "req_tune.png", "wake.png"]


def arguments(out, **replaced):
    records = {
        "ac": CASES / "curves_ac.txt",
        "noise": CASES / "curves_noise.txt",
        "transfer": CASES / "curves_transfer.txt",
        "req-tune": CASES / "curves_req_tune.txt",
        "wake": CASES / "curves_wake.txt",
    }
    records.update({name.replace("_", "-"): path for name, path in replaced.items()})
    argv = []
    for name, path in records.items():
        argv += [f"--{name}", f"tt={path}"]
    return argv + ["--out", str(out)]


# readers
def test_ac_record_columns():
    record = curves.read_ac(CASES / "curves_ac.txt")
    assert list(record) == curves.AC_COLUMNS
    assert record["frequency"].tolist() == [1e4, 1e5, 1e6, 1e7, 1e8]
    assert record["ideal_dbohm"][2] == pytest.approx(110.057, abs=1e-3)


def test_wrong_columns_fail():
    with pytest.raises(curves.RecordError, match="columns"):
        curves.read_ac(CASES / "curves_noise.txt")


def test_short_row_fails():
    with pytest.raises(curves.RecordError, match=":4:"):
        curves.read_ac(CASES / "curves_ac_garbled.txt")


def test_text_line_fails():
    with pytest.raises(curves.RecordError, match=":4: not a row of numbers"):
        curves.read_noise(CASES / "curves_noise_garbled.txt")


def test_empty_record_fails():
    with pytest.raises(curves.RecordError, match="0 rows"):
        curves.read_ac(CASES / "curves_ac_empty.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(curves.RecordError, match="cannot read"):
        curves.read_wake(tmp_path / "wake.txt")


def test_ideal_column_must_be_500_ff(tmp_path):
    text = (CASES / "curves_ac.txt").read_text().replace("1.1005700255e+02", "1.1605700255e+02")
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(curves.RecordError, match="ideal_dbohm"):
        curves.read_ac(tmp_path / "ac.txt")


# derived figures
def test_ideal_line_is_318_kohm_at_1_mhz():
    assert 10 ** (curves.ideal_dbohm(1e6) / 20) == pytest.approx(318.31e3, rel=1e-4)


def test_deviation_keeps_its_sign():
    deviation = curves.deviation_db(curves.read_ac(CASES / "curves_ac.txt"))
    assert deviation == pytest.approx([-0.5, -0.1, 0.2, -0.3, -2.0], abs=1e-8)


@pytest.mark.parametrize("case", ["curves_ac.txt", "curves_ac_worst_first.txt"])
def test_largest_deviation_in_band_in_either_order(case):
    assert curves.largest_deviation_db(curves.read_ac(CASES / case)) == pytest.approx(0.3, abs=1e-8)


def test_band_without_points_fails():
    with pytest.raises(ValueError):
        curves.largest_deviation_db(curves.read_ac(CASES / "curves_ac.txt"), 2e6, 3e6)


def test_directions_split_at_the_turn():
    record = curves.read_transfer(CASES / "curves_transfer.txt")
    (up_current, up_out), (down_current, down_out) = curves.split_directions(record["in_na"], record["out_v"])
    assert up_current[0] == -2 and up_current[-1] == 2 and len(up_current) == 41
    assert down_current[0] == 2 and down_current[-1] == -2 and len(down_current) == 41
    assert up_out[-1] == pytest.approx(0.0) and down_out[-1] == pytest.approx(1.2)


def test_falling_then_rising_sweep_fails():
    current = np.array([2.0, 0.0, -2.0, 0.0, 2.0])
    with pytest.raises(ValueError):
        curves.split_directions(current, current)


def test_req_at_zero_of_a_300_mohm_line():
    record = curves.read_transfer(CASES / "curves_transfer.txt")
    up, down = curves.split_directions(record["in_na"], record["out_v"])
    assert curves.req_at_zero_mohm(*up) == pytest.approx(300.0, rel=1e-9)
    assert curves.req_at_zero_mohm(*down) == pytest.approx(300.0, rel=1e-9)


def test_req_at_zero_is_negative_for_a_rising_output():
    current = np.linspace(-0.2, 0.2, 5)
    assert curves.req_at_zero_mohm(current, 0.6 + 0.15 * current) == pytest.approx(-150.0)


def test_req_at_zero_needs_two_points():
    with pytest.raises(ValueError):
        curves.req_at_zero_mohm(np.array([-1.0, 0.0, 1.0]), np.array([0.9, 0.6, 0.3]))


def test_inverse_line_through_2_na():
    record = curves.read_req_tune(CASES / "curves_req_tune.txt")
    line = curves.inverse_line(record["ib_na"], record["req_mohm"] * [1, 1, 1.1, 1], 2.0)
    assert line == pytest.approx([1320, 660, 330, 132])


def test_inverse_line_without_the_point_fails():
    record = curves.read_req_tune(CASES / "curves_req_tune.txt")
    with pytest.raises(ValueError):
        curves.inverse_line(record["ib_na"], record["req_mohm"], 3.0)


def test_reset_falls_between_samples():
    record = curves.read_wake(CASES / "curves_wake.txt")
    assert curves.falling_edge(record["time"], record["reset"], 0.6, 20e-6) == pytest.approx(28.1e-6)
    assert curves.falling_edge(record["time"], record["pd"], 0.6) == pytest.approx(20.1e-6)


def test_no_fall_fails():
    record = curves.read_wake(CASES / "curves_wake.txt")
    with pytest.raises(ValueError):
        curves.falling_edge(record["time"], record["ready"], 0.6)


# command line
def test_writes_every_plot_with_its_generator(tmp_path):
    from PIL import Image

    assert curves.main(arguments(tmp_path)) == 0
    for name in PLOTS:
        with Image.open(tmp_path / name) as image:
            assert image.size == (640, 400)
            assert image.info["Software"] == "tools/curves.py"


@pytest.mark.parametrize("replaced", [
    {"wake": CASES / "absent.txt"},
    {"ac": CASES / "curves_ac_garbled.txt"},
    {"noise": CASES / "curves_noise_garbled.txt"},
    {"ac": CASES / "curves_ac_empty.txt"},
])
def test_bad_record_fails_and_writes_nothing(tmp_path, replaced):
    result = subprocess.run([sys.executable, str(SCRIPT)] + arguments(tmp_path, **replaced),
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("curves: ")
    assert not list(tmp_path.iterdir())


def test_record_without_corner_fails(tmp_path):
    argv = arguments(tmp_path)
    argv[argv.index("--wake") + 1] = str(CASES / "curves_wake.txt")
    with pytest.raises(SystemExit) as exit_info:
        curves.main(argv)
    assert exit_info.value.code == 2


def test_missing_out_folder_fails(tmp_path):
    assert curves.main(arguments(tmp_path / "absent")) == 1


# bank records
BANK_TEMPERATURES = [CASES / f"bank_req_temperature_{temp}c.txt" for temp in (0, 27, 70)]


def bank_arguments(out, temperatures=BANK_TEMPERATURES, code=CASES / "bank_req_code.txt"):
    argv = ["bank"]
    for path in temperatures:
        argv += ["--temperature", str(path)]
    return argv + ["--code", f"tt={code}", "--out", str(out)]


def test_bank_temperature_record_is_one_line():
    point = curves.read_bank_temperature(CASES / "bank_req_temperature_27c.txt")
    assert point == {"temp_c": 27.0, "ib_bank_na": 1.84, "req_bank_mohm": 301.0, "req_fixed_mohm": 310.0}


def test_bank_temperature_record_of_two_lines_fails(tmp_path):
    text = (CASES / "bank_req_temperature_0c.txt").read_text()
    (tmp_path / "two.txt").write_text(text + text.splitlines()[1] + "\n")
    with pytest.raises(curves.RecordError, match="expected 1"):
        curves.read_bank_temperature(tmp_path / "two.txt")


def test_bank_temperature_short_row_fails():
    with pytest.raises(curves.RecordError, match=":2: expected 4 finite values"):
        curves.read_bank_temperature(CASES / "bank_req_temperature_garbled.txt")


def test_bank_temperature_missing_fails(tmp_path):
    with pytest.raises(curves.RecordError, match="cannot read"):
        curves.read_bank_temperature(tmp_path / "req_temperature.txt")


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_change_from_0_to_70_c_in_any_order(order):
    points = [curves.read_bank_temperature(BANK_TEMPERATURES[index]) for index in order]
    record = curves.join_temperatures(points)
    assert record["temp_c"].tolist() == [0, 27, 70]
    assert curves.change_pct(record["temp_c"], record["req_bank_mohm"]) == pytest.approx(1.0)
    assert curves.change_pct(record["temp_c"], record["req_fixed_mohm"]) == pytest.approx(25.0)
    unsorted = np.array([point["temp_c"] for point in points])
    assert curves.change_pct(unsorted, [point["req_fixed_mohm"] for point in points]) == pytest.approx(25.0)


def test_one_temperature_or_a_repeated_one_fails():
    point = curves.read_bank_temperature(BANK_TEMPERATURES[0])
    with pytest.raises(curves.RecordError, match="fewer than two"):
        curves.join_temperatures([point])
    with pytest.raises(curves.RecordError, match="does not rise"):
        curves.join_temperatures([point, point])


def test_bank_code_record_and_window():
    record = curves.read_bank_code(CASES / "bank_req_code.txt")
    assert record["ib_na"][7] == pytest.approx(2.0)
    assert curves.codes_in_window(record["ib_code"], record["req_mohm"]) == list(range(2, 16))
    assert curves.codes_in_window(record["ib_code"][::-1], record["req_mohm"][::-1]) == list(range(15, 1, -1))


@pytest.mark.parametrize("case, message", [
    ("bank_req_code_garbled.txt", ":7: expected 3 finite values"),
    ("bank_req_code_skipped.txt", "ib_code is not 0 to 15"),
    ("absent.txt", "cannot read"),
])
def test_bad_code_record_fails(case, message):
    with pytest.raises(curves.RecordError, match=message):
        curves.read_bank_code(CASES / case)


def test_writes_both_bank_plots(tmp_path):
    from PIL import Image

    assert curves.main(bank_arguments(tmp_path)) == 0
    for name in ["bank_req_temperature.png", "bank_req_code.png"]:
        with Image.open(tmp_path / name) as image:
            assert image.size == (640, 400)
            assert image.info["Software"] == "tools/curves.py"
            assert "tests/cases/bank_req_" in image.info["Source"]


@pytest.mark.parametrize("replaced", [
    {"temperatures": BANK_TEMPERATURES[:2] + [CASES / "absent.txt"]},
    {"temperatures": BANK_TEMPERATURES[:2] + [CASES / "bank_req_temperature_garbled.txt"]},
    {"code": CASES / "bank_req_code_garbled.txt"},
    {"code": CASES / "absent.txt"},
])
def test_bad_bank_record_fails_and_writes_nothing(tmp_path, replaced):
    result = subprocess.run([sys.executable, str(SCRIPT)] + bank_arguments(tmp_path, **replaced),
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("curves: ")
    assert not list(tmp_path.iterdir())
