# ---------------------------------------------------------------
# test_limits.py  limits-of-use search and summary
# ---------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import limits  # noqa: E402

CASES = ROOT / "tests/cases/limits_tt"


def table(folder=CASES):
    return {(name, corner): (value, unit, run) for name, corner, value, unit, run, _ in
            limits.summary(folder, ["tt"])}


def copy_cases(tmp_path):
    folder = tmp_path / "limits"
    shutil.copytree(CASES, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answers
def test_plain_figures_are_copied_with_their_run():
    rows = table()
    assert rows["ib_pin_v", "tt"] == (0.42, "V", "compliance tt, extraction")
    assert rows["ibias_headroom_v", "tt"][0] == 0.76
    assert rows["psr_1meg_na_v", "tt"] == (400.0, "nA/V", "psrr tt, extraction")
    assert rows["ready_error_mv", "tt"] == (-0.7, "mV", "wake_ready tt, extraction")


def test_worst_picks_of_the_known_case():
    rows = table()
    assert rows["recovery_us", "tt"][0] == 410.0
    assert rows["recovery_50mv_us", "tt"][0] == 150.0
    assert rows["wake_dc_pa", "tt"][0] == 12.0
    assert rows["wake_dc_into_pa", "tt"][0] == 17.0
    assert rows["excited_error_mv", "tt"][0] == -90.0
    assert rows["excited_phase_deg", "tt"][0] == 132.0


def test_every_bench_gives_its_figures():
    names = {name for name, _ in table()}
    expected = {name for entries in limits.PLAIN.values() for _, name, _, _ in entries}
    expected |= {"recovery_us", "recovery_50mv_us", "wake_dc_into_pa", "wake_dc_out_of_pa", "wake_dc_pa",
                 "excited_error_mv", "excited_phase_deg"}
    assert names == expected


# worst in either order
@pytest.mark.parametrize("low, high", [(390, 410), (410, 390)])
def test_recovery_takes_the_slower_rail(tmp_path, low, high):
    folder = copy_cases(tmp_path)
    edit(folder / "overload_tt.log", "recovery_low_us=390", f"recovery_low_us={low}")
    edit(folder / "overload_tt.log", "recovery_high_us=410", f"recovery_high_us={high}")
    assert table(folder)["recovery_us", "tt"][0] == 410.0


def test_a_name_printed_twice_is_read_only_where_used(tmp_path):
    folder = copy_cases(tmp_path)
    edit(folder / "overload_tt.log", "in_peak_low=0.9", "in_peak_low=0.9..0.95")
    assert table(folder)["recovery_us", "tt"][0] == 410.0
    edit(folder / "overload_tt.log", "recovery_high_us=410", "recovery_high_us=400..410")
    with pytest.raises(limits.LimitsError, match="not a number"):
        limits.summary(folder, ["tt"])


@pytest.mark.parametrize("into, out_of", [(17, 12), (12, 17)])
def test_wake_dc_takes_the_smaller_current(tmp_path, into, out_of):
    folder = copy_cases(tmp_path)
    edit(folder / "wake_dc_tt.log", "into_pa=17, out_of_pa=12", f"into_pa={into}, out_of_pa={out_of}")
    assert table(folder)["wake_dc_pa", "tt"][0] == 12.0


@pytest.mark.parametrize("first, second", [(40, -90), (-90, 40), (90, -40), (-40, 90)])
def test_excited_error_takes_the_largest_magnitude_with_its_sign(tmp_path, first, second):
    folder = copy_cases(tmp_path)
    edit(folder / "wake_excited_tt.log", "release_phase_deg=72, excited_error_mv=40",
         f"release_phase_deg=72, excited_error_mv={first}")
    edit(folder / "wake_excited_tt.log", "release_phase_deg=132, excited_error_mv=-90",
         f"release_phase_deg=132, excited_error_mv={second}")
    worst = first if abs(first) > abs(second) else second
    phase = 72.0 if worst == first else 132.0
    rows = table(folder)
    assert rows["excited_error_mv", "tt"][0] == worst
    assert rows["excited_phase_deg", "tt"][0] == phase


# bad input
def test_missing_log_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "psrr_tt.log").unlink()
    with pytest.raises(limits.LimitsError, match="psrr_tt.log"):
        limits.summary(folder, ["tt"])


