"""Tests of the column model and its bench's readers."""

import importlib.util
import math
import sys

import numpy as np
import pytest

from conftest import ROOT
from soacol import model

CASES = ROOT / "tests/cases"
STEP = 1e-3
CODES = STEP * (np.arange(32) - 16)


def bench():
    # Load benches/model.py under its own name, since soacol.model already holds "model"
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(name):
    return (CASES / name).read_text()


# Check the follower

def test_follower_gain_simple():
    # 200 / (200 + 20 + 5)
    assert model.follower_gain_simple(200e-6, 20e-6, 5e-6) == pytest.approx(0.888889, rel=1e-5)


def test_follower_gain_with_select_and_load():
    # 200 / (10 + 225 (1 + (10 + 50 + 10) / 6000)) = 200 / 237.625
    gain = model.follower_gain(200e-6, 20e-6, 5e-6, 50e-6, 10e-6, 6e-3, 10e-6)
    assert gain == pytest.approx(0.841662, rel=1e-5)


def test_follower_gain_catches_a_swapped_body_term():
    right = model.follower_gain(200e-6, 20e-6, 5e-6, 50e-6, 10e-6, 6e-3, 10e-6)
    swapped = model.follower_gain(200e-6, -20e-6, 5e-6, 50e-6, 10e-6, 6e-3, 10e-6)
    assert swapped != pytest.approx(right, rel=1e-3)


def test_follower_gain_reduces_to_the_simple_form():
    # An ideal select device and sink leave gm / (gm + gmb + gds)
    assert model.follower_gain(200e-6, 20e-6, 5e-6, 0.0, 0.0, 1e6, 0.0) == pytest.approx(200 / 225, rel=1e-9)


def test_sink_conductance_over_its_switch():
    # 12u * 5m / (400u + 50u + 12u + 5m) = 6e-8 / 5.462e-3
    assert model.sink_conductance(400e-6, 50e-6, 12e-6, 5e-3) == pytest.approx(10.9850e-6, rel=1e-4)


def test_dosed_follower_current():
    # 25 uA less 256 leakages of 30 nA
    assert model.line_leakage() == pytest.approx(7.68e-6, rel=1e-9)
    assert model.follower_current_dosed(25e-6) == pytest.approx(17.32e-6, rel=1e-9)


# Check the charge amplifier and noise

def test_charge_gain_with_finite_gain():
    # 2.2 / (1 + 1.8 / (200 * 0.5)) = 2.2 / 1.018
    assert model.charge_gain(1.1e-12, 0.5e-12, 0.2e-12, 200) == pytest.approx(2.161100, rel=1e-5)
    assert model.charge_gain(1.1e-12, 0.5e-12) == pytest.approx(2.2, rel=1e-12)


def test_charge_gain_catches_a_halved_gain():
    assert model.charge_gain(1.1e-12, 0.5e-12, 0.2e-12, 100) != pytest.approx(2.161100, rel=1e-3)


def test_column_gain():
    assert model.column_gain(0.83, 2.15) == pytest.approx(1.7845, rel=1e-9)


def test_ktc_noise():
    # kT at 300.15 K is 4.14402e-21 J; sqrt(4.14402e-21 * 1.6p) / 0.5p = 162.85 uV
    assert model.ktc_noise(1.1e-12, 0.5e-12, 27) == pytest.approx(162.85e-6, rel=1e-4)


def test_reset_noise():
    # 2 * sqrt(4.14402e-21 / 30f) = 2 * 371.66 uV
    assert model.reset_noise(30e-15, 2.0, 27) == pytest.approx(743.33e-6, rel=1e-4)


def test_rail_noise():
    # sqrt(2) * 1.77 * sqrt(4.14402e-21 / 5p) = sqrt(2) * 1.77 * 28.789 uV
    assert model.rail_noise(5e-12, 1.77, 27) == pytest.approx(72.064e-6, rel=1e-4)


def test_noise_catches_a_swapped_capacitor():
    assert model.ktc_noise(0.5e-12, 1.1e-12, 27) != pytest.approx(162.85e-6, rel=1e-2)


# Check the mismatch

def test_pair_threshold_sigma():
    # sqrt(2) 3.9 mV / sqrt(40) and sqrt(2) 2.2 mV / sqrt(76.8)
    assert model.pair_sigma_vt("nmos", 20e-6, 2e-6) == pytest.approx(0.87207e-3, rel=1e-4)
    assert model.pair_sigma_vt("pmos", 19.2e-6, 4e-6) == pytest.approx(0.35502e-3, rel=1e-4)


def test_pair_beta_sigma():
    # sqrt(2) hypot(0.005 / sqrt(40), 4n / 20u, 2n / 2u) = sqrt(2) sqrt(6.25e-7 + 4e-8 + 1e-6)
    assert model.pair_sigma_beta("nmos", 20e-6, 2e-6) == pytest.approx(1.82483e-3, rel=1e-4)


