"""Layout picture of the routed logic"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# ASAP7 routing layers (GDS layer/datatype) and their colours
METALS = [
    ("M1", "19/0", "#808080"),
    ("M2", "20/0", "#1f5fbf"),
    ("M3", "30/0", "#2e9e3e"),
    ("M4", "40/0", "#d03030"),
    ("M5", "50/0", "#e08a00"),
    ("M6", "60/0", "#8040c0"),
    ("M7", "70/0", "#7a4a20"),
]
OUTLINE = ("die", "235/0", "#000000")


def add_layer(view, name, source, colour, dither):
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = source
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = dither
    node.transparent = True
    view.insert_layer(view.end_layers(), node)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        print(f"layout_png: missing {arguments.gds}", file=sys.stderr)
        return 1

    # load the layout with the metals alone
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), False)
    view.clear_layers()
    for name, source, colour in METALS:
        add_layer(view, name, source, colour, 1)
    add_layer(view, *OUTLINE, 1)
    view.max_hier()
    view.zoom_fit()

    # check that the routing is there
    layout = view.active_cellview().layout()
    top = view.active_cellview().cell
    drawn = [name for name, source, _ in METALS
             if layout.find_layer(*map(int, source.split("/"))) is not None]
    if len(drawn) < 3:
        print(f"layout_png: {arguments.gds} holds routing on {drawn} only", file=sys.stderr)
        return 1

    # render
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.size, arguments.size)
    box = top.dbbox()
    print(f"layout_png: {top.name}, {box.width():.2f} x {box.height():.2f} um, metals {' '.join(drawn)}, "
          f"written to {arguments.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
