"""Whole-circuit power-up: 150 clock cycles from a 10 us supply ramp, then the FSA .ac at the calibrated word."""

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

from chopref import measure, spice
from chopref.spice import ROOT, SimulationError

PERIOD = 10e-6
CYCLES = 150
WINDOW = (130, 150)
RUN0_END = 40
CAL_END = 82
READY_CYCLE = 120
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
# Progress lines come from a pause a quarter cycle into every tenth cycle, clear of the clock edges.
PROGRESS_EVERY = 10
PROGRESS_PHASE = 0.25
PROGRESS_FILE = "powerup_progress.txt"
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
    "int_inp": "v(xtop.xa.demn)",
    "int_inn": "v(xtop.xa.demp)",
}
WORD_BITS = ["cal_out4", "cal_out3", "cal_out2", "cal_out1", "cal_out0"]


def progress_report(cycle, progress_file):
    """Control lines that append cycle, time, VREF, HOLD, READY and the highest HOLD so far."""
    last = "[length(time)-1]"
    return [
        f"let progress_time = time{last}",
        f"let progress_vref = v(vref){last}",
        f"let progress_hold = v(xtop.lhold){last}",
        f"let progress_ready = v(ready){last}",
        "let progress_held = vecmax(v(xtop.lhold))",
        f'echo "progress {cycle} $&progress_time $&progress_vref $&progress_hold $&progress_ready '
        f'$&progress_held" >> {progress_file}',
    ]


def control(probes, tran, stop_cycles, progress_every, progress_file):
    """The transient with its pauses: the cost mark at COST_FROM and the progress reports.

    A run shorter than COST_FROM never reaches the cost mark, and takes its first mark at the end.
    """
    pauses = [(COST_FROM * PERIOD, ["rusage totalcputime"])]
    if progress_every:
        for cycle in range(progress_every, stop_cycles, progress_every):
            pauses.append(((cycle + PROGRESS_PHASE) * PERIOD, progress_report(cycle, progress_file)))
    pauses.sort(key=lambda pause: pause[0])

    lines = [f"save {probes}"]
    command = tran
    for moment, report in pauses:
        lines += [f"stop when time > {moment:.9g}", command, *report, "delete all"]
        command = "resume"
    lines.append(command)
    if progress_every:
        lines += progress_report(stop_cycles, progress_file)
    return lines