def test_offset_sigma_of_the_input_pair():
    # hypot(0.87207 mV, 1.82483e-3 * 5u / 100u)
    pairs = [{"kind": "nmos", "width": 20e-6, "length": 2e-6, "gm": 100e-6, "current": 5e-6}]
    assert model.offset_sigma(pairs, 100e-6) == pytest.approx(0.87683e-3, rel=1e-4)


def test_offset_sigma_refers_the_mirror_through_its_gm():
    # Mirror 4/2 um at half the input's gm: hypot(1.95 mV * 0.5, 3.2016e-3 * 0.05) = 0.98805 mV,
    # then hypot with the input pair's 0.87683 mV
    pairs = [{"kind": "nmos", "width": 20e-6, "length": 2e-6, "gm": 100e-6, "current": 5e-6},
             {"kind": "nmos", "width": 4e-6, "length": 2e-6, "gm": 50e-6, "current": 5e-6}]
    assert model.offset_sigma(pairs, 100e-6) == pytest.approx(1.32101e-3, rel=1e-4)
    pairs[1]["gm"] = 100e-6
    assert model.offset_sigma(pairs, 100e-6) != pytest.approx(1.32101e-3, rel=1e-2)


def test_offset_sigma_needs_pairs_and_area():
    with pytest.raises(ValueError):
        model.offset_sigma([], 100e-6)
    with pytest.raises(ValueError):
        model.pair_sigma_vt("nmos", 0.0, 2e-6)


# Check the trim

def test_dac_step():
    assert model.dac_step(CODES) == pytest.approx(STEP, rel=1e-9)
    with pytest.raises(ValueError):
        model.dac_step(CODES[:31])


def test_integration_gain():
    # gm t / C = 13.333, so 170 (1 - exp(-13.333 / 170)) = 12.824
    assert model.integration_gain(170, 100e-6, 200e-9, 1.5e-12) == pytest.approx(12.824, rel=1e-4)
    assert model.integration_gain(1e9, 100e-6, 200e-9, 1.5e-12) == pytest.approx(13.333, rel=1e-4)


def test_comparator_referred():
    assert model.comparator_referred(2.25e-3, 12.5) == pytest.approx(0.18e-3, rel=1e-9)


def test_search_truncates_towards_negative():
    # +3.4 mV needs -3.4 codes of 1 mV: code 12 leaves -0.6 mV; -3.4 mV gives code 19 and -0.4 mV
    codes, residuals = model.search([3.4e-3, -3.4e-3], CODES)
    assert list(codes) == [12, 19]
    assert residuals == pytest.approx([-0.6e-3, -0.4e-3], abs=1e-12)


def test_search_stops_at_the_ends():
    codes, residuals = model.search([20e-3, -20e-3], CODES)
    assert list(codes) == [0, 31]
    assert residuals == pytest.approx([4e-3, -5e-3], abs=1e-12)


def test_search_divides_the_comparator_offset_by_the_gain():
    # From +3.4 mV, a 2 mV comparator offset keeps codes whose offset is below -2 mV (code 10) at
    # gain 1, below -0.2 mV at gain 10 (code 12), and below +2 mV with its sign swapped (code 14)
    assert model.search([3.4e-3], CODES, 1.0, 2e-3)[0][0] == 10
    assert model.search([3.4e-3], CODES, 10.0, 2e-3)[0][0] == 12
    assert model.search([3.4e-3], CODES, 1.0, -2e-3)[0][0] == 14


def test_model_trim_is_seeded_and_within_one_step():
    first = model.model_trim(256, 1.5e-3, CODES, 12.0, 0.0, 3)
    second = model.model_trim(256, 1.5e-3, CODES, 12.0, 0.0, 3)
    assert np.array_equal(first[2], second[2])
    assert np.all(first[2] < 0) and np.all(first[2] >= -STEP)
    # Uniform over one step below zero: rms step / sqrt(3)
    assert model.rms(first[2]) == pytest.approx(STEP / math.sqrt(3), rel=0.1)


def test_rms():
    assert model.rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5), rel=1e-12)
    with pytest.raises(ValueError):
        model.rms([])


# Check the transfer

def test_line_steps_of_a_linear_follower():
    pixel = np.linspace(0.5, 1.1, 61)
    swing, step = model.line_steps(pixel, 0.8 * pixel - 0.3, 1.0)
    assert swing[0] == pytest.approx(0.0, abs=1e-12)
    assert swing[-1] == pytest.approx(0.5, abs=1e-12)
    assert step == pytest.approx(0.8 * swing, abs=1e-12)
    with pytest.raises(ValueError):
        model.line_steps(pixel, pixel, 1.2)


