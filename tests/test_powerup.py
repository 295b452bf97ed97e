import io
from pathlib import Path

import numpy as np
import pytest

from chopref import measure, powerup


def word_table(levels):
    return {f"v({name})": np.array([0.0, level]) for name, level in zip(powerup.WORD_BITS, levels)}


@pytest.mark.parametrize("word", [0b10110, 0b01001, 0b11111, 0])
def test_calibrated_word_reads_msb_first(word):
    levels = [1.2 * ((word >> (4 - index)) & 1) for index in range(5)]
    assert powerup.calibrated_word(word_table(levels), 1.2) == word


def test_calibrated_word_rejects_a_level_between_the_thresholds():
    with pytest.raises(measure.MeasureError):
        powerup.calibrated_word(word_table([1.2, 0.6, 0, 0, 0]), 1.2)


def test_calibrated_word_fails_on_a_missing_bit():
    table = word_table([1.2, 0, 0, 0, 0])
    del table["v(cal_out2)"]
    with pytest.raises(KeyError):
        powerup.calibrated_word(table, 1.2)


def source_values(text, prefix):
    return {line.split()[0]: float(line.split()[-1]) for line in text.splitlines() if line.startswith(prefix)}


def test_deck_holds_the_override_word_and_steps():
    corner = {"vdd": 1.8, "vcore": 1.2}
    text = powerup.deck(corner, "h.spice", "n.spice", "w.txt", cal_in=0b10010, stop_cycles=3)
    assert source_values(text, "vcal") == {"vcal4": 1.2, "vcal3": 0, "vcal2": 0, "vcal1": 1.2, "vcal0": 0}
    assert source_values(text, "vovr") == {"vovr": 1.2}
    tran = next(line.split() for line in text.splitlines() if line.startswith("tran "))
    assert float(tran[2]) == pytest.approx(30e-6) and float(tran[4]) == pytest.approx(powerup.MAX_STEP)
    assert tran[-1] == "uic"
    calibrating = powerup.deck(corner, "h.spice", "n.spice", "w.txt")
    assert source_values(calibrating, "vovr") == {"vovr": 0}


def ready_table(rise_time, levels=(0.0, 1.2)):
    time = np.linspace(0, 1.5e-3, 1501)
    ready = np.where(time >= rise_time, levels[1], levels[0])
    return {"time": time, "v(ready)": ready}


@pytest.mark.parametrize("cycle", [120, 37])
def test_ready_cycle_names_the_cycle_of_the_rise(cycle):
    rise = cycle * powerup.PERIOD + 0.3e-6
    assert powerup.ready_cycle(ready_table(rise), 1.2) == cycle


def test_ready_cycle_fails_when_ready_never_rises():
    with pytest.raises(measure.MeasureError):
        powerup.ready_cycle(ready_table(2e-3), 1.2)


def test_ready_cycle_fails_when_ready_ends_low_after_a_pulse():
    table = ready_table(1.2e-3)
    table["v(ready)"][-10:] = 0.0
    with pytest.raises(measure.MeasureError):
        powerup.ready_cycle(table, 1.2)


@pytest.mark.parametrize("level, bit", [(1.15, 1), (0.05, 0)])
def test_logic_level_reads_clean_levels(level, bit):
    assert powerup.logic_level(np.array([0.6, level]), 1.2, "CAL_ERR") == bit


def test_logic_level_rejects_a_middle_level():
    with pytest.raises(measure.MeasureError):
        powerup.logic_level(np.array([0.0, 0.5]), 1.2, "CAL_ERR")


def test_cpu_seconds_reads_the_rusage_marks_in_order():
    log = "\n".join(["Total elapsed time (seconds) = 12.5 ", "noise", "Total elapsed time (seconds) = 40.25 "])
    assert powerup.cpu_seconds(log) == [12.5, 40.25]


def test_cpu_seconds_gives_nothing_for_a_log_without_marks():
    assert powerup.cpu_seconds("Total analysis time (seconds) = 3\n") == []


def test_deck_stops_for_the_cost_mark_and_resumes():
    text = powerup.deck({"vdd": 1.8, "vcore": 1.2}, "h.spice", "n.spice", "w.txt")
    lines = text.splitlines()
    stop = next(line for line in lines if line.startswith("stop when"))
    assert float(stop.split(">")[1]) == pytest.approx(powerup.COST_FROM * powerup.PERIOD)
    assert lines.index("resume") > lines.index(stop)
    assert ".option " + powerup.SOLVER_OPTIONS in lines


def test_deck_prints_two_cpu_marks():
    text = powerup.deck({"vdd": 1.8, "vcore": 1.2}, Path("header.spice"), Path("cells.spice"),
                        Path("waves.txt"))
    marks = [line for line in text.splitlines() if line.startswith("rusage")]
    assert marks == ["rusage totalcputime", "rusage all"]


