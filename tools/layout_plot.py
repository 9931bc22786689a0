import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

PIXELS = 600

# colours of the metals by GDS layer, M1 to M6, drawing datatype only
COLOURS = {19: 0xc8c8c8, 20: 0x1f77b4, 30: 0x2ca02c, 40: 0xff7f0e, 50: 0xd62728, 60: 0x9467bd}


def main():
    parser = argparse.ArgumentParser(description="PNG of the routed logic from the flow's GDS")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"{args.gds} does not exist: run make flow first")
    properties = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not properties.is_file():
        sys.exit(f"{properties} does not exist")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    shown = view.begin_layers()
    while not shown.at_end():
        node = shown.current()
        colour = COLOURS.get(node.source_layer)
        node.visible = colour is not None and node.source_datatype == 0
        if node.visible:
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 0
            node.transparent = True
        shown.next()
    view.zoom_fit()

    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), PIXELS, PIXELS, 0, 1, 0, db.DBox(), False)
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{args.png}: {top.name}, {box.width():.2f} by {box.height():.2f} um, "
          f"{args.png.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main()
