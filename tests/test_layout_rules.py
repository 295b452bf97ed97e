import subprocess
import sys

import klayout.db as db
import pytest

from chopref import layout_rules
from chopref.spice import ROOT

CASES = ROOT / "tests" / "cases" / "layout_rules.txt"
LAYERS = {**layout_rules.LAYERS, "GatPoly": (5, 0)}


def read_cases():
    cases = {}
    for line in CASES.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line.startswith("["):
            rectangles = cases.setdefault(line.strip("[]"), [])
        elif line:
            name, *corners = line.split()
            rectangles.append((name, [float(value) for value in corners]))
    return cases


def draw(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, corners in read_cases()[name]:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def check(gds, top="case"):
    return subprocess.run([sys.executable, "-m", "chopref.layout_rules", str(gds), "--top", top],
                          cwd=ROOT, capture_output=True, text=True)


def counts(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_clean_case_passes(tmp_path):
    result = check(draw("clean", tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts(result.stdout) == {"lu_b_violations": "0", "metal_wide_space_violations": "0"}


@pytest.mark.parametrize("case, name, rule", [
    ("tie_25um", "lu_b_violations", "LU.b"),
    ("metal1_0.20", "metal_wide_space_violations", "M1.e: Metal1 space 0.200 um"),
    ("metal3_wide_0.5", "metal_wide_space_violations", "M3.f: Metal3 space 0.500 um"),
    ("topmetal2_4um", "metal_wide_space_violations", "TM2.bR: TopMetal2 space 4.000 um"),
])
def test_violation_fails(tmp_path, case, name, rule):
    result = check(draw(case, tmp_path))
    assert result.returncode == 1, result.stdout + result.stderr
    assert counts(result.stdout)[name] == "1"
    assert rule in result.stdout


def test_missing_gds_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode != 0 and "is missing" in result.stderr


def test_garbage_gds_fails(tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(bytes(range(256)) * 4)
    result = check(gds)
    assert result.returncode != 0 and "not a readable GDS" in result.stderr


def test_gds_without_checked_layers_fails(tmp_path):
    result = check(draw("no_checked_layer", tmp_path))
    assert result.returncode != 0 and "none of the checked layers" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    result = check(draw("clean", tmp_path), top="fsa_core")
    assert result.returncode != 0 and "no cell fsa_core" in result.stderr