def test_progress_deck_keeps_the_cost_mark_between_its_pauses():
    text = powerup.deck({"vdd": 1.8, "vcore": 1.2}, "h.spice", "n.spice", "w.txt", progress_every=10)
    lines = text.splitlines()
    stops = [float(line.split(">")[1]) for line in lines if line.startswith("stop when")]
    expected = sorted([powerup.COST_FROM * powerup.PERIOD] +
                      [(cycle + powerup.PROGRESS_PHASE) * powerup.PERIOD for cycle in range(10, 150, 10)])
    assert stops == pytest.approx(expected)
    assert [line.split()[0] for line in lines if line.startswith(("tran ", "resume"))] == ["tran"] + ["resume"] * 15
    cost = lines.index("rusage totalcputime")
    assert lines[cost - 1] == "resume" and lines[cost - 2] == f"stop when time > {powerup.COST_FROM * powerup.PERIOD:g}"
    reports = [line.split()[2] for line in lines if line.startswith('echo "progress')]
    assert reports == [str(cycle) for cycle in range(10, 160, 10)]
    assert lines.index("rusage all") > lines.index(next(line for line in lines if 'progress 150' in line))


def test_short_run_reaches_its_cost_mark_at_the_end():
    text = powerup.deck({"vdd": 1.8, "vcore": 1.2}, "h.spice", "n.spice", "w.txt", stop_cycles=30, progress_every=10)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("rusage")] == ["rusage totalcputime", "rusage all"]
    reports = [line.split()[2] for line in lines if line.startswith('echo "progress')]
    assert reports == ["10", "20", "30"]


def test_deck_without_progress_has_no_report():
    text = powerup.deck({"vdd": 1.8, "vcore": 1.2}, "h.spice", "n.spice", "w.txt")
    assert "progress" not in text
    assert sum(line.startswith("stop when") for line in text.splitlines()) == 1


@pytest.mark.parametrize("hold, ready, held_max, state", [
    (0.0, 0.0, 0.0, "RUN0"), (1.2, 0.0, 1.2, "CAL"), (0.0, 0.0, 1.2, "RUN"), (0.0, 1.2, 1.2, "RUN READY")])
def test_progress_state_follows_hold_and_ready(hold, ready, held_max, state):
    assert powerup.progress_state(hold, ready, held_max, 1.2) == state


def test_progress_state_of_a_held_word():
    assert powerup.progress_state(0.0, 1.2, 0.0, 1.2, word_held=True) == "HELD READY"


def test_progress_line_reads_cycle_vref_and_state():
    line = "progress 50 5.0250E-04 0.600123 1.19 0.01 1.2"
    text = powerup.progress_line(line, 1.2)
    assert "cycle  50" in text and "502.50 us" in text and "600.123 mV" in text and text.endswith("CAL")
    assert "=" not in text


@pytest.mark.parametrize("line", ["progress 50 5.0250E-04 0.600123 1.19 0.01", "progress 50 5e-4 0.6 nope 0 0",
                                  "cycle 50 5e-4 0.6 0 0 0", "progress fifty 5e-4 0.6 0 0 0"])
def test_progress_line_rejects_a_garbled_line(line):
    with pytest.raises(measure.MeasureError):
        powerup.progress_line(line, 1.2)


def test_progress_prints_complete_lines_once(tmp_path):
    path = tmp_path / "progress.txt"
    out = io.StringIO()
    watch = powerup.Progress(path, 1.2, out=out)
    watch()
    assert out.getvalue() == ""
    path.write_text("progress 10 1.025e-4 0.61 0 0 0\nprogress 20 2.0")
    watch()
    assert out.getvalue().count("\n") == 1 and "cycle  10" in out.getvalue()
    with open(path, "a") as file:
        file.write("25e-4 0.6 1.2 0 1.2\n")
    watch()
    watch()
    lines = out.getvalue().splitlines()
    assert len(lines) == 2 and "cycle  20" in lines[1] and lines[1].endswith("CAL")


def test_progress_skips_reports_after_the_transient_stopped(tmp_path):
    path = tmp_path / "progress.txt"
    out = io.StringIO()
    path.write_text("progress 40 4.025e-4 0.6 1.2 0 1.2\nprogress 50 4.80206e-4 0.6 1.2 0 1.2\n"
                    "progress 60 4.80206e-4 0.6 1.2 0 1.2\nprogress 70 4.80206e-4 0.6 1.2 0 1.2\n")
    powerup.Progress(path, 1.2, out=out)()
    lines = out.getvalue().splitlines()
    assert len(lines) == 2 and "cycle  48" in lines[1] and "480.21 us" in lines[1]


