"""Adds EXTBlock over the rppd bodies of a Magic GDS."""

import argparse
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell(args.top)
    if top is None:
        sys.exit(f"{args.gds} has no cell {args.top}")

    # Magic draws no EXTBlock, and without it the kit's LVS sees no resistor
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    top.shapes(layout.layer(*EXTBLOCK)).insert(bodies.merged())
    layout.write(args.gds)
    print(f"extblock_shapes = {bodies.merged().count()}")


if __name__ == "__main__":
    main()
