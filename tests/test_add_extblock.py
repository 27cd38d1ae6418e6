# ---------------------------------------------------------------
# test_add_extblock.py  EXTBlock marker over rppd devices
# ---------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "tests/cases")]

import add_extblock  # noqa: E402
import layout_cases  # noqa: E402


def marker_area(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    index = layout.find_layer(111, 0)
    if index is None:
        return 0.0
    return db.Region(cell.shapes(index)).merged().area() * layout.dbu ** 2


def test_marker_covers_the_resistor_psd(tmp_path):
    path = tmp_path / "resistor.gds"
    layout_cases.resistor_and_transistor(path)
    assert add_extblock.main([str(path)]) == 0
    assert abs(marker_area(path, "rppd_TEST") - 1.4 * 21.2) < 1e-6


def test_transistor_gets_no_marker(tmp_path):
    path = tmp_path / "resistor.gds"
    layout_cases.resistor_and_transistor(path)
    add_extblock.main([str(path)])
    assert marker_area(path, "sg13_lv_pmos_TEST") == 0.0


def test_second_run_leaves_one_marker(tmp_path):
    path = tmp_path / "resistor.gds"
    layout_cases.resistor_and_transistor(path)
    add_extblock.main([str(path)])
    add_extblock.main([str(path)])
    assert abs(marker_area(path, "rppd_TEST") - 1.4 * 21.2) < 1e-6


def test_resistor_without_psd_fails(tmp_path):
    path = tmp_path / "bare.gds"
    layout_cases.resistor_and_transistor(path, psd_box=None)
    assert add_extblock.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert add_extblock.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout" * 20)
    assert add_extblock.main([str(path)]) == 1
