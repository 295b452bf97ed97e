"""Operating-point headroom: the least VDS - VDSAT over the core and FSA devices at one corner."""

import math
import re
import sys

from chopref import spice
from chopref.fsa_ac import LOAD_OHMS, read_netlist
from chopref.measure import MeasureError
from chopref.spice import SimulationError

MARGIN_MV = 50.0

# Blocks whose devices make up headroom_mv, and those printed beside it
COUNTED = ("bgr_core", "fsa_core")
REPORTED = ("integrator",)

# Integrator output pair: the first sources current into VG, the second sinks it
INTEGRATOR_OUTPUT = ("XMPO", "XMNO")
# Start-up devices on VG: the over-current clamp and the pull-down
STARTUP_CLAMP = "XMC"
STARTUP_PULLDOWN = "XMS1"
# Shifts of the integrator's input common mode about VR5, in mV
CM_SHIFTS_MV = (-50, 0, 50)
# At DC the output pair carries one current, so a larger gap means the names are not the pair.
OUTPUT_MATCH = 0.01

# Devices meant to run in triode or without current, with the reason printed beside each
EXCLUDED = [
    (r"XMPG\dR\dS\d+|XMPSAR\d|XMPS6R\d|XMPKR\d", "fsa_core", "Krummenacher degeneration, triode by design"),
    (r"XMSV\w+", "fsa_core", "capacitor-bank switch"),
    (r"XMD1[AB]", "fsa_core", "Gm1 Cgd neutralization dummy, drain tied to source"),
    (r"XMNKS[AB]", "fsa_core", "coarse-path sink, held in triode while V1 is inside the dead zone"),
    (r"XMN?P?K[DOX][AB]", "fsa_core", "coarse-path mirror, off while V1 is inside the dead zone"),
    (r"XMPCL1[PN]", "fsa_core", "V1 clamp, off in normal operation"),
    (r"XMNQ[KDMLEO][AB]|XMPQD?[AB]", "fsa_core", "Gm5 output catch, idle while both outputs sit within 140 mV of VR5"),
    (r"XMPQG[AB]", "fsa_core", "catch bleed, holds the idle mirror gate at VDD"),
    (r"XMNBK", "fsa_core", "bias kick, off once the bias runs"),
    (r"XMNBKS", "fsa_core", "kick release switch, on once the bias runs"),
]

# PSP reports its operating point on the device inside the kit's subcircuit. It has no vdsat; vdss is
# the drain saturation voltage at the actual bias and vsat is vds - vdss, both sign-normalized for PMOS.
KIT_DEVICE = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}
QUANTITIES = ("vds", "vgs", "vth", "vdss", "vsat", "ids")

CORE_NODESET = """.nodeset v(vg)=0.925 v(xcore.a)=0.557 v(xcore.b)=0.557 v(tapa)=0.2787 v(tapb)=0.2787 v(vref)=0.6
+ v(xcore.e2)=0.502 v(isense)=0.7"""


def devices(netlist_text, cell):
    """Instance name and kit model of every MOS in the cell's subcircuit, in netlist order."""
    found, inside = [], False
    for line in netlist_text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1:2] == [cell]:
            inside = True
            continue
        if inside and low.startswith(".ends"):
            break
        if inside and low.startswith("x"):
            model = next((word for word in low.split() if word in KIT_DEVICE), None)
            if model:
                found.append((line.split()[0].upper(), model))
    if not inside:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    if not found:
        raise MeasureError(f"subcircuit {cell} holds no MOS")
    return found


def exclusion(cell, name):
    for pattern, block, reason in EXCLUDED:
        if block == cell and re.fullmatch(pattern, name):
            return reason
    return None


def probes(entries):
    """Control lines that print every quantity of every device as NAME__QUANTITY = value."""
    lines = []
    for index, (prefix, name, model) in enumerate(entries):
        path = f"@n.{prefix}.{name.lower()}.{KIT_DEVICE[model]}"
        for quantity in QUANTITIES:
            lines.append(f"let d{index}_{quantity} = {path}[{quantity}]")
        lines.append("print " + " ".join(f"d{index}_{quantity}" for quantity in QUANTITIES))
    return "\n".join(lines)


