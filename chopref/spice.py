"""Running ngspice decks from command benches."""

import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings that signoff passes to a command bench, with typical defaults for a bare run."""
    env = os.environ
    return {
        "name": env.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(env.get("SIGNOFF_VDD", "1.8")),
        "vcore": float(env.get("SIGNOFF_VCORE", "1.2")),
        "temp": float(env.get("SIGNOFF_TEMP", "27")),
        "seed": env.get("SIGNOFF_SEED", ""),
        "header": env.get("SIGNOFF_HEADER", ""),
        "netlist": env.get("SIGNOFF_NETLIST", ""),
        "dir": Path(env.get("SIGNOFF_DIR", str(ROOT / "build" / "run"))),
    }


def default_header(process="tt", temp=27.0, vdd=1.8, vcore=1.2):
    """Model header for a run outside signoff; signoff writes its own for every corner."""
    passives = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[process]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        ".option reltol=1e-4 abstol=1e-10 method=gear",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vcore={vcore}",
    ]) + "\n"


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    # XSPICE bridges cut trtol to 1 for the whole circuit, which triples the time points of the
    # whole-circuit transients; 7 is ngspice's own default for analog circuits.
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set xtrtol=7"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    # Written aside and renamed, so that a run starting beside another never reads half a file.
    with tempfile.NamedTemporaryFile("w", dir=folder, prefix=".spiceinit.", delete=False) as file:
        file.write("\n".join(lines) + "\n")
    os.replace(file.name, Path(folder) / ".spiceinit")


STALL_SECONDS = 300
POLL_SECONDS = 5
ATTEMPTS = 2


def cpu_seconds(pid):
    """User plus system CPU time of a live process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def run_once(deck, log, timeout, watch=None):
    """One ngspice run. Returns its exit code and output, or None if it stalled.

    watch, if given, is called at every poll and once more at the end, to report progress.
    """
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT, text=True)
        try:
            start = time.monotonic()
            last_cpu, last_change = 0.0, start
            while proc.poll() is None:
                time.sleep(POLL_SECONDS)
                if watch:
                    watch()
                now = time.monotonic()
                try:
                    used = cpu_seconds(proc.pid)
                except (FileNotFoundError, ProcessLookupError):
                    continue
                if used > last_cpu:
                    last_cpu, last_change = used, now
                if now - start > timeout:
                    raise SimulationError(f"{deck}: ngspice timed out after {timeout} s")
                if now - last_change > STALL_SECONDS:
                    return None
        finally:
            if proc.poll() is None:
                proc.kill()
                proc.wait()
    if watch:
        watch()
    return proc.returncode, log.read_text()


def run(deck_text, folder, name="run", timeout=3600, watch=None):
    """Write a deck into folder, run ngspice in batch mode there and return its log text.

    Raises SimulationError when ngspice fails, times out or reports an error, so that a
    command bench exits non-zero instead of printing stale figures. watch goes to run_once.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"

    # The d_cosim thread and ngspice can deadlock at the start of a run (both wait on a futex and
    # no CPU time is used). A run whose CPU time stands still for STALL_SECONDS is killed and
    # started again; the deck is the same, so the result is too.
    for attempt in range(1, ATTEMPTS + 1):
        outcome = run_once(deck, log, timeout, watch)
        if outcome is not None:
            break
        print(f"{deck}: ngspice used no CPU for {STALL_SECONDS} s, attempt {attempt} killed", file=sys.stderr)
    else:
        raise SimulationError(f"{deck}: ngspice stalled in {ATTEMPTS} attempts")
    code, text = outcome
    if code != 0:
        raise SimulationError(f"{deck}: ngspice exit {code}, see {log}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "timestep too small" in low:
            raise SimulationError(f"{deck}: {line.strip()}")
    return text


DRAWN = {"fsa_core": ROOT / "build" / "extracted" / "fsa_core_merged.spice"}
LEAF_CELLS = ["bgr_core", "startup", "bias", "chopper", "chopper_out", "fsa_core", "integrator", "comparator", "clockgen",
              "ls_up", "ls_down"]


def bench_files(corner, folder):
    """Model header and cell netlist paths: signoff's, or typical ones written into folder for a bare run."""
    if corner["header"] and corner["netlist"]:
        return Path(corner["header"]), Path(corner["netlist"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(default_header(temp=corner["temp"], vdd=corner["vdd"], vcore=corner["vcore"]))
    return header, schematic_netlist(folder / "cells.spice", drawn=True)


def schematic_netlist(path, drawn=False):
    """A netlist file that includes the schematic netlist of every cell, or with drawn, the joined
    extraction of the drawn core in place of its schematic, as the configurations have it."""
    lines = []
    for cell in LEAF_CELLS:
        cell_path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if drawn and cell in DRAWN:
            cell_path = DRAWN[cell]
        if not cell_path.is_file():
            raise SimulationError(f"{cell_path} is missing: run make all")
        lines.append(f'.include "{cell_path}"')
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
