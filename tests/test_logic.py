import pytest

from chopref import logic

PRINTED = """checks = 120
failures = 0
tb.sv:185: $finish called at 81272500 (1ns)
"""


def test_counts_are_read():
    assert logic.figures(PRINTED, ["checks", "failures"]) == {"checks": 120, "failures": 0}


def test_missing_count_fails():
    with pytest.raises(logic.LogicError, match="0 lines of reset_unknowns"):
        logic.figures(PRINTED, ["reset_unknowns"])


def test_repeated_count_fails():
    with pytest.raises(logic.LogicError, match="2 lines of failures"):
        logic.figures(PRINTED + "failures = 3\n", ["failures"])


def test_run_without_finish_fails():
    with pytest.raises(logic.LogicError, match="finish"):
        logic.figures("checks = 1\nfailures = 0\n", ["checks", "failures"])


def test_failing_compile_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setitem(logic.RUNS, "bench", (["no_such_bench.sv"], ["checks", "failures"]))
    with pytest.raises(logic.LogicError, match="iverilog exit"):
        logic.run("bench", tmp_path)
