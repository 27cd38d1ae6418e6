# -----------------------------------------------------------------------------
# test_bank_sequencer_rtl.py    RTL checks of bank_sequencer
# -----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "bank_sequencer.sv", ROOT / "rtl" / "wake_sequencer.sv"]
COSIM_WRAPPER = ROOT / "rtl" / "bank_sequencer_cosim.sv"
COSIM_BENCHES = ROOT / "benches" / "cosim"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_MODELS = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
CELL_LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

# bank registers: 2 reset, 12 code, 1 settling, 15 count; wake_sequencer: 16
FLOPS = 46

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


def cell_models():
    for model in CELL_MODELS:
        assert model.is_file(), f"kit cell model missing: {model}"
    return [str(model) for model in CELL_MODELS]


def run(command, cwd, env=None):
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=300)


# -----------------------------------------------------------------------------
# Lint and synthesis
# -----------------------------------------------------------------------------

def test_verilator_lint_is_clean(tmp_path):
    stub = tmp_path / "sg13g2_slgcp_1.v"
    stub.write_text(CLOCK_GATE_STUB)
    linted = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "bank_sequencer",
                  *map(str, RTL), str(stub)], tmp_path)
    assert linted.returncode == 0, linted.stderr
    assert "%Warning" not in linted.stderr, linted.stderr


def test_yosys_every_flop_behind_a_clock_gate(tmp_path):
    assert CELL_LIBERTY.is_file(), f"kit Liberty missing: {CELL_LIBERTY}"
    script = "; ".join([
        f"read_liberty -lib {CELL_LIBERTY}",
        "read_slang " + " ".join(map(str, RTL)),
        "hierarchy -check -top bank_sequencer",
        "synth -flatten -top bank_sequencer",
        "select -assert-count 2 t:sg13g2_slgcp_1",
        f"select -assert-count {FLOPS} t:$_*DFF*",
        "select -assert-none w:clk %co1 t:$_*DFF* %i",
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

    image = tmp_path / "build" / "rtl" / "bank_sequencer_cosim.vvp"
    image.parent.mkdir(parents=True)
    compiled = run([tool("iverilog"), "-g2012", "-s", "bank_sequencer_cosim", "-o", str(image),
                    str(COSIM_WRAPPER), *map(str, RTL), *cell_models()], tmp_path)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    fragment = (COSIM_BENCHES / "bank_sequencer.inc").read_text()
    (tmp_path / "bank_sequencer.inc").write_text(fragment.replace("$ROOT", str(tmp_path)))
    shutil.copy(COSIM_BENCHES / "bank_demo.sp", tmp_path / "bank_demo.sp")

    simulated = run([tool("ngspice"), "-b", "bank_demo.sp"], tmp_path)
    log = simulated.stdout + simulated.stderr
    assert simulated.returncode == 0, log
    assert "mismatched" not in log, log
    assert "bank_demo: PASS" in simulated.stdout, simulated.stdout
    edges = re.search(r"^release_edges = ([0-9.e+-]+)$", simulated.stdout, re.MULTILINE)
    assert edges and float(edges.group(1)) == 13.0, simulated.stdout


def test_cosim_include_lists_every_vector_bit():
    wrapper = COSIM_WRAPPER.read_text()
    widths = [int(msb) + 1 for msb in re.findall(r"wire \[(\d+):0\]\s+bank_(?:in|out)", wrapper)]
    assert widths == [23, 8], widths

    fragment = (COSIM_BENCHES / "bank_sequencer.inc").read_text()
    cosim = re.search(r"^abseq\n((?:\+.*\n)+)", fragment, re.MULTILINE)
    assert cosim, "no d_cosim instance in bank_sequencer.inc"
    lists = re.findall(r"\[([^\]]*)\]", cosim.group(1).replace("\n+", " "))
    assert [len(nodes.split()) for nodes in lists] == widths
