"""Picture of the drawn mixer for the datasheet."""

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/mixer.gds")
    parser.add_argument("--output", default="doc/mixer_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.output, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
