"""Whole-circuit runs from the discharged circuit with the calibration word held."""

import re
import resource
import shutil

import numpy as np

from chopref import measure, powerup, spice
from chopref.spice import SimulationError

WORD = 0b10000
PERIOD = powerup.PERIOD
AVERAGE_CYCLES = 10
SETTLE_V = 1e-4
SECONDS_PER_CYCLE = 60
# With the word held the logic never enters CAL, so no td decision falls in a run, and its settled
# means come out at a 40 ns maximum step as at the power-up's 15 ns in two thirds of the CPU time
# (doc/failures.md). supply_step keeps 15 ns, because its settling figure reads VREF while it slews.
SETTLED_MAX_STEP = 40e-9


def replace_once(text, old, new):
    count = text.count(old)
    if count != 1:
        raise SimulationError(f"the power-up deck holds {count} copies of {old.strip()!r}, not one")
    return text.replace(old, new)


def deck(corner, header, netlist, waves, cycles, probes, title, temp=None, supply=None, max_step=powerup.MAX_STEP):
    """The power-up deck with WORD held, its own probes, and optionally its own temperature and supply.

    supply is the PWL point list of the supply source, which replaces the 10 us ramp alone.
    """
    text = powerup.deck(corner, header, netlist, waves, cal_in=WORD, stop_cycles=cycles, max_step=max_step)
    text = replace_once(text, "* ullchopref power-up\n", f"* ullchopref {title}\n")

    # The header's own .temp stays, and a later .temp line overrides it; ngspice evaluates the
    # kit's temper expressions (the HBT transit time) at the overriding temperature as well.
    if temp is not None:
        include = f'.include "{header}"\n'
        text = replace_once(text, include, f"{include}.temp {temp:g}\n")
    if supply is not None:
        text = replace_once(text, f"vsupply vdd_in 0 pwl(0 0 10u {corner['vdd']})\n",
                            f"vsupply vdd_in 0 pwl({supply})\n")

    saved = " ".join(powerup.PROBES.values()) + " " + " ".join(f"v({name})" for name in powerup.WORD_BITS)
    text = replace_once(text, f"save {saved}\n", f"save {' '.join(probes)}\n")
    return replace_once(text, f"wrdata {waves} {saved}\n", f"wrdata {waves} {' '.join(probes)}\n")


def prepare(corner):
    """Run folder, model header and cell netlist, with the compiled logic beside the decks."""
    # ngspice runs inside the folder, so the waveform paths in the deck must not be relative
    folder = corner["dir"].resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = spice.bench_files(corner, folder)
    if not powerup.VVP.is_file():
        raise SimulationError(f"{powerup.VVP} is missing: run make cosim")
    shutil.copy(powerup.VVP, folder / powerup.VVP.name)
    return folder, header, netlist


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(text, folder, name, waves, cycles, temp, own_cpu=True):
    """Run one deck and return its table and costs; fails on a short record or a wrong temperature.

    With runs side by side the children's CPU time is not one run's, so own_cpu=False leaves it out.
    """
    before = child_cpu_seconds()
    log = spice.run(text, folder, name, timeout=SECONDS_PER_CYCLE * cycles)
    cpu = child_cpu_seconds() - before if own_cpu else None

    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+.0-9eE]+)", log)}
    if temps != {float(temp)}:
        raise SimulationError(f"{folder / name}.log: analysis temperatures {sorted(temps)}, expected {temp:g} C")
    marks = powerup.cpu_seconds(log)
    if len(marks) != 2:
        raise SimulationError(f"rusage gave {len(marks)} marks, not 2: see {folder / name}.log")

    table = measure.read_table(waves)
    if table["time"][-1] < cycles * PERIOD * 0.999:
        raise SimulationError(f"{folder / name}: transient stopped at {table['time'][-1]:g} s")
    return table, {"elapsed_s": marks[1], "cpu_s": cpu}


def cycle_means(time, value, first, last):
    """Mean over each whole clock cycle from first up to last, which removes the chop ripple."""
    # The transient's last point can fall a rounding error short of the last cycle's end.
    end = time[-1] if abs(time[-1] - last * PERIOD) < 1e-6 * PERIOD else last * PERIOD
    bounds = [cycle * PERIOD for cycle in range(first, last)] + [end]
    return np.array([measure.window_mean(time, value, start, stop) for start, stop in zip(bounds, bounds[1:])])


def settled_cycle(means, first, target, tolerance=SETTLE_V):
    """First cycle from which every cycle mean stays within tolerance of target.

    means[0] belongs to cycle first. A record that never settles gives first + len(means).
    """
    outside = np.nonzero(np.abs(np.asarray(means) - target) > tolerance)[0]
    return first + (int(outside[-1]) + 1 if outside.size else 0)
