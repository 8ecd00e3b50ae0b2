import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT_LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {8, 10, 19, 29, 30, 49, 50, 1, 5, 31, 189}


def main():
    parser = argparse.ArgumentParser(description="PNG of a routed block through KLayout's layout view")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    properties = Path(os.environ.get("PDK_ROOT", "")) / KIT_LYP
    for path in (Path(args.gds), properties):
        if not path.is_file():
            sys.exit(f"picture: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # Metals, vias, Activ, GatPoly, NWell and the outline only; the kit's markers would hide the cells.
    for layer in view.each_layer():
        layer.visible = layer.source_layer in SHOWN
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"picture: {args.out}, {args.width} x {height} pixels")


if __name__ == "__main__":
    main()
