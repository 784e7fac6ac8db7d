"""Wake timing against a drifting pixel."""

import math

import numpy as np
import pytest

from soacol.post import tracking_time

GAIN = 1.8
TAU = 50e-9
BAND = 0.37e-3


def row(drift):
    """A row whose pixel drifts after its reset edge at 1 us, and whose output settles with TAU."""
    time = np.linspace(0, 3e-6, 30001)
    edge, end = 1e-6, 2.9e-6
    pix = np.where(time < edge, 1.0, 1.2 - drift * (time - edge))
    out_final = 0.75 - GAIN * (pix[-1] - 1.0)
    ideal = out_final - GAIN * (pix - pix[np.argmin(np.abs(time - end))])
    out = np.where(time < edge, 0.75, ideal + 0.3 * np.exp(-(time - edge) / TAU))
    return time, out, pix, edge, end


@pytest.mark.parametrize("drift", [0.0, 5e3, -5e3])
def test_tracking_time_ignores_pixel_drift(drift):
    time, out, pix, edge, end = row(drift)
    expected = TAU * math.log(0.3 / BAND)
    assert tracking_time(time, out, pix, 0.9e-6, edge, end, BAND) == pytest.approx(expected, rel=0.02)


def test_tracking_time_fails_when_never_settled():
    time, out, pix, edge, end = row(0.0)
    out = out + 0.01 * np.sin(2 * np.pi * 5e6 * time)
    with pytest.raises(ValueError):
        tracking_time(time, out, pix, 0.9e-6, edge, end, BAND)
