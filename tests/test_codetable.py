"""Code table search and choice of codes."""

import numpy as np
import pytest

from wwb import codetable, fixture


def tap_of(depth, vref=0.6):
    """Tap of an ideal stack of four identical diodes."""
    return 0.5 * (vref - depth)


def bent(depth, vref=0.35):
    """Tap that falls ever faster with depth, as at a cold, shallow code."""
    return -0.2 * np.expm1((depth - vref) / 0.05)


def converge(tap, target, start=0.6, rounds=14):
    points = []
    depth = start
    for _ in range(rounds):
        points.append((depth, tap(depth)))
        if abs(points[-1][1] - target) < 1e-5:
            return depth
        depth = codetable.next_depth(points, target)
    raise AssertionError("no convergence")


def test_search_finds_known_trip():
    # tap falls half as fast as the depth: a -4 mV trip lies 8 mV beyond VREF
    assert converge(tap_of, -0.004) == pytest.approx(0.608, abs=1e-4)


def test_search_on_bent_curve():
    depth = converge(bent, -0.005, start=0.6)
    assert depth == pytest.approx(0.35 + 0.05 * np.log(1.025), abs=1e-4)


def test_first_step_direction():
    # a tap above the trip means the well must go deeper
    assert codetable.next_depth([(0.6, 0.01)], 0.0) == pytest.approx(0.62)
    assert codetable.next_depth([(0.6, -0.01)], 0.0) == pytest.approx(0.58)


def test_step_is_limited_before_a_bracket():
    assert codetable.next_depth([(0.6, 0.5)], 0.0) == pytest.approx(0.6 + codetable.MAX_STEP)


def test_nearest_code_and_offset():
    table = codetable.CodeTable(vref=[0] * 4, trips=[0.40, 0.43, 0.46, 0.49],
                                comparator_trip=-0.004)
    assert table.nearest(0.45) == 2
    assert table.nearest(0.45, offset=0.02) == 1
    assert table.nearest(0.41) == 0
    assert [round(s, 3) for s in table.steps()] == [0.03, 0.03, 0.03]


def test_code_bits_and_range():
    assert fixture.code_bits(14) == [0, 1, 1, 1, 0]
    assert fixture.code_bits(1) == [1, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        fixture.code_bits(32)
    with pytest.raises(ValueError):
        fixture.code_bits(-1)


def test_trim_drivers_hold_inverse_of_each_bit():
    lines = fixture.trim_drivers(1)
    assert "VTB0 tb0 0 0" in lines
    assert "VTB4 tb4 0 {vdd}" in lines