def read_probes(text, count):
    values = {}
    for match in re.finditer(r"^d(\d+)_(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        values.setdefault(int(match.group(1)), {})[match.group(2)] = float(match.group(3))
    for index in range(count):
        if set(values.get(index, {})) != set(QUANTITIES):
            raise MeasureError(f"device {index} lacks some of {', '.join(QUANTITIES)} in the log")
    return values


def read_value(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"{name} is missing from the log")
    return float(match.group(1))


def core_deck(header, netlist, entries):
    return f"""* headroom, core loop
.include "{header}"
.include "{netlist}"

xcore vdd 0 vg tapa tapb vref isense bgr_core
xstart vdd 0 vg isense startup
cload vref 0 1p
vsupply vdd 0 {{vdd}}
bloop vg 0 v = max(0.2, min(1.6, 0.2 - 1e6*(v(tapa) - v(tapb))))
{CORE_NODESET}

.control
option sparse
op
let vg_v = v(vg)
let tapa_v = v(tapa)
let tapb_v = v(tapb)
let vref_v = v(vref)
print vg_v tapa_v tapb_v vref_v
{probes(entries)}
.endc
.end
"""


def block_deck(header, netlist, vg, tapa, tapb, entries, cm_shift=0.0):
    # The FSA inputs draw no DC current, so the taps and VG come from the core run as sources. The
    # core and the FSA in one operating point fail in ngspice at every solver setting tried.
    return f"""* headroom, FSA core and integrator at the core's taps and VG
.include "{header}"
.include "{netlist}"

vsupply vdd 0 {{vdd}}
vtapa tapa 0 {tapa:.9g}
vtapb tapb 0 {tapb:.9g}
vg vg 0 {vg:.9g}

xbias vdd 0 ibfsa ibint ibclk bias
vclk ibclk 0 0

* mid word, RUN, Gm5 into the demodulator and the integrator at VR5
xfsa tapa tapb outp outn v1p v1n vdd 0 0 0 0 0 vdd ibfsa vdd 0 fsa_core
bcm cm 0 v = v(xfsa.vr5) + ({cm_shift:.6g})
rlp outp cm {LOAD_OHMS}
rln outn cm {LOAD_OHMS}

* integrator output held at VG by a servo on its inverting input
xint cm intn vgi ibint vdd 0 integrator
bint intn 0 v = v(cm) + v(vgi) - v(vg)

.control
option sparse
op
let vgi_v = v(vgi)
let cm_v = v(cm)
let v1p_v = v(v1p)
let v1n_v = v(v1n)
print vgi_v cm_v v1p_v v1n_v
{probes(entries)}
.endc
.end
"""


def table(entries, values):
    rows = []
    for index, (prefix, name, model) in enumerate(entries):
        data = values[index]
        cell = {"xcore": "bgr_core", "xstart": "startup", "xfsa": "fsa_core", "xint": "integrator"}[prefix]
        rows.append({"cell": cell, "name": f"{prefix}.{name.lower()}", "model": model,
                     "margin_mv": 1e3 * data["vsat"], "excluded": exclusion(cell, name), **data})
    return rows


def worst(rows, cells):
    """The row with the least margin among the non-excluded devices of cells."""
    inner = [row for row in rows if row["cell"] in cells and not row["excluded"]]
    if not inner:
        raise MeasureError(f"no device of {', '.join(cells)} to judge")
    for row in inner:
        margin = row.get("margin_mv")
        if margin is None or not math.isfinite(margin):
            raise MeasureError(f"{row['name']} has no margin")
    return min(inner, key=lambda row: row["margin_mv"])


def device_current(rows, name):
    """Drain current of one device in A, from its row; a device not in the rows fails."""
    found = [row for row in rows if row["name"] == name.lower()]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} devices named {name.lower()} in the operating point")
    current = found[0].get("ids")
    if current is None or not math.isfinite(current):
        raise MeasureError(f"{name.lower()} has no drain current")
    return current


def output_current(rows):
    """Current of the integrator's sourcing output device, checked against the sinking one."""
    source, sink = (device_current(rows, f"xint.{name}") for name in INTEGRATOR_OUTPUT)
    if source <= 0 or abs(source - sink) > OUTPUT_MATCH * source:
        raise MeasureError(f"the integrator output pair {' and '.join(INTEGRATOR_OUTPUT)} carries "
                           f"{1e9 * source:.4g} and {1e9 * sink:.4g} nA, not one current")
    return source


def clamp_share(clamp, output):
    """The clamp's current as a percentage of the integrator's output current."""
    if not output > 0:
        raise MeasureError(f"integrator output current {output:g} is not positive")
    return 100.0 * clamp / output


def shift_label(shift_mv):
    """Figure-name part of a common-mode shift: cm_minus50, cm_plus50, or nothing at zero."""
    if shift_mv == 0:
        return ""
    return f"cm_{'minus' if shift_mv < 0 else 'plus'}{abs(shift_mv):g}_"