def test_amplify_matches_the_charge_gain_for_a_linear_ota():
    # An OTA of gain 200 has its input at vref - (out - vref) / 200, so a 0.1 V line rise gives
    # 0.75 - 0.1 * 2.161100 = 0.533890 V
    out = np.linspace(0.1, 1.1, 201)
    inputs = 0.75 - (out - 0.75) / 200
    result = model.amplify([0.1], 1.1e-12, 0.5e-12, 0.2e-12, out, inputs, 0.75)
    assert result[0] == pytest.approx(0.533890, abs=1e-6)
    assert result[0] == pytest.approx(model.amplify_linear(0.1, model.charge_gain(1.1e-12, 0.5e-12, 0.2e-12, 200), 0.75),
                                      abs=1e-6)


def test_amplify_stops_at_the_swing():
    out = np.linspace(0.2, 1.1, 91)
    inputs = 0.75 - (out - 0.75) / 1e4
    assert model.amplify([0.5], 1.1e-12, 0.5e-12, 0.0, out, inputs, 0.75)[0] == pytest.approx(0.2, abs=1e-9)


def test_linearity_finds_the_knee():
    swing = np.arange(41) * 0.01
    output = 0.75 - 2 * np.minimum(swing, 0.3) - 0.4 * np.maximum(swing - 0.3, 0)
    span, inl, whole = model.linearity(swing, output)
    assert span == pytest.approx(0.31, abs=0.011)
    assert whole > 1.0


def test_slope_at():
    x = np.linspace(0, 1, 11)
    assert model.slope_at(x, 3 * x + 1, 0.55) == pytest.approx(3.0, rel=1e-12)
    with pytest.raises(ValueError):
        model.slope_at(x, x, 1.5)


# Check the bench's readers

def test_capacitors_extracted():
    found = bench().capacitors(case("model_sc_extracted.spice"))
    assert (found["cs_units"], found["cf_units"]) == (3, 2)
    assert found["width"] == pytest.approx(8.11e-6)
    assert found["cs_wire"] == pytest.approx(1.5e-15)
    assert found["cf_wire"] == pytest.approx(0.25e-15)
    assert found["sum_wire"] == pytest.approx(2.5e-15)


def test_capacitors_schematic():
    found = bench().capacitors(case("model_sc_schematic.spice"))
    assert (found["cs_units"], found["cf_units"]) == (11, 5)


def test_capacitors_missing_fail():
    with pytest.raises(ValueError, match="cap_cmim"):
        bench().capacitors(case("model_sc_no_cmim.spice"))
    with pytest.raises(ValueError, match="differ in size"):
        bench().capacitors(case("model_sc_mixed_units.spice"))
    with pytest.raises(ValueError, match="no complete subcircuit"):
        bench().capacitors(case("model_ota.spice"))


def test_pairs_from_connections():
    module = bench()
    found = module.pair_devices(case("model_ota.spice"), "soacol_ota", module.OTA_PAIRS["input"])
    assert [sum(device["width"] for device in side) for side in found] == pytest.approx([10e-6, 10e-6])
    mirror = module.pair_devices(case("model_ota.spice"), "soacol_ota", module.OTA_PAIRS["mirror"])
    assert [device["name"] for side in mirror for device in side] == ["x10", "x11"]


def test_pairs_missing_fail():
    module = bench()
    with pytest.raises(ValueError, match="gate mirror"):
        module.pair_devices(case("model_ota_no_mirror.spice"), "soacol_ota", module.OTA_PAIRS["mirror"])


def test_numbers_with_suffixes():
    number = bench().number
    assert number("8.11u") == pytest.approx(8.11e-6)
    assert number("1meg") == pytest.approx(1e6)
    assert number("2.5e-15") == pytest.approx(2.5e-15)
    with pytest.raises(ValueError):
        number("u8")


def test_missing_measure_fails():
    need = bench().need
    with pytest.raises(SystemExit, match="open_loop_gain"):
        need({"offset_code0": 1e-3}, ["open_loop_gain"], "amplifier")
    with pytest.raises(SystemExit, match="open_loop_gain"):
        need({"open_loop_gain": float("nan")}, ["open_loop_gain"], "amplifier")
    assert need({"open_loop_gain": 170.0}, ["open_loop_gain"], "amplifier") == {"open_loop_gain": 170.0}


def test_garbled_sweep_fails():
    module = bench()
    with pytest.raises(SystemExit, match="not finite"):
        module.read_sweep(CASES / "model_transfer_garbled.txt", ["v(pix)", "v(col)"])
    with pytest.raises(SystemExit, match="no such file"):
        module.read_sweep(CASES / "model_absent.txt", ["v(pix)", "v(col)"])


def test_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        bench().main()
