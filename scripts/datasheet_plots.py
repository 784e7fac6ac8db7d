#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soacol import measure, post, wrdata  # noqa: E402

CONFIG = "signoff/soacol.toml"
OUT = ROOT / "build/datasheet"
DOC = ROOT / "doc"
SAMPLES = 20
DRAWN = ["soacol_ota", "soacol_sc", "soacol_dac"]
SCRIPT = "scripts/datasheet_plots.py"
PLOTS = ["transfer", "settling", "wake", "offset", "core"]


class PlotError(Exception):
    pass


def note(text):
    print(f"datasheet_plots: {text}", flush=True)


def simulate(bench, corner, samples=0, cores=1):
    """Run one bench through signoff sim into its own folder and return that folder."""
    folder = OUT / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "--out", str(folder), "-j", str(cores)]
    note("running " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise PlotError(f"signoff sim {bench} at {corner} failed, see {OUT}/{bench}_{corner}.log")
    return folder / "spec" / bench


def footer(figure, run):
    figure.text(0.01, 0.005, f"{SCRIPT}; {run}", fontsize=6, color="0.4", ha="left", va="bottom")


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    note(f"wrote {path}")


def plot_transfer(folder):
    """Row readouts of the INL bench at ss_cold, with the deviation from the line over the linear range."""
    path = folder / "ss_cold" / "inl.data"
    args = post.parser().parse_args(["inl", str(path), "--pix", "v(pix)", "--out", "v(out)", "--rows", "13"])
    data = wrdata.read(path, [args.pix, args.out])
    pix, out = post.row_readouts(data, path, args)
    order = np.argsort(pix)
    pix, out = pix[order], out[order]
    span, inl, low, high = measure.linear_range(pix, out, limit_pct=1.0)

    # Fit the line over the linear range
    inside = (pix >= low) & (pix <= high)
    slope, offset = np.polyfit(pix[inside], out[inside], 1)
    deviation = 100 * (out - (slope * pix + offset)) / (out[inside].max() - out[inside].min())

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(1e3 * pix, 1e3 * out, "o-", ms=3)
    top.set_ylabel("output swing (mV)")
    top.set_title(f"Transfer at ss_cold: gain {slope:.3f}, linear range {1e3 * span:.0f} mV, INL {inl:.3f} %")
    bottom.plot(1e3 * pix[inside], deviation[inside], "o-", ms=3, label="linear range")
    bottom.plot(1e3 * pix[~inside], deviation[~inside], "x", ms=4, label="outside")
    bottom.axhline(1, color="0.6", lw=0.8, ls="--")
    bottom.axhline(-1, color="0.6", lw=0.8, ls="--")
    bottom.set_ylim(-2, 2)
    bottom.set_xlabel("pixel swing (mV)")
    bottom.set_ylabel("INL (% of span)")
    bottom.legend(fontsize=7)
    footer(figure, "signoff sim inl at ss_cold (1.08 V, -40 C), schematic cells with the extracted core")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, "plot_transfer.png")


def plot_settling(folder):
    """The full-range step of the settling bench at tt, tracked against its pixel as the bench is."""
    path = folder / "tt" / "settle.data"
    data = wrdata.read(path, ["v(out)", "v(pix)"])
    time, out, pix = post.time_scale(data, path), data["v(out)"], data["v(pix)"]
    sample, step_at, end = 1.19e-6, 1.4e-6, 3.79e-6

    # Follow the pixel's drift with the row's gain, as the settling bench's post does
    step = abs(float(np.interp(end, time, out)) - float(np.interp(step_at, time, out)))
    band = 1e-3 * step
    settle = post.tracking_time(time, out, pix, sample, step_at, end, band)
    _, late, error, _ = post.tracking_error(time, out, pix, sample, step_at, end)
    window = (time > step_at - 0.2e-6) & (time < end)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(1e9 * (time[window] - step_at), out[window])
    top.set_ylabel("out (V)")
    top.set_title(f"Full-range step into 1 pF at tt: within 0.1 % after {1e9 * settle:.0f} ns")
    bottom.plot(1e9 * (late - step_at), 1e3 * error)
    bottom.axhline(1e3 * band, color="0.6", lw=0.8, ls="--")
    bottom.axhline(-1e3 * band, color="0.6", lw=0.8, ls="--")
    bottom.set_ylim(-5e3 * band, 5e3 * band)
    bottom.axvline(1e9 * settle, color="C3", lw=0.8)
    bottom.set_xlabel("time after the pixel reset edge (ns)")
    bottom.set_ylabel("error against the pixel (mV)")
    footer(figure, "signoff sim settle at tt, schematic cells with the extracted core")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, "plot_settling.png")


