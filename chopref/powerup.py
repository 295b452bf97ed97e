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
# A 100 ns step can land inside a regenerative edge (level shifter, fire latch) and stall the
# solver with 'timestep too small'; 50 ns costs about 13% more time.
MAX_STEP = 50e-9
CPU_SECONDS = 4 * 3600
VVP = ROOT / "build" / "cosim" / "chopref_cosim.vvp"
TOP = ROOT / "design" / "ullchopref.spice"

PROBES = {
    "vref": "v(vref)",
    "vg": "v(xtop.vg)",
    "idd": "i(vsupply)",
    "v1p": "v(xtop.v1p)",
    "v1n": "v(xtop.v1n)",
    "cmpq": "v(xtop.cmpq)",
    "hold": "v(xtop.lhold)",
    "cmpck": "v(xtop.cmpck)",
    "ready": "v(ready)",
    "cal_err": "v(cal_err)",
    "m1": "@n.xtop.xcore.xm1.nsg13_hv_pmos[ids]",
    "m2": "@n.xtop.xcore.xm2.nsg13_hv_pmos[ids]",
    "m3": "@n.xtop.xcore.xm3.nsg13_hv_pmos[ids]",
    "tail": "@n.xtop.xfsa.xmpt1.nsg13_hv_pmos[ids]",
}
WORD_BITS = ["cal_out4", "cal_out3", "cal_out2", "cal_out1", "cal_out0"]


def deck(corner, header, netlist, waves, cal_in=None, stop_cycles=CYCLES, max_step=MAX_STEP):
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
.model chopref_logic d_cosim simulation="ivlng" sim_args=["{VVP.name}"] delay=0.5n

* supplies: VCORE is up first, VDD ramps in 10 us from a discharged circuit
.ic v(vcore)={vcore} v(vcore_in)={vcore}
vcore_src vcore_in 0 {vcore}
rcore vcore_in vcore 1
vsupply vdd_in 0 pwl(0 0 10u {vdd})
rsupply vdd_in vdd 1
cdecouple vdd 0 100p

* clock, reset released at cycle 2, and the calibration pins
vclk clk_src 0 pulse(0 {vcore} 0 5n 5n {PERIOD / 2 - 5e-9} {PERIOD})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {2 * PERIOD} 0 {2 * PERIOD + 5e-9} {vcore})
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
tran 20n {stop_cycles * PERIOD} 0 {max_step:g} uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {waves} {probes}
quit
.endc
.end
"""


def calibrated_word(table, vcore):
    bits = []
    for name in WORD_BITS:
        level = table[f"v({name})"][-1]
        if level > 0.7 * vcore:
            bits.append(1)
        elif level < 0.3 * vcore:
            bits.append(0)
        else:
            raise measure.MeasureError(f"{name} ends at {level:.3f} V, neither 0 nor 1")
    return int("".join(map(str, bits)), 2)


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
        "cal_word": calibrated_word(table, vcore),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cal-in", type=int, help="hold this word with CAL_OVR instead of calibrating")
    parser.add_argument("--cycles", type=int, default=CYCLES)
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
    spice.run(deck(corner, header, netlist, waves, args.cal_in, args.cycles), folder, "powerup",
              timeout=CPU_SECONDS)
    table = measure.read_table(waves)
    if table["time"][-1] < args.cycles * PERIOD * 0.999:
        raise SimulationError(f"transient stopped at {table['time'][-1]:g} s")
    result = figures(table, corner["vcore"])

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
