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


def write_row(path, time, out, pix):
    lines = [" time v(out) v(pix)"]
    lines += [f" {t:.9e} {o:.9e} {p:.9e}" for t, o, p in zip(time, out, pix)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("drift", [0.0, 5e3])
def test_settle_post_tracks_the_pixel(tmp_path, drift, capsys):
    from soacol import post

    time, out, pix, edge, end = row(drift)
    path = tmp_path / "settle.data"
    write_row(path, time[::10], out[::10], pix[::10])
    assert post.main(["settle", str(path), "--signal", "v(out)", "--pix", "v(pix)",
                      "--step", f"{edge}", "--sample", "0.9u", "--end", f"{end}"]) == 0
    figure = float(capsys.readouterr().out.split("=")[1])
    band = 1e-3 * abs(np.interp(end, time, out) - np.interp(edge, time, out))
    assert figure == pytest.approx(1e9 * TAU * math.log(0.3 / band), rel=0.05)


def test_settle_post_needs_the_sample_time(tmp_path):
    from soacol import post

    time, out, pix, edge, end = row(0.0)
    path = tmp_path / "settle.data"
    write_row(path, time[::10], out[::10], pix[::10])
    assert post.main(["settle", str(path), "--signal", "v(out)", "--pix", "v(pix)", "--step", f"{edge}"]) == 1
