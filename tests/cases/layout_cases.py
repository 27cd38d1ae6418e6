# ---------------------------------------------------------------
# layout_cases.py  small GDS cases with known answers
# ---------------------------------------------------------------
import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def box(layout, cell, pair, x1, y1, x2, y2):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, x, y):
    box(layout, cell, ACTIV, x, y, x + 1, y + 1)
    box(layout, cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    box(layout, cell, CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)


def nplus_and_tie(path, tie_x):
    """N+ square at 0..1, tie square from tie_x: the answer is tie_x um."""
    layout, cell = new_layout()
    box(layout, cell, ACTIV, 0, 0, 1, 1)
    tie(layout, cell, tie_x, 0)
    # N+ inside a well, far away, must not count
    box(layout, cell, NWELL, 200, 0, 210, 10)
    box(layout, cell, ACTIV, 202, 2, 208, 8)
    layout.write(str(path))


def nplus_between_ties(path, left_x, right_x):
    """N+ strip from 0 to 10 with ties left_x and right_x beyond its ends."""
    layout, cell = new_layout()
    box(layout, cell, ACTIV, 0, 0, 10, 1)
    tie(layout, cell, -left_x - 1, 0)
    tie(layout, cell, 10 + right_x, 0)
    layout.write(str(path))


def uncontacted_tie(path):
    """P+ active with no contact is no tie, so no tie exists at all."""
    layout, cell = new_layout()
    box(layout, cell, ACTIV, 0, 0, 1, 1)
    box(layout, cell, ACTIV, 3, 0, 4, 1)
    box(layout, cell, PSD, 2.8, -0.2, 4.2, 1.2)
    layout.write(str(path))


def wide_line_pair(path, pair, wide_width, space, run, narrow_width=0.2, wide_above=False):
    """A wide line and a narrow one at a given space over a given run."""
    layout, cell = new_layout()
    if wide_above:
        box(layout, cell, pair, 0, space + narrow_width, run, space + narrow_width + wide_width)
        box(layout, cell, pair, 0, 0, run, narrow_width)
    else:
        box(layout, cell, pair, 0, 0, run, wide_width)
        box(layout, cell, pair, 0, wide_width + space, run, wide_width + space + narrow_width)
    layout.write(str(path))


def wide_line_two_neighbours(path, pair, space_below, space_above):
    """A 1 um wide Metal2 line with a narrow neighbour on each side."""
    layout, cell = new_layout()
    box(layout, cell, pair, 0, 0, 5, 1)
    box(layout, cell, pair, 0, -space_below - 0.2, 5, -space_below)
    box(layout, cell, pair, 0, 1 + space_above, 5, 1 + space_above + 0.2)
    layout.write(str(path))


def resistor_and_transistor(path, psd_box=(-0.7, -10.6, 0.7, 10.6)):
    """An rppd cell with one pSD box and a MOS cell with pSD, both placed in top."""
    layout, top = new_layout()
    resistor = layout.create_cell("rppd_TEST")
    if psd_box:
        box(layout, resistor, PSD, *psd_box)
    box(layout, resistor, (5, 0), -0.5, -10.3, 0.5, 10.3)
    transistor = layout.create_cell("sg13_lv_pmos_TEST")
    box(layout, transistor, PSD, -1, -1, 1, 1)
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(0, 0))))
    top.insert(db.DCellInstArray(transistor.cell_index(), db.DTrans(db.DVector(10, 0))))
    layout.write(str(path))
