"""Regulated mean and ripple of a run, on synthetic waveforms."""

import numpy as np
import pytest

from wwb import closedloop, measure


def write(folder, time, well, request, boost, vdd=1.8):
    data = np.column_stack([time, well, time, np.full_like(time, vdd), time, request,
                            time, boost])
    np.savetxt(folder / "regulated.txt", data)


def sawtooth(boost_first):
    time = np.linspace(0, 100e-6, 100001)
    phase = (time % 20e-6) / 20e-6
    request = np.where(phase < 0.25, 1.8, 0.0)
    depth = np.where(phase < 0.25, 0.58 + 0.04 * phase / 0.25,
                     0.62 - 0.04 * (phase - 0.25) / 0.75)
    boost = np.where(time < boost_first, 1.8, 0.0)
    return time, -depth, request, boost


def test_mean_of_known_cycle(tmp_path):
    time, well, request, boost = sawtooth(0)
    write(tmp_path, time, well, request, boost)
    result = closedloop.regulation(tmp_path)
    assert result.mean == pytest.approx(0.60, abs=1e-4)
    assert result.ripple == pytest.approx(0.04, abs=1e-4)
    assert result.stops == 5


def test_boost_stop_is_skipped(tmp_path):
    time, well, request, boost = sawtooth(0)
    # a first stop under BOOST 50 mV shallow would pull the mean up
    shallow = time < 25e-6
    well = np.where(shallow, well + 0.05, well)
    boost = np.where(shallow, 1.8, 0.0)
    write(tmp_path, time, well, request, boost)
    result = closedloop.regulation(tmp_path)
    assert result.mean == pytest.approx(0.60, abs=1e-4)
    assert result.stops == 4


def test_one_stop_fails(tmp_path):
    time = np.linspace(0, 50e-6, 5001)
    request = np.where(time < 5e-6, 1.8, 0.0)
    write(tmp_path, time, -0.6 * np.ones_like(time), request, np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        closedloop.regulation(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        closedloop.regulation(tmp_path)


def test_cycle_estimate_from_relaxation(tmp_path):
    time = np.linspace(0, 200e-6, 20001)
    request = np.where(time < 10e-6, 1.8, 0.0)
    # 0.62 V deep at the stop, relaxing at 20 V/s: 12 mV takes 600 us
    depth = np.where(time < 10e-6, 0.60 + 2e3 * time, 0.62 - 20.0 * (time - 10e-6))
    write(tmp_path, time, -depth, request, np.zeros_like(time))
    assert closedloop.cycle_estimate(tmp_path) == pytest.approx(610e-6, rel=1e-3)


def test_cycle_estimate_needs_a_stop_and_a_relaxing_well(tmp_path):
    time = np.linspace(0, 100e-6, 1001)
    write(tmp_path, time, -0.6 * np.ones_like(time), np.full_like(time, 1.8), np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        closedloop.cycle_estimate(tmp_path)
    request = np.where(time < 10e-6, 1.8, 0.0)
    deeper = -(0.62 + 5.0 * time)
    write(tmp_path, time, deeper, request, np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        closedloop.cycle_estimate(tmp_path)
