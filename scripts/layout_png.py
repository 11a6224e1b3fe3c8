"""Picture of a GDS for the documents, in the PDK's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    parser.add_argument("--layers", default=os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)

    if not Path(args.gds).is_file():
        sys.exit(f"layout_png: no such layout: {args.gds}")
    if not Path(args.layers).is_file():
        sys.exit(f"layout_png: no such layer file: {args.layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.set_config("grid-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box.enlarged(box.width() / 50, box.height() / 50))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
