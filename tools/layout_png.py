#!/usr/bin/env python3
# ---------------------------------------------------------------
# layout_png.py  PNG of a GDS with the kit's layer colours
# ---------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise FileNotFoundError(f"no layer properties at {path}")
    return path


def render(gds, png, cell=None, width=1200, height=900):
    import klayout.lay as lay

    if not Path(gds).is_file():
        raise FileNotFoundError(f"no GDS at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    if cell:
        layout = view.cellview(index).layout()
        if not layout.has_cell(cell):
            raise ValueError(f"{gds}: no cell {cell}")
        view.cellview(index).cell_name = cell
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a layout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png, args.cell, args.width, args.height)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
