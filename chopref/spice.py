"""Running ngspice decks from command benches."""

import os
import subprocess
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
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", "set xtrtol=7"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", timeout=3600):
    """Write a deck into folder, run ngspice in batch mode there and return its log text.

    Raises SimulationError when ngspice fails, times out or reports an error, so that a
    command bench exits non-zero instead of printing stale figures.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck}: ngspice timed out after {timeout} s") from exc
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {proc.returncode}, see {log}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "timestep too small" in low:
            raise SimulationError(f"{deck}: {line.strip()}")
    return text


LEAF_CELLS = ["bgr_core", "startup", "bias", "chopper", "fsa_core", "integrator", "comparator", "clockgen",
              "ls_up", "ls_down"]


def bench_files(corner, folder):
    """Model header and cell netlist paths: signoff's, or typical ones written into folder for a bare run."""
    if corner["header"] and corner["netlist"]:
        return Path(corner["header"]), Path(corner["netlist"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(default_header(temp=corner["temp"], vdd=corner["vdd"], vcore=corner["vcore"]))
    netlist = folder / "cells.spice"
    lines = []
    for cell in LEAF_CELLS:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise SimulationError(f"{path} is missing: run make netlists")
        lines.append(f'.include "{path}"')
    netlist.write_text("\n".join(lines) + "\n")
    return header, netlist
