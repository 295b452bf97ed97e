"""Waveform measurements for the power-up and settled-loop benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as exc:
        raise MeasureError(f"{path}: unparsed sample: {exc}") from exc
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite sample")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal-length arrays of two or more samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the record {time[0]:g}..{time[-1]:g} s")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([edges[0]], value[inside], [edges[1]]))
    return window_time, window_value


def window_mean(time, value, start, stop):
    """Time average over start..stop, so that the solver's uneven steps carry no weight."""
    window_time, window_value = _window(time, value, start, stop)
    return float(np.trapezoid(window_value, window_time) / (stop - start))


def peak_to_peak(time, value, start, stop):
    _, window_value = _window(time, value, start, stop)
    return float(window_value.max() - window_value.min())


def last_excursion(time, value, target, tolerance, stop):
    """Last time before stop at which value lies outside target +- tolerance, or the record's start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    before = time <= stop
    outside = np.nonzero(before & (np.abs(value - target) > tolerance))[0]
    if outside.size == 0:
        return float(time[0])
    index = outside[-1]
    if index + 1 < time.size and time[index + 1] <= stop:
        return float(time[index + 1])
    return float(time[index])


def settle_cycles(time, value, period, first, last):
    """Last clock cycle with value outside 0.5% of its mean over cycles first..last."""
    mean = window_mean(time, value, first * period, last * period)
    if mean == 0:
        raise MeasureError("mean over the window is zero")
    moment = last_excursion(time, value, mean, 0.005 * abs(mean), last * period)
    return math.ceil(moment / period - 1e-9)


def start_time(time, branches, fraction=0.5):
    """Time after which every branch stays above fraction of its own final value.

    branches maps a name to its samples; the latest branch sets the result.
    """
    if not branches:
        raise MeasureError("no branch currents given")
    time = np.asarray(time, dtype=float)
    latest = float(time[0])
    for name, samples in branches.items():
        samples = np.asarray(samples, dtype=float)
        if samples.shape != time.shape:
            raise MeasureError(f"branch {name}: {samples.size} samples against {time.size} times")
        final = samples[-1]
        if final <= 0:
            raise MeasureError(f"branch {name}: final value {final:g} is not positive")
        below = np.nonzero(samples < fraction * final)[0]
        if below.size:
            index = below[-1]
            if index + 1 >= time.size:
                raise MeasureError(f"branch {name}: still below {fraction:g} of its final value at the end")
            level = fraction * final
            share = (level - samples[index]) / (samples[index + 1] - samples[index])
            crossing = time[index] + share * (time[index + 1] - time[index])
            latest = max(latest, float(crossing))
    return latest

