# ---------------------------------------------------------------
# test_sequencer_flow.py  report parsers of the flow script
# ---------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import sequencer_flow as flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "sequencer_flow.py"


def case(name):
    return (CASES / name).read_text()


def paths(name, kind):
    """The path reports of one section, split at each Startpoint."""
    lines = flow.sections(case(name))[kind]
    starts = [index for index, line in enumerate(lines) if line.startswith("Startpoint:")]
    return [lines[start:stop] for start, stop in zip(starts, starts[1:] + [len(lines)])]


# known answers

def test_corner_with_hold_miss():
    figures = flow.corner_figures(case("sequencer_flow_hold_miss.log"))
    assert figures["slew"] == 2
    assert figures["fanout"] == 1
    assert figures["capacitance"] == 3
    assert figures["setup"] == pytest.approx(19.0390)
    assert figures["hold"] == pytest.approx(-0.0421)
    assert figures["slack"] == pytest.approx(-0.0421)


def test_corner_with_setup_miss():
    figures = flow.corner_figures(case("sequencer_flow_setup_miss.log"))
    assert figures == {"slew": 0, "capacitance": 0, "fanout": 0,
                       "setup": pytest.approx(-1.25), "hold": pytest.approx(0.1354),
                       "slack": pytest.approx(-1.25)}


def test_route_drc_count():
    assert flow.route_drc(case("sequencer_flow_route.json")) == 3


def test_antenna_count():
    parts = flow.sections(case("sequencer_flow_antenna.log"))
    assert flow.antenna_violations(parts["antenna"]) == 2


def test_miss_rounding_to_zero_stays_negative():
    assert flow.worst_slack(["   -0.0000   slack (VIOLATED)"], "hold") == pytest.approx(-1e-4)


def test_figures_printed(capsys):
    figures = {"drc": 1, "antenna": 0, "setup_slow": 19.039, "hold_slow": -0.0421, "slack_slow": -0.0421,
               "setup_fast": 19.6042, "hold_fast": 0.1354, "slack_fast": 0.1354}
    for corner in flow.CORNERS:
        for kind in flow.ELECTRICAL:
            figures[f"{kind}_{corner}"] = 2 if (kind, corner) == ("fanout", "fast") else 0
    flow.print_figures(figures)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["violations"] == "3"
    assert lines["fanout_fast_violations"] == "2"
    assert lines["slack_slow_ns"] == "-0.0421"


# worst of several

def test_worst_path_in_either_order():
    first, second = paths("sequencer_flow_hold_miss.log", "setup")
    assert flow.worst_slack(first + second, "setup") == pytest.approx(19.0390)
    assert flow.worst_slack(second + first, "setup") == pytest.approx(19.0390)


def test_worst_of_setup_and_hold_in_either_order():
    hold_worst = flow.corner_figures(case("sequencer_flow_hold_miss.log"))
    setup_worst = flow.corner_figures(case("sequencer_flow_setup_miss.log"))
    assert hold_worst["setup"] > hold_worst["hold"]
    assert hold_worst["slack"] == hold_worst["hold"]
    assert setup_worst["setup"] < setup_worst["hold"]
    assert setup_worst["slack"] == setup_worst["setup"]


# missing or garbled

def test_garbled_route_metrics():
    with pytest.raises(flow.FlowError):
        flow.route_drc(case("sequencer_flow_route_garbled.json"))
    with pytest.raises(flow.FlowError):
        flow.route_drc('{"detailedroute__route__net": 122}')
    with pytest.raises(flow.FlowError):
        flow.route_drc('{"detailedroute__route__drc_errors": -1}')


def test_truncated_log():
    text = case("sequencer_flow_hold_miss.log")
    with pytest.raises(flow.FlowError, match="stops"):
        flow.corner_figures(text[:text.index("== hold")])


def test_missing_section():
    text = case("sequencer_flow_setup_miss.log")
    start, stop = text.index("== hold"), text.index("== end")
    with pytest.raises(flow.FlowError, match="no hold section"):
        flow.corner_figures(text[:start] + text[stop:])


def test_report_without_paths():
    with pytest.raises(flow.FlowError, match="no timed path"):
        flow.worst_slack(["No paths found."], "setup")


@pytest.mark.parametrize("line", [
    "            19.0390   slack (MISSED)",
    "            19.O390   slack (MET)",
    "            -0.0421   slack (MET)",
    "             0.0421   slack (VIOLATED)",
])
def test_garbled_slack_line(line):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(["            78.5618   slack (MET)", line], "setup")


def test_garbled_electrical_line():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.electrical_violations(["max slew", "_093_/B  0.20  0.54  -0.34 (VIOLATED)", "Segmentation fault"])


def test_incomplete_constraints():
    text = case("sequencer_flow_setup_miss.log").replace(
        "== check_setup\n", "== check_setup\nWarning: There are 2 input ports missing set_input_delay.\n")
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.corner_figures(text)


def test_unannotated_drivers():
    text = case("sequencer_flow_setup_miss.log").replace(
        "Found 0 unannotated drivers.", "Found 122 unannotated drivers.")
    with pytest.raises(flow.FlowError, match="unannotated"):
        flow.corner_figures(text)


def test_openroad_error_in_log():
    text = case("sequencer_flow_setup_miss.log").replace(
        "== setup\n", "== setup\n[ERROR STA-0357] read_spef failed.\n")
    with pytest.raises(flow.FlowError, match="STA-0357"):
        flow.corner_figures(text)


def test_antenna_without_count():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(["[INFO ANT-0001] Found 3 pin violations."])


@pytest.mark.parametrize("name", sorted(flow.DESIGNS))
def test_missing_results(tmp_path, name):
    design = flow.Design(name, [], "constraint.sdc")
    design.results = tmp_path
    with pytest.raises(flow.FlowError, match="6_final"):
        flow.judge(design, tmp_path, tmp_path)


def test_script_fails_without_flow():
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "slack" not in result.stdout


def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read_report(tmp_path / "5_2_route.json")


# designs

def test_config_names_the_same_sources(tmp_path):
    for name, design in flow.DESIGNS.items():
        result = subprocess.run(
            ["make", "-s", "-f", str(flow.FLOW_CONFIG), f"SEQUENCER_DESIGN={name}",
             "--eval", "show: ; @echo '$(DESIGN_NAME);$(VERILOG_FILES);$(SDC_FILE)'", "show"],
            cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        shown = [part.split() for part in result.stdout.split(";")]
        assert shown == [[name], [str(path) for path in design.rtl], [str(design.sdc)]]


def test_config_refuses_another_design(tmp_path):
    result = subprocess.run(["make", "-s", "-f", str(flow.FLOW_CONFIG), "SEQUENCER_DESIGN=spare_sequencer",
                             "--eval", "show: ; @echo $(DESIGN_NAME)", "show"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a sequencer" in result.stderr


def test_designs_keep_apart():
    wake, bank = flow.DESIGNS["wake_sequencer"], flow.DESIGNS["bank_sequencer"]
    assert wake.results == flow.WORK / "results" / "ihp-sg13g2" / "wake_sequencer" / "base"
    assert not set(wake.folders) & set(bank.folders)
    assert wake.stamp != bank.stamp and wake.log != bank.log
    for folder in wake.folders + bank.folders:
        assert folder.parent.name in ("wake_sequencer", "bank_sequencer")


def test_script_refuses_an_unknown_design():
    result = subprocess.run([sys.executable, str(SCRIPT), "spare_sequencer"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "slack" not in result.stdout


def test_script_fails_without_flow_for_the_bank():
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(SCRIPT), "bank_sequencer"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "slack" not in result.stdout