def test_value_at_interpolates_and_fails_outside_the_record():
    time = np.array([0.0, 1e-6, 2e-6])
    value = np.array([0.0, 0.4, 1.2])
    assert powerup.value_at(time, value, 1.5e-6) == pytest.approx(0.8)
    with pytest.raises(measure.MeasureError):
        powerup.value_at(time, value, 3e-6)


@pytest.mark.parametrize("peak_cycle", [3, 31])
def test_peak_cycle_mean_finds_the_highest_cycle(peak_cycle):
    time = np.linspace(0, 40 * powerup.PERIOD, 40 * 200 + 1)
    # a square chop ripple of 10 mV about 0.6 V, with one cycle 20 mV higher
    value = 0.6 + 0.01 * np.sign(np.sin(2 * np.pi * time / powerup.PERIOD))
    value[(time > peak_cycle * powerup.PERIOD) & (time < (peak_cycle + 1) * powerup.PERIOD)] += 0.02
    assert powerup.peak_cycle_mean(time, value, powerup.PERIOD, 0, 40) == pytest.approx(0.62, abs=2e-4)


def test_peak_cycle_mean_fails_past_the_record():
    time = np.linspace(0, 30 * powerup.PERIOD, 3001)
    with pytest.raises(measure.MeasureError):
        powerup.peak_cycle_mean(time, np.full(time.shape, 0.6), powerup.PERIOD, 0, 40)


def startup_table(cycles):
    time = np.linspace(0, cycles * powerup.PERIOD, cycles * 100 + 1)
    rise = np.clip((time - 20e-6) / 10e-6, 0, 1)
    table = {"time": time, "v(vref)": 0.6 * rise, "i(vsupply)": np.full(time.shape, -60e-6),
             "v(xtop.xa.demn)": 1e4 * time, "v(xtop.xa.demp)": 0.5 - 1e4 * time}
    for name in ("m1", "m2", "m3"):
        table[powerup.PROBES[name].lower()] = 1e-6 * rise
    table["tail"] = 1e-6 * rise
    return table


def test_short_run_figures_read_the_integrator_inputs_at_bias_start():
    result, omitted = powerup.figures(startup_table(30), 1.2, 30)
    # the tail crosses half its final current at 25 us
    assert result["bias_start_us"] == pytest.approx(25.0, abs=1e-6)
    assert result["inp_bias_start_v"] == pytest.approx(0.25, abs=1e-6)
    assert result["inn_bias_start_v"] == pytest.approx(0.25, abs=1e-6)
    assert set(result) == {"core_start_us", "bias_start_us", "inp_bias_start_v", "inn_bias_start_v"}
    assert "vref_mv" in omitted and "vref_peak_mv" in omitted and "cal_word" in omitted


def test_figures_fail_on_a_missing_integrator_probe():
    table = startup_table(30)
    del table["v(xtop.xa.demp)"]
    with pytest.raises(measure.MeasureError):
        powerup.figures(table, 1.2, 30)


def test_vref_peak_is_the_highest_cycle_mean_of_run0():
    table = startup_table(45)
    time = table["time"]
    table["v(vref)"] = table["v(vref)"] + 0.4 * ((time > 12 * powerup.PERIOD) & (time < 13 * powerup.PERIOD))
    # a later peak, in CAL, must not count
    table["v(vref)"] = table["v(vref)"] + 0.9 * ((time > 42 * powerup.PERIOD) & (time < 43 * powerup.PERIOD))
    result, _ = powerup.figures(table, 1.2, 45)
    assert result["vref_peak_mv"] == pytest.approx(1000.0, abs=5)


def test_peak_cycle_mean_takes_a_record_that_starts_after_zero():
    time = np.linspace(0, 40 * powerup.PERIOD, 40 * 200 + 1)
    time[0] = 5e-11
    value = np.where(time < powerup.PERIOD, 0.9, 0.6)
    assert powerup.peak_cycle_mean(time, value, powerup.PERIOD, 0, 40) == pytest.approx(0.9, abs=2e-3)


def test_tail_probe_finds_one_finger_of_the_tail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fsa_core T1 BP VDD\nX7 VDD bp t1 VDD sg13_hv_pmos w=8u l=8u\n.ends\n")
    assert powerup.tail_probe(netlist) == "@n.xtop.xa.xfsa.x7.nsg13_hv_pmos[ids]"


def test_tail_probe_fails_without_a_tail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fsa_core T1 BP VDD\nX7 VDD bp x1 VDD sg13_hv_pmos w=8u l=8u\n.ends\n")
    with pytest.raises(powerup.SimulationError):
        powerup.tail_probe(netlist)
