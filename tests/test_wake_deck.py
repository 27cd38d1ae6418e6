# ---------------------------------------------------------------
# test_wake_deck.py  ib excursion measure of the wake deck
# ---------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WAKE = ROOT / "benches" / "wake.sp"
FIGURE = re.compile(r"^ib_excursion_mv\s*=\s*(\S+)", re.MULTILINE)
REST = 0.4268


def ib_measure():
    found = re.search(r"(?ms)^meas tran ib_dc .*?^print ib_dc ib_excursion_mv$", WAKE.read_text())
    assert found, "no ib measure in wake.sp"
    return found[0]


def excursion(tmp_path, points, stop="40u", node="ib"):
    """ib_excursion_mv printed by the wake deck's own measure on a PWL ib, or None."""
    wave = " ".join(f"{time} {value:.6f}" for time, value in points)
    deck = ["* ib measure on a known ib",
            f"vib {node} 0 pwl({wave})",
            f"rib {node} 0 1meg",
            ".control",
            f"tran 10n {stop}",
            ib_measure(),
            ".endc",
            ".end"]
    (tmp_path / "ib.sp").write_text("\n".join(deck) + "\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found on PATH"
    result = subprocess.run([ngspice, "-b", "ib.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = FIGURE.search(result.stdout)
    return float(found[1]) if found else None


def wave(dip_mv, peak_mv, end_mv=0.0, sleep_mv=0.0):
    """ib at rest, a sleep kick, a dip at the first boost edge and a peak at the second."""
    return [("0", REST), ("5u", REST), ("10u", REST + sleep_mv / 1e3), ("19u", REST),
            ("20.2u", REST), ("20.3u", REST - dip_mv / 1e3), ("21u", REST),
            ("23.4u", REST), ("23.5u", REST + peak_mv / 1e3), ("25u", REST + end_mv / 1e3),
            ("40u", REST + end_mv / 1e3)]


# ---------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------

def test_dip_at_the_first_edge(tmp_path):
    assert excursion(tmp_path, wave(dip_mv=2.0, peak_mv=1.2, end_mv=0.3)) == pytest.approx(2.0, abs=0.01)


def test_peak_at_the_second_edge(tmp_path):
    assert excursion(tmp_path, wave(dip_mv=1.0, peak_mv=2.5)) == pytest.approx(2.5, abs=0.01)


def test_step_that_stays(tmp_path):
    assert excursion(tmp_path, wave(dip_mv=0.0, peak_mv=0.0, end_mv=-1.5)) == pytest.approx(1.5, abs=0.01)


def test_sleep_is_outside_the_window(tmp_path):
    assert excursion(tmp_path, wave(dip_mv=1.0, peak_mv=0.5, sleep_mv=6.0)) == pytest.approx(1.0, abs=0.01)


# ---------------------------------------------------------------
# Missing input
# ---------------------------------------------------------------

def test_short_run_prints_nothing(tmp_path):
    assert excursion(tmp_path, wave(dip_mv=2.0, peak_mv=1.0)[:-1], stop="30u") is None


def test_missing_node_prints_nothing(tmp_path):
    assert excursion(tmp_path, wave(dip_mv=2.0, peak_mv=1.0), node="ib_pin") is None
