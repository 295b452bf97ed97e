"""Chopped loop and VREF through a 50 mV supply step, from the discharged circuit with the word held."""

import argparse
import sys

import numpy as np

from chopref import held, measure, spice
from chopref.spice import SimulationError

PERIOD = held.PERIOD
PROBES = ["v(vref)", "v(vdd)", "v(xtop.xa.vg)", "v(xtop.xa.v1p)", "v(xtop.xa.v1n)"]
SETTLE_CYCLES = 35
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
# Every VREF cycle mean in the pre-step and final windows must lie this close to its window's mean, or a
# drift of the record rather than the supply would set the line figure (20 uV is 0.4 mV/V over 50 mV).
LINE_SPREAD_V = 20e-6
# V1 stays below about 150 mV while the loop is linear (CAL) and swings past 1 V when it clips
# against the rails, so a cycle whose peak passes 0.5 V counts as clipped.
CLIP_V = 0.5
# Below a millivolt the sliding mean's leftover ripple and the 0.1 mV settling band would set the ratio.
SETTLE_FLOOR_V = 1e-3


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


def excursion(time, value, start, reference):
    """Signed deviation from reference that is largest in magnitude from start on."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    deviation = value[time >= start] - reference
    if deviation.size == 0:
        raise measure.MeasureError(f"no samples from {start:g} s on")
    return float(deviation[np.argmax(np.abs(deviation))])


def line_regulation(before, final, step_v):
    """Settled change over the step per volt of step, signed."""
    if step_v == 0:
        raise measure.MeasureError("the supply step is zero")
    return (final - before) / step_v


def cycle_peaks(time, value, first, last):
    """Largest magnitude within each whole clock cycle from first up to last."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be equal-length arrays of two or more samples")
    # The transient's first point lies a fraction of a nanosecond past zero.
    if time[0] > (first + 1e-3) * PERIOD or time[-1] < (last - 1e-3) * PERIOD:
        raise measure.MeasureError(f"cycles {first} to {last} lie outside the record {time[0]:g}..{time[-1]:g} s")
    peaks = []
    for cycle in range(first, last):
        inside = (time >= cycle * PERIOD) & (time < (cycle + 1) * PERIOD)
        if not np.any(inside):
            raise measure.MeasureError(f"no samples in cycle {cycle}")
        peaks.append(np.max(np.abs(value[inside])))
    return np.array(peaks)


def clip_release(peaks, first):
    """End of the last clipping cycle, as a cycle count; peaks[0] belongs to cycle first."""
    peaks = np.asarray(peaks, dtype=float)
    if peaks.size == 0:
        raise measure.MeasureError("no cycles to look for the clip in")
    clipped = np.nonzero(peaks > CLIP_V)[0]
    if clipped.size == 0:
        raise measure.MeasureError(f"V1 never passes {1e3 * CLIP_V:g} mV")
    if clipped[-1] == peaks.size - 1:
        raise measure.MeasureError(f"V1 still clips in cycle {first + peaks.size - 1}, the last before the step")
    return first + int(clipped[-1]) + 1


