import math
from pathlib import Path

import numpy as np
import pytest

from chopref import held, supply_step
from chopref.spice import SimulationError

CORNER = {"vdd": 1.8, "vcore": 1.2}


def test_deck_sets_temperature_supply_and_probes():
    waves = Path("w.txt")
    text = held.deck(CORNER, "h.spice", "n.spice", waves, 40, ["v(vref)", "v(vdd)"], "step",
                     temp=75, supply="0 0 10u 1.8 402u 1.8 403u 1.75")
    lines = text.splitlines()
    assert lines[0] == "* ullchopref step"
    assert lines[lines.index('.include "h.spice"') + 1] == ".temp 75"
    assert "vsupply vdd_in 0 pwl(0 0 10u 1.8 402u 1.8 403u 1.75)" in lines
    assert "save v(vref) v(vdd)" in lines
    assert "wrdata w.txt v(vref) v(vdd)" in lines
    assert "vovr ovr_src 0 1.2" in lines


def test_deck_keeps_the_header_temperature_by_default():
    text = held.deck(CORNER, "h.spice", "n.spice", Path("w.txt"), 40, ["v(vref)"], "tempco")
    assert ".temp" not in text
    assert "vsupply vdd_in 0 pwl(0 0 10u 1.8)" in text


def test_replace_once_fails_on_a_missing_line():
    with pytest.raises(SimulationError):
        held.replace_once("a\nb\n", "c\n", "d\n")


def test_cycle_means_remove_the_chop_ripple():
    time = np.linspace(0, 20 * held.PERIOD, 20001)
    value = 0.6 + 0.5e-3 * np.sin(2 * math.pi * time / held.PERIOD)
    assert held.cycle_means(time, value, 2, 12) == pytest.approx(np.full(10, 0.6), abs=1e-8)


def test_settled_cycle():
    means = np.array([0.5, 0.59, 0.5995, 0.60005, 0.59995, 0.6])
    assert held.settled_cycle(means, 1, 0.6) == 4
    assert held.settled_cycle(np.full(5, 0.6), 3, 0.6) == 3
    assert held.settled_cycle(means[:3], 1, 0.6) == 4


def test_step_goes_toward_nominal_and_down_at_nominal():
    assert supply_step.step_volts(1.62) == pytest.approx(0.05)
    assert supply_step.step_volts(1.98) == pytest.approx(-0.05)
    assert supply_step.step_volts(1.8) == pytest.approx(-0.05)


def test_ring_of_a_damped_response():
    time = np.linspace(0, 1e-3, 100001)
    step = 1e-4
    zeta, omega = 0.4, 2 * math.pi * 5e3
    after = np.clip(time - step, 0, None)
    decay = np.exp(-zeta * omega * after)
    wd = omega * math.sqrt(1 - zeta ** 2)
    settling = decay * (np.cos(wd * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * after))
    response = np.where(time > step, 10e-3 * settling, 0.0)
    overshoot, peak = supply_step.ring(time, 1.0 + response, step, 1.0)
    expected = math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
    assert peak == pytest.approx(10e-3, rel=1e-3)
    assert overshoot / peak == pytest.approx(expected, rel=2e-2)


def test_ring_without_a_crossing_is_zero():
    time = np.linspace(0, 1e-3, 1001)
    value = 1.0 + 5e-3 * np.exp(-time / 1e-4) * (time > 1e-4)
    overshoot, peak = supply_step.ring(time, value, 1e-4, 1.0)
    assert overshoot == 0 and peak > 0


def test_smoothing_keeps_a_constant_and_removes_the_ripple():
    time = np.linspace(0, 10 * held.PERIOD, 10001)
    value = 0.3 + 1e-3 * np.sin(2 * math.pi * time / held.PERIOD)
    smooth_time, smooth = supply_step.smoothed(time, value, 2 * held.PERIOD, 8 * held.PERIOD)
    assert smooth_time[0] == pytest.approx(2 * held.PERIOD, abs=1e-7)
    assert smooth == pytest.approx(np.full(smooth.size, 0.3), abs=1e-5)


def test_cycle_means_accept_a_record_a_rounding_error_short():
    time = np.linspace(5e-11, 60 * held.PERIOD * (1 - 1e-15), 6001)
    means = held.cycle_means(time, np.full(time.size, 0.6), 1, 60)
    assert means.size == 59 and means == pytest.approx(0.6)
