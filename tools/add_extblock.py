#!/usr/bin/env python3
# ---------------------------------------------------------------
# add_extblock.py  EXTBlock over the rppd devices of a GDS
# ---------------------------------------------------------------
# Magic writes rppd without the EXTBlock marker (111/0) that the kit's LVS
# needs to see a resistor. The marker is added over the pSD area of every
# rppd cell, as the kit's own PCell draws it.
import argparse
import sys

PSD = (14, 0)
EXTBLOCK = (111, 0)


class MarkerError(Exception):
    pass


def add_extblock(path):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MarkerError(f"{path}: cannot read GDS: {error}") from error
    if layout.top_cells() == []:
        raise MarkerError(f"{path}: no cell")
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    marked = []
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        area = db.Region(cell.shapes(psd)).merged()
        if area.is_empty():
            raise MarkerError(f"{path}: resistor cell {cell.name} has no pSD")
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(area)
        marked.append(cell.name)
    layout.write(str(path))
    return marked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        for path in args.gds:
            marked = add_extblock(path)
            print(f"{path}: EXTBlock on {len(marked)} rppd cells")
    except (MarkerError, OSError) as error:
        print(f"add_extblock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
