"""Render a drawn cell to a small PNG for the documentation."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"render: no layout {args.gds}")

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0)
    view.zoom_box(box)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
