"""Mismatch sample of the settled loop: 40 chop periods with the word held, from the settled typical state."""

import argparse
import re
import resource
import shutil
import sys
from pathlib import Path

from chopref import held, measure, powerup, settled, spice
from chopref.spice import SimulationError

PERIODS = 40
LATE = (30, 40)
EARLY = (20, 30)
CPU_SECONDS = 1800
CONTROLS = ["w4", "w3", "w2", "w1", "w0", "hold", "float", "eq", "inj", "pol", "cmpen"]
# Sections of the kit's corner libraries for each device group
GROUPS = {
    "hbt": ["cornerHBT.lib"],
    "mos": ["cornerMOSlv.lib", "cornerMOShv.lib"],
    "res": ["cornerRES.lib"],
    "cap": ["cornerCAP.lib"],
}
PROBES = ["v(vref)", "v(xtop.xa.xfsa.v2p)", "v(xtop.xa.xfsa.v2n)"] + [f"v(xtop.xa.{name})" for name in CONTROLS]


def group_header(header, group, folder):
    """A copy of the header with mismatch left on for one device group only."""
    kept = GROUPS[group]
    lines = []
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].endswith("_mismatch"):
            if Path(words[1]).name not in kept:
                line = f"{words[0]} {words[1]} {words[2][:-len('_mismatch')]}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if not re.search(r"(?m)^\.lib \S+ \S+_mismatch$", text):
        raise SimulationError(f"{header} loads no mismatch section of group {group}")
    path = Path(folder) / f"header_{group}.spice"
    path.write_text(text)
    return path


def deck(corner, header, netlist, waves, include):
    vdd, vcore = corner["vdd"], corner["vcore"]
    bits = [(settled.WORD >> (4 - index)) & 1 for index in range(5)]
    cal_lines = "\n".join(
        f"vcal{4 - index} cal_src{4 - index} 0 {vcore * bit}\nrcal{4 - index} cal_src{4 - index} cal_in{4 - index} 1k"
        for index, bit in enumerate(bits))
    period = powerup.PERIOD
    probes = " ".join(PROBES)
    return f"""* ullchopref mismatch sample from the settled state
.include "{header}"
.include "{netlist}"
.include "{powerup.TOP}"
.include "{include}"
.option {powerup.SOLVER_OPTIONS}
* The .ic lines hold every netlist node in the operating point, which then only has to solve the
* device-internal nodes. A uic start leaves those at zero and stopped at the first time point for
* two of three seeds.
.model chopref_logic d_cosim simulation="ivlng" sim_args=["{powerup.VVP.name}"] delay=0.5n

* the power-up's sources at its end, so every pin matches the stored state
vcore_src vcore_in 0 {vcore}
rcore vcore_in vcore 1
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
cdecouple vdd 0 100p
vclk clk_src 0 pulse(0 {vcore} 0 5n 5n {period / 2 - 5e-9:g} {period:g})
rclk clk_src clk 1k
vrst rst_src 0 {vcore}
rrst rst_src rst_n 1k
vovr ovr_src 0 {vcore}
rovr ovr_src cal_ovr 1k
{cal_lines}
cload vref 0 1p

xtop vdd vcore 0 vref clk rst_n cal_ovr cal_in4 cal_in3 cal_in2 cal_in1 cal_in0
+ cal_out4 cal_out3 cal_out2 cal_out1 cal_out0 ready cal_err ullchopref

.control
save {probes}
tran 20n {PERIODS * period:g} 0 {held.SETTLED_MAX_STEP:g}
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {waves} {probes}
quit
.endc
.end
"""


def control_excursion(table, vdd):
    """Largest distance of a level-shifted control from its final rail over the whole run, in V."""
    worst = 0.0
    for name in CONTROLS:
        values = table[f"v(xtop.xa.{name})"]
        rail = vdd if values[-1] > 0.5 * vdd else 0.0
        worst = max(worst, float(abs(values - rail).max()))
    return worst


def figures(table, vdd):
    time = table["time"]

    def mean(values, window):
        return measure.window_mean(time, values, settled.at_cycle(window[0]), settled.at_cycle(window[1]))

    vref = table["v(vref)"]
    v2 = table["v(xtop.xa.xfsa.v2p)"] - table["v(xtop.xa.xfsa.v2n)"]
    return {
        "vref_mv": 1e3 * mean(vref, LATE),
        "drift_mv": 1e3 * (mean(vref, EARLY) - mean(vref, LATE)),
        "v2_dc_mv": 1e3 * mean(v2, LATE),
        "vref_start_mv": 1e3 * measure.window_mean(time, vref, time[0], settled.at_cycle(1)),
        "control_excursion_v": control_excursion(table, vdd),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--group", choices=sorted(GROUPS), help="mismatch on this device group only")
    parser.add_argument("--include", type=Path, default=settled.INCLUDE, help="settled state as .ic lines")
    args = parser.parse_args(argv)

    corner = spice.corner()
    folder = corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    # Without a seed the typical header runs, which shows how far the stored state is from settled.
    header, netlist = spice.bench_files(corner, folder)
    settled.check(args.include, netlist)
    if args.group:
        header = group_header(header, args.group, folder)
    if not powerup.VVP.is_file():
        raise SimulationError(f"{powerup.VVP} is missing: run make cosim")
    shutil.copy(powerup.VVP, folder / powerup.VVP.name)

    waves = folder / "mismatch.txt"
    waves.unlink(missing_ok=True)
    log = spice.run(deck(corner, header, netlist, waves, args.include.resolve()), folder, "mismatch",
                    timeout=CPU_SECONDS)
    # A failed operating point would go on as a transient one and leave latches undefined.
    if "Transient op started" in log or "Initial Transient Solution" not in log:
        raise SimulationError(f"the operating point from the stored state failed: see {folder / 'mismatch.log'}")
    table = measure.read_table(waves)
    if table["time"][-1] < settled.at_cycle(PERIODS) * 0.999:
        raise SimulationError(f"transient stopped at {table['time'][-1]:g} s")
    result = figures(table, corner["vdd"])

    # A control that moves by half a rail means the logic or a level shifter did not start from the stored state.
    if result["control_excursion_v"] > 0.5 * corner["vdd"]:
        raise SimulationError(f"a level-shifted control moved {result['control_excursion_v']:.3f} V during the run")

    # This build's rusage reports elapsed time, which a loaded machine stretches, so the CPU time
    # of the finished ngspice process is printed beside it.
    marks = powerup.cpu_seconds(log)
    if not marks:
        raise SimulationError(f"rusage gave no time mark: see {folder / 'mismatch.log'}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["elapsed_s"] = marks[-1]
    result["cpu_s"] = children.ru_utime + children.ru_stime
    result["cpu_period_s"] = result["cpu_s"] / PERIODS

    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, settled.StaleInclude, measure.MeasureError) as exc:
        print(f"mismatch failed: {exc}", file=sys.stderr)
        sys.exit(1)
