"""Plots a power-up run: VREF and VG, the FSA output V1, the comparator and the word."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from chopref import measure  # noqa: E402
from chopref.powerup import PERIOD, WORD_BITS  # noqa: E402
from chopref.spice import ROOT  # noqa: E402


def word_trace(table, vcore):
    word = np.zeros_like(table["time"])
    for weight, name in zip((16, 8, 4, 2, 1), WORD_BITS):
        word += weight * (table[f"v({name})"] > 0.5 * vcore)
    return word


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", default=str(ROOT / "build" / "run" / "powerup.txt"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "powerup_tt.png"))
    parser.add_argument("--vcore", type=float, default=1.2)
    args = parser.parse_args(argv)

    table = measure.read_table(Path(args.waves))
    cycles = table["time"] / PERIOD
    figure, axes = plt.subplots(4, 1, figsize=(8, 9), sharex=True)

    axes[0].plot(cycles, 1e3 * table["v(vref)"], label="VREF")
    axes[0].plot(cycles, 1e3 * table["v(xtop.xa.vg)"], label="VG")
    axes[0].set_ylabel("mV")
    axes[0].legend(loc="upper right")

    axes[1].plot(cycles, 1e3 * (table["v(xtop.xa.v1p)"] - table["v(xtop.xa.v1n)"]), linewidth=0.5)
    axes[1].set_ylabel("V1P - V1N (mV)")

    axes[2].plot(cycles, table["v(xtop.xa.cmpq)"], linewidth=0.5, label="comparator Q")
    axes[2].plot(cycles, table["v(xtop.lhold)"], label="HOLD")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right")

    axes[3].step(cycles, word_trace(table, args.vcore), where="post")
    axes[3].set_ylabel("word")
    axes[3].set_xlabel("clock cycles from the start of the supply ramp")

    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
