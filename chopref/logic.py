"""chopref_ctrl in Icarus: the self-checking testbench around the FSA phase model and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

from chopref.spice import ROOT

RTL = ROOT / "rtl" / "chopref_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"
RUNS = {
    "bench": (["chopref_ctrl_tb.sv", "fsa_phase_model.sv"], ["checks", "failures"]),
    "reset": (["chopref_ctrl_reset_tb.sv"], ["reset_samples", "reset_unknowns"]),
}
TIMEOUT_S = 300


class LogicError(RuntimeError):
    pass


def figures(text, names):
    """The named counts from a testbench's output; a missing or repeated one is an error."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (\d+)$", text)
        if len(values) != 1:
            raise LogicError(f"the testbench printed {len(values)} lines of {name}, not one")
        found[name] = int(values[0])
    if "$finish called" not in text:
        raise LogicError("the testbench did not reach $finish")
    return found


def run(name, folder):
    files, names = RUNS[name]
    image = folder / f"{name}.vvp"
    sources = [str(BENCHES / item) for item in files] + [str(RTL)]
    for command in (["iverilog", "-g2012", "-o", str(image)] + sources, ["vvp", "-n", str(image)]):
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
        except (OSError, subprocess.TimeoutExpired) as exc:
            raise LogicError(f"{command[0]}: {exc}") from exc
        (folder / f"{name}_{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise LogicError(f"{command[0]} exit {done.returncode}: {(done.stdout + done.stderr).strip()[-500:]}")
    print(done.stdout.rstrip(), file=sys.stderr)
    return figures(done.stdout, names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic"))).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = {}
    for name in RUNS:
        result.update(run(name, folder))
    if result["checks"] == 0 or result["reset_samples"] == 0:
        raise LogicError("a testbench made no checks")
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as exc:
        print(f"logic failed: {exc}", file=sys.stderr)
        sys.exit(1)
