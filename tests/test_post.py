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
