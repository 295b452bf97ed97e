"""Whole-circuit power-up: 150 clock cycles from a 10 us supply ramp, then the FSA .ac at the calibrated word."""

import argparse
import shutil
import sys
from pathlib import Path

from chopref import measure, spice
from chopref.spice import ROOT, SimulationError

PERIOD = 10e-6
CYCLES = 150
WINDOW = (130, 150)
# Reset is released in the middle of cycle 2, clear of the clock edges on both sides.
RESET_RELEASE = 2.5 * PERIOD
# Chopped whole-circuit transients: reltol 1e-3 with KLU, against the kit header's 1e-4 for the block
# benches. The clock path was made robust at a 15 ns maximum step, and the tt run gives the same
# figures at 37 ns (make robust).
SOLVER_OPTIONS = "reltol=1e-3 klu method=gear"
MAX_STEP = 15e-9
# The cost a chop period is taken over cycles 100 to 150, well into RUN. This build's rusage reports
# elapsed time, which is the CPU time of the single-thread run on an unloaded core.
COST_FROM = 100
CPU_SECONDS = 4 * 3600
VVP = ROOT / "build" / "cosim" / "chopref_cosim.vvp"
TOP = ROOT / "design" / "ullchopref.spice"

PROBES = {
    "vref": "v(vref)",
    "vg": "v(xtop.xa.vg)",
    "idd": "i(vsupply)",
    "v1p": "v(xtop.xa.v1p)",
    "v1n": "v(xtop.xa.v1n)",
    "cmpq": "v(xtop.xa.cmpq)",
    "hold": "v(xtop.lhold)",
    "cmpck": "v(xtop.xa.cmpck)",
    "trk": "v(xtop.xa.trk)",
    "ready": "v(ready)",
    "cal_err": "v(cal_err)",
    "m1": "@n.xtop.xa.xcore.xm1.nsg13_hv_pmos[ids]",
    "m2": "@n.xtop.xa.xcore.xm2.nsg13_hv_pmos[ids]",
    "m3": "@n.xtop.xa.xcore.xm3.nsg13_hv_pmos[ids]",
    "tail": "@n.xtop.xa.xfsa.xmpt1.nsg13_hv_pmos[ids]",
}
WORD_BITS = ["cal_out4", "cal_out3", "cal_out2", "cal_out1", "cal_out0"]


def deck(corner, header, netlist, waves, cal_in=None, stop_cycles=CYCLES, max_step=MAX_STEP,
         options=SOLVER_OPTIONS):
    vdd, vcore = corner["vdd"], corner["vcore"]
    override = "0" if cal_in is None else f"{vcore}"
    bits = [0] * 5 if cal_in is None else [(cal_in >> (4 - index)) & 1 for index in range(5)]
    cal_lines = "\n".join(
        f"vcal{4 - index} cal_src{4 - index} 0 {vcore * bit}\nrcal{4 - index} cal_src{4 - index} cal_in{4 - index} 1k"
        for index, bit in enumerate(bits))
    probes = " ".join(PROBES.values()) + " " + " ".join(f"v({name})" for name in WORD_BITS)
    return f"""* ullchopref power-up
.include "{header}"
.include "{netlist}"
.include "{TOP}"
.option {options}
.model chopref_logic d_cosim simulation="ivlng" sim_args=["{VVP.name}"] delay=0.5n

* supplies: VCORE is up first, VDD ramps in 10 us from a discharged circuit
.ic v(vcore)={vcore} v(vcore_in)={vcore}
vcore_src vcore_in 0 {vcore}
rcore vcore_in vcore 1
vsupply vdd_in 0 pwl(0 0 10u {vdd})
rsupply vdd_in vdd 1
cdecouple vdd 0 100p

* clock, reset released in cycle 2, and the calibration pins
vclk clk_src 0 pulse(0 {vcore} 0 5n 5n {PERIOD / 2 - 5e-9} {PERIOD})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 5e-9} {vcore})
rrst rst_src rst_n 1k
vovr ovr_src 0 {override}
rovr ovr_src cal_ovr 1k
{cal_lines}

* the ADC reference buffers
cload vref 0 1p

xtop vdd vcore 0 vref clk rst_n cal_ovr cal_in4 cal_in3 cal_in2 cal_in1 cal_in0
+ cal_out4 cal_out3 cal_out2 cal_out1 cal_out0 ready cal_err ullchopref

.control
save {probes}
stop when time > {COST_FROM * PERIOD}
tran 20n {stop_cycles * PERIOD} 0 {max_step:g} uic
rusage totalcputime
delete all
resume
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {waves} {probes}
quit
.endc
.end
"""


