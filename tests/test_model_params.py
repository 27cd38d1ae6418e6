# ---------------------------------------------------------------
# test_model_params.py  model parameter extraction on known data
# ---------------------------------------------------------------
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(CASES))
import model_params as mp  # noqa: E402
import model_params_channel as channel  # noqa: E402

SCRIPT = ROOT / "tools" / "model_params.py"
C = channel.CHANNEL


# ---------------------------------------------------------------
# slopes and the divider
# ---------------------------------------------------------------

def test_difference_slope_in_either_direction():
    current = np.linspace(20e-12, -20e-12, 41)
    out = 0.6 - 309e6 * current
    assert mp.difference_slope(current, out, -20e-12, 20e-12) == pytest.approx(-309e6, rel=1e-9)
    assert mp.difference_slope(current[::-1], out[::-1], -20e-12, 20e-12) == pytest.approx(-309e6, rel=1e-9)


def test_difference_slope_interpolates_between_points():
    x = np.linspace(-1, 1, 21)
    assert mp.difference_slope(x, 3 * x + 1, -0.55, 0.33) == pytest.approx(3, rel=1e-9)
    assert mp.difference_slope(x, x ** 2, -0.55, 0.55) == pytest.approx(0, abs=1e-12)


def test_difference_slope_outside_the_run_fails():
    with pytest.raises(mp.ExtractionError):
        mp.difference_slope(np.linspace(-10e-12, 10e-12, 21), np.zeros(21), -20e-12, 20e-12)


def test_difference_slope_on_a_run_that_turns_back_fails():
    with pytest.raises(mp.ExtractionError):
        mp.difference_slope([0, 1, 2, 1, 0], [0, 1, 2, 3, 4], 0.5, 1.5)


def test_line_slope():
    current = np.linspace(1e-6, -1e-6, 41)
    assert mp.line_slope(current, 0.6 - 4350 * current) == pytest.approx(-4350, rel=1e-9)
    with pytest.raises(mp.ExtractionError):
        mp.line_slope([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])


def divider_slopes(n_div, r1, r_reset, req, in_slope):
    """Slopes of out and vp against i_in that out = n vp - (n - 1) vdiv - r1 i_in gives."""
    active_p = -(req - r1) / n_div
    reset_p = in_slope - r_reset
    return n_div * active_p - r1, active_p, n_div * reset_p - r1, reset_p


def test_divider_gives_n_and_r1_back():
    n_div, r1 = mp.divider(*divider_slopes(3.97, 59.8e3, 4.35e3, 309e6, 278.0))
    assert n_div == pytest.approx(3.97, rel=1e-9)
    assert r1 == pytest.approx(59.8e3, rel=1e-6)


def test_divider_counts_the_move_of_in():
    # the finite OTA gain moves in by 278 Ohm x i_in with the reset closed; leaving
    # it out (r1 = -dout/di - n r_reset) would put r1 1.8 % low
    _, _, reset_out, reset_p = divider_slopes(3.97, 59.8e3, 4.35e3, 309e6, 278.0)
    naive = -reset_out - 3.97 * 4.35e3
    assert naive == pytest.approx(59.8e3 - 3.97 * 278.0, rel=1e-9)
    assert mp.divider(*divider_slopes(3.97, 59.8e3, 4.35e3, 309e6, 278.0))[1] == pytest.approx(59.8e3, rel=1e-6)


def test_divider_with_one_slope_of_vp_fails():
    with pytest.raises(mp.ExtractionError):
        mp.divider(-1.0, -2.0, -3.0, -2.0)


# ---------------------------------------------------------------
# tables
# ---------------------------------------------------------------

def pr_sweep(low=-0.26, high=0.26, points=421):
    voltage = np.linspace(low, high, points)
    return voltage, C["amplitude"] * np.sinh(voltage / C["vt"])


def test_pr_table_on_a_uniform_grid_in_either_order():
    voltage, current = pr_sweep()
    for order in (slice(None), slice(None, None, -1)):
        grid, table = mp.pr_table(voltage[order], current[order])
        assert np.allclose(np.diff(grid), mp.PR_STEP, rtol=1e-9, atol=0)
        assert grid[0] == pytest.approx(-0.26) and grid[-1] == pytest.approx(0.26)
        exact = C["amplitude"] * np.sinh(grid / C["vt"])
        assert np.max(np.abs(table - exact) / (np.abs(exact) + 1e-15)) < 2e-3


