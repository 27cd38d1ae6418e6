# ---------------------------------------------------------------
# test_bank_sequencer_bench.py  Icarus bench of bank_sequencer
# ---------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sequencer_bench  # noqa: E402

SCRIPT = ROOT / "tools" / "sequencer_bench.py"
RTL = ROOT / "rtl" / "bank_sequencer.sv"
PATCH = ROOT / "tests" / "faults" / "bank_settle_short.patch"
KNOWN_LOG = ROOT / "tests" / "cases" / "bank_sequencer_tb.log"
TOP = sequencer_bench.BANK_TOP

CHECK_FLOOR = 300
CASES = 13
RESET_POINTS = 9
SUMMARY = f"{TOP}: 359 checks in 13 cases, 9 reset points"


# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    return sequencer_bench.run_bank(tmp_path_factory.mktemp("clean"))


def failed_checks(log):
    return [line for line in log.splitlines() if line.startswith("FAIL")]


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300, env=env)


def mutant(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "bank_sequencer.sv"
    path.write_text(text.replace(old, new))
    return path


def bench_with(tmp_path, old, new):
    text = sequencer_bench.BANK_BENCH.read_text()
    assert old in text, old
    path = tmp_path / "bank_sequencer_tb.sv"
    path.write_text(text.replace(old, new, 1))
    return path


# ---------------------------------------------------------------
# Bench on the RTL
# ---------------------------------------------------------------

def test_bench_passes(clean_run):
    log = clean_run["log"]
    assert clean_run["failures"] == 0, "\n".join(failed_checks(log))
    assert clean_run["unknown_outputs"] == 0, log
    assert clean_run["checks"] >= CHECK_FLOOR, log
    assert clean_run["cases"] == CASES, log
    assert clean_run["reset_points"] == RESET_POINTS, log


def test_command_line_prints_figures(tmp_path):
    result = run_script("bank_sequencer", "--work", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith(f"{TOP}: "), result.stdout
    assert "failures = 0" in lines, result.stdout
    assert "unknown_outputs = 0" in lines, result.stdout
    assert (tmp_path / f"{TOP}.log").is_file()


def test_command_line_works_in_the_signoff_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_script("bank_sequencer", env=environment)
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout.splitlines()
    assert (tmp_path / f"{TOP}.log").is_file()


def test_command_line_refuses_channel_parameters(tmp_path):
    result = run_script("bank_sequencer", "--params", tmp_path / "channel_params.txt", "--work", tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


# ---------------------------------------------------------------
# Planted faults
# ---------------------------------------------------------------

def test_planted_short_count_fails(clean_run, tmp_path):
    preamble = PATCH.read_text().split("\n--- ", 1)[0]
    assert preamble.startswith("This is a deliberate test bug: ")

    project = tmp_path / "project"
    (project / "rtl").mkdir(parents=True)
    shutil.copy(RTL, project / "rtl" / "bank_sequencer.sv")
    patched = subprocess.run(["patch", "-p1", "-d", str(project)],
                             stdin=PATCH.open(), capture_output=True, text=True)
    assert patched.returncode == 0, "patch no longer applies:\n" + patched.stdout + patched.stderr

    result = sequencer_bench.run_bank(tmp_path / "work", rtl=project / "rtl" / "bank_sequencer.sv")
    assert result["failures"] > clean_run["failures"], result["log"]
    assert any("end of the count" in line for line in failed_checks(result["log"]))


@pytest.mark.parametrize("old, new, message", [
    ("assign gate_enable = rst_n & (differ | moving | settling);",
     "assign gate_enable = rst_n;", "bank gated clock still in ACTIVE"),
    ("assign gate_enable = rst_n & (differ | moving | settling);",
     "assign gate_enable = rst_n & (moving | settling);", "SLEEP after the code change"),
    ("assign channel_sleep = sleep | settling;",
     "assign channel_sleep = sleep;", "SLEEP held"),
    ("end else if (settling && start_sync) begin",
     "end else if (settling) begin", "end of the count"),
], ids=["gate_always_open", "no_compare", "no_hold", "no_reset_synchronizer"])
def test_bench_catches_broken_logic(tmp_path, old, new, message):
    result = sequencer_bench.run_bank(tmp_path / "work", rtl=mutant(tmp_path, old, new))
    assert result["failures"] > 0, result["log"]
    assert any(message in line for line in failed_checks(result["log"])), result["log"]


def test_output_left_out_of_the_reset_is_unknown(tmp_path):
    rtl = mutant(tmp_path, "      code       <= '0;\n", "")
    result = sequencer_bench.run_bank(tmp_path / "work", rtl=rtl)
    assert result["unknown_outputs"] > 0, result["log"]
    assert "UNKNOWN time 0" in result["log"]


# ---------------------------------------------------------------
# Runs that must not pass
# ---------------------------------------------------------------

def test_compile_error_fails(tmp_path):
    broken = bench_with(tmp_path, "endmodule", "")
    with pytest.raises(sequencer_bench.BenchError, match="compile failed"):
        sequencer_bench.run_bank(tmp_path / "work", bench=broken)


def test_compile_error_prints_no_figures(tmp_path):
    broken = mutant(tmp_path, "endmodule", "")
    result = run_script("bank_sequencer", "--work", tmp_path / "work", "--rtl", broken)
    assert result.returncode != 0
    assert "compile failed" in result.stderr
    assert "failures" not in result.stdout


def test_missing_source_fails(tmp_path):
    result = run_script("bank_sequencer", "--work", tmp_path / "work", "--rtl", tmp_path / "absent.sv")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_stopping_early_fails(tmp_path):
    marker = "    end_case();\n"
    short = bench_with(tmp_path, marker, marker + "    $finish;\n")
    with pytest.raises(sequencer_bench.BenchError, match="did not finish"):
        sequencer_bench.run_bank(tmp_path / "work", bench=short)


def test_fatal_stop_fails(tmp_path):
    stopped = bench_with(tmp_path, "    // summary\n", "    $fatal(1, \"stopped\");\n")
    with pytest.raises(sequencer_bench.BenchError, match="simulation stopped"):
        sequencer_bench.run_bank(tmp_path / "work", bench=stopped)


def test_bench_past_its_time_limit_fails(tmp_path):
    endless = bench_with(tmp_path, "    // summary\n", "    forever #1000.0;\n")
    with pytest.raises(sequencer_bench.BenchError, match="no summary after"):
        sequencer_bench.run_bank(tmp_path / "work", bench=endless)


def test_bench_stuck_in_time_is_stopped(tmp_path):
    stuck = bench_with(tmp_path, "    // summary\n", "    forever #0;\n")
    with pytest.raises(sequencer_bench.BenchError, match="ran past"):
        sequencer_bench.run_bank(tmp_path / "work", bench=stuck, timeout=5)


# ---------------------------------------------------------------
# Output parser
# ---------------------------------------------------------------

def test_parser_reads_a_known_log():
    figures = sequencer_bench.parse(KNOWN_LOG.read_text(), TOP)
    assert figures == {"failures": 2, "unknown_outputs": 1, "checks": 102, "cases": 4, "reset_points": 9}


def test_parser_wants_the_bench_of_its_own_name():
    log = KNOWN_LOG.read_text()
    with pytest.raises(sequencer_bench.BenchError, match="0 check summaries"):
        sequencer_bench.parse(log)
    with pytest.raises(sequencer_bench.BenchError, match="0 check summaries"):
        sequencer_bench.parse(log.replace(f"{TOP}: ", "sequencer_tb: "), TOP)


@pytest.mark.parametrize("log", [
    "",
    f"{SUMMARY}\nunknown_outputs = 0\n",
    f"{SUMMARY}\nfailures = 0\n",
    "failures = 0\nunknown_outputs = 0\n",
    f"{SUMMARY}\nfailures = x\nunknown_outputs = 0\n",
    f"{SUMMARY}\nfailures = 0\nunknown_outputs = -2\n",
    f"{SUMMARY}\nfailures = 0\nunknown_outputs = 0\nunknown_outputs = 0\n",
    f"{SUMMARY}\n{SUMMARY}\nfailures = 0\nunknown_outputs = 0\n",
    f"{TOP}: 0 checks in 0 cases, 0 reset points\nfailures = 0\nunknown_outputs = 0\n",
    f"{TOP}: 359 checks in 13 cases\nfailures = 0\nunknown_outputs = 0\n",
], ids=["empty", "no_failures", "no_unknowns", "no_summary", "letter", "negative", "twice",
        "two_summaries", "nothing_checked", "garbled_summary"])
def test_parser_rejects_missing_or_garbled_output(log):
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.parse(log, TOP)
