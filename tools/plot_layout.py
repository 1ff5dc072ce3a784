"""Render a GDS layout to a PNG with the kit's layer colours (KLayout's Python module)."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, bottom to top (layer, datatype); the rest is hidden
SHOWN = [(64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (68, 16), (69, 16), (70, 16), (71, 16)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    parser.add_argument("--lyp", default=os.path.expandvars(
        "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no such layout: {args.gds}")
    if not os.path.isfile(args.lyp):
        sys.exit(f"plot_layout: no layer properties: {args.lyp}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.exit(f"plot_layout: {args.gds} holds no top cell")
    view.load_layer_props(args.lyp)
    shown = set(SHOWN)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = max(1, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {layout.top_cell().name}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
