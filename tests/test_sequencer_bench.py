# ---------------------------------------------------------------
# test_sequencer_bench.py  sequencer bench around the channel model
# ---------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import model_cases  # noqa: E402
import sequencer_bench  # noqa: E402

SCRIPT = ROOT / "tools" / "sequencer_bench.py"
RTL = ROOT / "rtl" / "wake_sequencer.sv"
PATCH = ROOT / "tests" / "faults" / "reset_early.patch"

CHECK_FLOOR = 2000
CASES = 12
RESET_POINTS = 7
# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def params(tmp_path_factory):
    return model_cases.write(tmp_path_factory.mktemp("params") / "channel_params.txt")


@pytest.fixture(scope="module")
def clean_run(params, tmp_path_factory):
    return sequencer_bench.run(params, tmp_path_factory.mktemp("clean"))


def failed_checks(log):
    return [line for line in log.splitlines() if line.startswith("FAIL")]


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300)


# ---------------------------------------------------------------
# Bench with the analytic parameters
# ---------------------------------------------------------------

def test_bench_passes(clean_run):
    log = clean_run["log"]
    assert clean_run["failures"] == 0, "\n".join(failed_checks(log))
    assert clean_run["unknown_outputs"] == 0, log
    assert clean_run["checks"] >= CHECK_FLOOR, log
    assert clean_run["cases"] == CASES, log
    assert clean_run["reset_points"] == RESET_POINTS, log


def test_command_line_prints_figures(params, tmp_path):
    result = run_script("--params", params, "--work", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert any(line.startswith("failures = ") for line in lines), result.stdout
    assert "unknown_outputs = 0" in lines, result.stdout
    assert (tmp_path / "sequencer_tb.log").is_file()


# ---------------------------------------------------------------
# Planted fault
# ---------------------------------------------------------------

def test_planted_early_reset_fails(params, clean_run, tmp_path):
    preamble = PATCH.read_text().split("\n--- ", 1)[0]
    assert "deliberate test bug" in preamble

    mutant = tmp_path / "project" / "rtl" / "wake_sequencer.sv"
    mutant.parent.mkdir(parents=True)
    shutil.copy(RTL, mutant)
    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path / "project")],
                             stdin=PATCH.open(), capture_output=True, text=True)
    assert patched.returncode == 0, "patch no longer applies:\n" + patched.stdout + patched.stderr

    result = sequencer_bench.run(params, tmp_path / "work", rtl=mutant)
    assert result["failures"] > clean_run["failures"], result["log"]
    assert any("reset released on entering ACTIVE" in line for line in failed_checks(result["log"]))


def test_output_left_out_of_the_set_is_unknown(params, tmp_path):
    text = RTL.read_text()
    line = "      ready      <= 1'b0;\n"
    assert text.count(line) == 1
    mutant = tmp_path / "wake_sequencer.sv"
    mutant.write_text(text.replace(line, ""))

    result = sequencer_bench.run(params, tmp_path / "work", rtl=mutant)
    assert result["unknown_outputs"] > 0, result["log"]
    assert "UNKNOWN time 0" in result["log"]


# ---------------------------------------------------------------
# Runs that must not pass
# ---------------------------------------------------------------

def test_missing_parameter_file_fails(tmp_path):
    result = run_script("--params", tmp_path / "absent.txt", "--work", tmp_path / "work")
    assert result.returncode != 0
    assert "failures" not in result.stdout


@pytest.mark.parametrize("damage", ["dropped_scalar", "half_row"])
def test_garbled_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "channel_params.txt"
    if damage == "dropped_scalar":
        model_cases.write(path, drop=("cf",))
    else:
        model_cases.write(path, extra_lines=("ota 0.02",))
    result = run_script("--params", path, "--work", tmp_path / "work")
    assert result.returncode != 0, result.stdout
    assert "failures" not in result.stdout
    assert "channel_model" in result.stderr, result.stderr


def test_bench_stopping_early_fails(params, tmp_path):
    text = sequencer_bench.BENCH.read_text()
    marker = "    end_case();\n"
    assert marker in text
    short = tmp_path / "sequencer_tb.sv"
    short.write_text(text.replace(marker, marker + "    $finish;\n", 1))
    with pytest.raises(sequencer_bench.BenchError, match="did not finish"):
        sequencer_bench.run(params, tmp_path / "work", bench=short)


def test_compile_error_fails(params, tmp_path):
    broken = tmp_path / "sequencer_tb.sv"
    broken.write_text(sequencer_bench.BENCH.read_text().replace("endmodule", "", 1))
    with pytest.raises(sequencer_bench.BenchError, match="compile failed"):
        sequencer_bench.run(params, tmp_path / "work", bench=broken)


# ---------------------------------------------------------------
# Output parser
# ---------------------------------------------------------------

SUMMARY = "sequencer_tb: 2156 checks in 12 cases, 7 reset points"


def test_parser_reads_a_finished_run():
    figures = sequencer_bench.parse(f"{SUMMARY}\nfailures = 3\nunknown_outputs = 0\n")
    assert figures == {"failures": 3, "unknown_outputs": 0, "checks": 2156, "cases": 12, "reset_points": 7}


@pytest.mark.parametrize("log", [
    "",
    f"{SUMMARY}\nunknown_outputs = 0\n",
    f"{SUMMARY}\nfailures = 0\n",
    "failures = 0\nunknown_outputs = 0\n",
    f"{SUMMARY}\nfailures = x\nunknown_outputs = 0\n",
    f"{SUMMARY}\nfailures = -1\nunknown_outputs = 0\n",
    f"{SUMMARY}\nfailures = 0 1\nunknown_outputs = 0\n",
    f"{SUMMARY}\nfailures = 0\nunknown_outputs =\n",
    f"{SUMMARY}\nfailures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "sequencer_tb: 0 checks in 0 cases, 0 reset points\nfailures = 0\nunknown_outputs = 0\n",
], ids=["empty", "no_failures", "no_unknowns", "no_checks", "letter", "negative", "two_numbers",
        "empty_value", "twice", "nothing_checked"])
def test_parser_rejects_missing_or_garbled_summary(log):
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.parse(log)
