"""Waveform measurements the decks can't make themselves."""

import numpy as np


class MeasureError(ValueError):
    """A measurement whose input can't give a figure."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as time and one array per name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if data.shape[1] != 2 * len(names):
        raise MeasureError(
            f"{path} has {data.shape[1]} columns, expected {2 * len(names)} for {names}")
    if data.shape[0] < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def _window(time, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the run")
    return (time >= start) & (time <= stop)


def mean(time, value, start, stop):
    """Time-weighted mean of a waveform over a window."""
    inside = _window(time, start, stop)
    t = time[inside]
    v = value[inside]
    if len(t) < 2:
        raise MeasureError("fewer than two points in the window")
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def crossing(time, value, level, start=None, rising=True):
    """First time after start at which the waveform crosses the level."""
    begin = 0 if start is None else int(np.searchsorted(time, start))
    above = value[begin:] >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(edges) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    i = begin + edges[0]
    t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def supply_reached(time, supply, share=0.9):
    """Time at which the supply first reaches a share of its final value."""
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the supply ends at or below 0 V")
    return crossing(time, supply, share * final)


def settle_time(time, value, start, final, tolerance, stop=None):
    """Time from start until the waveform stays within tolerance of final.

    The tolerance is absolute, in the waveform's unit. The waveform must be
    inside the band at the end of the window, or it never settled.
    """
    stop = time[-1] if stop is None else stop
    inside = _window(time, start, stop)
    t = time[inside]
    outside = np.abs(value[inside] - final) > tolerance
    if outside[-1]:
        raise MeasureError("the waveform is outside the band at the end of the window")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(t[last + 1] - start)


def falling_edges(time, value, level):
    """Times of every falling crossing of the level."""
    above = value >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    return time[index + 1]


def ripple(time, well, request, level, stops=2):
    """Peak-to-peak of the well after the given number of pump stops."""
    edges = falling_edges(time, request, level)
    if len(edges) < stops:
        raise MeasureError(f"only {len(edges)} pump stops, {stops} needed")
    after = time >= edges[stops - 1]
    if np.count_nonzero(after) < 2:
        raise MeasureError("no points after the pump stop")
    return float(np.max(well[after]) - np.min(well[after]))


def regulated_mean(time, well, request, level, stops=2):
    """Mean well level between the first and the last counted pump stop."""
    edges = falling_edges(time, request, level)
    if len(edges) < stops:
        raise MeasureError(f"only {len(edges)} pump stops, {stops} needed")
    return mean(time, well, edges[0], edges[stops - 1])


def step_sizes(levels):
    """Differences between adjacent codes' levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 2:
        raise MeasureError("a code table needs at least two codes")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a code table holds a level that is not finite")
    return np.diff(levels)