def test_pr_table_keeps_unequal_ends():
    for low, high in ((-0.2, 0.3), (-0.3, 0.2)):
        grid, _ = mp.pr_table(*pr_sweep(low, high))
        assert grid[0] == pytest.approx(low) and grid[-1] == pytest.approx(high)


def test_pr_table_that_does_not_cover_150_mv_fails_on_either_side():
    for low, high in ((-0.12, 0.3), (-0.3, 0.12)):
        with pytest.raises(mp.ExtractionError, match="covers"):
            mp.pr_table(*pr_sweep(low, high))


def test_pr_table_with_a_fold_fails():
    voltage, current = pr_sweep()
    voltage[200] = voltage[203]
    with pytest.raises(mp.ExtractionError, match="monotonic"):
        mp.pr_table(voltage, current)


def ota_sweep(reach=0.133, points=571, rise=0.0):
    delta = np.sort(np.concatenate([np.linspace(-reach, reach, points), np.linspace(-3e-3, 1e-3, 200)]))
    out = channel.ota(C, delta)
    return delta, out + rise * np.clip(delta - 0.04, 0, None)


def test_ota_table_step_gain_and_rails():
    delta, out = ota_sweep(rise=1e-4)
    grid, table = mp.ota_table(delta, out, C["vdd"])
    step = grid[1] - grid[0]
    width = 2 * C["swing"] * math.atanh(0.25 * C["vdd"] / C["swing"]) / C["a0"]
    assert step == pytest.approx(width / mp.OTA_STEPS, rel=1e-3)
    assert np.allclose(np.diff(grid), step, rtol=1e-9, atol=0)
    centre = int(np.argmin(np.abs(grid - C["offset"])))
    gain = -(table[centre + 2] - table[centre - 2]) / (4 * step)
    assert gain == pytest.approx(C["a0"], rel=0.01)
    assert table[0] > C["vdd"] - mp.RAIL_MARGIN and table[-1] < mp.RAIL_MARGIN
    assert np.all(np.diff(table) < 0)


def test_ota_table_short_of_either_rail_fails():
    delta, out = ota_sweep()
    for shifted in (np.minimum(out, 1.1), np.maximum(out, 0.1)):
        with pytest.raises(mp.ExtractionError, match="rails"):
            mp.ota_table(delta, shifted, C["vdd"])


def test_ota_table_that_rises_between_the_rails_fails():
    delta, out = ota_sweep()
    middle = int(np.argmin(np.abs(delta - C["offset"])))
    out[middle] = out[middle - 3]
    with pytest.raises(mp.ExtractionError, match="steadily"):
        mp.ota_table(delta, out, C["vdd"])


# ---------------------------------------------------------------
# AC figures
# ---------------------------------------------------------------

def probe_data(cf=503e-15, cin=202e-15, conductance=1.27e-8, gbw=136e6, n_div=3.97):
    frequency = channel.probe_frequencies()
    omega = 2 * math.pi * frequency
    v_in = np.full(frequency.size, 1e-3 + 0.5e-3j)
    v_out = -gbw / (1j * frequency) * v_in
    v_p = v_out / n_div
    current = 1j * omega * cf * (v_in - v_out) + 1j * omega * cin * v_in + conductance * (v_in - v_p)
    return frequency, current, v_in, v_out, v_p


@pytest.mark.parametrize("cf, cin", [(503e-15, 202e-15), (450e-15, 404e-15), (1006e-15, 101e-15)])
def test_capacitances_come_back(cf, cin):
    found_cf, found_cin, conductance = mp.capacitances(*probe_data(cf=cf, cin=cin))
    assert found_cf == pytest.approx(cf, rel=1e-6)
    assert found_cin == pytest.approx(cin, rel=1e-4)
    assert conductance == pytest.approx(1.27e-8, rel=1e-3)


def test_gain_bandwidth_and_transimpedance():
    frequency, current, v_in, v_out, _ = probe_data(gbw=136e6)
    v_cm = np.full(frequency.size, 0.2e-3 + 0j)
    assert mp.gain_bandwidth(frequency, v_in + v_cm, v_out, v_cm) == pytest.approx(136e6, rel=1e-9)
    expected = abs(v_out[20] / current[20])
    assert frequency[20] == pytest.approx(1e6)
    assert mp.transimpedance(frequency, current, v_out) == pytest.approx(expected, rel=1e-12)
    assert mp.transimpedance(frequency, current, v_out) == pytest.approx(1 / (2 * math.pi * 1e6 * 503e-15), rel=0.02)


