import math
from pathlib import Path

import numpy as np
import pytest

from chopref import held, measure, supply_step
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


def test_deck_takes_a_maximum_step():
    text = held.deck(CORNER, "h.spice", "n.spice", Path("w.txt"), 40, ["v(vref)"], "tempco", max_step=40e-9)
    tran = next(line.split() for line in text.splitlines() if line.startswith("tran "))
    assert float(tran[4]) == pytest.approx(40e-9)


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


def test_excursion_takes_the_larger_side_in_either_order():
    time = np.linspace(0, 1e-3, 10001)
    dip = -5e-3 * np.exp(-((time - 3e-4) / 2e-5) ** 2)
    bump = 3e-3 * np.exp(-((time - 6e-4) / 2e-5) ** 2)
    assert supply_step.excursion(time, 0.6 + dip + bump, 1e-4, 0.6) == pytest.approx(-5e-3, rel=1e-3)
    late_dip = -5e-3 * np.exp(-((time - 6e-4) / 2e-5) ** 2)
    early_bump = 3e-3 * np.exp(-((time - 3e-4) / 2e-5) ** 2)
    assert supply_step.excursion(time, 0.6 + late_dip + early_bump, 1e-4, 0.6) == pytest.approx(-5e-3, rel=1e-3)
    assert supply_step.excursion(time, 0.6 - dip - bump, 1e-4, 0.6) == pytest.approx(5e-3, rel=1e-3)


def test_excursion_ignores_the_time_before_start():
    time = np.linspace(0, 1e-3, 10001)
    value = 0.6 + np.where(time < 2e-4, 20e-3, 0.0) + np.where((time > 5e-4) & (time < 6e-4), -2e-3, 0.0)
    assert supply_step.excursion(time, value, 3e-4, 0.6) == pytest.approx(-2e-3)
    with pytest.raises(measure.MeasureError):
        supply_step.excursion(time, value, 2e-3, 0.6)


def test_line_regulation_is_signed_per_volt_of_step():
    assert supply_step.line_regulation(0.6, 0.6001, 0.05) == pytest.approx(2e-3)
    assert supply_step.line_regulation(0.6, 0.6001, -0.05) == pytest.approx(-2e-3)
    assert supply_step.line_regulation(0.6, 0.59995, -0.05) == pytest.approx(1e-3)
    with pytest.raises(measure.MeasureError):
        supply_step.line_regulation(0.6, 0.6001, 0.0)


def test_cycle_peaks_of_a_decaying_chop_signal():
    time = np.linspace(0, 8 * held.PERIOD, 8001)
    amplitude = np.array([1.2, 1.2, 0.9, 0.05, 0.01, 0.01, 0.01, 0.01])
    cycle = np.minimum((time / held.PERIOD).astype(int), 7)
    square = np.where((time % held.PERIOD) < held.PERIOD / 2, 1.0, -1.0)
    peaks = supply_step.cycle_peaks(time, amplitude[cycle] * square, 1, 8)
    assert peaks == pytest.approx(amplitude[1:])
    with pytest.raises(measure.MeasureError):
        supply_step.cycle_peaks(time, amplitude[cycle] * square, 1, 9)
    with pytest.raises(measure.MeasureError):
        supply_step.cycle_peaks(time, square[:-1], 1, 8)


def test_clip_release_is_the_end_of_the_last_clipping_cycle():
    # peaks[0] belongs to cycle 1, and cycle 3 is the last one above 0.5 V
    assert supply_step.clip_release([1.2, 1.1, 0.8, 0.3, 0.01], 1) == 4
    assert supply_step.clip_release([0.8, 1.1, 1.2, 0.3, 0.01], 1) == 4
    assert supply_step.clip_release([1.2, 0.01, 0.6, 0.01, 0.01, 0.01], 1) == 4
    assert supply_step.clip_release([0.6, 0.45, 0.01], 5) == 6