def block_run(header, netlist, folder, vg, tapa, tapb, entries, shift_mv):
    """Rows of the FSA core and integrator with the integrator's input common mode shifted."""
    name = "headroom_blocks" + (f"_{shift_label(shift_mv)[:-1]}" if shift_mv else "")
    log = spice.run(block_deck(header, netlist, vg, tapa, tapb, entries, 1e-3 * shift_mv), folder, name,
                    timeout=600)
    vgi, cm = read_value(log, "vgi_v"), read_value(log, "cm_v")
    if abs(vgi - vg) > 1e-3:
        raise MeasureError(f"the integrator output settled at {vgi:.4f} V, not at VG = {vg:.4f} V "
                           f"({shift_mv:+g} mV common-mode shift)")
    return cm, table(entries, read_probes(log, len(entries)))


def main():
    corner = spice.corner()
    folder = corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    header, _ = spice.bench_files(corner, folder)
    # Devices go by their schematic names, which an extracted core loses, so the bench reads the
    # schematic netlists; LVS holds the drawn core equal to them.
    netlist = spice.schematic_netlist(folder / "schematic_cells.spice")
    text = read_netlist(netlist)

    core_entries = [("xcore", name, model) for name, model in devices(text, "bgr_core")]
    core_entries += [("xstart", name, model) for name, model in devices(text, "startup")]
    block_entries = [("xfsa", name, model) for name, model in devices(text, "fsa_core")]
    block_entries += [("xint", name, model) for name, model in devices(text, "integrator")]

    log = spice.run(core_deck(header, netlist, core_entries), folder, "headroom_core", timeout=600)
    vg, tapa, tapb = (read_value(log, name) for name in ("vg_v", "tapa_v", "tapb_v"))
    rows = table(core_entries, read_probes(log, len(core_entries)))

    clamp = device_current(rows, f"xstart.{STARTUP_CLAMP}")
    pulldown = device_current(rows, f"xstart.{STARTUP_PULLDOWN}")

    shifted = {}
    for shift_mv in CM_SHIFTS_MV:
        shifted[shift_mv] = block_run(header, netlist, folder, vg, tapa, tapb, block_entries, shift_mv)
    cm, block_rows = shifted[0]
    rows += block_rows
    output = output_current(block_rows)

    with open(folder / "headroom_devices.txt", "w") as out:
        out.write(f"{'device':24s} {'vds':>9s} {'vgs':>9s} {'vth':>9s} {'vdsat':>9s} {'margin_mv':>10s} "
                  f"{'ids':>11s}  excluded\n")
        for row in rows:
            out.write(f"{row['name']:24s} {row['vds']:9.4f} {row['vgs']:9.4f} {row['vth']:9.4f} "
                      f"{row['vdss']:9.4f} {row['margin_mv']:10.1f} {row['ids']:11.3e}  {row['excluded'] or ''}\n")

    least = worst(rows, COUNTED)
    print(f"vg_v = {vg:.5g}")
    print(f"vr5_v = {cm:.5g}")
    print(f"headroom_mv = {least['margin_mv']:.4g}")
    print(f"worst device {least['name']}: VDS {least['vds']:.4f} V, VDSAT {least['vdss']:.4f} V")
    for cell in REPORTED:
        for shift_mv, (shifted_cm, shifted_rows) in shifted.items():
            least = worst(shifted_rows, (cell,))
            print(f"{cell}_headroom_{shift_label(shift_mv)}mv = {least['margin_mv']:.4g}")
            print(f"worst {cell} device at CM {shift_mv:+g} mV ({shifted_cm:.4f} V) {least['name']}: "
                  f"VDS {least['vds']:.4f} V, VDSAT {least['vdss']:.4f} V")

    print(f"clamp_na = {1e9 * clamp:.4g}")
    print(f"pulldown_na = {1e9 * pulldown:.4g}")
    print(f"integrator_out_na = {1e9 * output:.4g}")
    print(f"clamp_share_pct = {clamp_share(clamp, output):.4g}")
    for row in sorted(rows, key=lambda row: row["margin_mv"]):
        if row["cell"] in COUNTED + REPORTED and not row["excluded"] and row["margin_mv"] < MARGIN_MV:
            print(f"below {MARGIN_MV:.0f} mV: {row['name']} at {row['margin_mv']:.1f} mV")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as exc:
        print(f"headroom failed: {exc}", file=sys.stderr)
        sys.exit(1)