def test_ac_run_without_1_mhz_fails():
    frequency, current, v_in, v_out, v_p = probe_data()
    with pytest.raises(mp.ExtractionError, match="no point"):
        mp.capacitances(frequency * 1.01, current, v_in, v_out, v_p)


def test_stored_ac_run_at_tt():
    frequency, values = mp.read_complex(CASES / "model_params_ac_probe_tt.txt", ["i", "in", "out", "p", "cm"], 41)
    cf, cin, _ = mp.capacitances(frequency, values["i"], values["in"], values["out"], values["p"])
    assert cf == pytest.approx(503.31e-15, rel=1e-4)
    assert cin == pytest.approx(201.76e-15, rel=1e-3)
    assert mp.gain_bandwidth(frequency, values["in"], values["out"], values["cm"]) == pytest.approx(135.78e6, rel=1e-4)
    assert mp.transimpedance(frequency, values["i"], values["out"]) == pytest.approx(314.35e3, rel=1e-4)


@pytest.mark.parametrize("tau", [5.36e-6, 296e-9, 50e-9])
def test_low_pass_tau(tau):
    frequency = channel.supply_frequencies()
    found, level = mp.low_pass_tau(frequency, 0.98 / (1 + 2j * math.pi * frequency * tau))
    assert found == pytest.approx(tau, rel=1e-6)
    assert level == pytest.approx(0.98, rel=1e-6)


def test_low_pass_tau_with_a_feedthrough_floor():
    frequency = channel.supply_frequencies()
    gain = 1 / (1 + 2j * math.pi * frequency * 5.36e-6) + 0.035 * (2j * math.pi * frequency * 20e-9) \
        / (1 + 2j * math.pi * frequency * 20e-9)
    assert mp.low_pass_tau(frequency, gain)[0] == pytest.approx(5.36e-6, rel=0.02)


def test_low_pass_tau_beyond_the_run_fails():
    frequency = channel.supply_frequencies()
    with pytest.raises(mp.ExtractionError, match="points"):
        mp.low_pass_tau(frequency, 1 / (1 + 2j * math.pi * frequency * 0.5e-9))
    with pytest.raises(mp.ExtractionError, match="points"):
        mp.low_pass_tau(frequency, np.full(frequency.size, 0.5 + 0j))


# ---------------------------------------------------------------
# simulator output files
# ---------------------------------------------------------------

def write_output(path, rows=5, value=None):
    lines = [" v-sweep  i_in  v_out"]
    lines += [f" {k}.0 {k * 1e-12:.6e} {0.6 if value is None else value}" for k in range(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_columns_by_name(tmp_path):
    columns = mp.read_columns(write_output(tmp_path / "dc.txt"), ["v_out", "i_in"], 5)
    assert columns["i_in"][4] == pytest.approx(4e-12) and columns["v_out"][0] == 0.6


@pytest.mark.parametrize("case", ["missing", "short", "nan", "column", "garbled"])
def test_read_columns_fails(tmp_path, case):
    path = tmp_path / "dc.txt"
    if case == "short":
        write_output(path, rows=4)
    elif case == "nan":
        write_output(path, value="nan")
    elif case == "garbled":
        write_output(path, value="0.6x")
    elif case != "missing":
        write_output(path)
    names = ["v_out", "v_p"] if case == "column" else ["v_out"]
    with pytest.raises(mp.ExtractionError):
        mp.read_columns(path, names, 5)


# ---------------------------------------------------------------
# parameter file
# ---------------------------------------------------------------

def analytic_params():
    voltage = np.arange(-300, 301) * 0.5e-3
    delta = -0.02 + np.arange(1001) * 40e-6
    params = {"vdd": 1.2, "i_b": 2e-9, "cf": 503e-15, "cin": 202e-15, "gbw": 136e6, "n_div": 3.97,
              "r1": 59.8e3, "r_reset": 4.35e3, "vdiv": 0.5995, "vcm_dc": 0.5997, "tau_cm": 5.36e-6,
              "tau_cm_bypass": 296e-9, "k_boost": 12.5, "ref_tz_1mhz": 314e3, "ref_req": 309e6,
              "pr": (voltage, C["amplitude"] * np.sinh(voltage / C["vt"])),
              "ota": (delta, channel.ota(C, delta))}
    return params


def test_parameter_file_round_trip(tmp_path):
    params = analytic_params()
    params["ref_gbw_note"] = 1.5
    mp.write_params(tmp_path / "p.txt", params, "tt")
    back = mp.read_params(tmp_path / "p.txt")
    for name in mp.SCALARS + mp.REFERENCES + ("ref_gbw_note",):
        assert back[name] == pytest.approx(params[name], rel=1e-9)
    for name in mp.TABLES:
        assert np.allclose(back[name][0], params[name][0], rtol=0, atol=1e-15)
        assert np.allclose(back[name][1], params[name][1], rtol=1e-11, atol=0)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, match", [
    ("k_boost 12.5\n", "k_bost 12.5\n", "unknown"),
    ("k_boost 12.5\n", "", "lacks"),
    ("ref_req 309000000\n", "", "lacks"),
    ("cf 5.03e-13\n", "cf 5.03e-13\ncf 5.03e-13\n", "twice"),
    ("cf 5.03e-13\n", "cf 5.03e-l3\n", "not a number"),
    ("cf 5.03e-13\n", "cf nan\n", "not finite"),
    ("cf 5.03e-13\n", "cf 5.03e-13 fF\n", "one number"),
    ("n_div 3.97\n", "n_div 0.97\n", "range"),
    ("pr 0.000000000000e+00", "pr 1.000000000000e-07", "uniform"),
    ("pr -1.500000000000e-01", "pr -1.500000000000e-01 1.0", "two numbers"),
])
def test_read_params_rejects(tmp_path, old, new, match):
    path = tmp_path / "p.txt"
    mp.write_params(path, analytic_params())
    edit(path, old, new)
    with pytest.raises(mp.ParameterFileError, match=match):
        mp.read_params(path)


