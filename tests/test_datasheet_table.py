# ---------------------------------------------------------------
# test_datasheet_table.py  datasheet table from signoff's values
# ---------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_table as sheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "datasheet_values.csv"
LIMITS = CASES / "datasheet_limits.toml"


def rows_of(lines):
    """Table body as lists of cell texts, one list a row."""
    rows, current = [], None
    for line in lines:
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
        elif not line.strip():
            current = None
    return rows


def test_least_typical_greatest_known():
    least, greatest, typical = sheet.summarise(sheet.read_values(VALUES)["gain"])
    assert (least, greatest, typical) == (-3.0, 12.5, [10.0])


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    entries = [("tt", 2.0, "V", "configured"), ("ss_cold", 9.0, "V", "configured"),
               ("ff_hot", -4.0, "V", "configured")][::order]
    least, greatest, typical = sheet.summarise(entries)
    assert (least, greatest, typical) == (-4.0, 9.0, [2.0])


def test_mismatch_samples_have_no_typical():
    _, _, typical = sheet.summarise([("tt sample 1", 1.0, "", "configured"),
                                     ("tt sample 2", 3.0, "", "configured")])
    assert typical == []


def test_table_rows():
    runs = [("A", sheet.read_values(VALUES))]
    body = rows_of(sheet.table(runs, {"A": "signoff run"}, sheet.read_limits([LIMITS])))
    gain, spread, margin, _header_of_runs, run = body[1:]
    assert gain == ["gain at 1 MHz", "every corner", "-3.00", "10.0", "12.5", "dB",
                    "at least -5 and at most 20", "extraction", "A"]
    assert spread[0] == "spread over samples (missed)"
    assert spread[1] == "ss_cold, 2 mismatch samples"
    assert spread[2:5] == ["5.00", "-", "7.00"]
    assert margin[0] == "phase margin (stretch)"
    assert margin[1] == "tt, ss_hot"
    assert margin[7] == "schematic"
    assert run == ["A", "signoff run"]


def test_later_run_wins():
    first = sheet.read_values(VALUES)
    second = {"gain": [("tt", 11.0, "dB", "configured")]}
    body = rows_of(sheet.table([("A", first), ("B", second)], {"A": "a", "B": "b"},
                               sheet.read_limits([LIMITS])))
    gain = body[1]
    assert gain[2:5] == ["11.0", "11.0", "11.0"]
    assert gain[-1] == "B"
    assert body[2][-1] == "A"


def test_written_between_markers(tmp_path):
    datasheet = tmp_path / "sheet.rst"
    shutil.copy(CASES / "datasheet_sheet.rst", datasheet)
    assert sheet.main([str(datasheet), "--values", f"A={VALUES}", "--run", "A=signoff run",
                       "--limits", str(LIMITS)]) == 0
    text = datasheet.read_text()
    assert "old table" not in text
    assert text.startswith("Title\n")
    assert text.rstrip().endswith("After.")
    assert "   * - gain at 1 MHz" in text


def test_named_table_leaves_the_other(tmp_path):
    datasheet = tmp_path / "sheet.rst"
    text = (CASES / "datasheet_sheet.rst").read_text()
    datasheet.write_text(text + "\n.. bank-table-start\n\nold bank table\n\n.. bank-table-end\n")
    assert sheet.main([str(datasheet), "--values", f"A={VALUES}", "--run", "A=signoff run",
                       "--limits", str(LIMITS), "--table", "bank"]) == 0
    written = datasheet.read_text()
    assert "old bank table" not in written
    assert "old table" in written
    assert written.count("   * - gain at 1 MHz") == 1


def test_unknown_table_name_fails(tmp_path):
    datasheet = tmp_path / "sheet.rst"
    shutil.copy(CASES / "datasheet_sheet.rst", datasheet)
    before = datasheet.read_text()
    assert sheet.main([str(datasheet), "--values", f"A={VALUES}", "--run", "A=run",
                       "--limits", str(LIMITS), "--table", "bank"]) == 1
    assert datasheet.read_text() == before


def test_missing_values_file(tmp_path):
    with pytest.raises(sheet.TableError, match="no such file"):
        sheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ngain,tt,1\n", "header"),
    ("row,where,value,unit,netlist\ngain,tt,one,dB,configured\n", "not a number"),
    ("row,where,value,unit,netlist\ngain,tt,1,dB\n", "fields"),
    ("row,where,value,unit,netlist\n", "no values"),
    ("row,where,value,unit,netlist\ngain,tt,nan,dB,configured\n", "incomplete"),
])
def test_garbled_values(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(sheet.TableError, match=message):
        sheet.read_values(path)


def test_row_without_values_fails():
    rows = sheet.read_values(VALUES)
    del rows["margin"]
    with pytest.raises(sheet.TableError, match="no values for margin"):
        sheet.table([("A", rows)], {"A": "a"}, sheet.read_limits([LIMITS]))


def test_values_without_limit_fail():
    rows = sheet.read_values(VALUES)
    rows["other"] = [("tt", 1.0, "", "configured")]
    with pytest.raises(sheet.TableError, match="without a limit: other"):
        sheet.table([("A", rows)], {"A": "a"}, sheet.read_limits([LIMITS]))


def test_unknown_corner_and_netlist_fail():
    limits = sheet.read_limits([LIMITS])
    with pytest.raises(sheet.TableError, match="unknown corner"):
        sheet.table([("A", {"gain": [("nokit", 1.0, "dB", "configured")],
                            "spread": [("tt", 1.0, "mV", "configured")],
                            "margin": [("tt", 50.0, "deg", "schematic")]})], {"A": "a"}, limits)
    with pytest.raises(sheet.TableError, match="netlist"):
        sheet.table([("A", {"gain": [("tt", 1.0, "dB", "drawn")],
                            "spread": [("tt", 1.0, "mV", "configured")],
                            "margin": [("tt", 50.0, "deg", "schematic")]})], {"A": "a"}, limits)


def test_markers_needed(tmp_path):
    datasheet = tmp_path / "sheet.rst"
    datasheet.write_text("no markers\n")
    assert sheet.main([str(datasheet), "--values", f"A={VALUES}", "--run", "A=run",
                       "--limits", str(LIMITS)]) == 1
    assert datasheet.read_text() == "no markers\n"


def test_run_without_text_fails(tmp_path):
    datasheet = tmp_path / "sheet.rst"
    shutil.copy(CASES / "datasheet_sheet.rst", datasheet)
    assert sheet.main([str(datasheet), "--values", f"A={VALUES}", "--limits", str(LIMITS)]) == 1
