"""Column model."""

import math

import numpy as np

from soacol import measure

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Pelgrom coefficients of the kit's low-voltage MOS, one device, per sqrt(W L) in um.
# Typed in from the ngspice mismatch parameters of the SG13G2 MOS library (section "ngspice
# mismatch parameters"), which the mismatch model applies as agauss(0, coefficient / sqrt(m l w
# 1e12), 1): a one-sigma gate-series threshold shift (delvto, V um) and mobility factor (factuo,
# 1 um), plus absolute width and length draws (dw, dl, m) that do not scale with area.
PELGROM = {
    "nmos": {"a_vt": 3.9e-3, "a_beta": 0.005, "sigma_w": 4e-9, "sigma_l": 2e-9},
    "pmos": {"a_vt": 2.2e-3, "a_beta": 0.0033, "sigma_w": 4e-9, "sigma_l": 2e-9},
}

# Dose set: gate-series threshold shift (V) and drain-source leakage (A) per device class.
# Each shift is common to both sides of every matched pair and to every mirror's diode and output,
# so the model moves no offset under dose. It moves the follower's current, and so its gain.
DOSE = {
    "input": (-0.030, 30e-9),
    "mirror": (-0.004, 30e-9),
    "pmos": (0.005, 0.0),
}
OTHER_ROWS = 255
BITS = 5


# Source follower

def follower_gain_simple(gm, gmb, gds):
    """A_sf = gm / (gm + gmb + gds), for an ideal sink and no select device."""
    return gm / (gm + gmb + gds)


def follower_gain(gm, gmb, gds, select_gm, select_gmb, select_gds, load_g):
    """Pixel to column line gain of the follower, its select device in triode, and the line's load.

    The follower carries i = gm v_pix - (gm + gmb + gds) v_s, the select device
    i = gds_sel (v_s - v_col) - (gm_sel + gmb_sel) v_col, and the sink and rows i = g_load v_col.
    """
    follower = gm + gmb + gds
    return gm / (load_g + follower * (1.0 + (load_g + select_gm + select_gmb) / select_gds))


def sink_conductance(gm, gmb, gds, cut_gds):
    """Output conductance of the sink over its power-down switch in triode, which degenerates it like a
    cascode: gds cut_gds / (gm + gmb + gds + cut_gds)."""
    return gds * cut_gds / (gm + gmb + gds + cut_gds)


def body_effect(gm, gmb):
    """eta = gmb / gm, the share of the follower's gain lost to its back gate."""
    return gmb / gm


def line_leakage(rows=OTHER_ROWS, leakage=DOSE["input"][1]):
    """Leakage that the follower's channel loses under the dose set. The other rows' leakage enters
    the line and the follower's own leakage bypasses its channel."""
    return (rows + 1) * leakage


def follower_current_dosed(current, rows=OTHER_ROWS, leakage=DOSE["input"][1]):
    """Follower channel current under the dose set, at an unchanged sink current."""
    return current - line_leakage(rows, leakage)


# Charge amplifier

def charge_gain(cs, cf, cp=0.0, a0=math.inf):
    """G = (Cs/Cf) / (1 + (Cs + Cf + Cp) / (A0 Cf))."""
    return (cs / cf) / (1.0 + (cs + cf + cp) / (a0 * cf))


def column_gain(follower, charge):
    """Pixel node to output gain."""
    return follower * charge


# Noise

def ktc_noise(cs, cf, temp_c):
    """Sampled kT/C of Cs and Cf at the output, V rms: sqrt(kT (Cs + Cf)) / Cf."""
    return math.sqrt(BOLTZMANN * (temp_c + KELVIN) * (cs + cf)) / cf


def rail_noise(c_rail, gain, temp_c):
    """Reset rail's kT/C, frozen on pix by two resets a frame apart, at the output, V rms.

    sqrt(2) A sqrt(kT / C_rail): above about 1 kHz the two samples are uncorrelated.
    """
    return math.sqrt(2) * gain * math.sqrt(BOLTZMANN * (temp_c + KELVIN) / c_rail)


def reset_noise(c_pd, gain, temp_c):
    """Photodiode reset noise sqrt(kT / C_pd) referred to the output through the column gain, V rms."""
    return gain * math.sqrt(BOLTZMANN * (temp_c + KELVIN) / c_pd)


# Mismatch

def _area_um2(width, length):
    if width <= 0 or length <= 0:
        raise ValueError(f"device of {width:g} by {length:g} m has no area")
    return width * length * 1e12


def pair_sigma_vt(kind, width, length):
    """Sigma of the threshold difference of a matched pair, V: sqrt(2) A_VT / sqrt(W L)."""
    return math.sqrt(2.0) * PELGROM[kind]["a_vt"] / math.sqrt(_area_um2(width, length))


def pair_sigma_beta(kind, width, length):
    """Sigma of the relative current-factor difference of a matched pair: mobility, width and length."""
    coefficients = PELGROM[kind]
    mobility = coefficients["a_beta"] / math.sqrt(_area_um2(width, length))
    return math.sqrt(2.0) * math.hypot(mobility, coefficients["sigma_w"] / width, coefficients["sigma_l"] / length)


def pair_offset(kind, width, length, gm, current, gm_input):
    """Input-referred offset sigma of one matched pair, V. Its threshold error is referred through
    gm / gm_input, and its current error I sigma_beta through 1 / gm_input."""
    threshold = pair_sigma_vt(kind, width, length) * gm / gm_input
    factor = pair_sigma_beta(kind, width, length) * current / gm_input
    return math.hypot(threshold, factor)


def offset_sigma(pairs, gm_input):
    """Input-referred offset sigma of the OTA, V, from its matched pairs (input pair included).

    Each pair is a mapping with kind, width and length of one side, and that side's gm and current.
    """
    if not pairs:
        raise ValueError("no matched pairs")
    total = sum(pair_offset(pair["kind"], pair["width"], pair["length"], pair["gm"], pair["current"], gm_input) ** 2
                for pair in pairs)
    return math.sqrt(total)


# Trim

def dac_step(offsets):
    """Mean input-referred step per code, V, from the offset at every code."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size != 1 << BITS or not np.all(np.isfinite(offsets)):
        raise ValueError(f"need {1 << BITS} finite offsets, one per code")
    return float((offsets[-1] - offsets[0]) / (offsets.size - 1))


def integration_gain(a0, gm, time, capacitance):
    """Open-loop gain reached after integrating for time into capacitance: A0 (1 - exp(-gm t / (A0 C)))."""
    return a0 * -math.expm1(-gm * time / (a0 * capacitance))


def comparator_referred(sigma, gain):
    """Comparator offset divided by the gain in front of it."""
    return sigma / gain


def search(raw, offsets, gain=1.0, comparator=0.0):
    """Five-step successive approximation on the model, MSB first, for one or many columns.

    raw is each column's offset from mismatch and offsets the offset at every code without it,
    fixed unit on trim_b included. The OTA integrates the offset at the trial code with gain,
    and a decision above the comparator's threshold clears the trial bit.
    Returns the codes and the residual offsets.
    """
    raw = np.atleast_1d(np.asarray(raw, dtype=float))
    comparator = np.broadcast_to(np.asarray(comparator, dtype=float), raw.shape)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size != 1 << BITS:
        raise ValueError(f"need {1 << BITS} offsets, one per code")
    codes = np.zeros(raw.shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = codes | 1 << bit
        over = gain * (raw + offsets[trial]) + comparator > 0
        codes = np.where(over, codes, trial)
    return codes, raw + offsets[codes]


def model_trim(columns, sigma, offsets, gain, comparator_sigma, seed):
    """Raw offsets drawn with sigma, each column's comparator offset with comparator_sigma, then the
    search. Returns raw offsets, codes and residuals, V."""
    generator = np.random.default_rng(seed)
    raw = generator.normal(0.0, sigma, columns)
    comparator = generator.normal(0.0, comparator_sigma, columns)
    codes, residuals = search(raw, offsets, gain, comparator)
    return raw, codes, residuals


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("rms of nothing")
    return float(np.sqrt(np.mean(values ** 2)))


# Transfer

def line_steps(pixel, line, reset_level):
    """Pixel swing below the reset level and the column line's rise when the pixel is reset, from the
    follower's swept dc transfer. Returns both for every swept level at or below the reset level."""
    pixel = np.asarray(pixel, dtype=float)
    line = np.asarray(line, dtype=float)
    if pixel.size != line.size or pixel.size < 3:
        raise ValueError("pixel and line need equal lengths of 3 or more")
    if not pixel.min() <= reset_level <= pixel.max():
        raise ValueError(f"reset level {reset_level:g} V is outside the sweep")
    order = np.argsort(pixel)
    pixel, line = pixel[order], line[order]
    dark = np.interp(reset_level, pixel, line)
    below = pixel <= reset_level
    swing = reset_level - pixel[below]
    order = np.argsort(swing)
    return swing[order], (dark - line[below])[order]


def amplify_linear(step, charge, vref):
    """Output for a line rise of step with a constant charge gain."""
    return vref - charge * np.asarray(step, dtype=float)


def amplify(step, cs, cf, cp, out_levels, input_levels, vref):
    """Output for a line rise of step, with the OTA's own open-loop dc transfer.

    input_levels is the inverting input that holds the output at out_levels. The summing node's
    charge gives Cs (ds - dcol) + Cf (ds - dout) + Cp ds = 0, where ds is the input's move from its
    level at vref. An output that would pass the swept range stops at its end.
    """
    out_levels = np.asarray(out_levels, dtype=float)
    input_levels = np.asarray(input_levels, dtype=float)
    order = np.argsort(out_levels)
    out_levels, input_levels = out_levels[order], input_levels[order]
    if out_levels.size < 3 or not out_levels[0] < vref < out_levels[-1]:
        raise ValueError(f"the swept output does not cover vref {vref:g} V")
    start = np.interp(vref, out_levels, input_levels)
    step = np.atleast_1d(np.asarray(step, dtype=float))

    def residual(out):
        moved = np.interp(out, out_levels, input_levels) - start
        return cf * (out - vref) - (cs + cf + cp) * moved + cs * step

    # Bisect on the output, which the residual rises with
    low = np.full(step.shape, out_levels[0])
    high = np.full(step.shape, out_levels[-1])
    for _ in range(60):
        middle = 0.5 * (low + high)
        above = residual(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def slope_at(x, y, at):
    """Local slope of a sampled curve at x = at, from the neighbouring points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not x[0] < at < x[-1]:
        raise ValueError(f"{at:g} is outside the samples")
    index = int(np.searchsorted(x, at))
    return float((y[index] - y[index - 1]) / (x[index] - x[index - 1]))


def linearity(swing, output, limit_pct=1.0):
    """Linear range (V) and its INL (%), then the INL (%) over the whole transfer."""
    span, inl, _, _ = measure.linear_range(swing, -np.asarray(output), limit_pct)
    return span, inl, measure.inl_pct(swing, -np.asarray(output))
