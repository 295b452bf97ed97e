import os

import pytest

from chopref import spice


def fake_ngspice(tmp_path, monkeypatch, body):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "POLL_SECONDS", 0.1)
    monkeypatch.setattr(spice, "STALL_SECONDS", 0.5)


def test_clean_run_returns_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'vref = 0.6'")
    assert "vref = 0.6" in spice.run("* deck\n", tmp_path / "run", "deck")


def test_reported_error_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-05'")
    with pytest.raises(spice.SimulationError):
        spice.run("* deck\n", tmp_path / "run", "deck")


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 3")
    with pytest.raises(spice.SimulationError):
        spice.run("* deck\n", tmp_path / "run", "deck")


def test_a_run_that_uses_no_cpu_is_retried_and_then_fails(tmp_path, monkeypatch):
    count = tmp_path / "count"
    fake_ngspice(tmp_path, monkeypatch, f"echo x >> {count}; exec sleep 30")
    with pytest.raises(spice.SimulationError, match="stalled"):
        spice.run("* deck\n", tmp_path / "run", "deck")
    assert count.read_text().count("x") == spice.ATTEMPTS


def test_a_stalled_first_attempt_is_run_again(tmp_path, monkeypatch):
    count = tmp_path / "count"
    fake_ngspice(tmp_path, monkeypatch, f"echo x >> {count}; if [ $(wc -l < {count}) -lt 2 ]; then exec sleep 30; fi; echo done")
    assert "done" in spice.run("* deck\n", tmp_path / "run", "deck")


def test_watch_is_called_while_running_and_at_the_end(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo one > progress.txt; sleep 0.5; echo two >> progress.txt")
    monkeypatch.setattr(spice, "STALL_SECONDS", 60)
    seen = []
    folder = tmp_path / "run"

    def watch():
        path = folder / "progress.txt"
        seen.append(path.read_text().split() if path.is_file() else [])

    spice.run("* deck\n", folder, "deck", watch=watch)
    assert ["one"] in seen
    assert seen[-1] == ["one", "two"]


def test_a_failing_watch_stops_the_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 30")
    monkeypatch.setattr(spice, "STALL_SECONDS", 60)

    def watch():
        raise ValueError("garbled progress")

    with pytest.raises(ValueError):
        spice.run("* deck\n", tmp_path / "run", "deck", watch=watch)