def deck(corner, header, netlist, waves, cal_in=None, stop_cycles=CYCLES, max_step=MAX_STEP,
         options=SOLVER_OPTIONS, progress_every=0, progress_file=PROGRESS_FILE, tail=None):
    vdd, vcore = corner["vdd"], corner["vcore"]
    override = "0" if cal_in is None else f"{vcore}"
    bits = [0] * 5 if cal_in is None else [(cal_in >> (4 - index)) & 1 for index in range(5)]
    cal_lines = "\n".join(
        f"vcal{4 - index} cal_src{4 - index} 0 {vcore * bit}\nrcal{4 - index} cal_src{4 - index} cal_in{4 - index} 1k"
        for index, bit in enumerate(bits))
    probes = " ".join(PROBES.values()) + " " + " ".join(f"v({name})" for name in WORD_BITS)
    if tail:
        probes += " " + tail
    tran = f"tran 20n {stop_cycles * PERIOD} 0 {max_step:g} uic"
    steps = "\n".join(control(probes, tran, stop_cycles, progress_every, progress_file))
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
{steps}
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {waves} {probes}
quit
.endc
.end
"""


def progress_state(hold, ready, held_max, vcore, word_held=False):
    """RUN0, CAL or RUN from the logic's HOLD and READY, with READY appended once it is high.

    A word held by CAL_OVR skips CAL, so that run reads HELD throughout.
    """
    high = 0.5 * vcore
    if word_held:
        state = "HELD"
    elif hold > high:
        state = "CAL"
    elif held_max > high:
        state = "RUN"
    else:
        state = "RUN0"
    return state + (" READY" if ready > high else "")


def progress_line(line, vcore, word_held=False):
    """One line that the deck appends to the progress file, as text for the terminal."""
    words = line.split()
    if len(words) != 7 or words[0] != "progress":
        raise measure.MeasureError(f"garbled progress line: {line!r}")
    try:
        cycle = int(words[1])
        moment, vref, hold, ready, held_max = (float(word) for word in words[2:])
    except ValueError as exc:
        raise measure.MeasureError(f"garbled progress line: {line!r}") from exc
    state = progress_state(hold, ready, held_max, vcore, word_held)
    # The cycle comes from the time, since a transient that stopped early reports its last time for
    # every later cycle.
    reached = min(cycle, int(moment / PERIOD))
    return f"powerup: cycle {reached:3d} at {1e6 * moment:7.2f} us, VREF {1e3 * vref:8.3f} mV, {state}"


class Progress:
    """Copies new lines of the progress file to stderr as the run goes."""

    def __init__(self, path, vcore, word_held=False, out=sys.stderr):
        self.path, self.vcore, self.word_held, self.out = Path(path), vcore, word_held, out
        self.offset = 0
        self.last_moment = None

    def __call__(self):
        if not self.path.is_file():
            return
        with open(self.path) as file:
            file.seek(self.offset)
            text = file.read()
        # A line still being written is left for the next poll.
        complete = text[:text.rfind("\n") + 1]
        self.offset += len(complete)
        for line in complete.splitlines():
            if not line.strip():
                continue
            text = progress_line(line, self.vcore, self.word_held)
            moment = line.split()[2]
            if moment != self.last_moment:
                print(text, file=self.out, flush=True)
            self.last_moment = moment


def tail_probe(netlist):
    """One device of Gm1's tail: every finger carries the same share, and the extracted core has no MPT1."""
    from chopref.fsa_ac import read_netlist

    inside = False
    for line in read_netlist(netlist).lower().splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == ".subckt":
            inside = words[1] == "fsa_core"
        elif inside and len(words) > 5 and words[0][0] == "x" and "sg13_hv_pmos" in words:
            drain, gate, source = words[1:4]
            if gate == "bp" and {drain, source} == {"t1", "vdd"}:
                return f"@n.xtop.xa.xfsa.{words[0]}.nsg13_hv_pmos[ids]"
    raise SimulationError(f"no tail device from VDD to T1 in fsa_core of {netlist}")


def column(table, name):
    """The samples of one probe, or MeasureError if the waveform file lacks it."""
    key = PROBES.get(name, name).lower()
    if key not in table:
        raise measure.MeasureError(f"{key} is not in the waveform file")
    return table[key]


