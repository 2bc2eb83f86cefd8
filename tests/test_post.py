"""Bench post-processing on synthetic run files."""

import numpy as np
import pytest

from wwb import measure, post


def write(path, time, *columns):
    data = np.column_stack([c for column in columns for c in (time, column)])
    np.savetxt(path, data)


def test_first_stop_skips_the_boost_stop(tmp_path, monkeypatch):
    time = np.linspace(0, 60e-6, 6001)
    well = -np.clip(0.5 + 0.01e6 * time, 0, 0.62)
    request = np.where((time < 10e-6) | ((time > 12e-6) & (time < 30e-6)), 1.8, 0.0)
    boost = np.where(time < 10.5e-6, 1.8, 0.0)
    write(tmp_path / "run.txt", time, well, np.full_like(time, 1.8), request, boost)
    lines = []
    monkeypatch.setattr(post, "print_figure", lambda name, value: lines.append((name, value)))
    post.first_stop(tmp_path, "run")
    assert lines == [("depth_v", pytest.approx(0.62, abs=1e-3))]


def test_first_stop_without_a_stop_fails(tmp_path):
    time = np.linspace(0, 10e-6, 101)
    ones = np.full_like(time, 1.8)
    write(tmp_path / "run.txt", time, -0.5 * ones, ones, ones, ones)
    with pytest.raises(measure.MeasureError):
        post.first_stop(tmp_path, "run")


def test_trim_table_steps_in_both_directions(tmp_path, monkeypatch):
    start, window, codes = 10e-6, 10e-6, 3
    time = np.linspace(0, start + codes * window, 40001)
    trips = [0.40, 0.43, 0.42]
    well = np.zeros_like(time)
    request = np.zeros_like(time)
    for code, trip in enumerate(trips):
        inside = (time >= start + code * window) & (time < start + (code + 1) * window)
        ramp = (time[inside] - (start + code * window)) / window
        depth = trip - 0.05 + 0.1 * ramp
        well[inside] = -depth
        request[inside] = np.where(depth < trip, 1.8, 0.0)
    write(tmp_path / "trim.txt", time, well, np.full_like(time, 1.8), request, np.zeros_like(time))
    lines = []
    monkeypatch.setattr(post, "print_figure", lambda name, value: lines.append((name, value)))
    post.trim_table(tmp_path, "trim", start, window, codes)
    figures = dict(lines)
    assert figures["shallowest_v"] == pytest.approx(0.40, abs=1e-3)
    assert figures["deepest_v"] == pytest.approx(0.42, abs=1e-3)
    assert figures["step_max_mv"] == pytest.approx(30, abs=1)
    assert figures["step_min_mv"] == pytest.approx(-10, abs=1)
