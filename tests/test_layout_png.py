# ---------------------------------------------------------------
# test_layout_png.py  layout plot
# ---------------------------------------------------------------
import struct
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "tests/cases")]

import layout_cases  # noqa: E402
import layout_png  # noqa: E402


def test_plot_has_the_asked_size(tmp_path):
    gds, png = tmp_path / "case.gds", tmp_path / "case.png"
    layout_cases.nplus_and_tie(gds, 16)
    assert layout_png.main([str(gds), str(png), "--width", "320", "--height", "200"]) == 0
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (320, 200)


def test_absent_cell_fails(tmp_path):
    gds = tmp_path / "case.gds"
    layout_cases.nplus_and_tie(gds, 16)
    assert layout_png.main([str(gds), str(tmp_path / "x.png"), "--cell", "nocell"]) == 1


def test_missing_file_fails(tmp_path):
    assert layout_png.main([str(tmp_path / "absent.gds"), str(tmp_path / "x.png")]) == 1
