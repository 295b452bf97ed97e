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
    assert float(tran[2]) == pytest.approx(30e-6) and float(tran[4]) == pytest.approx(50e-9)
    assert tran[-1] == "uic"
    calibrating = powerup.deck(corner, "h.spice", "n.spice", "w.txt")
    assert source_values(calibrating, "vovr") == {"vovr": 0}
