import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# gds layer and datatype of M2 to M7 drawing, and their colours
METALS = {(20, 0): 0xd03030, (30, 0): 0x30a040, (40, 0): 0xe09020,
          (50, 0): 0x8040c0, (60, 0): 0x20a0a0, (70, 0): 0x806040}
BOUNDARY = (100, 0)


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

    # the wells and the cells' own M1 cover the whole block at this size, so only the routing is drawn
    entry = view.begin_layers()
    while not entry.at_end():
        layer = entry.current().dup()
        source = layer.source_layer, layer.source_datatype
        layer.visible = source in METALS or source == BOUNDARY
        if source in METALS:
            layer.fill_color = layer.frame_color = 0xff000000 | METALS[source]
            layer.dither_pattern = 0
        view.set_layer_properties(entry, layer)
        entry.next()
    view.save_image_with_options(str(args.png), args.size, args.size, 0, 0, 0, db.DBox(), False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
