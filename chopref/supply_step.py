"""Ring of the chopped loop after a 50 mV supply step, from the discharged circuit with the word held."""

import argparse
import sys

import numpy as np

from chopref import held, measure, spice
from chopref.spice import SimulationError

PERIOD = held.PERIOD
SETTLE_CYCLES = 65
RECORD_CYCLES = 30
STEP_V = 0.05
# The step starts 2 us into its cycle, clear of both clock edges, and rises in 1 us.
STEP_DELAY = 2e-6
STEP_EDGE = 1e-6
FINAL_CYCLES = 10
# VREF must stay within 0.1 mV of its pre-step mean for this many cycles before that mean's window.
MARGIN = 5
# Every cycle mean of VDD - VG over the final window must lie this close to the final value,
# as a share of the first peak, or the record is too short to give the final value.
FINAL_SHARE = 0.01
NOMINAL_VDD = 1.8


def step_volts(vdd):
    """Signed step toward 1.8 V; at 1.8 V itself the supply steps down."""
    return STEP_V if vdd < NOMINAL_VDD - 1e-9 else -STEP_V


def smoothed(time, value, start, stop, grid=20e-9):
    """One-period sliding mean on a uniform grid from start to stop, which removes the chop ripple."""
    span = int(round(PERIOD / grid))
    uniform = np.arange(start - PERIOD / 2, stop + PERIOD / 2, grid)
    samples = np.interp(uniform, time, value)
    kernel = np.ones(span) / span
    mean = np.convolve(samples, kernel, mode="valid")
    return uniform[span // 2: span // 2 + mean.size], mean


def ring(time, value, step, final):
    """Overshoot past final after the step as a share of the first peak deviation, both in volts."""
    after = time >= step
    deviation = value[after] - final
    if deviation.size < 3:
        raise measure.MeasureError("too few samples after the step")
    peak_index = int(np.argmax(np.abs(deviation)))
    side = np.sign(deviation[peak_index])
    first_peak = abs(deviation[peak_index])
    if first_peak == 0:
        raise measure.MeasureError("VDD - VG does not move after the step")
    crossed = np.nonzero(side * deviation[peak_index:] < 0)[0]
    if crossed.size == 0:
        return 0.0, first_peak
    overshoot = float(np.max(-side * deviation[peak_index + crossed[0]:]))
    return overshoot, first_peak


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--record-cycles", type=int, default=RECORD_CYCLES)
    parser.add_argument("--step", type=float, help="signed supply step in V instead of 50 mV toward 1.8 V")
    args = parser.parse_args(argv)

    corner = spice.corner()
    folder, header, netlist = held.prepare(corner)
    vdd = corner["vdd"]
    step_v = step_volts(vdd) if args.step is None else args.step
    cycles = args.settle_cycles + args.record_cycles
    step = args.settle_cycles * PERIOD + STEP_DELAY
    supply = f"0 0 10u {vdd} {step:.9g} {vdd} {step + STEP_EDGE:.9g} {vdd + step_v:.9g}"

    waves = folder / "supply_step.txt"
    probes = ["v(vref)", "v(vdd)", "v(xtop.xa.vg)"]
    text = held.deck(corner, header, netlist, waves, cycles, probes, f"supply step of {1e3 * step_v:+g} mV",
                     supply=supply)
    table, cost = held.simulate(text, folder, "supply_step", waves, cycles, corner["temp"])
    time = table["time"]
    vsg = table["v(vdd)"] - table["v(xtop.xa.vg)"]

    # settled loop before the step
    vref_means = held.cycle_means(time, table["v(vref)"], 1, args.settle_cycles)
    vref = vref_means[-held.AVERAGE_CYCLES:].mean()
    settled = held.settled_cycle(vref_means, 1, vref)
    vsg_before = held.cycle_means(time, vsg, 1, args.settle_cycles)[-held.AVERAGE_CYCLES:].mean()

    # final value and ring after the step
    smooth_time, smooth_vsg = smoothed(time, vsg, step - PERIOD, cycles * PERIOD - PERIOD / 2)
    final_start = cycles - FINAL_CYCLES
    final_means = held.cycle_means(time, vsg, final_start, cycles)
    final = final_means.mean()
    overshoot, first_peak = ring(smooth_time, smooth_vsg, step, final)
    raw_overshoot, raw_peak = ring(time, vsg, step, final)
    final_spread = np.max(np.abs(final_means - final))

    figures = {
        "ring_pct": 100 * overshoot / first_peak,
        "ring_raw_pct": 100 * raw_overshoot / raw_peak,
        "first_peak_mv": 1e3 * first_peak,
        "overshoot_mv": 1e3 * overshoot,
        "vref_mv": 1e3 * vref,
        "settled_cycle": settled,
        "step_mv": 1e3 * step_v,
        "vsg_before_mv": 1e3 * vsg_before,
        "vsg_final_mv": 1e3 * final,
        "final_spread_mv": 1e3 * final_spread,
        "cycles": cycles,
        "elapsed_total_s": cost["elapsed_s"],
        "cpu_total_s": cost["cpu_s"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    window_start = args.settle_cycles - held.AVERAGE_CYCLES
    if settled > window_start - MARGIN:
        raise measure.MeasureError(
            f"VREF moved by more than {1e3 * held.SETTLE_V:g} mV in cycle {settled}, later than cycle "
            f"{window_start - MARGIN}, so the loop had not settled before the step")
    if final_spread > FINAL_SHARE * first_peak:
        raise measure.MeasureError(
            f"VDD - VG still moves by {1e3 * final_spread:.3g} mV over the last {FINAL_CYCLES} cycles, more than "
            f"{100 * FINAL_SHARE:g}% of the first peak, so the record is too short for the final value")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as exc:
        print(f"supply_step failed: {exc}", file=sys.stderr)
        sys.exit(1)