def settle_ring(time, value, start, stop, reference, floor=SETTLE_FLOOR_V):
    """Overshoot past reference from start to stop, and the deviation at start, both in volts.

    The overshoot counts only the side opposite to the deviation at start, and is 0 without a crossing.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or not (time[0] <= start < stop <= time[-1]):
        raise measure.MeasureError(f"window {start:g}..{stop:g} s lies outside the record")
    deviation = float(np.interp(start, time, value)) - reference
    if abs(deviation) < floor:
        raise measure.MeasureError(
            f"VREF lies only {1e3 * deviation:.3g} mV from its settled value when V1 leaves its clip, "
            f"less than {1e3 * floor:g} mV")
    window = (time >= start) & (time <= stop)
    beyond = -np.sign(deviation) * (value[window] - reference)
    return max(float(beyond.max()), 0.0), deviation


def figures(table, settle_cycles, cycles, step_v):
    """Figures of one record; the step starts STEP_DELAY into cycle settle_cycles."""
    missing = [probe for probe in PROBES if probe not in table]
    if missing or "time" not in table:
        raise measure.MeasureError(f"the record lacks {', '.join(missing or ['time'])}")
    time = table["time"]
    step = settle_cycles * PERIOD + STEP_DELAY
    vsg = table["v(vdd)"] - table["v(xtop.xa.vg)"]
    v1 = table["v(xtop.xa.v1p)"] - table["v(xtop.xa.v1n)"]

    # settled loop before the step
    vref_means = held.cycle_means(time, table["v(vref)"], 1, settle_cycles)
    vref_before_means = vref_means[-held.AVERAGE_CYCLES:]
    vref = vref_before_means.mean()
    settled = held.settled_cycle(vref_means, 1, vref)
    vsg_before = held.cycle_means(time, vsg, 1, settle_cycles)[-held.AVERAGE_CYCLES:].mean()

    # final value and ring after the step
    smooth_time, smooth_vsg = smoothed(time, vsg, step - PERIOD, cycles * PERIOD - PERIOD / 2)
    final_start = cycles - FINAL_CYCLES
    final_means = held.cycle_means(time, vsg, final_start, cycles)
    final = final_means.mean()
    overshoot, first_peak = ring(smooth_time, smooth_vsg, step, final)
    raw_overshoot, raw_peak = ring(time, vsg, step, final)
    final_spread = np.max(np.abs(final_means - final))

    # VREF over the step
    vref_time, vref_smooth = smoothed(time, table["v(vref)"], PERIOD / 2, cycles * PERIOD - PERIOD / 2)
    dip = excursion(vref_time, vref_smooth, step, vref)
    vref_final_means = held.cycle_means(time, table["v(vref)"], final_start, cycles)
    vref_final = vref_final_means.mean()
    line = line_regulation(vref, vref_final, step_v)

    # settling from the discharged circuit
    release = clip_release(cycle_peaks(time, v1, 1, settle_cycles), 1)
    # The sliding mean reaches half a period ahead, so the window stops before it sees the step.
    settle_overshoot, settle_deviation = settle_ring(vref_time, vref_smooth, release * PERIOD,
                                                     step - PERIOD / 2, vref)

    return {
        "ring_pct": 100 * overshoot / first_peak,
        "ring_raw_pct": 100 * raw_overshoot / raw_peak,
        "first_peak_mv": 1e3 * first_peak,
        "overshoot_mv": 1e3 * overshoot,
        "vref_step_mv": 1e3 * abs(dip),
        "vref_step_signed_mv": 1e3 * dip,
        "line_mv_per_v": 1e3 * abs(line),
        "line_signed_mv_per_v": 1e3 * line,
        "settle_ring_pct": 100 * settle_overshoot / abs(settle_deviation),
        "settle_deviation_mv": 1e3 * settle_deviation,
        "settle_overshoot_mv": 1e3 * settle_overshoot,
        "clip_release_cycle": release,
        "vref_mv": 1e3 * vref,
        "vref_final_mv": 1e3 * vref_final,
        "settled_cycle": settled,
        "step_mv": 1e3 * step_v,
        "vsg_before_mv": 1e3 * vsg_before,
        "vsg_final_mv": 1e3 * final,
        "final_spread_mv": 1e3 * final_spread,
        "vref_before_spread_mv": 1e3 * np.max(np.abs(vref_before_means - vref)),
        "vref_final_spread_mv": 1e3 * np.max(np.abs(vref_final_means - vref_final)),
    }


def check(result, settle_cycles):
    """Fails a record too short before or after the step for the figures."""
    window_start = settle_cycles - held.AVERAGE_CYCLES
    if result["settled_cycle"] > window_start - MARGIN:
        raise measure.MeasureError(
            f"VREF moved by more than {1e3 * held.SETTLE_V:g} mV in cycle {result['settled_cycle']}, later than "
            f"cycle {window_start - MARGIN}, so the loop had not settled before the step")
    if result["final_spread_mv"] > FINAL_SHARE * result["first_peak_mv"]:
        raise measure.MeasureError(
            f"VDD - VG still moves by {result['final_spread_mv']:.3g} mV over the last {FINAL_CYCLES} cycles, "
            f"more than {100 * FINAL_SHARE:g}% of the first peak, so the record is too short for the final value")
    for window, name in (("pre-step", "vref_before_spread_mv"), ("final", "vref_final_spread_mv")):
        if result[name] > 1e3 * LINE_SPREAD_V:
            raise measure.MeasureError(
                f"VREF cycle means spread by {result[name]:.3g} mV over the {window} window, more than "
                f"{1e6 * LINE_SPREAD_V:g} uV, so the record cannot resolve the line regulation")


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
    text = held.deck(corner, header, netlist, waves, cycles, PROBES, f"supply step of {1e3 * step_v:+g} mV",
                     supply=supply)
    table, cost = held.simulate(text, folder, "supply_step", waves, cycles, corner["temp"])
    result = figures(table, args.settle_cycles, cycles, step_v)
    result.update({"cycles": cycles, "elapsed_total_s": cost["elapsed_s"], "cpu_total_s": cost["cpu_s"]})
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    check(result, args.settle_cycles)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as exc:
        print(f"supply_step failed: {exc}", file=sys.stderr)
        sys.exit(1)
