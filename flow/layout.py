import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="a PNG of a routed GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=900, help="width and height in pixels")
    args = parser.parse_args(argv)
    if not args.gds.exists():
        print(f"layout: no {args.gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # fill patterns alias badly when a 40 um block is drawn this small, so the picture keeps their outlines
    for layer in view.each_layer():
        layer.dither_pattern = 1
    view.save_image_with_options(str(args.png), args.size, args.size, 0, 0, 0, db.DBox(), True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