def logic_level(samples, vcore, name):
    """0 or 1 for a clean level at the end of the record, else MeasureError."""
    level = samples[-1]
    if level > 0.7 * vcore:
        return 1
    if level < 0.3 * vcore:
        return 0
    raise measure.MeasureError(f"{name} ends at {level:.3f} V, neither 0 nor 1")


def calibrated_word(table, vcore):
    bits = [logic_level(table[f"v({name})"], vcore, name) for name in WORD_BITS]
    return int("".join(map(str, bits)), 2)


def ready_cycle(table, vcore):
    """Clock cycle in which READY rose, or MeasureError if it never did."""
    time, ready = table["time"], table["v(ready)"]
    high = ready > 0.5 * vcore
    if not high[-1]:
        raise measure.MeasureError("READY never rose")
    index = len(high) - 1
    while index > 0 and high[index - 1]:
        index -= 1
    return int(time[index] // PERIOD)


def cpu_seconds(log):
    """The 'Total elapsed time' lines that rusage printed, in order."""
    values = []
    for line in log.splitlines():
        if line.strip().startswith("Total elapsed time (seconds) ="):
            values.append(float(line.split("=")[1]))
    return values


def figures(table, vcore):
    time = table["time"]
    first, last = (cycle * PERIOD for cycle in WINDOW)
    vref = table["v(vref)"]
    branches = {name: table[PROBES[name].lower()] for name in ("m1", "m2", "m3")}
    return {
        "vref_mv": 1e3 * measure.window_mean(time, vref, first, last),
        "ripple_mvpp": 1e3 * measure.peak_to_peak(time, vref, first, last),
        "settle_cycles": measure.settle_cycles(time, vref, PERIOD, *WINDOW),
        "core_start_us": 1e6 * measure.start_time(time, branches),
        "bias_start_us": 1e6 * measure.start_time(time, {"tail": table[PROBES["tail"].lower()]}),
        "idd_ua": -1e6 * measure.window_mean(time, table["i(vsupply)"], first, last),
        "ready_cycle": ready_cycle(table, vcore),
        "cal_err": logic_level(table["v(cal_err)"], vcore, "CAL_ERR"),
        "cal_word": calibrated_word(table, vcore),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cal-in", type=int, help="hold this word with CAL_OVR instead of calibrating")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="maximum time step in s")
    parser.add_argument("--options", default=SOLVER_OPTIONS, help="ngspice options of the transient")
    args = parser.parse_args(argv)

    corner = spice.corner()
    folder = corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = spice.bench_files(corner, folder)
    if not VVP.is_file():
        raise SimulationError(f"{VVP} is missing: run make cosim")
    # ngspice lowercases the model line, so the compiled logic is copied beside the deck and named
    # without a path, which keeps a checkout path with capitals working.
    shutil.copy(VVP, folder / VVP.name)

    waves = folder / "powerup.txt"
    log = spice.run(deck(corner, header, netlist, waves, args.cal_in, args.cycles, args.max_step, args.options),
                    folder, "powerup", timeout=CPU_SECONDS)
    table = measure.read_table(waves)
    if table["time"][-1] < args.cycles * PERIOD * 0.999:
        raise SimulationError(f"transient stopped at {table['time'][-1]:g} s")
    result = figures(table, corner["vcore"])

    marks = cpu_seconds(log)
    if len(marks) != 2:
        raise SimulationError(f"rusage gave {len(marks)} CPU marks, not 2: see {folder / 'powerup.log'}")
    result["elapsed_total_s"] = marks[1]
    if args.cycles > COST_FROM:
        result["elapsed_period_s"] = (marks[1] - marks[0]) / (args.cycles - COST_FROM)
    else:
        result["elapsed_period_s"] = marks[1] / args.cycles

    from chopref.fsa_ac import peak_ratio
    result["peak_ratio"] = peak_ratio(result["cal_word"], header, netlist, folder / "peak")

    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as exc:
        print(f"powerup failed: {exc}", file=sys.stderr)
        sys.exit(1)