@pytest.mark.parametrize("peaks", [[], [0.0, 0.0, 0.0], [0.45, 0.3, 0.01], [0.01, 1.2, 0.6], [1.2, 1.2, 1.2]])
def test_clip_release_fails_without_a_clip_or_a_release(peaks):
    with pytest.raises(measure.MeasureError):
        supply_step.clip_release(peaks, 1)


def _ringing_settle(deviation, sign=1.0):
    # reference + D exp(-a t) cos(w t): past the reference the far-side extreme lies at
    # w t = pi - atan(a / w), where it reaches D exp(-a t) w / sqrt(a^2 + w^2)
    time = np.linspace(0, 1e-3, 20001)
    rate, omega = 5e3, 2 * math.pi * 2e3
    value = 0.6 + sign * deviation * np.exp(-rate * time) * np.cos(omega * time)
    extreme = (math.pi - math.atan(rate / omega)) / omega
    overshoot = deviation * math.exp(-rate * extreme) * omega / math.hypot(rate, omega)
    return time, value, overshoot


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_ring_of_a_damped_settling_either_sign(sign):
    time, value, expected = _ringing_settle(20e-3, sign)
    overshoot, deviation = supply_step.settle_ring(time, value, 0.0, 1e-3, 0.6)
    assert deviation == pytest.approx(sign * 20e-3)
    assert overshoot == pytest.approx(expected, rel=1e-3)
    assert 100 * overshoot / abs(deviation) == pytest.approx(100 * expected / 20e-3, rel=1e-3)


def test_settle_ring_takes_the_larger_overshoot_in_either_order():
    time = np.linspace(0, 1e-3, 10001)
    small = -2e-3 * np.exp(-((time - 3e-4) / 2e-5) ** 2)
    large = -4e-3 * np.exp(-((time - 6e-4) / 2e-5) ** 2)
    approach = 10e-3 * np.exp(-time / 2e-5)
    first = supply_step.settle_ring(time, 0.6 + approach + small + large, 0.0, 1e-3, 0.6)
    assert first[0] == pytest.approx(4e-3, rel=1e-3)
    swapped_large = -4e-3 * np.exp(-((time - 3e-4) / 2e-5) ** 2)
    swapped_small = -2e-3 * np.exp(-((time - 6e-4) / 2e-5) ** 2)
    second = supply_step.settle_ring(time, 0.6 + approach + swapped_large + swapped_small, 0.0, 1e-3, 0.6)
    assert second[0] == pytest.approx(4e-3, rel=1e-3)


def test_settle_ring_of_a_plain_decay_is_zero_and_a_bump_past_stop_is_ignored():
    time = np.linspace(0, 1e-3, 10001)
    value = 0.6 - 10e-3 * np.exp(-time / 5e-5) + np.where(time > 8e-4, 5e-3, 0.0)
    overshoot, deviation = supply_step.settle_ring(time, value, 0.0, 7e-4, 0.6)
    assert overshoot == 0.0 and deviation == pytest.approx(-10e-3)


def test_settle_ring_fails_near_the_settled_value_or_outside_the_record():
    time, value, _ = _ringing_settle(0.5e-3)
    with pytest.raises(measure.MeasureError):
        supply_step.settle_ring(time, value, 0.0, 1e-3, 0.6)
    time, value, _ = _ringing_settle(20e-3)
    with pytest.raises(measure.MeasureError):
        supply_step.settle_ring(time, value, 0.0, 2e-3, 0.6)


