import shutil

import pytest

from chopref import settled

CASES = settled.ROOT / "tests" / "cases"
DESIGN = [CASES / "top.spice", CASES / "logic.sv"]


def test_matching_include_passes():
    settled.check(CASES / "settled_match.ic", CASES / "cells.spice", DESIGN)


def test_missing_include_fails():
    with pytest.raises(settled.StaleInclude, match="missing"):
        settled.check(CASES / "settled_absent.ic", CASES / "cells.spice", DESIGN)


def test_stale_checksum_fails():
    with pytest.raises(settled.StaleInclude, match="other netlists"):
        settled.check(CASES / "settled_stale.ic", CASES / "cells.spice", DESIGN)


def test_include_without_checksum_fails():
    with pytest.raises(settled.StaleInclude, match="no sha256"):
        settled.check(CASES / "settled_unmarked.ic", CASES / "cells.spice", DESIGN)


def test_edited_cell_makes_the_include_stale(tmp_path):
    for name in ("cells.spice", "cell_a.spice", "cell_b.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    settled.check(CASES / "settled_match.ic", tmp_path / "cells.spice", DESIGN)
    (tmp_path / "cell_b.spice").write_text((CASES / "cell_b.spice").read_text().replace("1p", "2p"))
    with pytest.raises(settled.StaleInclude, match="other netlists"):
        settled.check(CASES / "settled_match.ic", tmp_path / "cells.spice", DESIGN)


def test_missing_cell_netlist_fails(tmp_path):
    (tmp_path / "cells.spice").write_text('.include "gone.spice"\n')
    with pytest.raises(settled.StaleInclude, match="missing"):
        settled.check(CASES / "settled_match.ic", tmp_path / "cells.spice", DESIGN)


def test_group_header_keeps_mismatch_on_one_group(tmp_path):
    from chopref import mismatch

    models = "/kit/models"
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerCAP.lib cap_typ_mismatch",
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {models}/cornerDIO.lib dio_tt",
        ".option seed=3",
    ]) + "\n")
    lines = mismatch.group_header(header, "hbt", tmp_path).read_text().splitlines()
    assert lines[:6] == [
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {models}/cornerDIO.lib dio_tt",
    ]
    assert ".option seed=3" in lines


def test_netlist_comments_leave_the_checksum_alone(tmp_path):
    for name in ("cells.spice", "cell_a.spice", "cell_b.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    text = (CASES / "cell_a.spice").read_text()
    (tmp_path / "cell_a.spice").write_text("** sch_path: /elsewhere/design/cell_a.sch\n" + text + "\n")
    settled.check(CASES / "settled_match.ic", tmp_path / "cells.spice", DESIGN)


def test_inline_cell_counts_in_the_checksum(tmp_path):
    for name in ("cell_a.spice", "cell_b.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    inline = ".subckt cell_c a b\nc1 a b 1p\n.ends\n"
    (tmp_path / "cells.spice").write_text((CASES / "cells.spice").read_text() + inline)
    first = settled.checksum(tmp_path / "cells.spice", DESIGN)
    assert first != settled.checksum(CASES / "cells.spice", DESIGN)
    (tmp_path / "cells.spice").write_text((CASES / "cells.spice").read_text() + inline.replace("1p", "2p"))
    assert settled.checksum(tmp_path / "cells.spice", DESIGN) != first


def test_mismatch_deck_takes_its_own_maximum_step():
    from chopref import held, mismatch, powerup

    text = mismatch.deck({"vdd": 1.8, "vcore": 1.2}, "h.spice", "n.spice", "w.txt", "s.ic")
    tran = next(line.split() for line in text.splitlines() if line.startswith("tran "))
    assert float(tran[2]) == pytest.approx(mismatch.PERIODS * powerup.PERIOD)
    assert float(tran[4]) == pytest.approx(held.SETTLED_MAX_STEP)