def test_read_params_without_references_when_asked(tmp_path):
    path = tmp_path / "p.txt"
    mp.write_params(path, analytic_params())
    edit(path, "ref_req 309000000\n", "")
    assert mp.read_params(path, references=())["k_boost"] == 12.5


@pytest.mark.parametrize("table, change, match", [
    ("pr", lambda x, y: (x[20:], y[20:]), "covers"),
    ("pr", lambda x, y: (x[:-20], y[:-20]), "covers"),
    ("pr", lambda x, y: (x[::3], y[::3]), "step"),
    ("pr", lambda x, y: (x, -y), "rise"),
    ("pr", lambda x, y: (np.arange(20002) * 1e-4 - 1, np.arange(20002.0)), "rows"),
    ("ota", lambda x, y: (x, y[::-1]), "fall"),
    ("ota", lambda x, y: (x[:520], y[:520]), "rails"),
    ("ota", lambda x, y: (x[480:], y[480:]), "rails"),
    ("ota", lambda x, y: (x[::3], y[::3]), "step"),
])
def test_written_tables_that_break_a_rule_fail(tmp_path, table, change, match):
    params = analytic_params()
    params[table] = change(*params[table])
    path = tmp_path / "p.txt"
    with pytest.raises(mp.ParameterFileError, match=match):
        mp.write_params(path, params)
    assert not path.exists()


def test_read_params_of_a_missing_file_fails(tmp_path):
    with pytest.raises(mp.ParameterFileError):
        mp.read_params(tmp_path / "absent.txt")


def test_sane_ranges():
    params = analytic_params()
    mp.check_ranges(params)
    for name, value in (("cf", 1e-12), ("vdiv", 0.3), ("ref_req", 10e6), ("tau_cm_bypass", 3e-6)):
        with pytest.raises(mp.ExtractionError, match=name):
            mp.check_ranges(dict(params, **{name: value}))


# ---------------------------------------------------------------
# whole extraction against the analytic channel
# ---------------------------------------------------------------

