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


def power_on_run(path, vref):
    """A power-on run whose well reaches 0.60 V at 60 us; VDD ramps to 1.8 V in 10 us."""
    time = np.linspace(0, 180e-6, 18001)
    vdd = np.clip(time / 10e-6, 0, 1) * 1.8
    well = -0.6 * np.clip(time / 60e-6, 0, 1)
    zero = np.zeros_like(time)
    write(path / "run.txt", time, well, vdd, vref(time), zero, zero, zero, zero)


def figures_of(monkeypatch, path):
    lines = {}
    monkeypatch.setattr(post, "print_figure", lambda name, value: lines.__setitem__(name, value))
    post.power_on(path, "run", 150e-6, 180e-6)
    return lines


def test_power_on_settle_and_reference_start(tmp_path, monkeypatch):
    # VREF reaches 0.6 V at 40 us; VDD passes 90% at 9 us
    power_on_run(tmp_path, lambda time: 0.6 * np.clip(time / 40e-6, 0, 1))
    found = figures_of(monkeypatch, tmp_path)
    # the well enters its 5% band at 57 us and VREF its 2% band at 39.2 us
    assert found["settle_us"] == pytest.approx(57 - 9, abs=0.1)
    assert found["ref_start_us"] == pytest.approx(39.2 - 9, abs=0.1)
    assert found["depth_v"] == pytest.approx(0.6, abs=1e-4)


def test_power_on_well_cannot_settle_before_vref(tmp_path, monkeypatch):
    # the well is flat from 60 us, but VREF still rises through the settled window
    power_on_run(tmp_path, lambda time: 0.3 + 0.3 * time / 180e-6)
    found = figures_of(monkeypatch, tmp_path)
    assert found["ref_start_us"] == pytest.approx(180 - 9, abs=0.1)
    assert found["settle_us"] == pytest.approx(180 - 9, abs=0.1)


