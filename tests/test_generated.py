# ---------------------------------------------------------------
# test_generated.py  committed schematics match their generator
# ---------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.net"))


def test_every_leaf_has_a_source():
    assert CELLS == ["bias_core", "bias_dac", "bias_mirror", "bias_slice", "boost_leg", "common_mode", "feedback", "ota"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_the_generated_one(cell, tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools/leaf_schematic.py"), str(ROOT / f"cells/{cell}.net"),
                    "-o", str(tmp_path)], check=True, capture_output=True)
    for suffix in (".sch", ".sym"):
        assert (tmp_path / f"{cell}{suffix}").read_text() == (ROOT / f"cells/{cell}{suffix}").read_text(), suffix