@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(f"#!{sys.executable}\nimport sys\nsys.path.insert(0, {str(CASES)!r})\n"
                    "import model_params_channel\nsys.exit(model_params_channel.fake_ngspice(sys.argv))\n")
    fake.chmod(0o755)
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* stand-in\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt channel vdd vss in out ib ibias pd reset boost\n.ends\n")
    monkeypatch.setenv("PATH", f"{bin_folder}:{Path(sys.executable).parent}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.delenv("FAKE_NGSPICE_FAULT", raising=False)
    monkeypatch.delenv("FAKE_CHANNEL", raising=False)
    return {"workdir": tmp_path / "run", "header": header, "netlist": netlist}


def test_extract_gives_the_channel_back(fake_kit):
    params = mp.extract(fake_kit["workdir"], fake_kit["header"], fake_kit["netlist"], 1.2)
    for name in ("cf", "cin", "gbw", "n_div", "r1", "r_reset", "tau_cm", "tau_cm_bypass"):
        assert params[name] == pytest.approx(C[name], rel=1e-3), name
    assert params["vcm_dc"] == pytest.approx(C["vcm"], abs=1e-9)
    assert params["vdiv"] == pytest.approx(C["vdiv"], abs=1e-6)
    req = channel.expected_req(C)
    assert req > 0 and params["ref_req"] == pytest.approx(req, rel=1e-6)
    assert params["k_boost"] == pytest.approx(req / channel.expected_req(C, C["k_boost"]), rel=1e-6)
    assert params["k_boost"] == pytest.approx(C["k_boost"], rel=0.01)

    # pr holds the current from vp into in, which is -i_in: positive where V is
    voltage, current = params["pr"]
    assert np.all(np.sign(current[np.abs(voltage) > 1e-3]) == np.sign(voltage[np.abs(voltage) > 1e-3]))
    assert np.interp(0.1, voltage, current) == pytest.approx(C["amplitude"] * math.sinh(0.1 / C["vt"]), rel=1e-3)
    delta, out = params["ota"]
    assert np.interp(C["offset"], delta, out) == pytest.approx(0.6, abs=1e-3)


def test_extract_follows_the_corner(fake_kit, monkeypatch):
    monkeypatch.setenv("FAKE_CHANNEL", json.dumps({"cf": 553e-15, "tau_cm": 6e-6}))
    params = mp.extract(fake_kit["workdir"], fake_kit["header"], fake_kit["netlist"], 1.2)
    assert params["cf"] == pytest.approx(553e-15, rel=1e-6)
    assert params["tau_cm"] == pytest.approx(6e-6, rel=1e-6)


@pytest.mark.parametrize("fault, match", [
    ("dc:error", "no such vector"),
    ("dc:walk", "negative leg"),
    ("ac:fallback", "Transient op"),
    ("reset:exit", "exited"),
    ("ac:missing", "cannot read"),
    ("dc:short", "rows"),
    ("output:nan", "NaN"),
    ("boost:nan", "NaN"),
])
def test_extract_fails_on_a_bad_run(fake_kit, monkeypatch, fault, match):
    monkeypatch.setenv("FAKE_NGSPICE_FAULT", fault)
    with pytest.raises(mp.ExtractionError, match=match):
        mp.extract(fake_kit["workdir"], fake_kit["header"], fake_kit["netlist"], 1.2)


def test_extract_fails_on_a_figure_out_of_range(fake_kit, monkeypatch):
    monkeypatch.setenv("FAKE_CHANNEL", json.dumps({"cf": 1.5e-12}))
    with pytest.raises(mp.ExtractionError, match="cf"):
        mp.extract(fake_kit["workdir"], fake_kit["header"], fake_kit["netlist"], 1.2)


def test_extract_fails_on_the_wrong_supply(fake_kit):
    with pytest.raises(mp.ExtractionError, match="vdd"):
        mp.extract(fake_kit["workdir"], fake_kit["header"], fake_kit["netlist"], 1.08)


def run_script(fake_kit, monkeypatch, **variables):
    for name, value in variables.items():
        monkeypatch.setenv(name, str(value))
    out = fake_kit["workdir"] / "channel_params.txt"
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out)], capture_output=True, text=True)
    return result, out


def test_script_prints_figures_and_writes_the_file(fake_kit, monkeypatch):
    result, out = run_script(fake_kit, monkeypatch, SIGNOFF_HEADER=fake_kit["header"],
                             SIGNOFF_NETLIST=fake_kit["netlist"], SIGNOFF_DIR=fake_kit["workdir"],
                             SIGNOFF_VDD=1.2, SIGNOFF_CORNER="tt", SIGNOFF_TEMP=27)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["cf_ff"]) == pytest.approx(503, rel=1e-3)
    assert float(figures["n_div"]) == pytest.approx(3.97, rel=1e-3)
    assert mp.read_params(out)["r1"] == pytest.approx(59.8e3, rel=1e-3)


def test_script_fails_in_one_line(fake_kit, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_FAULT", "dc:fallback")
    result, out = run_script(fake_kit, monkeypatch, SIGNOFF_HEADER=fake_kit["header"],
                             SIGNOFF_NETLIST=fake_kit["netlist"], SIGNOFF_DIR=fake_kit["workdir"],
                             SIGNOFF_VDD=1.2)
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1 and "model_params:" in result.stderr
    assert not out.exists()


def test_script_without_the_signoff_variables_fails(fake_kit, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    result, _ = run_script(fake_kit, monkeypatch)
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr
