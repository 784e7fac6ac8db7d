"""Tests of the column figures."""

import math

import numpy as np
import pytest

from soacol import measure

TAU = 100e-9


# Build the test signals

def bowed_line(bow):
    # Make x**2 - 0.4 orthogonal to 1 and x on this grid, so the fit is exactly y = x.
    x = np.linspace(-1.0, 1.0, 11)
    return x, x + bow * (x**2 - 0.4)


def knee():
    # Drop the gain to a fifth above x = 0.7
    x = np.arange(21) * 0.05
    y = np.where(np.arange(21) <= 14, x, 0.7 + 0.2 * (x - 0.7))
    return x, y


def first_order(start, end, t_step, t_final=None):
    t_final = t_step + 15 * TAU if t_final is None else t_final
    t = np.linspace(0.0, t_final, 30001)
    rise = 1.0 - np.exp(-np.clip(t - t_step, 0.0, None) / TAU)
    return t, start + (end - start) * rise


# Check INL

def test_inl_of_a_known_bow():
    bow = 0.01
    x, y = bowed_line(bow)
    expected = 100.0 * 0.6 * bow / 2.0
    assert measure.inl_pct(x, y) == pytest.approx(expected, rel=1e-6)


def test_inl_of_a_line_is_zero():
    x = np.linspace(0.1, 0.5, 11)
    assert measure.inl_pct(x, 1.8 * x - 0.3) < 1e-9


def test_inl_rejects_too_few_points_and_a_flat_output():
    with pytest.raises(ValueError):
        measure.inl_pct([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(ValueError):
        measure.inl_pct([0.0, 0.5, 1.0], [0.3, 0.3, 0.3])


def test_linear_range_stops_at_the_knee():
    x, y = knee()
    span, inl, low, high = measure.linear_range(x, y, limit_pct=1.0)
    assert span == pytest.approx(0.7)
    assert inl < 1e-9
    assert low == pytest.approx(0.0)
    assert high == pytest.approx(0.7)


def test_linear_range_ignores_the_point_order():
    x, y = knee()
    forward = measure.linear_range(x, y)
    assert measure.linear_range(x[::-1], y[::-1]) == pytest.approx(forward)
    shuffle = np.random.default_rng(1).permutation(x.size)
    assert measure.linear_range(x[shuffle], y[shuffle]) == pytest.approx(forward)


def test_inl_over_the_full_span_matches_inl():
    x, y = bowed_line(0.01)
    inl, low, high = measure.inl_over(x, y, 2.0)
    assert inl == pytest.approx(measure.inl_pct(x, y), rel=1e-9)
    assert (low, high) == pytest.approx((-1.0, 1.0))


def test_inl_over_avoids_the_knee():
    x, y = knee()
    inl, low, high = measure.inl_over(x, y, 0.5)
    assert inl < 1e-9
    assert high <= 0.7 + 1e-9
    assert high - low >= 0.5 - 1e-9


def test_inl_over_rejects_an_uncovered_span():
    x, y = knee()
    with pytest.raises(ValueError):
        measure.inl_over(x, y, 1.5)


# Check settling

@pytest.mark.parametrize("start, end", [(0.2, 1.0), (1.0, 0.2)])
@pytest.mark.parametrize("t_step", [0.5e-6, 1.3e-6])
def test_settling_of_a_first_order_step(start, end, t_step):
    t, v = first_order(start, end, t_step)
    settle = measure.settling_time(t, v, t_step)
    assert settle == pytest.approx(TAU * math.log(1000), rel=0.01)


def test_settling_to_a_wider_band():
    t, v = first_order(0.2, 1.0, 0.5e-6)
    settle = measure.settling_time(t, v, 0.5e-6, tolerance=1e-2)
    assert settle == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settling_stops_at_the_end_time():
    t, v = first_order(0.2, 1.0, 0.5e-6, t_final=5e-6)
    settle = measure.settling_time(t, v, 0.5e-6, t_final=0.5e-6 + 15 * TAU)
    assert settle == pytest.approx(TAU * math.log(1000), rel=0.01)


def test_settling_of_an_ideal_step_is_zero():
    t = np.linspace(0.0, 2e-6, 2001)
    v = np.where(t < 1e-6, 0.2, 1.0)
    assert measure.settling_time(t, v, 1e-6) == 0.0


def test_ringing_signal_is_not_settled():
    t, v = first_order(0.2, 1.0, 0.5e-6)
    v = v + 0.08 * np.sin(2 * np.pi * 20e6 * t) * (t >= 0.5e-6)
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(t, v, 0.5e-6)


def test_settling_needs_samples_before_the_step_and_a_step():
    t, v = first_order(0.2, 1.0, 0.5e-6)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, 0.0)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.full_like(t, 0.6), 0.5e-6)


# Check offset and worst

def test_offset_sign_and_scale():
    assert measure.offset_mv(0.6015, 0.6) == pytest.approx(1.5)
    assert measure.offset_mv(0.5985, 0.6) == pytest.approx(-1.5)
    out = np.array([0.601, 0.603])
    assert measure.offset_mv(out, np.array([0.6, 0.6])) == pytest.approx(2.0)


@pytest.mark.parametrize(
    "values, expected",
    [([-3, 2], -3), ([2, -3], -3), ([1, -0.5], 1), ([-0.5, 1], 1), ([0.25], 0.25)],
)
def test_worst_keeps_the_sign(values, expected):
    assert measure.worst(values) == expected


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])