def value_at(time, value, moment):
    """value linearly interpolated at moment, which must lie inside the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be equal-length arrays of two or more samples")
    if not time[0] <= moment <= time[-1]:
        raise measure.MeasureError(f"{moment:g} s lies outside the record {time[0]:g}..{time[-1]:g} s")
    return float(np.interp(moment, time, value))


def peak_cycle_mean(time, value, period, first, last):
    """Highest mean over one clock cycle among cycles first to last - 1."""
    if last <= first:
        raise measure.MeasureError(f"no cycles between {first} and {last}")
    # wrdata starts the record at the first step (50 ps) rather than at 0, and the last point can
    # fall a rounding error short, so bounds that close to the record's ends are moved onto them.
    slack = 1e-3 * period
    bounds = [cycle * period for cycle in range(first, last + 1)]
    if 0 < time[0] - bounds[0] < slack:
        bounds[0] = time[0]
    if 0 < bounds[-1] - time[-1] < slack:
        bounds[-1] = time[-1]
    return max(measure.window_mean(time, value, start, stop) for start, stop in zip(bounds, bounds[1:]))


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


def figures(table, vcore, cycles=CYCLES):
    """Every figure that a run of this many cycles reaches, and the names of those it does not."""
    time = table["time"]
    first, last = (cycle * PERIOD for cycle in WINDOW)
    vref = column(table, "vref")

    def bias_start():
        return measure.start_time(time, {"tail": column(table, "tail")})

    # name, last cycle read, measurement
    plan = [
        ("vref_mv", WINDOW[1], lambda: 1e3 * measure.window_mean(time, vref, first, last)),
        ("ripple_mvpp", WINDOW[1], lambda: 1e3 * measure.peak_to_peak(time, vref, first, last)),
        ("settle_cycles", WINDOW[1], lambda: measure.settle_cycles(time, vref, PERIOD, *WINDOW)),
        ("core_start_us", 0,
         lambda: 1e6 * measure.start_time(time, {name: column(table, name) for name in ("m1", "m2", "m3")})),
        ("bias_start_us", 0, lambda: 1e6 * bias_start()),
        ("inp_bias_start_v", 0, lambda: value_at(time, column(table, "int_inp"), bias_start())),
        ("inn_bias_start_v", 0, lambda: value_at(time, column(table, "int_inn"), bias_start())),
        ("vref_peak_mv", RUN0_END, lambda: 1e3 * peak_cycle_mean(time, vref, PERIOD, 0, RUN0_END)),
        ("idd_ua", WINDOW[1], lambda: -1e6 * measure.window_mean(time, column(table, "idd"), first, last)),
        ("ready_cycle", READY_CYCLE + 1, lambda: ready_cycle(table, vcore)),
        ("cal_err", CAL_END + 1, lambda: logic_level(column(table, "cal_err"), vcore, "CAL_ERR")),
        ("cal_word", CAL_END + 1, lambda: calibrated_word(table, vcore)),
    ]
    result = {name: measurement() for name, reach, measurement in plan if cycles >= reach}
    omitted = [name for name, reach, _ in plan if cycles < reach]
    return result, omitted


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cal-in", type=int, help="hold this word with CAL_OVR instead of calibrating")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="maximum time step in s")
    parser.add_argument("--options", default=SOLVER_OPTIONS, help="ngspice options of the transient")
    parser.add_argument("--progress", type=int, default=PROGRESS_EVERY,
                        help="cycles between progress lines on stderr, 0 for none")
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
    progress = folder / PROGRESS_FILE
    progress.unlink(missing_ok=True)
    tail = tail_probe(netlist)
    text = deck(corner, header, netlist, waves, args.cal_in, args.cycles, args.max_step, args.options,
                args.progress, tail=tail)
    watch = Progress(progress, corner["vcore"], args.cal_in is not None) if args.progress else None
    log = spice.run(text, folder, "powerup", timeout=CPU_SECONDS, watch=watch)
    table = measure.read_table(waves)
    if tail.lower() not in table:
        raise measure.MeasureError(f"{tail} is not in the waveform file")
    table["tail"] = table[tail.lower()]
    if table["time"][-1] < args.cycles * PERIOD * 0.999:
        raise SimulationError(f"transient stopped at {table['time'][-1]:g} s")
    result, omitted = figures(table, corner["vcore"], args.cycles)
    if omitted:
        print(f"powerup: {args.cycles} cycles leave out {', '.join(omitted)}", file=sys.stderr)

    marks = cpu_seconds(log)
    if len(marks) != 2:
        raise SimulationError(f"rusage gave {len(marks)} CPU marks, not 2: see {folder / 'powerup.log'}")
    result["elapsed_total_s"] = marks[1]
    if args.cycles > COST_FROM:
        result["elapsed_period_s"] = (marks[1] - marks[0]) / (args.cycles - COST_FROM)
    else:
        result["elapsed_period_s"] = marks[1] / args.cycles

    if "cal_word" in result:
        from chopref.fsa_ac import peak_ratio
        result["peak_ratio"] = peak_ratio(result["cal_word"], header, netlist, folder / "peak")
    else:
        print("powerup: no calibrated word, so no peak_ratio", file=sys.stderr)

    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as exc:
        print(f"powerup failed: {exc}", file=sys.stderr)
        sys.exit(1)
