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
