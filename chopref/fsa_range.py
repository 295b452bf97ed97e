"""FSA tuning range with the bias cell in place: f0 over fchop at both ends of the bank."""

import math
import sys

from chopref import spice
from chopref.fsa_ac import FCHOP, find_peak, sweep
from chopref.headroom import core_deck, read_value
from chopref.measure import MeasureError
from chopref.spice import SimulationError

END_WORDS = (0, 31)


def tap_volts(header, netlist, folder):
    """Common mode of the core's taps, with its loop closed by the headroom bench's amplifier."""
    log = spice.run(core_deck(header, netlist, []), folder, "core_taps", timeout=600)
    tapa, tapb = read_value(log, "tapa_v"), read_value(log, "tapb_v")
    if not 0.05 < tapa < 1.0 or abs(tapa - tapb) > 1e-3:
        raise MeasureError(f"the core did not settle: taps at {tapa:.4f} and {tapb:.4f} V")
    return (tapa + tapb) / 2


def figures(header, netlist, folder, corner):
    tap = tap_volts(header, netlist, folder)
    result = {"tap_v": tap}
    for word in END_WORDS:
        data = sweep(word, "run", header, netlist, folder, corner, bias="cell", tap=tap)
        f_peak, top = find_peak(data["freq"], data["v1"] / data["vin"])
        result[f"f0_ratio_w{word}"] = f_peak / FCHOP
        result[f"peak_gain_w{word}_db"] = 20 * math.log10(top)
    return result


def main():
    corner = spice.corner()
    folder = corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = spice.bench_files(corner, folder)
    for name, value in figures(header, netlist, folder, corner).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as exc:
        print(f"fsa_range failed: {exc}", file=sys.stderr)
        sys.exit(1)
