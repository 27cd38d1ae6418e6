# ---------------------------------------------------------------
# test_model.py  channel model and its bench on known parameters
# ---------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import model_bench  # noqa: E402
import model_cases  # noqa: E402
import thd  # noqa: E402


# ---------------------------------------------------------------
# Figures and worst cases
# ---------------------------------------------------------------

def test_figures_reads_each_name():
    text = "noise\nmodel_tz_1mhz_kohm = 317.5\n  model_req_mohm=3.2e2 \n"
    found = model_bench.figures(text, ["model_tz_1mhz_kohm", "model_req_mohm"])
    assert found == {"model_tz_1mhz_kohm": 317.5, "model_req_mohm": 320.0}


@pytest.mark.parametrize("text", [
    "model_tz_1mhz_kohm = 317.5\n",
    "model_tz_1mhz_kohm = 317.5\nmodel_req_mohm = nan\n",
    "model_tz_1mhz_kohm = 317.5\nmodel_req_mohm = 31x\n",
    "model_tz_1mhz_kohm = 1\nmodel_tz_1mhz_kohm = 2\nmodel_req_mohm = 3\n",
    "",
])
def test_figures_refuses_missing_garbled_or_repeated(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(text, ["model_tz_1mhz_kohm", "model_req_mohm"])


def test_agree_db_is_the_distance_either_way():
    assert model_bench.agree_db(636.6, 318.3) == pytest.approx(6.0206, abs=1e-3)
    assert model_bench.agree_db(318.3, 636.6) == pytest.approx(6.0206, abs=1e-3)
    assert model_bench.agree_db(318.3, 318.3 * 10 ** (0.5 / 20)) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("model, transistors", [(0.0, 318.0), (318.0, -1.0), (math.nan, 318.0)])
def test_agree_db_refuses_a_non_positive_transimpedance(model, transistors):
    with pytest.raises(model_bench.BenchError):
        model_bench.agree_db(model, transistors)


def test_worst_leak_takes_least_headroom_and_highest_thd_in_both_orders():
    first = {"headroom_v": 0.15, "thd_db": -41.0}
    second = {"headroom_v": 0.12, "thd_db": -45.0}
    assert model_bench.worst_leak([first, second]) == (0.12, -41.0)
    assert model_bench.worst_leak([second, first]) == (0.12, -41.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_leak([])


# ---------------------------------------------------------------
# The model in Icarus
# ---------------------------------------------------------------

def agree(tmp_path, scalars=None):
    params = model_cases.write(tmp_path / "params.txt", scalars)
    output = model_bench.simulate(model_bench.AGREE_BENCH, tmp_path, "agree", [f"+channel_params={params}"])
    return model_bench.figures(output, ["model_tz_1mhz_kohm", "model_req_mohm", "model_out_dc"])


def test_model_transimpedance_and_req_match_its_equations(tmp_path):
    found = agree(tmp_path)
    expected_kohm = model_cases.expected_tz(1e6) / 1e3
    assert found["model_tz_1mhz_kohm"] == pytest.approx(expected_kohm, rel=0.005)
    # finite OTA gain takes N/A0 off the pseudo-resistor's own Req
    expected_req = model_cases.REQ / (1 + model_cases.SCALARS["n_div"] / model_cases.A0) / 1e6
    assert found["model_req_mohm"] == pytest.approx(expected_req, rel=0.005)
    assert found["model_out_dc"] == pytest.approx(0.6008, abs=0.0005)


def test_model_follows_cf(tmp_path):
    scalars = dict(model_cases.SCALARS, cf=1000e-15)
    found = agree(tmp_path, scalars)
    assert found["model_tz_1mhz_kohm"] == pytest.approx(model_cases.expected_tz(1e6, scalars) / 1e3, rel=0.005)
    assert found["model_tz_1mhz_kohm"] < 0.55 * model_cases.expected_tz(1e6) / 1e3


def test_model_req_follows_the_divider(tmp_path):
    scalars = dict(model_cases.SCALARS, n_div=1.3)
    found = agree(tmp_path, scalars)
    # the table is unchanged, so Req scales with N
    assert found["model_req_mohm"] == pytest.approx(315.4 * 1.3 / 4, rel=0.01)


def test_leakage_run_without_leakage_keeps_the_swing_centred(tmp_path):
    params = model_cases.write(tmp_path / "params.txt")
    record = tmp_path / "record.txt"
    output = model_bench.simulate(model_bench.LEAK_BENCH, tmp_path, "leak",
                                  [f"+channel_params={params}", "+leak=0", f"+record={record}"])
    found = model_bench.figures(output, ["record_start_s", "headroom_v", "out_mean_v"])
    # 0.4 Vpp about 0.6 V leaves 0.4 V to either rail
    assert found["headroom_v"] == pytest.approx(0.4, abs=0.01)
    assert found["out_mean_v"] == pytest.approx(0.6, abs=0.005)
    time, value = thd.read_record(record)
    assert thd.thd_db(time, value, 1e6, found["record_start_s"], 5) < -50


def test_leakage_moves_out_down_for_current_into_in(tmp_path):
    params = model_cases.write(tmp_path / "params.txt")
    record = tmp_path / "record.txt"
    output = model_bench.simulate(model_bench.LEAK_BENCH, tmp_path, "leak",
                                  [f"+channel_params={params}", "+leak=2e-9", f"+record={record}"])
    found = model_bench.figures(output, ["headroom_v", "out_mean_v"])
    assert 0.2 < found["out_mean_v"] < 0.45
    assert found["headroom_v"] < 0.3


# ---------------------------------------------------------------
# Bad parameter files stop the model
# ---------------------------------------------------------------

@pytest.mark.parametrize("case", ["missing_file", "missing_scalar", "unknown_item", "bad_row",
                                  "uneven_grid", "repeated_scalar", "not_a_number"])
def test_model_stops_on_a_bad_parameter_file(tmp_path, case):
    path = tmp_path / "params.txt"
    if case == "missing_scalar":
        model_cases.write(path, drop=("gbw",))
    elif case == "unknown_item":
        model_cases.write(path, extra_lines=["cload 1e-12"])
    elif case == "bad_row":
        model_cases.write(path, extra_lines=["pr 0.3"])
    elif case == "uneven_grid":
        model_cases.write(path, extra_lines=["pr 0.5 1e-6"])
    elif case == "repeated_scalar":
        model_cases.write(path, extra_lines=["cf 5e-13"])
    elif case == "not_a_number":
        model_cases.write(path, extra_lines=["vdiv x"])
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(model_bench.AGREE_BENCH, tmp_path, "agree", [f"+channel_params={path}"])
