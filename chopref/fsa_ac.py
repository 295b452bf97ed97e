"""FSA core .ac: peak gain against the hand model, tuning range, CAL-state Q and Gm5 phase."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from chopref import measure, spice
from chopref.measure import MeasureError
from chopref.spice import SimulationError

FCHOP = 100e3
MID_WORD = 16
TUNING_WORDS = (0, 16, 31)
SCHEMATIC = spice.ROOT / "build" / "netlist" / "fsa_core.spice"

# Tap voltage of the core at each corner, where the chopper biases the Gm1 gates
TAP_VOLTS = {"tt": 0.29, "slow_cold": 0.31, "fast_hot": 0.23}

# Chopper switch plus core tap impedance in RUN, and an open switch in CAL
RUN_SOURCE_OHMS = "75k"
CAL_SOURCE_OHMS = "1g"

# Demodulator switch into the integrator's virtual ground
LOAD_OHMS = "1.5k"
LOAD_VOLTS = 0.7

# Hand model constants of sg13_hv_pmos at tt and 27 C: slope factor, and the specific current of one
# square, taken once from the gm/Id of a 24-square device at 14 uA
SLOPE = 1.3
ISPEC_SQUARE = 67e-9
BIAS_CURRENT = 1e-6
BOLTZMANN_OVER_Q = 8.617333e-5


# Response arithmetic

def _arrays(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 5:
        raise MeasureError("frequency and response must be equal-length arrays of five or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("non-finite frequency or response")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and rising")
    return freq, response


def find_peak(freq, response):
    """Frequency and magnitude of the largest |response|, refined by a parabola in log f."""
    freq, response = _arrays(freq, response)
    magnitude = np.abs(response)
    index = int(np.argmax(magnitude))
    if index == 0 or index == freq.size - 1:
        raise MeasureError(f"the peak lies at the edge of the sweep ({freq[index]:g} Hz)")
    x = np.log(freq[index - 1:index + 2])
    y = np.log(magnitude[index - 1:index + 2])
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return float(freq[index]), float(magnitude[index])
    top = -b / (2 * a)
    return float(math.exp(top)), float(math.exp(c - b * b / (4 * a)))


def _crossing(freq, magnitude, level, start, step):
    index = start
    while 0 <= index + step < freq.size:
        nxt = index + step
        if magnitude[nxt] <= level:
            x0, x1 = math.log(freq[index]), math.log(freq[nxt])
            y0, y1 = math.log(magnitude[index]), math.log(magnitude[nxt])
            return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))
        index = nxt
    raise MeasureError("the response does not fall 3 dB below its peak on both sides")


def quality(freq, response):
    """Q of the peak: its frequency over the bandwidth between the -3 dB points."""
    freq, response = _arrays(freq, response)
    magnitude = np.abs(response)
    f_peak, top = find_peak(freq, response)
    index = int(np.argmax(magnitude))
    level = top / math.sqrt(2)
    low = _crossing(freq, magnitude, level, index, -1)
    high = _crossing(freq, magnitude, level, index, 1)
    return f_peak / (high - low)


def phase_at(freq, response, target):
    """Phase in degrees at target, interpolated in log f on the unwrapped phase."""
    freq, response = _arrays(freq, response)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep")
    if np.any(np.abs(response) == 0):
        raise MeasureError("zero response has no phase")
    phase = np.degrees(np.unwrap(np.angle(response)))
    value = float(np.interp(math.log(target), np.log(freq), phase))
    return (value + 180.0) % 360.0 - 180.0


# Hand model from the netlist

def _size(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n)?", text.strip().lower())
    if not match:
        raise MeasureError(f"unreadable size {text!r}")
    value = float(match.group(1))
    return value * {"u": 1e-6, "n": 1e-9, None: 1.0}[match.group(2)]


def read_netlist(path, depth=0):
    """Netlist text with its .include lines expanded."""
    path = Path(path)
    if depth > 8:
        raise MeasureError(f"{path}: includes nested too deep")
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            lines.append(read_netlist(path.parent / match.group(1), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def device_sizes(netlist_text, cell="fsa_core"):
    """W and L of every MOS instance in the cell's subcircuit, keyed by upper-case name."""
    lines = netlist_text.splitlines()
    inside = False
    devices = {}
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1:2] == [cell]:
            inside = True
            continue
        if inside and low.startswith(".ends"):
            break
        if inside and re.search(r"\bsg13_hv_[np]mos\b", low):
            fields = dict(re.findall(r"(\w+)=(\S+)", low))
            if "w" not in fields or "l" not in fields:
                raise MeasureError(f"MOS line without w and l: {line.strip()}")
            devices[low.split()[0].upper()] = (_size(fields["w"]), _size(fields["l"]))
    if not inside:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise MeasureError(f"subcircuit {cell} holds no MOS")
    return devices