def test_pattern_error_known_answer_and_garbage():
    assert post.pattern_error(0.57, 0.60) == pytest.approx(5.0)
    assert post.pattern_error(0.63, 0.60) == pytest.approx(5.0)
    assert post.pattern_error(0.30, 0.45) == pytest.approx(33.333, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        post.pattern_error(0.6, 0.0)


def test_power_on_pattern_start_against_final_vref(tmp_path, monkeypatch):
    # the well is at 0.60 V from 60 us and VREF ends at 0.62 V
    power_on_run(tmp_path, lambda time: 0.62 * np.clip(time / 40e-6, 0, 1))
    lines = {}
    monkeypatch.setattr(post, "print_figure", lambda name, value: lines.__setitem__(name, value))
    post.power_on(tmp_path, "run", 150e-6, 180e-6, pattern_at=170e-6)
    assert lines["pattern_start_v"] == pytest.approx(0.60, abs=1e-4)
    assert lines["pattern_error_pct"] == pytest.approx(100 * 0.02 / 0.62, abs=1e-3)


SCAN_LOG = """scan oxide xdut.a xdut.b 1.5
scan oxide xarr.wp1 xarr.in 1.7
scan junction xdut.a xdut.pwa 2.6
scan junction xarr.wp1 vdd 1.9
scan forward xarr.wp1 vdd 0.55
scan forward xdut.a xdut.nwa 0.21
scan forward vwell vdd 0.05
"""


def test_scan_figures_print_the_load_apart(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(SCAN_LOG)
    lines = {}
    monkeypatch.setattr(post, "print_figure", lambda name, value: lines.__setitem__(name, value))
    post.scan_figures(tmp_path, load_apart=True)
    assert lines == {"oxide_max_v": 1.7, "junction_max_v": 2.6, "fwd_max_v": 0.21,
                     "fwd_load_max_v": 0.55}
    lines.clear()
    post.scan_figures(tmp_path)
    assert lines["fwd_max_v"] == 0.55 and "fwd_load_max_v" not in lines


def test_scan_figures_without_a_log_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.scan_figures(tmp_path, load_apart=True)


def test_ref_ok_time_and_vref_error(tmp_path, monkeypatch):
    # VREF reaches 0.6 V at 40 us; REF_OK rises at 20 us, when VREF is at half its value
    time = np.linspace(0, 180e-6, 18001)
    vdd = np.clip(time / 10e-6, 0, 1) * 1.8
    well = -0.6 * np.clip(time / 60e-6, 0, 1)
    vref = 0.6 * np.clip(time / 40e-6, 0, 1)
    ref_ok = np.where(time >= 20e-6, vdd, 0.0)
    zero = np.zeros_like(time)
    write(tmp_path / "run.txt", time, well, vdd, vref, ref_ok, zero, zero, zero)
    lines = {}
    monkeypatch.setattr(post, "print_figure", lambda name, value: lines.__setitem__(name, value))
    post.power_on(tmp_path, "run", 150e-6, 180e-6, ref_ok=True)
    assert lines["refok_us"] == pytest.approx(20 - 9, abs=0.02)
    assert lines["refok_error_pct"] == pytest.approx(50, abs=0.1)


def test_window_from_supply_and_short_run(tmp_path, monkeypatch):
    power_on_run(tmp_path, lambda time: 0.6 * np.clip(time / 40e-6, 0, 1))
    lines = {}
    monkeypatch.setattr(post, "print_figure", lambda name, value: lines.__setitem__(name, value))
    # VDD passes 90% at 9 us, so 140 to 170 us after it is 149 to 179 us
    post.power_on(tmp_path, "run", 140e-6, 170e-6, from_supply=True)
    assert lines["depth_v"] == pytest.approx(0.6, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        post.power_on(tmp_path, "run", 150e-6, 180e-6, from_supply=True)


def test_ref_ok_that_never_rises_fails(tmp_path):
    power_on_run(tmp_path, lambda time: 0.6 * np.clip(time / 40e-6, 0, 1))
    with pytest.raises(measure.MeasureError):
        post.power_on(tmp_path, "run", 150e-6, 180e-6, ref_ok=True)


def code_step_run(path, codes, ready_from):
    """A run whose applied code takes each (time, code) in turn; TRIM1 rises at 20.25 us."""
    time = np.linspace(0, 110e-6, 110001)
    code = np.zeros_like(time, dtype=int)
    for start, value in codes:
        code[time >= start] = value
    bits = [np.where((code >> bit) & 1, 1.8, 0.0) for bit in range(5)]
    ready = np.where((time < 20.5e-6) | (time >= ready_from), 1.8, 0.0)
    vdd = np.full_like(time, 1.8)
    write(path / "ctrl.txt", time, vdd, bits[4], bits[3], bits[2], bits[1], bits[0], ready)
    trim1 = np.where(time >= 20.25e-6, 1.8, 0.0)
    write(path / "step.txt", time, -0.6 * np.ones_like(time), vdd, vdd, 0 * vdd, trim1)


def test_code_step_reads_path_dwell_and_ready(tmp_path, monkeypatch):
    code_step_run(tmp_path, [(0, 13), (21e-6, 14), (37e-6, 15)], ready_from=60.2e-6)
    lines = []
    monkeypatch.setattr(post, "print_figure", lambda name, value: lines.append((name, value)))
    post.code_step(tmp_path, "step", 13, 15)
    assert dict(lines) == {"codes_off_path": 0, "dwell_min_cycles": 16, "ready_early": 0,
                           "ready_rise_us": pytest.approx(40.25)}


def test_code_step_counts_a_skipped_code_and_an_early_ready(tmp_path, monkeypatch):
    code_step_run(tmp_path, [(0, 13), (21e-6, 15)], ready_from=30.2e-6)
    lines = []
    monkeypatch.setattr(post, "print_figure", lambda name, value: lines.append((name, value)))
    post.code_step(tmp_path, "step", 13, 15)
    figures = dict(lines)
    assert figures["codes_off_path"] == 1 and figures["ready_early"] > 0


def test_code_step_without_ready_fails(tmp_path):
    code_step_run(tmp_path, [(0, 13), (21e-6, 14), (37e-6, 15)], ready_from=1)
    with pytest.raises(measure.MeasureError):
        post.code_step(tmp_path, "step", 13, 15)
