# -----------------------------------------------------------------------------
# test_sequencer_rtl.py    RTL checks of wake_sequencer
# -----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wake_sequencer.sv"
COSIM_WRAPPER = ROOT / "rtl" / "wake_sequencer_cosim.sv"
BENCH = ROOT / "tests" / "cases" / "wake_sequencer_tb.sv"
COSIM_BENCHES = ROOT / "benches" / "cosim"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_MODELS = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
CELL_LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

SUMMARY = re.compile(r"^wake_sequencer_tb: (\d+) checks, (\d+) errors$", re.MULTILINE)

# Reset released on entry to SETTLE instead of ACTIVE
EARLY_RESET_PATCH = """\
--- a/wake_sequencer.sv
+++ b/wake_sequencer.sv
@@ -111,7 +111,7 @@
       count      <= count_next;
       pd         <= state_next == SLEEP;
       boost      <= state_next == BOOST;
-      reset      <= state_next != ACTIVE;
+      reset      <= state_next == SLEEP || state_next == BOOST;
       ready      <= state_next == ACTIVE;
     end
   end
"""

# Lint stand-in for the kit clock gate
CLOCK_GATE_STUB = """\
module sg13g2_slgcp_1 (output GCLK, input GATE, input CLK, input SCE);
  assign GCLK = CLK & (GATE | SCE);
endmodule
"""


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found on PATH"
    return path


def iverilog():
    path = tool("iverilog")
    banner = subprocess.run([path, "-V"], capture_output=True, text=True).stdout
    version = re.search(r"Icarus Verilog version (\d+)", banner)

    # Icarus 12 leaves the delayed nets of the kit's $setuphold checks
    # undriven, so the clock gate only ever gives X.
    assert version and int(version.group(1)) >= 13, f"{path} is not Icarus 13 or newer"
    return path


def cell_models():
    for model in CELL_MODELS:
        assert model.is_file(), f"kit cell model missing: {model}"
    return [str(model) for model in CELL_MODELS]


def run(command, cwd, env=None):
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=300)


def run_bench(rtl, workdir):
    image = workdir / "wake_sequencer_tb.vvp"
    compiled = run([iverilog(), "-g2012", "-s", "wake_sequencer_tb", "-o", str(image),
                    str(BENCH), str(rtl), *cell_models()], workdir)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    simulated = run([tool("vvp"), "-n", str(image)], workdir)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    summary = SUMMARY.search(simulated.stdout)
    assert summary, "testbench printed no summary:\n" + simulated.stdout
    return int(summary.group(1)), int(summary.group(2)), simulated.stdout


# -----------------------------------------------------------------------------
# Testbench
# -----------------------------------------------------------------------------

def test_testbench_passes(tmp_path):
    checks, errors, log = run_bench(RTL, tmp_path)
    assert errors == 0, log
    assert checks >= 600, log
    assert re.search(r"^PASS$", log, re.MULTILINE), log


def test_testbench_catches_early_reset(tmp_path):
    mutant = tmp_path / "wake_sequencer.sv"
    shutil.copy(RTL, mutant)
    patched = subprocess.run([tool("patch"), "-p1", "-d", str(tmp_path)],
                             input=EARLY_RESET_PATCH, capture_output=True, text=True)
    assert patched.returncode == 0, "patch no longer applies:\n" + patched.stdout + patched.stderr

    checks, errors, log = run_bench(mutant, tmp_path)
    assert errors > 0, log
    assert re.search(r"^FAIL$", log, re.MULTILINE), log


# -----------------------------------------------------------------------------
# Lint and synthesis
# -----------------------------------------------------------------------------

def test_verilator_lint_is_clean(tmp_path):
    stub = tmp_path / "sg13g2_slgcp_1.v"
    stub.write_text(CLOCK_GATE_STUB)
    linted = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "wake_sequencer",
                  str(RTL), str(stub)], tmp_path)
    assert linted.returncode == 0, linted.stderr
    assert "%Warning" not in linted.stderr, linted.stderr


def test_yosys_flops_use_gated_clock_and_hold(tmp_path):
    assert CELL_LIBERTY.is_file(), f"kit Liberty missing: {CELL_LIBERTY}"
    script = "; ".join([
        f"read_liberty -lib {CELL_LIBERTY}",
        f"read_slang {RTL}",
        "hierarchy -check -top wake_sequencer",
        "synth -top wake_sequencer",
        "select -assert-count 1 t:sg13g2_slgcp_1",
        "select -assert-min 14 t:$_DFF_*",
        "select -assert-none t:$_DFF_* w:gated_clk %co1:+[C] %d",
        "select -assert-none t:$_DFF_* w:hold %co1:+[R] %d",
        "select -assert-count 4 o:* %ci1 t:$_DFF_* %i",
    ])

    # abc can hang with a long TMPDIR such as the pytest one
    env = dict(os.environ, TMPDIR="/tmp")
    synthesized = run([tool("yosys"), "-q", "-p", script], tmp_path, env)
    assert synthesized.returncode == 0, synthesized.stdout + synthesized.stderr


# -----------------------------------------------------------------------------
# ngspice co-simulation
# -----------------------------------------------------------------------------

def test_cosim_demo(tmp_path):
    # ngspice lowercases the sim_args path, so the stand-in root must not
    # contain capitals.
    assert str(tmp_path) == str(tmp_path).lower(), tmp_path

    image = tmp_path / "build" / "rtl" / "wake_sequencer_cosim.vvp"
    image.parent.mkdir(parents=True)
    compiled = run([iverilog(), "-g2012", "-s", "wake_sequencer_cosim", "-o", str(image),
                    str(COSIM_WRAPPER), str(RTL), *cell_models()], tmp_path)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    fragment = (COSIM_BENCHES / "sequencer.inc").read_text()
    (tmp_path / "sequencer.inc").write_text(fragment.replace("$ROOT", str(tmp_path)))
    shutil.copy(COSIM_BENCHES / "demo.sp", tmp_path / "demo.sp")

    simulated = run([tool("ngspice"), "-b", "demo.sp"], tmp_path)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    assert "mismatched" not in simulated.stdout + simulated.stderr, simulated.stdout
    assert "demo: PASS" in simulated.stdout, simulated.stdout
