import math

import numpy as np
import pytest

from chopref import measure


def test_window_mean_of_known_ramp_and_sine():
    time = np.linspace(0, 1e-3, 2001)
    ramp = 2.0 * time / 1e-3
    assert measure.window_mean(time, ramp, 0.25e-3, 0.75e-3) == pytest.approx(1.0, abs=1e-9)
    sine = 0.6 + 1e-3 * np.sin(2 * math.pi * 1e5 * time)
    assert measure.window_mean(time, sine, 0.2e-3, 0.4e-3) == pytest.approx(0.6, abs=2e-6)


def test_window_mean_weights_by_time_not_by_sample():
    time = np.array([0.0, 0.1, 0.2, 0.3, 1.0])
    value = np.array([1.0, 1.0, 1.0, 1.0, 1.0])
    value[-1] = 3.0
    # a linear rise from 1 to 3 over 0.3..1.0 s
    expected = (0.3 * 1.0 + 0.7 * 2.0) / 1.0
    assert measure.window_mean(time, value, 0.0, 1.0) == pytest.approx(expected)


def test_peak_to_peak_of_sine():
    time = np.linspace(0, 1e-4, 10001)
    sine = 0.6 + 0.4e-3 * np.sin(2 * math.pi * 1e5 * time)
    assert measure.peak_to_peak(time, sine, 0, 1e-4) == pytest.approx(0.8e-3, rel=1e-3)


def test_settle_cycles_of_exponential_step():
    period = 10e-6
    time = np.linspace(0, 150 * period, 15001)
    tau = 20 * period
    value = 0.6 * (1 - np.exp(-time / tau))
    # the window mean is 0.6 (1 - 0.00095), so the band is left for good once
    # exp(-t/tau) < 0.005 (1 - 0.00095) + 0.00095: t = 102.5 cycles
    assert measure.settle_cycles(time, value, period, 130, 150) == 103


def test_settle_cycles_sees_a_late_glitch_and_a_falling_approach():
    period = 10e-6
    time = np.linspace(0, 150 * period, 15001)
    value = np.full_like(time, 0.6)
    value[(time > 90.2 * period) & (time < 90.4 * period)] = 0.61
    assert measure.settle_cycles(time, value, period, 130, 150) == 91
    falling = 0.6 * (1 + np.exp(-time / (10 * period)))
    assert measure.settle_cycles(time, falling, period, 130, 150) == 53


def test_start_time_takes_the_latest_branch_in_either_order():
    time = np.linspace(0, 200e-6, 2001)
    early = np.clip(time / 20e-6, 0, 1) * 5e-6
    late = np.clip((time - 30e-6) / 40e-6, 0, 1) * 5e-6
    # late crosses half of 5 uA at 50 us
    assert measure.start_time(time, {"a": early, "b": late}) == pytest.approx(50e-6, abs=0.2e-6)
    assert measure.start_time(time, {"b": late, "a": early}) == pytest.approx(50e-6, abs=0.2e-6)


def test_start_time_counts_a_dip_after_the_first_rise():
    time = np.linspace(0, 200e-6, 2001)
    current = np.where(time > 10e-6, 5e-6, 0.0)
    current[(time > 60e-6) & (time < 70e-6)] = 1e-6
    assert measure.start_time(time, {"m1": current}) == pytest.approx(70e-6, abs=0.2e-6)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(vref)\n0 0.1\n1e-6 0.2\n2e-6 0.3\n")
    table = measure.read_table(good)
    assert list(table) == ["time", "v(vref)"]
    assert table["v(vref)"][2] == pytest.approx(0.3)


@pytest.mark.parametrize("text", ["", "time v\n0 1\n", "time v\n0 1\n1 nan\n", "time v\n0 1\n1 2 3\n",
                                  "time v\n0 1\n1 abc\n"])
def test_read_table_rejects_garbled_input(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time[:-1], 0.1, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.start_time(time, {})
    with pytest.raises(measure.MeasureError):
        measure.start_time(time, {"off": np.zeros_like(time)})

