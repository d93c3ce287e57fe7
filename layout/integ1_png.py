"""Plot of the drawn integrator 1 slice for the datasheet, from the GDS that make layout writes.

Run with the Python that has KLayout's module ($PYTHON_EXE):
    $PYTHON_EXE layout/integ1_png.py build/layout/integ1.gds layout/integ1.png
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640, help="image width in pixels")
    parser.add_argument("--layers", default=os.path.expandvars(
        "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {top.name}, {box.width():.1f} x {box.height():.1f} um, {args.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
