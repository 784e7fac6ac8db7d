"""Tests of the wrdata reader and the post step."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from soacol import wrdata

ROOT = Path(__file__).resolve().parents[1]

GOOD = """\
 time            v(out)          pix
 0.00000000e+00  6.00000000e-01  1.00000000e-01
 1.00000000e-09  6.01500000e-01  1.50000000e-01
 2.00000000e-09  6.03000000e-01  2.00000000e-01
"""

GARBLED = {
    "empty": "",
    "blank lines only": "\n  \n",
    "missing header": " 0.0 0.6 0.1\n 1.0 0.7 0.2\n 2.0 0.8 0.3\n",
    "repeated scale": " time v(out) time pix\n 0 0.6 0 0.1\n 1 0.7 1 0.2\n",
    "ragged row": " time v(out) pix\n 0 0.6 0.1\n 1 0.7\n 2 0.8 0.3\n",
    "long row": " time v(out) pix\n 0 0.6 0.1\n 1 0.7 0.2 0.3\n",
    "nan": " time v(out) pix\n 0 0.6 0.1\n 1 nan 0.2\n",
    "inf": " time v(out) pix\n 0 0.6 0.1\n 1 -inf 0.2\n",
    "text in a number": " time v(out) pix\n 0 0.6 0.1\n 1 0.7V 0.2\n",
    "header only": " time v(out) pix\n",
    "one row": " time v(out) pix\n 0 0.6 0.1\n",
}


def write(tmp_path, text, name="bench.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def post(*args):
    return subprocess.run(
        [sys.executable, "-m", "soacol.post", *map(str, args)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=30,
    )


def figures(stdout):
    lines = [line.split("=") for line in stdout.splitlines() if "=" in line]
    return {name.strip(): float(value) for name, value in lines}


# Read good files

def test_read_good_file(tmp_path):
    data = wrdata.read(write(tmp_path, GOOD))
    assert list(data) == ["time", "v(out)", "pix"]
    assert data["v(out)"].dtype == np.float64
    np.testing.assert_array_equal(data["pix"], [0.1, 0.15, 0.2])
    np.testing.assert_array_equal(data["time"], [0.0, 1e-9, 2e-9])


def test_read_selected_names_keeps_the_scale(tmp_path):
    data = wrdata.read(write(tmp_path, GOOD), ["pix"])
    assert list(data) == ["time", "pix"]


# Reject garbled files

@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_raises(tmp_path, case):
    with pytest.raises(ValueError):
        wrdata.read(write(tmp_path, GARBLED[case]))


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")


def test_missing_name_raises(tmp_path):
    with pytest.raises(ValueError, match="v\\(in\\)"):
        wrdata.read(write(tmp_path, GOOD), ["v(out)", "v(in)"])


# Run the post step

def test_post_offset_at_a_time(tmp_path):
    path = write(tmp_path, " time v(out) v(ref)\n 0 0.61 0.6\n 1e-6 0.6015 0.6\n 2e-6 0.59 0.6\n")
    result = post("offset", path, "--out", "v(out)", "--ref", "v(ref)", "--at", "1.1e-6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["offset_mv"] == pytest.approx(1.5, rel=1e-6)


def test_post_settle(tmp_path):
    t = np.linspace(0.0, 2e-6, 4001)
    v = 0.2 + 0.8 * (1.0 - np.exp(-np.clip(t - 0.5e-6, 0.0, None) / 100e-9))
    rows = "".join(f" {time:.9e} {value:.9e}\n" for time, value in zip(t, v))
    path = write(tmp_path, " time v(out)\n" + rows)
    result = post("settle", path, "--signal", "v(out)", "--step", "0.5e-6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_ns"] == pytest.approx(100 * np.log(1000), rel=0.01)


def test_post_inl(tmp_path):
    # Bow the line by x**2 - 0.4, which the fit cannot absorb on this grid
    pix = np.linspace(0.1, 0.3, 11)
    unit = (pix - 0.2) / 0.1
    out = 0.5 + 1.8 * pix + 1e-3 * (unit**2 - 0.4)
    rows = "".join(f" {index} {level:.12e} {value:.12e}\n" for index, (level, value) in enumerate(zip(pix, out)))
    path = write(tmp_path, " index pix v(out)\n" + rows)
    result = post("inl", path, "--pix", "pix", "--out", "v(out)", "--span", "0.2")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["range_mv"] == pytest.approx(200.0, rel=1e-6)
    assert printed["inl_pct"] == pytest.approx(100 * 0.6e-3 / 0.36, rel=1e-6)


def test_post_bad_file_prints_no_figure(tmp_path):
    path = write(tmp_path, GARBLED["ragged row"])
    result = post("offset", path, "--out", "v(out)", "--ref", "pix")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "fields" in result.stderr


def test_post_uncovered_span_prints_no_figure(tmp_path):
    pix = np.linspace(0.1, 0.2, 11)
    rows = "".join(f" {index} {level:.9e} {2 * level:.9e}\n" for index, level in enumerate(pix))
    path = write(tmp_path, " index pix v(out)\n" + rows)
    result = post("inl", path, "--pix", "pix", "--out", "v(out)", "--span", "0.2")
    assert result.returncode != 0
    assert "=" not in result.stdout
