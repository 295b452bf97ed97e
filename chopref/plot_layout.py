"""Renders a GDS with the kit's layer colours into a PNG."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"{args.gds} is missing: run make gds")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"{LAYER_PROPERTIES} is missing")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box.enlarged(box.width() / 50, box.height() / 50))
    view.save_image(str(args.out), args.width, height)
    print(f"wrote {args.out} ({args.width} x {height})")


if __name__ == "__main__":
    main()
