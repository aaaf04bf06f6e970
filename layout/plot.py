# Layout plot

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LAYER_PROPERTIES = KIT / "libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="Plot the top cell of a GDS in the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("--out", default="doc/plots/dco_layout.png")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    args = parser.parse_args()
    gds = pathlib.Path(args.gds)
    out = pathlib.Path(args.out)
    if not gds.exists():
        sys.exit(f"plot: no {gds}; draw it first (make gds)")

    # Load the layout and the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Measure the top cell
    cell = view.active_cellview().cell
    box = cell.dbbox()
    width, height = box.width(), box.height()
    print(f"plot: {cell.name} in {gds} is {width:.2f} x {height:.2f} um, {width * height:.1f} um2")

    # Fit the image to the cell, with a small margin
    margin = 0.02 * max(width, height)
    frame = box.enlarged(margin, margin)
    pixels_high = max(1, round(args.width * frame.height() / frame.width()))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), args.width, pixels_high, 0, 1, 0, frame, False)
    print(f"plot: wrote {out}, {args.width} x {pixels_high} px, {out.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main()