def _aspect(devices, name):
    if name not in devices:
        raise MeasureError(f"{name} is missing from the netlist")
    width, length = devices[name]
    return width / length


def series_aspect(devices, name):
    """W/L of one device, or of a chain named NAME, NAMES0, NAMES1 and so on."""
    if name in devices:
        return _aspect(devices, name)
    chain = sorted(key for key in devices if re.fullmatch(re.escape(name) + r"S[0-9]+", key))
    if not chain:
        raise MeasureError(f"{name} is missing from the netlist")
    return 1 / sum(1 / _aspect(devices, key) for key in chain)


def ekv_gm(current, aspect, temp_c):
    """Gate transconductance from the inversion coefficient (EKV interpolation)."""
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    inversion = current / (ISPEC_SQUARE * aspect)
    return current / (SLOPE * thermal) * 2 / (1 + math.sqrt(1 + 4 * inversion))


def hand_gain(devices, temp_c=27.0):
    """Peak gain gm1/gm4 from W/L and mirror ratios: Gm1 device over the degenerated Gm4 pair."""
    reference = BIAS_CURRENT * _aspect(devices, "XMNBP") / _aspect(devices, "XMNIB")
    unit = reference / _aspect(devices, "XMPBP")
    gm1 = ekv_gm(unit * _aspect(devices, "XMPT1") / 2, _aspect(devices, "XMP1A"), temp_c)
    pair = _aspect(devices, "XMPG4A")
    gm4_device = ekv_gm(unit * _aspect(devices, "XMPG4TA"), pair, temp_c)
    degeneration = 1 + pair / (4 * SLOPE * series_aspect(devices, "XMPG4R1"))
    return gm1 * degeneration / gm4_device


# Benches

def deck(header, netlist, word, state, corner, waves, bias="ideal", tap=None):
    if not 0 <= word <= 31:
        raise ValueError(f"word {word} is not a 5-bit value")
    if state not in ("run", "cal"):
        raise ValueError(f"unknown state {state!r}")
    if bias == "ideal":
        source = "iib vdd ib 1u\nrib vdd ib 100meg"
    elif bias == "cell":
        # The bias cell's other outputs go into diodes of the sizes that take them in the product.
        source = """xbias vdd vss ib ibint ibclk bias
xmint ibint ibint vss vss sg13_hv_nmos w=64u l=4u ng=4 m=1
xmclk ibclk ibclk vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1"""
    else:
        raise ValueError(f"unknown bias {bias!r}")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    vdd = corner["vdd"]
    if tap is None:
        tap = TAP_VOLTS.get(corner["name"], TAP_VOLTS["tt"])
    bits = "\n".join(f"vw{bit} w{bit} 0 {vdd if word >> bit & 1 else 0}" for bit in range(5))
    if state == "run":
        drive = f"""vtp tapp 0 dc {tap} ac 0.5
vtn tapn 0 dc {tap} ac 0.5 180
rsp tapp inp {RUN_SOURCE_OHMS}
rsn tapn inn {RUN_SOURCE_OHMS}
vjp injp 0 0
vjn injn 0 {vdd}"""
    else:
        drive = f"""vtp tapp 0 {tap}
rsp tapp inp {CAL_SOURCE_OHMS}
rsn tapp inn {CAL_SOURCE_OHMS}
vjp jp 0 dc 0 ac 0.5
vjn jn 0 dc {vdd} ac 0.5 180
rjp jp injp 1k
rjn jn injn 1k"""
    return f"""* fsa_core .ac, {state}, word {word}
.include "{header}"
.include "{netlist}"

vdd vdd 0 {vdd}
vss vss 0 0

* FSA bias
{source}

{drive}
{bits}

rlp outp dp {LOAD_OHMS}
rln outn dn {LOAD_OHMS}
vlp dp 0 {LOAD_VOLTS}
vln dn 0 {LOAD_VOLTS}

xdut inp inn outp outn v1p v1n w4 w3 w2 w1 w0 injp injn ib vdd vss fsa_core

.control
set num_threads=1
ac dec 100 1k 10meg
let vin = v(inp) - v(inn)
let vinj = v(injp) - v(injn)
let v1 = v(v1p) - v(v1n)
let iout = i(vlp) - i(vln)
let vin_re = real(vin)
let vin_im = imag(vin)
let vinj_re = real(vinj)
let vinj_im = imag(vinj)
let v1_re = real(v1)
let v1_im = imag(v1)
let iout_re = real(iout)
let iout_im = imag(iout)
set wr_singlescale
set wr_vecnames
wrdata {waves} vin_re vin_im vinj_re vinj_im v1_re v1_im iout_re iout_im
quit
.endc
.end
"""


