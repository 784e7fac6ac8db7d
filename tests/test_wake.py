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


def write_wake(path, ready_at, step=1e-9):
    """A wake record: pd falls at 1 us, the row from 7.5 us is released at ready_at, its reset edge is at 9.7 us."""
    time = np.arange(0, 11.5e-6, step)
    edge = 9.7e-6
    pix = np.where(time < edge, 0.8, 0.95)
    out = np.where(time < edge, 0.7502, 0.75 - GAIN * 0.15 + 0.3 * np.exp(-(time - edge) / TAU))
    ready = np.zeros_like(time) if ready_at is None else np.clip((time - ready_at) / 1e-9, 0, 1) * 1.2
    lines = [" time v(out) v(vref) v(pix) v(ready)"]
    lines += [f" {t:.9e} {o:.9e} 0.75 {p:.9e} {r:.9e}" for t, o, p, r in zip(time, out, pix, ready)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_wake(path, window=("10.7u", "11.1u")):
    from soacol import post

    return post.main(["wake", str(path), "--out", "v(out)", "--ref", "v(vref)", "--pix", "v(pix)",
                      "--ready", "v(ready)", "--pd-fall", "1u", "--row", "7.5u", "--sample", "8.5u",
                      "--edge", "9.7u", "--end", "11.4u", "--bias-end", "2u", "--window", *window])


def printed(capsys):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("ready_at", [7.502e-6, 8.1e-6])
def test_wake_times_the_row_and_its_sample(tmp_path, capsys, ready_at):
    assert run_wake(write_wake(tmp_path / "wake.data", ready_at)) == 0
    figures = printed(capsys)
    assert figures["wake_us"] == pytest.approx(8.7 + 1e6 * TAU * math.log(0.3 / BAND), rel=0.002)
    assert figures["sample_us"] == pytest.approx(10.1)
    assert figures["wake_offset_mv"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("ready_at", [3.502e-6, 8.6e-6, None])
def test_wake_fails_when_the_timed_row_is_not_the_first_released(tmp_path, capsys, ready_at):
    assert run_wake(write_wake(tmp_path / "wake.data", ready_at)) == 1
    assert capsys.readouterr().out == ""


def test_wake_gives_no_sample_before_out_settles(tmp_path, capsys):
    assert run_wake(write_wake(tmp_path / "wake.data", 7.502e-6), window=("9.8u", "11.1u")) == 0
    figures = printed(capsys)
    assert "sample_us" not in figures and "wake_us" in figures


@pytest.mark.parametrize("window", [("11.1u", "10.7u"), ("9.6u", "11.1u")])
def test_wake_refuses_a_window_out_of_order(tmp_path, capsys, window):
    assert run_wake(write_wake(tmp_path / "wake.data", 7.502e-6), window=window) == 1


def test_wake_needs_the_ready_column(tmp_path):
    path = write_wake(tmp_path / "wake.data", 7.502e-6)
    path.write_text(path.read_text().replace("v(ready)", "v(other)", 1))
    assert run_wake(path) == 1
