"""Measurements against signals with known answers."""

import numpy as np
import pytest

from wwb import measure


def test_mean_of_offset_sine():
    time = np.linspace(0, 10e-6, 10001)
    value = 0.6 + 0.02 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.mean(time, value, 0, 10e-6) == pytest.approx(0.6, abs=1e-5)


def test_mean_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean(time, time, 0, 2e-6)


def test_crossing_rising_and_falling_differ():
    time = np.linspace(0, 4e-6, 4001)
    value = np.where(time < 1e-6, 0.0, np.where(time < 3e-6, 1.8, 0.0))
    assert measure.crossing(time, value, 0.9) == pytest.approx(1e-6, abs=2e-9)
    assert measure.crossing(time, value, 0.9, rising=False) == pytest.approx(3e-6, abs=2e-9)


def test_crossing_missing_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, np.zeros(11), 0.5)


def test_settle_time_of_exponential():
    time = np.linspace(0, 200e-6, 200001)
    tau = 20e-6
    value = 0.6 * (1 - np.exp(-time / tau))
    settle = measure.settle_time(time, value, 0.0, 0.6, 0.03)
    assert settle == pytest.approx(tau * np.log(20), rel=1e-3)


def test_settle_time_unsettled_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time * 1e5, 0.0, 0.6, 0.03)


def test_supply_reached_at_ninety_percent():
    time = np.linspace(0, 20e-6, 2001)
    vdd = np.clip(time / 10e-6, 0, 1) * 1.8
    assert measure.supply_reached(time, vdd) == pytest.approx(9e-6, abs=1e-8)


def _regulation(stops):
    time = np.linspace(0, 100e-6, 100001)
    phase = (time % 20e-6) / 20e-6
    request = np.where(phase < 0.25, 1.8, 0.0)
    well = np.where(phase < 0.25, 0.58 + 0.04 * phase / 0.25, 0.62 - 0.04 * (phase - 0.25) / 0.75)
    return time, well, request


def test_ripple_of_sawtooth():
    time, well, request = _regulation(2)
    assert measure.ripple(time, well, request, 0.9) == pytest.approx(0.04, abs=1e-4)


def test_ripple_needs_stops():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.ripple(time, np.zeros(11), np.zeros(11), 0.9)


def test_regulated_mean_of_sawtooth():
    time, well, request = _regulation(2)
    assert measure.regulated_mean(time, well, request, 0.9) == pytest.approx(0.60, abs=1e-4)


def test_step_sizes_signs_and_garbage():
    assert list(measure.step_sizes([0.40, 0.42, 0.45])) == pytest.approx([0.02, 0.03])
    assert list(measure.step_sizes([0.45, 0.42])) == pytest.approx([-0.03])
    with pytest.raises(measure.MeasureError):
        measure.step_sizes([0.4])
    with pytest.raises(measure.MeasureError):
        measure.step_sizes([0.4, float("nan")])


def test_read_wrdata_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    data = np.column_stack([time, time * 2, time, time * 3])
    path = tmp_path / "run.txt"
    np.savetxt(path, data)
    t, v = measure.read_wrdata(path, ["a", "b"])
    assert v["b"][-1] == pytest.approx(3e-6)
    assert v["a"][-1] == pytest.approx(2e-6)


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n1e-6 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
    path.write_text("0 1 0 2\n1e-6 1 1e-6 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