def _step_record(step_v=-0.05, line=1.5e-3, drop=-40e-3, settle_deviation=30e-3, clipped=3):
    """A chopped record of 60 cycles with the step in cycle 40 and known figures."""
    period = held.PERIOD
    time = np.linspace(0, 60 * period, 60 * 500 + 1)
    step = 40 * period + supply_step.STEP_DELAY
    chop = np.where((time % period) < period / 2, 1.0, -1.0)

    # VREF holds its deviation for half a period past the clip, so the sliding mean there is exact
    release = clipped * period
    rate, omega = 1 / (3 * period), 2 * math.pi / (12 * period)
    after = np.clip(time - release - period / 2, 0, None)
    settling = settle_deviation * np.exp(-rate * after) * np.cos(omega * after)
    since = np.clip(time - step, 0, None)
    # the sliding mean takes 2% off this dip
    dip = drop * np.exp(-((since - 3 * period) / (2 * period)) ** 2) * (time > step)
    shift = line * step_v * (1 - np.exp(-since / period))
    vref = 0.6 + settling + dip + shift + 0.2e-3 * chop

    vdd = np.where(time < step, 1.8, 1.8 + step_v)
    vg = vdd - 0.7 - 20e-3 * (since / period) * np.exp(-since / period)
    v1 = np.where(time < release, 1.2, 0.02) * chop
    table = {"time": time, "v(vref)": vref, "v(vdd)": vdd, "v(xtop.xa.vg)": vg,
             "v(xtop.xa.v1p)": 0.9 + v1 / 2, "v(xtop.xa.v1n)": 0.9 - v1 / 2}
    extreme = (math.pi - math.atan(rate / omega)) / omega
    return table, math.exp(-rate * extreme) * omega / math.hypot(rate, omega)


def test_figures_of_a_synthetic_record():
    table, settle_share = _step_record()
    result = supply_step.figures(table, 40, 60, -0.05)
    assert result["vref_step_mv"] == pytest.approx(0.98 * 40, rel=0.01)
    assert result["vref_step_signed_mv"] < 0
    assert result["line_mv_per_v"] == pytest.approx(1.5, rel=0.02)
    assert result["line_signed_mv_per_v"] == pytest.approx(1.5, rel=0.02)
    assert result["clip_release_cycle"] == 3
    assert result["settle_deviation_mv"] == pytest.approx(30, rel=0.01)
    assert result["settle_ring_pct"] == pytest.approx(100 * settle_share, rel=0.03)
    assert result["settled_cycle"] < 30


def test_figures_of_a_rising_step_and_falling_line():
    table, settle_share = _step_record(step_v=0.05, line=-1.0e-3, drop=25e-3, settle_deviation=-30e-3, clipped=5)
    result = supply_step.figures(table, 40, 60, 0.05)
    assert result["vref_step_mv"] == pytest.approx(0.98 * 25, rel=0.01)
    assert result["vref_step_signed_mv"] > 0
    assert result["line_mv_per_v"] == pytest.approx(1.0, rel=0.03)
    assert result["line_signed_mv_per_v"] == pytest.approx(-1.0, rel=0.03)
    assert result["clip_release_cycle"] == 5
    assert result["settle_deviation_mv"] == pytest.approx(-30, rel=0.01)
    assert result["settle_ring_pct"] == pytest.approx(100 * settle_share, rel=0.03)


def test_check_passes_a_settled_record():
    table, _ = _step_record()
    supply_step.check(supply_step.figures(table, 40, 60, -0.05), 40)


@pytest.mark.parametrize("name, value", [("settled_cycle", 26), ("final_spread_mv", 0.08),
                                         ("vref_before_spread_mv", 0.021), ("vref_final_spread_mv", 0.021)])
def test_check_fails_a_short_record(name, value):
    table, _ = _step_record()
    result = supply_step.figures(table, 40, 60, -0.05)
    assert result[name] < value
    supply_step.check({**result, name: value / 2 if name != "settled_cycle" else 25}, 40)
    with pytest.raises(measure.MeasureError):
        supply_step.check({**result, name: value}, 40)


@pytest.mark.parametrize("probe", supply_step.PROBES + ["time"])
def test_figures_fail_on_a_missing_probe(probe):
    table, _ = _step_record()
    del table[probe]
    with pytest.raises(measure.MeasureError):
        supply_step.figures(table, 40, 60, -0.05)


def test_figures_fail_when_v1_never_leaves_its_clip():
    table, _ = _step_record(clipped=41)
    with pytest.raises(measure.MeasureError):
        supply_step.figures(table, 40, 60, -0.05)
    table["v(xtop.xa.v1p)"] = table["v(xtop.xa.v1n)"].copy()
    with pytest.raises(measure.MeasureError):
        supply_step.figures(table, 40, 60, -0.05)
