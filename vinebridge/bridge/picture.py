# ---------------------------------------------------------------------------
# picture.py  floorplan picture of a GDS
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.bridge.picture GDS PNG [--width PIXELS]

Draws the whole layout with KLayout's default layer colours and writes it
as a PNG, for the datasheet.  The routing layers (Metal3, Metal4 and their
vias) are left out, so the placement can be seen.
"""

import argparse
import sys

import klayout.lay as lay

HIDDEN = {(30, 0), (49, 0), (29, 0), (50, 0)}      # Metal3, Metal4, Via2, Via3


def draw(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    layout = view.cellview(0).layout()
    for properties in view.each_layer():
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 \
            else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            properties.visible = False
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.bridge.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    try:
        width, height = draw(args.gds, args.png, args.width)
    except RuntimeError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: {args.png}, {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
