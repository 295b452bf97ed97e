"""Post step of the supply_step bench: ringing of the mirror source-gate voltage."""

import os
import sys
from pathlib import Path

from chopref import measure

STEP = 201e-6
SETTLE_FROM = 600e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table(folder / "supply_step.txt")
    ring = measure.ring_percent(table["time"], table["vsg"], STEP, SETTLE_FROM)
    print(f"ring_pct = {ring:.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as exc:
        print(f"supply_step failed: {exc}", file=sys.stderr)
        sys.exit(1)
