"""Post step for the column benches."""

import argparse
import re
import sys

import numpy as np

from soacol import measure, wrdata

MIN_READOUTS = 11

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(f|p|n|u|meg|m|k|g)?", re.IGNORECASE)


def spice_number(text):
    """Float that also takes a SPICE scale suffix (1u, 0.5n, 2meg)."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if match is None:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    value, suffix = match.groups()
    return float(value) * SCALES[suffix.lower()] if suffix else float(value)


def note(text):
    print(f"soacol.post: {text}", file=sys.stderr)


def time_scale(data, path):
    scale = next(iter(data))
    if scale != "time":
        raise ValueError(f"{path}: scale is {scale!r}, a transient with 'time' is needed")
    return data[scale]


def row_readouts(data, path, args):
    """Pixel input and output swing of each row, sampled at fixed times in the row."""
    time = time_scale(data, path)
    def at(name, moment):
        return np.interp(moment, time, data[name])
    starts = np.arange(args.rows) * args.period
    pix = at(args.pix, starts + args.level_at) - at(args.pix, starts + args.sample_at)
    out = at(args.out, starts + args.sample_at) - at(args.out, starts + args.amplified_at)
    return pix, out


def run_inl(args):
    data = wrdata.read(args.file, [args.pix, args.out])
    if args.rows:
        pix, out = row_readouts(data, args.file, args)
    else:
        pix, out = data[args.pix], data[args.out]
    if pix.size < MIN_READOUTS:
        raise ValueError(f"{args.file}: {pix.size} readouts, at least {MIN_READOUTS} are needed")
    note(f"{pix.size} readouts, pixel {pix.min():.4f} V to {pix.max():.4f} V")

    # Find the linear range at 1 %
    span, range_inl, low, high = measure.linear_range(pix, out, limit_pct=1.0)
    note(f"linear range {low:.4f} V to {high:.4f} V, INL {range_inl:.4f} %")

    # Take the best INL over the required span
    inl, low, high = measure.inl_over(pix, out, args.span)
    note(f"INL over {args.span:g} V from {low:.4f} V to {high:.4f} V")
    return {"range_mv": 1e3 * span, "inl_pct": inl}


def run_settle(args):
    names = [args.signal] + ([args.pix] if args.pix else [])
    data = wrdata.read(args.file, names)
    time = time_scale(data, args.file)
    note(f"{time.size} samples, step at {args.step:g} s")
    if not args.pix:
        settle = measure.settling_time(
            time, data[args.signal], args.step, tolerance=args.tolerance, t_final=args.end
        )
        return {"settle_ns": 1e9 * settle}

    # Time the output against its own pixel, whose level moves after the reset
    if args.sample is None or args.end is None:
        raise ValueError("--pix needs --sample and --end")
    out = data[args.signal]
    step = abs(float(np.interp(args.end, time, out)) - float(np.interp(args.step, time, out)))
    band = args.tolerance * step
    note(f"step {1e3 * step:.2f} mV, band {1e3 * band:.3f} mV, output tracked against its pixel")
    settle = tracking_time(time, out, data[args.pix], args.sample, args.step, args.end, band)
    return {"settle_ns": 1e9 * settle}


def run_offset(args):
    data = wrdata.read(args.file, [args.out, args.ref])
    out, ref = data[args.out], data[args.ref]

    # Pick the sample nearest the requested time
    if args.at is not None:
        time = time_scale(data, args.file)
        index = int(np.argmin(np.abs(time - args.at)))
        note(f"offset at sample {index}, t = {time[index]:g} s")
        out, ref = out[index], ref[index]
    else:
        note(f"offset averaged over {out.size} samples")
    return {"offset_mv": measure.offset_mv(out, ref)}


def run_recover(args):
    data = wrdata.read(args.file, [args.signal])
    time = time_scale(data, args.file)
    signal = data[args.signal]
    before = time < args.at
    if not before.any() or time[-1] <= args.at:
        raise ValueError(f"{args.file}: the record does not span {args.at:g} s")
    level = signal[before][-1]
    outside = np.nonzero((time > args.at) & (np.abs(signal - level) > args.band))[0]
    if outside.size and outside[-1] == time.size - 1:
        raise ValueError("the signal has not returned to its band by the end of the record")
    recovered = time[outside[-1] + 1] if outside.size else args.at
    note(f"level {level:.5f}, largest excursion {1e3 * np.max(np.abs(signal[~before] - level)):.2f} mV")
    return {"recovery_ns": 1e9 * (recovered - args.at)}


def run_wake(args):
    data = wrdata.read(args.file, [args.out, args.ref, args.pix, args.ready, *args.bias])
    time = time_scale(data, args.file)
    figures = {}

    # Check that the timed row is the first one released
    released = handover_time(time, data[args.ready])
    if not args.row - 5e-9 <= released <= args.sample:
        raise ValueError(f"ready rose at {released:g} s, outside the phi1 of the timed row ({args.row:g} to {args.sample:g} s)")
    note(f"ready rose {1e9 * (released - args.row):.1f} ns after the timed row's phi1")

    # Time each bias node to 1 % of its level at the end of the bias wait
    for name in args.bias:
        start = 1e6 * measure.settling_time(time, data[name], args.pd_fall, tolerance=0.01, t_final=args.bias_end)
        note(f"{name} settled {start:.3f} us after pd fell")
        figures[f"{bias_label(name)}_settle_us"] = start

    # Check the trim left the output calibrated
    index = int(np.argmin(np.abs(time - args.sample)))
    offset = measure.offset_mv(data[args.out][index], data[args.ref][index])
    figures["wake_offset_mv"] = offset
    note(f"offset {offset:.3f} mV at t = {time[index]:g} s after the wake")

    # Time the first row output from the power-down edge, only once it is calibrated
    if abs(offset) > args.limit:
        note(f"no wake time: the output is not calibrated, offset {offset:.3f} mV exceeds {args.limit:g} mV")
        return figures
    try:
        settle = tracking_time(time, data[args.out], data[args.pix], args.sample, args.edge, args.end, args.band)
    except ValueError as error:
        note(f"no wake time: {error}")
        return figures
    figures["wake_us"] = 1e6 * (args.edge + settle - args.pd_fall)

    # Time the next stage's sample, which the window allows only once out has settled
    opens, closes = args.window
    if not args.edge < opens < closes:
        raise ValueError(f"sample window {opens:g} to {closes:g} s does not follow the reset edge at {args.edge:g} s")
    if args.edge + settle > opens:
        note(f"no sample time: out settles {1e9 * (args.edge + settle - opens):.1f} ns after the sample window opens")
        return figures
    figures["sample_us"] = 1e6 * (closes - args.pd_fall)
    return figures


def handover_time(time, ready):
    """First rise of ready through half its highest level."""
    high = ready.max()
    if not high > ready[0] + 0.1:
        raise ValueError("ready never rises")
    above = np.flatnonzero(ready >= high / 2)
    index = above[0]
    if index == 0:
        raise ValueError("ready is high from the start of the record")
    share = (high / 2 - ready[index - 1]) / (ready[index] - ready[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def tracking_error(time, out, pix, sample, edge, end):
    """Row gain, and the times from the edge to the end with out's error against its pixel.

    The pixel keeps drifting after its reset, and out follows it with the row's gain, so the error
    is taken against the final output moved by that drift. The final level is the mean over the
    last 2 % of the window.
    """
    def at(signal, moment):
        return float(np.interp(moment, time, signal))

    gain = (at(out, sample) - at(out, end)) / (at(pix, end) - at(pix, sample))
    window = (time >= edge) & (time <= end)
    late = time[window]
    tracked = out[window] + gain * pix[window]
    tail = late >= end - 0.02 * (end - edge)
    return gain, late, tracked - tracked[tail].mean(), tail


def tracking_time(time, out, pix, sample, edge, end, band):
    """Time after the edge from which out follows its pixel within band."""
    gain, late, error, tail = tracking_error(time, out, pix, sample, edge, end)

    # Check that the final level lies inside the band
    outside = np.nonzero(np.abs(error) > band)[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    if tail[last] or last >= late.size - 1:
        raise ValueError(f"the output does not follow its pixel within {1e3 * band:g} mV by {end:g} s")
    note(f"row gain {gain:.4f}, error {1e3 * error[last]:.3f} mV at {late[last]:g} s")

    # Interpolate the crossing of the band
    first, second = abs(error[last]), abs(error[last + 1])
    share = (first - band) / (first - second) if first != second else 0.0
    return late[last] + share * (late[last + 1] - late[last]) - edge


def bias_label(name):
    inner = re.sub(r"^v\((.*)\)$", r"\1", name)
    return re.sub(r"\W+", "_", inner.split(".")[-1]).strip("_")


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m soacol.post",
        description="Print column figures from a wrdata file as 'name = value' lines.",
    )
    kinds = top.add_subparsers(dest="kind", required=True)

    inl = kinds.add_parser("inl", help="linear range and INL of a readout sweep")
    inl.add_argument("file")
    inl.add_argument("--pix", required=True, help="column of the pixel level (V)")
    inl.add_argument("--out", required=True, help="column of the output (V)")
    inl.add_argument("--span", type=spice_number, default=0.2, help="INL span at the pixel (V)")
    inl.add_argument("--rows", type=int, default=0, help="read a transient of this many rows")
    inl.add_argument("--period", type=spice_number, default=4e-6, help="row period (s)")
    inl.add_argument("--sample-at", type=spice_number, default=1.19e-6, help="end of the reset phase in a row (s)")
    inl.add_argument("--amplified-at", type=spice_number, default=3.79e-6, help="end of the amplify phase in a row (s)")
    inl.add_argument("--level-at", type=spice_number, default=3.5e-6, help="pixel reset level in a row (s)")
    inl.set_defaults(run=run_inl)

    recover = kinds.add_parser("recover", help="recovery of a signal after a disturbance")
    recover.add_argument("file")
    recover.add_argument("--signal", required=True, help="column of the signal")
    recover.add_argument("--at", type=spice_number, required=True, help="time of the disturbance (s)")
    recover.add_argument("--band", type=spice_number, required=True, help="band around the level before it")
    recover.set_defaults(run=run_recover)

    settle = kinds.add_parser("settle", help="settling time of a step")
    settle.add_argument("file")
    settle.add_argument("--signal", required=True, help="column of the settling signal")
    settle.add_argument("--step", type=spice_number, required=True, help="time of the step (s)")
    settle.add_argument("--end", type=spice_number, default=None, help="end of the record used (s)")
    settle.add_argument("--tolerance", type=spice_number, default=1e-3, help="band as a share of the step")
    settle.add_argument("--pix", default=None, help="column of the pixel, to time the output against it")
    settle.add_argument("--sample", type=spice_number, default=None, help="end of the signal sample (s), with --pix")
    settle.set_defaults(run=run_settle)

    offset = kinds.add_parser("offset", help="output offset against a reference")
    offset.add_argument("file")
    offset.add_argument("--out", required=True, help="column of the output (V)")
    offset.add_argument("--ref", required=True, help="column of the reference (V)")
    offset.add_argument("--at", type=spice_number, default=None, help="time of the sample used (s)")
    offset.set_defaults(run=run_offset)

    wake = kinds.add_parser("wake", help="power-down to the first calibrated, settled row")
    wake.add_argument("file")
    wake.add_argument("--out", required=True, help="column of the output (V)")
    wake.add_argument("--ref", required=True, help="column of vref (V)")
    wake.add_argument("--pix", required=True, help="column of the pixel (V)")
    wake.add_argument("--ready", required=True, help="column of ready (V)")
    wake.add_argument("--pd-fall", type=spice_number, required=True, help="time pd falls (s)")
    wake.add_argument("--row", type=spice_number, required=True, help="rising phi1 of the first released row (s)")
    wake.add_argument("--sample", type=spice_number, required=True, help="end of the first released reset phase (s)")
    wake.add_argument("--edge", type=spice_number, required=True, help="pixel reset edge of that row (s)")
    wake.add_argument("--end", type=spice_number, required=True, help="end of that row's amplify phase (s)")
    wake.add_argument("--window", type=spice_number, nargs=2, required=True, metavar=("OPEN", "CLOSE"),
                      help="that row's sample window from the datasheet (s)")
    wake.add_argument("--bias-end", type=spice_number, required=True, help="end of the bias wait (s)")
    wake.add_argument("--bias", nargs="*", default=[], help="bias node columns to time")
    wake.add_argument("--limit", type=spice_number, default=2.0, help="offset that counts as calibrated (mV)")
    wake.add_argument("--band", type=spice_number, default=0.37e-3, help="settling band (V), 0.1 % of the 370 mV output span")
    wake.set_defaults(run=run_wake)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    note(f"{args.kind} {args.file}")

    # Compute every figure first, so a failure prints none
    try:
        figures = args.run(args)
    except ValueError as error:
        note(f"error: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
