"""Picture of a drawn cell for the datasheet."""

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="qgen or mixer")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--output", help="default doc/CELL_layout.png")
    args = parser.parse_args(argv)
    gds = f"build/gds/{args.cell}.gds"
    output = args.output or f"doc/{args.cell}_layout.png"

    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(output, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