def plot_wake(folder):
    """The column bench at tt: pd, the search's code, cal, ready and the output."""
    path = folder / "tt" / "column.data"
    bits = [f"v(xcolumn.trim{bit})" for bit in range(5)]
    names = ["v(out)", "v(vref)", "v(pd)", "v(xcolumn.cal)", "v(xcolumn.strobe)", "v(ready)"] + bits
    data = wrdata.read(path, names)
    time = 1e6 * post.time_scale(data, path)
    vdd = float(np.max(data["v(pd)"]))
    code = sum((data[name] > vdd / 2).astype(int) << bit for bit, name in enumerate(bits))
    pd_fall = time[np.flatnonzero(data["v(pd)"] < vdd / 2)[0]]

    figure, axes = plt.subplots(3, 1, figsize=(6.5, 6), sharex=True)
    axes[0].plot(time, data["v(out)"], label="out")
    axes[0].plot(time, data["v(vref)"], lw=0.8, label="vref")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="lower left")
    axes[0].set_title(f"Wake at tt: pd falls at {pd_fall:.2f} us, first settled row after ready")
    axes[1].step(time, code, where="post")
    axes[1].set_ylabel("trim code")
    axes[1].set_ylim(-1, 32)
    for offset, name, label in ((0, "v(pd)", "pd"), (1.5, "v(xcolumn.cal)", "cal"),
                                (3, "v(xcolumn.strobe)", "strobe"), (4.5, "v(ready)", "ready")):
        axes[2].plot(time, offset + data[name] / vdd, label=label)
        axes[2].text(time[-1], offset + 0.3, label, fontsize=7, ha="right")
    axes[2].set_yticks([])
    axes[2].set_xlabel("time (us)")
    footer(figure, "signoff sim column at tt, controller in d_cosim, schematic cells with the extracted core")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, "plot_wake.png")


def read_figures(path):
    text = path.read_text()
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = ([-+\d.eE]+)$", text)}


def plot_offset(trim_folder, model_folder):
    """Offset before and after the trim over the mismatch samples, against the model's sigma."""
    raw, trimmed = [], []
    for sample in range(1, SAMPLES + 1):
        log = trim_folder / f"tt_sample_{sample}" / "command.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        figures = read_figures(log)
        if "raw_offset_mv" not in figures or "offset_mv" not in figures:
            raise PlotError(f"{log} has no offset figures")
        raw.append(figures["raw_offset_mv"])
        trimmed.append(figures["offset_mv"])
    model = read_figures(model_folder / "tt" / "command.log")
    if "offset_sigma_mv" not in model:
        raise PlotError("the model bench printed no offset_sigma_mv")
    sigma = model["offset_sigma_mv"]

    figure, axis = plt.subplots(figsize=(6, 3.6))
    samples = np.arange(1, SAMPLES + 1)
    axis.plot(samples, raw, "o", label="before trim, magnitude")
    axis.plot(samples, trimmed, "s", label="after trim, magnitude")
    axis.axhline(2, color="C3", lw=0.8, ls="--", label="limit after trim")
    axis.axhline(sigma, color="0.5", lw=0.8, ls=":", label=f"model sigma {sigma:.2f} mV")
    axis.axhline(3 * sigma, color="0.5", lw=0.8, ls="-.", label="model 3 sigma")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("input-referred offset (mV)")
    axis.set_xticks(samples)
    axis.set_title(f"Offset at tt over {SAMPLES} samples: worst {max(trimmed):.2f} mV after trim")
    axis.legend(fontsize=7)
    footer(figure, f"signoff sim trim at tt, {SAMPLES} samples, and model at tt; schematic cells with the extracted core")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "plot_offset.png")


def plot_core():
    """The three drawn cells side by side."""
    python = os.environ.get("PYTHON_EXE", "python3")
    done = subprocess.run([python, "scripts/layout_png.py", *DRAWN], cwd=ROOT)
    if done.returncode:
        raise PlotError("scripts/layout_png.py failed")
    figure, axes = plt.subplots(1, len(DRAWN), figsize=(9, 3.4))
    for axis, cell in zip(axes, DRAWN):
        axis.imshow(plt.imread(DOC / f"layout_{cell}.png"))
        axis.set_title(cell, fontsize=9)
        axis.axis("off")
    footer(figure, "scripts/layout_png.py on build/layout/*.gds from make layouts")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "plot_core.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--cores", type=int, default=4, help="cores for the mismatch samples")
    parser.add_argument("--only", nargs="*", choices=PLOTS, help="plots to make")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    chosen = args.only or PLOTS
    try:
        # Simulate and plot
        if "transfer" in chosen:
            plot_transfer(simulate("inl", "ss_cold"))
        if "settling" in chosen:
            plot_settling(simulate("settle", "tt"))
        if "wake" in chosen:
            plot_wake(simulate("column", "tt"))
        if "offset" in chosen:
            plot_offset(simulate("trim", "tt", samples=SAMPLES, cores=args.cores), simulate("model", "tt"))
        if "core" in chosen:
            plot_core()
    except (PlotError, ValueError, KeyError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
