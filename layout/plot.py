"""Plot a GDS as a small PNG with the kit's KLayout layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, by GDS layer/datatype: wells, diffusion, poly, li and metals, MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44), (92, 44), (64, 18)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot: no GDS at {args.gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
