#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# picture.py   PNG of a drawn cell through KLayout
# ----------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="Render a drawn cell to a PNG")
    parser.add_argument("cell", help="cell name, read from build/gds/CELL.gds")
    parser.add_argument("--out", default="doc/plots", help="folder for CELL.png")
    parser.add_argument("--width", type=int, default=1600, help="image width in pixels")
    args = parser.parse_args()

    gds = ROOT / "build" / "gds" / f"{args.cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run make layout first")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"{LAYER_PROPERTIES} is missing")

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Height follows the cell outline
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / box.width()) + 40)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{args.cell}.png"
    view.save_image(str(target), args.width, height)
    print(f"{target}: {args.width} x {height} px, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
