"""Substrate-tie distance (LU.b) and wide-metal spacing of a drawn GDS."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

CHECKED = ["Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

TIE_REACH_UM = 20.0
# The 20 um circle is drawn as a 128-gon inside it, which falls short by 6 nm at most, so a point
# near the limit is reported rather than passed. The kit deck grows the tie as an octagon around
# the circle instead, which passes points up to 21.7 um off the corners of a tie.
CIRCLE_POINTS = 128
SHOWN = 10


@dataclass(frozen=True)
class WideSpace:
    rule: str
    layer: str
    width: float
    run: float
    space: float
    waiver: str = None


# SG13G2 Layout Rules, 5.16 Metal1 and 5.17 Metal(n=2-5): the space applies when at least one of
# the two lines is wider than width and their parallel run is longer than run.
WIDE_SPACE = [
    WideSpace("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideSpace("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for n in range(2, 6):
    WIDE_SPACE += [
        WideSpace(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
        WideSpace(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6),
    ]
# SG13G2 Layout Rules, 5.25 TopMetal2. The kit lists TM2.bR as recommended and waives it inside
# IND; it fails here like the others.
WIDE_SPACE.append(WideSpace("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, waiver="IND"))


class LayoutError(RuntimeError):
    pass


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise LayoutError(f"{path} is not a readable GDS: {exc}") from exc

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path} holds no cell")
    if len(tops) > 1:
        names = sorted(cell.name for cell in tops)
        listed = ", ".join(names[:5]) + (f" and {len(names) - 5} more" if len(names) > 5 else "")
        raise LayoutError(f"{path} has {len(names)} top cells ({listed}): name one with --top")
    return layout, tops[0]


def read_layers(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(regions[name].is_empty() for name in CHECKED):
        listed = ", ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}" for name in CHECKED)
        raise LayoutError(f"cell {cell.name} draws none of the checked layers ({listed})")
    return regions


def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


def lu_b(regions, dbu):
    """Parts of N+ Activ in PWell farther than 20 um from every substrate tie, as a merged Region.

    SG13G2 Layout Rules, 7.2.2 LU.b, with the layers of 4.2 as the kit deck derives them:
    PWell is neither NWell nor PWell:block, N+ Activ is Activ outside pSD and nSD:block (gate
    area included), a substrate tie is pSD Activ in PWell. A tie counts only where it carries a
    Cont, since an uncontacted pSD island ties nothing.
    """
    not_pwell = regions["NWell"] + regions["PWell.block"]
    nplus = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - not_pwell
    ties = ((regions["Activ"] & regions["pSD"]) - not_pwell).overlapping(regions["Cont"])
    reach = ties.minkowski_sum(circle(TIE_REACH_UM / dbu)).merged()
    return (nplus - reach).merged()


def wide_space(regions, check, dbu):
    """Edge pairs closer than the check's space beside the wide part of its layer."""
    metal = regions[check.layer]
    lines = metal - regions[check.waiver] if check.waiver else metal
    half = round(check.width / 2 / dbu)
    wide = lines.sized(-half).sized(half) & lines
    if wide.is_empty():
        return []

    # Shielding stays off: with it, the coincident edges of a wide line and of its own wide part
    # hide a second wide line, so wide-to-wide spaces pass, as they do in the kit deck.
    pairs = metal.separation_check(wide, round(check.space / dbu), False, db.Metrics.Projection, None,
                                   round(check.run / dbu) + 1, None, False)

    # Two wide lines give each violation twice, once from each side
    unique = {}
    for pair in pairs.each():
        unique.setdefault(frozenset((pair.first, pair.second)), pair)
    return sorted(unique.values(), key=lambda pair: (pair.bbox().left, pair.bbox().bottom))


def corners(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="cell to check; the only top cell by default")
    args = parser.parse_args(argv)

    layout, cell = load(args.gds, args.top)
    dbu = layout.dbu
    regions = read_layers(layout, cell)

    far = sorted(lu_b(regions, dbu).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    spaces = [(check, pair) for check in WIDE_SPACE for pair in wide_space(regions, check, dbu)]

    print(f"lu_b_violations = {len(far)}")
    print(f"metal_wide_space_violations = {len(spaces)}")
    for polygon in far[:SHOWN]:
        print(f"LU.b: N+ Activ farther than {TIE_REACH_UM:g} um from a substrate tie, "
              f"{corners(polygon.bbox(), dbu)}")
    for check, pair in spaces[:SHOWN]:
        run = min(pair.first.length(), pair.second.length()) * dbu
        print(f"{check.rule}: {check.layer} space {pair.distance() * dbu:.3f} um < {check.space:g} um "
              f"over {run:.3f} um, {corners(pair.bbox(), dbu)}")
    hidden = max(len(far) - SHOWN, 0) + max(len(spaces) - SHOWN, 0)
    if hidden:
        print(f"{hidden} more violations not shown")
    return 1 if far or spaces else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as exc:
        print(f"layout_rules failed: {exc}", file=sys.stderr)
        sys.exit(2)
