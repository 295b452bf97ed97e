"""Datasheet plots from the bench folders of one signoff run."""

import argparse
import glob
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from chopref import measure  # noqa: E402
from chopref.fsa_ac import FCHOP  # noqa: E402
from chopref.tempco import TEMPS  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
LINE = re.compile(r"^(\w+) = (\S+)$")


def printed(path):
    """The name = number lines of a command bench's log."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def vref_over_temperature(spec, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        values = printed(spec / "tempco" / corner / "command.log")
        axes.plot(TEMPS, [values[f"vref_{temp}c_mv"] for temp in TEMPS], marker="o", label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def mismatch_histogram(spec, out):
    logs = glob.glob(str(spec / "mismatch" / "tt_sample_*" / "command.log"))
    vrefs = np.array([printed(log)["vref_mv"] for log in logs])
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.hist(vrefs, bins=np.arange(594, 606.5, 1.0), edgecolor="black")
    axes.set_xlabel("VREF (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{vrefs.size} samples, sigma {vrefs.std(ddof=1):.2f} mV", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def fsa_at_calibrated_word(spec, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        waves = glob.glob(str(spec / "powerup" / corner / "peak" / "fsa_run_*.txt"))
        if len(waves) != 1:
            raise FileNotFoundError(f"{corner}: {len(waves)} .ac records of the calibrated word")
        table = measure.read_table(waves[0])
        gain = (table["v1_re"] + 1j * table["v1_im"]) / (table["vin_re"] + 1j * table["vin_im"])
        word = int(Path(waves[0]).stem.rsplit("_", 1)[1])
        axes.semilogx(table["frequency"] / FCHOP, 20 * np.log10(np.abs(gain)), label=f"{corner}, word {word:05b}")
    axes.set_xlim(0.1, 10)
    axes.set_xlabel("frequency over fchop")
    axes.set_ylabel("V1 over the Gm1 input (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run of signoff/ullchopref.toml")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    vref_over_temperature(args.spec, args.out / "vref_temperature.png")
    mismatch_histogram(args.spec, args.out / "vref_mismatch.png")
    fsa_at_calibrated_word(args.spec, args.out / "fsa_calibrated.png")


if __name__ == "__main__":
    main()
