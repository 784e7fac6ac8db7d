"""Column figures from sampled signals."""

import math

import numpy as np

AVERAGE_SHARE = 0.02


def _pair(x, y):
    x = np.asarray(x, dtype=np.float64).ravel()
    y = np.asarray(y, dtype=np.float64).ravel()
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points and y has {y.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x and y must be finite")
    return x, y


def _sorted_pair(x, y):
    x, y = _pair(x, y)
    order = np.argsort(x, kind="stable")
    return x[order], y[order]


def _deviation_pct(x, y):
    x_centred = x - x.mean()
    slope = np.dot(x_centred, y - y.mean()) / np.dot(x_centred, x_centred)
    fit = y.mean() + slope * x_centred
    return 100.0 * np.max(np.abs(y - fit)) / (y.max() - y.min())


def _measurable(x, y):
    return x.max() > x.min() and y.max() > y.min()


def inl_pct(x, y):
    """Largest deviation from the least-squares line, in % of the output span."""
    x, y = _pair(x, y)
    if x.size < 3:
        raise ValueError(f"INL needs at least 3 points, got {x.size}")
    if not x.max() > x.min():
        raise ValueError("INL needs a non-zero input span")
    if not y.max() > y.min():
        raise ValueError("INL needs a non-zero output span")
    return float(_deviation_pct(x, y))


def linear_range(x, y, limit_pct=1.0):
    """Widest window of consecutive points whose INL is within limit_pct.

    Returns (x span, INL in %, x low, x high). Of equally wide windows the
    one with the lower INL is kept.
    """
    x, y = _sorted_pair(x, y)
    best = None

    # Treat spans within rounding of each other as equal
    equal = 1e-9 * (x.max() - x.min())

    # Scan every window of 3 or more points
    for low in range(x.size - 2):
        for high in range(x.size - 1, low + 1, -1):
            span = x[high] - x[low]
            if best is not None and span < best[0] - equal:
                break
            window = slice(low, high + 1)
            if not _measurable(x[window], y[window]):
                continue
            inl = _deviation_pct(x[window], y[window])
            if inl > limit_pct:
                continue
            wider = best is None or span > best[0] + equal
            if wider or inl < best[1]:
                best = (float(span), float(inl), float(x[low]), float(x[high]))

    if best is None:
        raise ValueError(f"no window of 3 or more points has INL within {limit_pct} %")
    return best


def inl_over(x, y, span):
    """Lowest INL over windows of consecutive points covering span of x.

    Returns (INL in %, x low, x high).
    """
    x, y = _sorted_pair(x, y)
    needed = span * (1.0 - 1e-9)
    best = None

    # Scan every covering window of 3 or more points
    for low in range(x.size - 2):
        for high in range(low + 2, x.size):
            if x[high] - x[low] < needed:
                continue
            window = slice(low, high + 1)
            if not _measurable(x[window], y[window]):
                continue
            inl = _deviation_pct(x[window], y[window])
            if best is None or inl < best[0]:
                best = (float(inl), float(x[low]), float(x[high]))

    if best is None:
        raise ValueError(
            f"no window of 3 or more points covers {span:g} "
            f"(the points cover {x.max() - x.min():g})"
        )
    return best


def settling_time(t, v, t_step, tolerance=1e-3, t_final=None):
    """Time from t_step until v last leaves the band tolerance * |step| around its final value."""
    t, v = _pair(t, v)
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    if t_final is None:
        t_final = t[-1]
    if not t_final > t_step:
        raise ValueError(f"end time {t_final:g} is not after the step at {t_step:g}")

    # Keep the record up to the end time
    kept = t <= t_final
    t, v = t[kept], v[kept]

    # Average the level before the step
    before = t < t_step
    if not np.any(before):
        raise ValueError(f"no samples before the step at {t_step:g}")
    t_start = t[before][0]
    baseline = before & (t >= t_step - AVERAGE_SHARE * (t_step - t_start))
    if not np.any(baseline):
        baseline = np.flatnonzero(before)[-1:]
    initial = v[baseline].mean()

    # Average the final level
    count = max(1, math.ceil(AVERAGE_SHARE * t.size))
    tail = slice(t.size - count, t.size)
    final = v[tail].mean()
    step = final - initial
    if abs(step) < 1e-6:
        raise ValueError(f"step of {step:g} is too small to measure settling")
    band = tolerance * abs(step)

    # Reject a signal still outside the band at the end
    outside = np.abs(v - final) > band
    if np.any(outside[tail]):
        raise ValueError(
            f"signal is not settled within {tolerance:g} of the step by {t_final:g}"
        )

    # Find the last exit from the band after the step
    after = np.flatnonzero(outside & (t >= t_step))
    if after.size == 0:
        return 0.0
    last = after[-1]
    level = final + band if v[last] > final else final - band
    fraction = (level - v[last]) / (v[last + 1] - v[last])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return float(crossing - t_step)


def offset_mv(out, vref):
    """Mean of out - vref, volts in, millivolts out."""
    difference = np.asarray(out, dtype=np.float64) - np.asarray(vref, dtype=np.float64)
    if difference.size == 0:
        raise ValueError("offset needs at least one sample")
    return float(1e3 * difference.mean())


def worst(values):
    """Value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=np.float64).ravel()
    if values.size == 0:
        raise ValueError("no values to take the worst of")
    if np.any(np.isnan(values)):
        raise ValueError("values contain NaN")
    return float(values[np.argmax(np.abs(values))])