def test_missing_corner_fails():
    with pytest.raises(limits.LimitsError, match="compliance_ss_cold.log"):
        limits.summary(CASES, ["tt", "ss_cold"])


def test_missing_figure_fails(tmp_path):
    folder = copy_cases(tmp_path)
    edit(folder / "overload_tt.log", ", recovery_high_us=410", "")
    with pytest.raises(limits.LimitsError, match="recovery_high_us is missing"):
        limits.summary(folder, ["tt"])


def test_garbled_value_fails(tmp_path):
    folder = copy_cases(tmp_path)
    edit(folder / "psrr_tt.log", "psr_1meg_na_v=400", "psr_1meg_na_v=4o0")
    with pytest.raises(limits.LimitsError, match="not a number"):
        limits.summary(folder, ["tt"])


def test_non_finite_value_fails(tmp_path):
    folder = copy_cases(tmp_path)
    edit(folder / "psrr_tt.log", "psr_1meg_na_v=400", "psr_1meg_na_v=nan")
    with pytest.raises(limits.LimitsError, match="nan"):
        limits.summary(folder, ["tt"])


def test_failed_run_line_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "compliance_tt.log").write_text(
        "compliance tt: the measure ib_short_a found nothing, and other figures rest on it\n"
        "Not a sign-off. Configured netlists; runs in build/limits/run/compliance_tt/spec\n")
    with pytest.raises(limits.LimitsError, match="not a result"):
        limits.summary(folder, ["tt"])


def test_empty_log_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "wake_ready_tt.log").write_text("")
    with pytest.raises(limits.LimitsError):
        limits.summary(folder, ["tt"])


def test_log_of_another_corner_fails(tmp_path):
    folder = copy_cases(tmp_path)
    edit(folder / "psrr_tt.log", "psrr tt:", "psrr ss_hot:")
    with pytest.raises(limits.LimitsError, match="ss_hot"):
        limits.summary(folder, ["tt"])


def test_single_phase_is_not_a_phase_sweep(tmp_path):
    folder = copy_cases(tmp_path)
    lines = (folder / "wake_excited_tt.log").read_text().splitlines()
    (folder / "wake_excited_tt.log").write_text("\n".join([lines[0], lines[-1]]) + "\n")
    with pytest.raises(limits.LimitsError, match="phases"):
        limits.summary(folder, ["tt"])


def test_log_without_netlist_line_fails(tmp_path):
    folder = copy_cases(tmp_path)
    edit(folder / "psrr_tt.log", "Not a sign-off. Configured netlists", "Configured netlists")
    with pytest.raises(limits.LimitsError, match="netlists"):
        limits.summary(folder, ["tt"])


def test_schematic_run_is_named_so(tmp_path):
    folder = copy_cases(tmp_path)
    edit(folder / "psrr_tt.log", "Configured netlists", "Schematic netlists")
    assert table(folder)["psr_1meg_na_v", "tt"][2] == "psrr tt, schematic"


# point names
@pytest.mark.parametrize("point, corner", [("tt", "tt"), ("ss_cold phase=60", "ss_cold"),
                                           ("ss_hot", "ss_hot"), ("ff_hot input_current=-1e-11", "ff_hot")])
def test_point_corner(point, corner):
    assert limits.point_corner(point) == corner


@pytest.mark.parametrize("point", ["ss_warm", "ss_cold_phase=60", "tt_ss_cold"])
def test_point_of_no_corner_fails(point):
    with pytest.raises(limits.LimitsError):
        limits.point_corner(point)


