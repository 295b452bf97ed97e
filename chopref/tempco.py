"""Box temperature coefficient of VREF from whole-circuit runs at 0 to 100 C with the word held."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from chopref import held, measure, spice
from chopref.spice import SimulationError

TEMPS = (0, 25, 50, 75, 100)
CYCLES = 35
# VREF must stay within 0.1 mV of its final mean for this many cycles before the averaging window.
MARGIN = 5


def vref_at(corner, folder, header, netlist, temp, cycles):
    waves = folder / f"tempco_{temp}c.txt"
    text = held.deck(corner, header, netlist, waves, cycles, ["v(vref)"],
                     f"box temperature coefficient at {temp} C", temp=temp, max_step=held.SETTLED_MAX_STEP)
    table, cost = held.simulate(text, folder, f"tempco_{temp}c", waves, cycles, temp, own_cpu=False)
    means = held.cycle_means(table["time"], table["v(vref)"], 1, cycles)
    vref = means[-held.AVERAGE_CYCLES:].mean()
    return vref, held.settled_cycle(means, 1, vref), cost


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv)

    corner = spice.corner()
    folder, header, netlist = held.prepare(corner)
    window_start = args.cycles - held.AVERAGE_CYCLES

    # The five temperatures are independent runs of one thread each, so they run side by side.
    before = held.child_cpu_seconds()
    with ThreadPoolExecutor(max_workers=len(TEMPS)) as pool:
        runs = list(pool.map(lambda temp: vref_at(corner, folder, header, netlist, temp, args.cycles), TEMPS))
    cpu = held.child_cpu_seconds() - before

    vrefs, unsettled, elapsed = [], [], 0.0
    for temp, (vref, settled, cost) in zip(TEMPS, runs):
        vrefs.append(vref)
        elapsed += cost["elapsed_s"]
        print(f"vref_{temp}c_mv = {1e3 * vref:.6g}")
        print(f"settled_{temp}c_cycle = {settled}")
        print(f"elapsed_{temp}c_s = {cost['elapsed_s']:.6g}")
        if settled > window_start - MARGIN:
            unsettled.append(f"{temp} C (cycle {settled})")

    mean = sum(vrefs) / len(vrefs)
    print(f"tc_ppm = {1e6 * (max(vrefs) - min(vrefs)) / (mean * (TEMPS[-1] - TEMPS[0])):.6g}")
    print(f"cycles = {args.cycles}")
    print(f"elapsed_total_s = {elapsed:.6g}")
    print(f"cpu_total_s = {cpu:.6g}")

    if unsettled:
        raise measure.MeasureError(
            f"VREF moved by more than {1e3 * held.SETTLE_V:g} mV later than cycle {window_start - MARGIN} at "
            + ", ".join(unsettled))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as exc:
        print(f"tempco failed: {exc}", file=sys.stderr)
        sys.exit(1)