def sweep(word, state, header, netlist, folder, corner=None, bias="ideal", tap=None):
    """Run one .ac and return the frequency and the complex responses."""
    corner = corner or spice.corner()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"fsa_{state}_{word}"
    waves = folder / f"{name}.txt"
    if waves.exists():
        waves.unlink()
    spice.run(deck(header, netlist, word, state, corner, waves.name, bias, tap), folder, name, timeout=600)
    table = measure.read_table(waves)
    result = {"freq": table["frequency"]}
    for key in ("vin", "vinj", "v1", "iout"):
        result[key] = table[f"{key}_re"] + 1j * table[f"{key}_im"]
    return result


def peak_ratio(word, header, netlist, folder):
    """Peak frequency of V1 over the chop frequency at a 5-bit word, RUN state.

    The core is biased from the bias cell, because its current sets gm4 and so f0, and it moves
    from 0.82 uA at slow_cold to 1.36 uA at fast_hot.
    """
    data = sweep(int(word), "run", header, netlist, folder, bias="cell")
    f_peak, _ = find_peak(data["freq"], data["v1"] / data["vin"])
    return f_peak / FCHOP


def figures(header, netlist, folder, corner):
    result = {}
    run = sweep(MID_WORD, "run", header, netlist, folder, corner)
    gain = run["v1"] / run["vin"]
    f_peak, top = find_peak(run["freq"], gain)
    result["peak_gain_db"] = 20 * math.log10(top)
    # Sizes come from the schematic, which LVS holds equal to the layout: an extracted core numbers
    # its devices and splits them into fingers.
    hand = hand_gain(device_sizes(read_netlist(SCHEMATIC)), corner["temp"])
    result["hand_gain_db"] = 20 * math.log10(hand)
    result["hand_error_pct"] = 100 * abs(top - hand) / hand
    result["f0_ratio_w16"] = f_peak / FCHOP
    result["q_run"] = quality(run["freq"], gain)

    # Gm5 current counts positive leaving OUTP into the demodulator, less that leaving OUTN, against
    # INP - INN at the pins. The tap figure adds the 75 k source against the Gm1 gate capacitance.
    result["gm5_phase_deg"] = phase_at(run["freq"], run["iout"] / run["vin"], FCHOP)
    result["gm5_phase_tap_deg"] = phase_at(run["freq"], run["iout"], FCHOP)
    gm5 = run["iout"] / run["v1"]
    result["gm5_ns"] = 1e9 * float(np.interp(math.log(FCHOP), np.log(run["freq"]), np.abs(gm5))) / 2

    for word in TUNING_WORDS:
        if word == MID_WORD:
            continue
        data = sweep(word, "run", header, netlist, folder, corner)
        result[f"f0_ratio_w{word}"] = find_peak(data["freq"], data["v1"] / data["vin"])[0] / FCHOP

    cal = sweep(MID_WORD, "cal", header, netlist, folder, corner)
    cal_gain = cal["v1"] / cal["vinj"]
    result["q_cal"] = quality(cal["freq"], cal_gain)
    result["f0_ratio_cal"] = find_peak(cal["freq"], cal_gain)[0] / FCHOP

    # fundamental of the full-swing differential square wave on INJP/INJN
    at_chop = float(np.interp(math.log(FCHOP), np.log(cal["freq"]), np.abs(cal_gain)))
    result["cal_v1_mv"] = 1e3 * at_chop * 4 / math.pi * corner["vdd"]
    return result


def main():
    corner = spice.corner()
    folder = corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    if corner["header"] and corner["netlist"]:
        header, netlist = spice.bench_files(corner, folder)
    else:
        header = folder / "header.spice"
        header.write_text(spice.default_header(temp=corner["temp"], vdd=corner["vdd"], vcore=corner["vcore"]))
        netlist = SCHEMATIC
    result = figures(header, netlist, folder, corner)
    order = ["peak_gain_db", "hand_error_pct", "f0_ratio_w0", "f0_ratio_w16", "f0_ratio_w31", "q_run",
             "q_cal", "gm5_phase_deg"]
    for name in order + [name for name in result if name not in order]:
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as exc:
        print(f"fsa_ac failed: {exc}", file=sys.stderr)
        sys.exit(1)