# bisection
def test_bisection_brackets_a_known_threshold():
    held, failed = limits.bisect(lambda current: current <= 17e-12, 1e-12, 1e-10, 5)
    assert held <= 17e-12 < failed
    assert failed / held == pytest.approx(100 ** (1 / 32))


def test_bisection_catches_a_factor_of_two():
    held, _ = limits.bisect(lambda current: current <= 34e-12, 1e-12, 1e-10, 5)
    assert held == pytest.approx(34e-12, rel=0.16)


def test_bisection_runs_by_count():
    calls = []
    limits.bisect(lambda current: calls.append(current) or current <= 5e-11, 1e-12, 1e-10, 5)
    assert len(calls) == 7


def test_bisection_that_fails_at_the_bottom_fails():
    with pytest.raises(limits.LimitsError, match="bottom"):
        limits.bisect(lambda current: False, 1e-12, 1e-9, 6)


def test_bisection_that_holds_at_the_top_fails():
    with pytest.raises(limits.LimitsError, match="top"):
        limits.bisect(lambda current: True, 1e-12, 1e-9, 6)


# search in both directions
def fake_run(into_threshold, out_of_threshold, netlists=("extraction",)):
    """Wake error of 5 mV at each direction's threshold, rising with the current."""
    runs = []

    def run(corner, current, out):
        runs.append(current)
        threshold = into_threshold if current > 0 else out_of_threshold
        return 5.0 * abs(current) / threshold, netlists[(len(runs) - 1) % len(netlists)]

    return run, runs


@pytest.mark.parametrize("into, out_of", [(20e-12, 40e-12), (40e-12, 20e-12)])
def test_search_keeps_the_directions_apart(tmp_path, into, out_of):
    run, runs = fake_run(into, out_of)
    found, netlist = limits.search("tt", tmp_path, 5.0, run=run)
    assert found["into"] == pytest.approx(into * 1e12, rel=0.16) and found["into"] <= into * 1e12
    assert found["out_of"] == pytest.approx(out_of * 1e12, rel=0.16) and found["out_of"] <= out_of * 1e12
    assert netlist == "extraction"
    assert sum(current > 0 for current in runs) == sum(current < 0 for current in runs) == 7


def test_search_on_mixed_netlists_fails(tmp_path):
    run, _ = fake_run(20e-12, 20e-12, netlists=("extraction", "schematic"))
    with pytest.raises(limits.LimitsError, match="netlists"):
        limits.search("tt", tmp_path, 5.0, run=run)


# wake limit from the locked file
def test_wake_limit_is_the_locked_row():
    assert limits.wake_limit(ROOT / "signoff/channel.limits.toml") == 5.0


def test_wake_limit_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "req"\nfigure = "req.req_mohm"\nmax = 1000\n')
    with pytest.raises(limits.LimitsError, match="no wake row"):
        limits.wake_limit(path)


def test_wake_limit_garbled_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = wake\n")
    with pytest.raises(limits.LimitsError):
        limits.wake_limit(path)


# table text
def test_table_lines_align():
    lines = limits.format_table(limits.summary(CASES, ["tt"])).splitlines()
    assert lines[0].startswith("figure")
    column = lines[0].index("corner")
    assert all(line[column:].startswith("tt") for line in lines[1:])
    assert math.isclose(float(lines[1].split()[2]), 0.42)


def test_search_log_reads_its_own_line_only():
    text = (CASES / "wake_dc_tt.log").read_text()
    assert [point for point, _ in limits.parse_results(text, "wake_dc")] == ["tt"]


def test_search_log_without_its_own_line_fails(tmp_path):
    folder = copy_cases(tmp_path)
    edit(folder / "wake_dc_tt.log", "wake_dc tt: into_pa", "wake_dc_partial tt: into_pa")
    with pytest.raises(limits.LimitsError, match="wake_dc tt: no result line"):
        limits.summary(folder, ["tt"])
