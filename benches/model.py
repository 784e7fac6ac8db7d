"""Model bench: block runs, the column model, one transistor readout."""

import json
import math
import os
import pathlib
import re
import sys

import numpy as np

import sar

sys.path.insert(0, str(sar.ROOT))
from soacol import measure, model, wrdata  # noqa: E402

COLUMNS = 256
SEED = 1
SWEEP_STEP = 0.002
SWEEP_BELOW = 0.5
PROBE_HZ = 1e6
GAIN_HZ = 10
LOAD_SIZE = 25.8e-6
SWING_INPUT = 0.05
SWING_STEP = 5e-5
VREF = 0.75
INTEGRATE = sar.STEP_NS["integrate"] * 1e-9

# Net pairs of the capacitor units in soacol_sc
UNIT_NETS = {"cs": frozenset({"sum", "line_plate"}), "cf": frozenset({"sum", "out"})}

# Matched pairs of soacol_ota: model, gate, and the channel's nets on each side
OTA_PAIRS = {
    "input": ("sg13_lv_nmos", ({"gate": "inp", "nets": {"fold_a", "tail"}}, {"gate": "inn", "nets": {"fold_b", "tail"}})),
    "fold": ("sg13_lv_pmos", ({"gate": "vbp", "nets": {"fold_a", "vdd"}}, {"gate": "vbp", "nets": {"fold_b", "vdd"}})),
    "mirror": ("sg13_lv_nmos", ({"gate": "mirror", "nets": {"sink_a", "vss"}}, {"gate": "mirror", "nets": {"sink_b", "vss"}})),
}
COMPARATOR_PAIR = ("sg13_lv_nmos", ({"gate": "inp", "nets": {"d1", "tail"}}, {"gate": "inn", "nets": {"d2", "tail"}}))

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def fail(message):
    raise SystemExit(f"model: {message}")


def number(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a number")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def subcircuit(text, name):
    """Words of each element line of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and head.startswith(".ends"):
            return body
        elif inside:
            body.append(words)
    raise ValueError(f"the netlist has no complete subcircuit {name}")


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def capacitors(text):
    """Units of Cs and Cf in soacol_sc, the unit's size, and the wire capacitance on the summing node."""
    units = {"cs": 0, "cf": 0}
    wires = {"cs": 0.0, "cf": 0.0, "sum": 0.0}
    sizes = set()
    for words in subcircuit(text, "soacol_sc"):
        head = words[0].lower()
        nets = frozenset(word.lower() for word in words[1:3])

        # Count the kit capacitor's units on each net pair
        if head.startswith("x") and len(words) > 3 and words[3].lower() == "cap_cmim":
            found = [key for key, pair in UNIT_NETS.items() if nets == pair]
            if found:
                values = parameters(words[4:])
                units[found[0]] += int(number(values.get("m", "1")))
                sizes.add((number(values["w"]), number(values["l"])))

        # Add extracted wire capacitance at the summing node
        elif head.startswith("c") and len(words) > 3 and "sum" in nets:
            found = [key for key, pair in UNIT_NETS.items() if nets == pair]
            wires[found[0] if found else "sum"] += number(words[3])

    if not units["cs"] or not units["cf"]:
        raise ValueError(f"soacol_sc has {units['cs']} Cs and {units['cf']} Cf units of cap_cmim")
    if len(sizes) != 1:
        raise ValueError(f"the capacitor units of soacol_sc differ in size: {sorted(sizes)}")
    width, length = sizes.pop()
    return {"cs_units": units["cs"], "cf_units": units["cf"], "width": width, "length": length,
            "cs_wire": wires["cs"], "cf_wire": wires["cf"], "sum_wire": wires["sum"]}


def rail_units(text):
    """Units of cap_cmim between vrst and vss in soacol_sink, each of the load's size."""
    count = 0
    for words in subcircuit(text, "soacol_sink"):
        if words[0].lower().startswith("x") and len(words) > 3 and words[3].lower() == "cap_cmim":
            if frozenset(word.lower() for word in words[1:3]) != frozenset({"vrst", "vss"}):
                continue
            values = parameters(words[4:])
            if (number(values["w"]), number(values["l"])) != (LOAD_SIZE, LOAD_SIZE):
                raise ValueError(f"a rail capacitor of soacol_sink is not {LOAD_SIZE * 1e6:g} um square")
            count += int(number(values.get("m", "1")))
    if not count:
        raise ValueError("soacol_sink has no cap_cmim between vrst and vss")
    return count


def pair_devices(text, cell, pair):
    """Instances, width and length of each side of a matched pair, from the devices' connections."""
    kind, sides = pair
    found = [[], []]
    for words in subcircuit(text, cell):
        if not (words[0].lower().startswith("x") and len(words) > 5 and words[5].lower() == kind):
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        values = parameters(words[6:])
        for index, side in enumerate(sides):
            if gate == side["gate"] and {drain, source} == side["nets"]:
                fingers = int(number(values.get("m", "1")))
                found[index].append({"name": words[0].lower(), "width": number(values["w"]) * fingers,
                                     "length": number(values["l"])})
    for index, side in enumerate(found):
        if not side:
            raise ValueError(f"{cell} has no {kind} with gate {sides[index]['gate']} between {sorted(sides[index]['nets'])}")
        if len({device["length"] for device in side}) != 1:
            raise ValueError(f"{cell}: the devices on gate {sides[index]['gate']} differ in length")
    return found


def wire(text, name):
    """Value of an estimated wire load in soacol_amp."""
    for words in subcircuit(text, "soacol_amp"):
        if words[0].lower() == name:
            return number(parameters(words)["c"])
    raise ValueError(f"soacol_amp has no wire load {name}")


def need(values, names, deck):
    """The named figures of a deck, each present and finite."""
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        fail(f"deck {deck} printed no usable {', '.join(missing)}")
    return {name: values[name] for name in names}


def read_sweep(path, names):
    """Columns of a swept deck's wrdata file, each present, finite and of 3 or more points."""
    try:
        columns = wrdata.read(path)
        found = [columns[name] for name in names]
    except (ValueError, KeyError) as error:
        fail(f"{path.name}: {error}")
    if found[0].size < 3:
        fail(f"{path.name} has {found[0].size} points")
    return found


def device_path(instance, kind):
    return f"@n.{instance}.n{kind}"


def follower_deck(env, capacitor, dosed_leak, dosed_gate):
    """Pixel, sink and the other rows at the column's operating point, with the pixel node swept."""
    vdd = float(env["SIGNOFF_VDD"])
    follower = device_path("xpixel.xmfollower", "sg13_lv_nmos")
    select = device_path("xpixel.xmselect", "sg13_lv_nmos")
    sink = device_path("xsink.xmsink", "sg13_lv_nmos")
    cut = device_path("xsink.xmcut", "sg13_lv_nmos")
    half = sar.LIT_STEP / 2
    lines = [
        "* Soacol model follower",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "",
        "* supplies, bias and power-down",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f".include {sar.ROOT}/benches/iref.inc",
        f".include {sar.ROOT}/benches/reset_level.inc",
        "vpd pd 0 0",
        "xpd_n pd_n pd vdd vss sg13g2_inv_1",
        f"vrst_n rst_n 0 {vdd}",
        f"vsel sel 0 {vdd}",
        "",
        "* pixel level through 1 Meg, probed by an ac current",
        "vpix pix_drive 0 {vrst_level-0.05}",
        "rpix pix_drive pix 1meg",
        "iprobe 0 pix dc 0 ac 1",
        f".include {sar.ROOT}/benches/photodiode.inc",
        "xpixel vdd vrst vwell pix rst_n sel col vss soacol_pixel",
        "xsink vdd iref vbn vrst pd pd_n col vss soacol_sink",
        "",
        "* 255 unselected rows, and their leakage under the dose set",
        "xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255",
        "xrows_select col vss rows vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255",
        "ileak vdd col dc 0",
        "",
        "* one capacitor unit and the next stage's load, each on its own ac source",
        "vunit unit 0 dc 0 ac 1",
        f"xunit unit vss cap_cmim w={capacitor['width']:g} l={capacitor['length']:g} m=1",
        "vload load 0 dc 0 ac 1",
        f"xload load vss cap_cmim w={LOAD_SIZE:g} l={LOAD_SIZE:g} m=1",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "",
        "* levels from the reset level, kept in variables because every analysis makes a new plot",
        "let reset_level = v(vrst)",
        f"let level = reset_level - {half:g}",
        f"let level_dosed = level + {dosed_gate:g}",
        f"let low = reset_level - {SWEEP_BELOW:g}",
        f"let high = reset_level + {SWEEP_STEP * 5:g}",
        "print reset_level",
        "set reset_value = $&reset_level",
        "set level_value = $&level",
        "set dosed_value = $&level_dosed",
        "set low_value = $&low",
        "set high_value = $&high",
        "",
        "* photodiode node capacitance at the reset level",
        "alter vpix dc = $reset_value",
        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        f"let pixel_cap = imag(1/v(pix))/(2*pi*{PROBE_HZ:g})",
        f"let unit_cap = -imag(i(vunit))/(2*pi*{PROBE_HZ:g})",
        f"let load_cap = -imag(i(vload))/(2*pi*{PROBE_HZ:g})",
        "print pixel_cap unit_cap load_cap",
        "",
        "* operating point halfway down the lit row's swing",
        "alter vpix dc = $level_value",
        "op",
    ]
    quantities = ("gm", "gmb", "gds", "ids")
    for prefix, device in (("follower", follower), ("select", select), ("sink", sink), ("cut", cut)):
        lines += [f"let {prefix}_{quantity} = {device}[{quantity}]" for quantity in quantities]
        lines.append("print " + " ".join(f"{prefix}_{quantity}" for quantity in quantities))
    lines += [
        "",
        "* transfer from the reset level down",
        f"dc vpix $low_value $high_value {SWEEP_STEP:g}",
        "wrdata transfer.txt v(pix) v(col)",
        "",
        "* dose set: the other rows' leakage into the line, and the pixel's gates moved",
        f"alter ileak dc = {dosed_leak:g}",
        f"alter vsel dc = {vdd + dosed_gate:g}",
        "alter vpix dc = $dosed_value",
        "op",
    ]
    for prefix, device in (("dosed", follower), ("dosed_select", select), ("dosed_sink", sink), ("dosed_cut", cut)):
        lines += [f"let {prefix}_{quantity} = {device}[{quantity}]" for quantity in quantities]
        lines.append("print " + " ".join(f"{prefix}_{quantity}" for quantity in quantities))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def amplifier_circuit(env, feedback):
    """OTA with its DAC and trim bias as in soacol_amp, the inverting input on sum."""
    vdd = float(env["SIGNOFF_VDD"])
    bits = "\n".join(f"vtrim{bit} trim{bit}_drive 0 {vdd if sar.MIDSCALE >> bit & 1 else 0}\n"
                     f"xtrim{bit} trim{bit} trim{bit}_drive vdd vss sg13g2_buf_1" for bit in range(model.BITS))
    return [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {sar.ROOT}/spice/soacol_amp.spice",
        "",
        "* supplies, references and power-down",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vref_src vref_drive 0 dc {VREF:g} ac 1",
        "rref vref_drive vref 50",
        f".include {sar.ROOT}/benches/iref.inc",
        f".include {sar.ROOT}/benches/reset_level.inc",
        "vpd pd 0 0",
        "xpd_n pd_n pd vdd vss sg13g2_inv_1",
        "",
        "* bias from the pixel and sink at mid range",
        "vpix pix_drive 0 {vrst_level-0.05}",
        "rpix pix_drive pix 1k",
        f"vhigh high 0 {vdd}",
        "xpixel vdd vrst vwell pix high high col vss soacol_pixel",
        "xsink vdd iref vbn vrst pd pd_n col vss soacol_sink",
        "",
        f"* trim code {sar.MIDSCALE}",
        bits,
        "",
        "* amplifier and next stage",
        "xota vdd vss vref sum out vbn fold_a fold_b pd pd_n soacol_ota",
        "xdac vdd vss vbt pd_n trim0 trim1 trim2 trim3 trim4 fold_b fold_a soacol_dac",
        "xtrim_bias vdd vss vbn vbt fold_b pd pd_n soacol_trim_bias",
        f"xload out vss cap_cmim w={LOAD_SIZE:g} l={LOAD_SIZE:g} m=1",
        "",
        *feedback,
        "",
    ]


def amplifier_deck(env, pairs):
    """The OTA in unity feedback at dc and open loop in ac, then at every trim code."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = ["* Soacol model amplifier"] + amplifier_circuit(env, [
        "* Unity feedback at dc only: 1 Gohm and 1 F hold sum at ac ground above 1 nHz, so the ac",
        "* run reads the open-loop gain from vref to out.",
        "rfeedback out sum 1g",
        "cground sum 0 1",
    ]) + [".control", "op"]
    quantities = ("gm", "ids", "cgg")
    for group, (kind, _) in OTA_PAIRS.items():
        for side, devices in zip("ab", pairs[group]):
            for quantity in quantities:
                total = " + ".join(f"{device_path('xota.' + device['name'], kind)}[{quantity}]" for device in devices)
                lines.append(f"let {group}_{side}_{quantity} = abs({total})" if quantity != "cgg" else
                             f"let {group}_{side}_{quantity} = {total}")
            lines.append("print " + " ".join(f"{group}_{side}_{quantity}" for quantity in quantities))
    lines += [
        "",
        "* open-loop gain",
        f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}",
        "let open_loop_gain = abs(v(out))/abs(v(vref))",
        "print open_loop_gain",
        "",
        "* offset at every trim code",
    ]
    for code in range(1 << model.BITS):
        for bit in range(model.BITS):
            lines.append(f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}")
        lines += ["op", f"let offset_code{code} = v(sum) - v(vref)", f"print offset_code{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def swing_deck(env):
    """The OTA open loop at dc, its inverting input swept across its output range."""
    lines = ["* Soacol model amplifier swing"] + amplifier_circuit(env, [
        "* inverting input from a bench source",
        f"vinn sum 0 dc {VREF:g}",
    ]) + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vinn {VREF - SWING_INPUT:g} {VREF + SWING_INPUT:g} {SWING_STEP:g}",
        "wrdata swing.txt v(out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(env, name, text):
    print(f"model: running {name}", file=sys.stderr)
    return sar.run_deck(env, name, text)


def main():
    env = sar.environment()
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        fail("SIGNOFF_TEMP not set; run this bench through signoff")
    temp = float(temp)
    folder = pathlib.Path(env["SIGNOFF_DIR"])

    # Read the capacitors and matched pairs from the netlist
    text = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    amplifier_text = (sar.ROOT / "spice/soacol_amp.spice").read_text()
    try:
        capacitor = capacitors(text)
        rail = rail_units(text)
        pairs = {group: pair_devices(text, "soacol_ota", pair) for group, pair in OTA_PAIRS.items()}
        comparator = pair_devices(text, "soacol_comp", COMPARATOR_PAIR)
        out_wire = wire(amplifier_text, "xout_wire")
        sum_wire = wire(amplifier_text, "xsum_wire")
    except (ValueError, KeyError) as error:
        fail(f"netlist: {error}")
    print(f"model: Cs {capacitor['cs_units']} units, Cf {capacitor['cf_units']} units of "
          f"{capacitor['width'] * 1e6:g} by {capacitor['length'] * 1e6:g} um", file=sys.stderr)

    # Clear sweeps that an earlier run left, so that a deck that writes none fails
    for name in ("transfer.txt", "swing.txt"):
        (folder / name).unlink(missing_ok=True)

    # Simulate the follower, then the amplifier
    dosed_leak = model.line_leakage()
    dosed_gate = -model.DOSE["input"][0]
    follower = run(env, "follower", follower_deck(env, capacitor, dosed_leak, dosed_gate))
    names = ["reset_level", "pixel_cap", "unit_cap", "load_cap"]
    devices = ("follower", "select", "sink", "cut", "dosed", "dosed_select", "dosed_sink", "dosed_cut")
    names += [f"{prefix}_{quantity}" for prefix in devices for quantity in ("gm", "gmb", "gds", "ids")]
    follower = need(follower, names, "follower")
    pixel, line = read_sweep(folder / "transfer.txt", ["v(pix)", "v(col)"])

    amplifier = run(env, "amplifier", amplifier_deck(env, pairs))
    names = ["open_loop_gain"] + [f"offset_code{code}" for code in range(1 << model.BITS)]
    names += [f"{group}_{side}_{quantity}" for group in OTA_PAIRS for side in "ab" for quantity in ("gm", "ids", "cgg")]
    amplifier = need(amplifier, names, "amplifier")
    run(env, "swing", swing_deck(env))
    swing_input, swing_output = read_sweep(folder / "swing.txt", ["v-sweep", "v(out)"])

    # Follower gain from its small-signal values, and from the swept transfer
    def gain_of(prefix, select, sink, cut):
        load = model.sink_conductance(follower[f"{sink}_gm"], follower[f"{sink}_gmb"], follower[f"{sink}_gds"],
                                      follower[f"{cut}_gds"])
        return model.follower_gain(follower[f"{prefix}_gm"], follower[f"{prefix}_gmb"], follower[f"{prefix}_gds"],
                                   follower[f"{select}_gm"], follower[f"{select}_gmb"], follower[f"{select}_gds"], load)

    a_sf = gain_of("follower", "select", "sink", "cut")
    a_sf_dosed = gain_of("dosed", "dosed_select", "dosed_sink", "dosed_cut")
    a_sf_simple = model.follower_gain_simple(follower["follower_gm"], follower["follower_gmb"], follower["follower_gds"])
    reset_level = follower["reset_level"]
    a_sf_swept = model.slope_at(pixel, line, reset_level - sar.LIT_STEP / 2)

    # Charge gain with the counted units and the summing node's parasitics
    unit = follower["unit_cap"]
    cs = capacitor["cs_units"] * unit + capacitor["cs_wire"]
    cf = capacitor["cf_units"] * unit + capacitor["cf_wire"]
    ota_input = amplifier["input_b_cgg"]
    cp = capacitor["sum_wire"] + sum_wire + ota_input
    a0 = amplifier["open_loop_gain"]
    charge = model.charge_gain(cs, cf, cp, a0)
    gain = model.column_gain(a_sf, charge)

    # Offset, step and the model trim
    gm_input = amplifier["input_a_gm"]
    matched = []
    for group, (kind, _) in OTA_PAIRS.items():
        side = pairs[group][0]
        matched.append({"kind": "nmos" if kind == "sg13_lv_nmos" else "pmos",
                        "width": sum(device["width"] for device in side), "length": side[0]["length"],
                        "gm": amplifier[f"{group}_a_gm"], "current": amplifier[f"{group}_a_ids"]})
    sigma = model.offset_sigma(matched, gm_input)
    offsets = np.array([amplifier[f"offset_code{code}"] for code in range(1 << model.BITS)])
    step = model.dac_step(offsets)
    comparator_side = comparator[0]
    comparator_sigma = model.pair_sigma_vt("nmos", sum(device["width"] for device in comparator_side),
                                           comparator_side[0]["length"])
    loaded = follower["load_cap"] + cf + out_wire
    integration = model.integration_gain(a0, gm_input, INTEGRATE, loaded)
    _, codes, residuals = model.model_trim(COLUMNS, sigma, offsets, integration, comparator_sigma, SEED)
    fpn = model.rms(residuals)

    # Noise
    ktc = model.ktc_noise(cs, cf, temp)
    photodiode = model.reset_noise(follower["pixel_cap"], gain, temp)
    rail_noise = model.rail_noise(rail * follower["load_cap"], gain, temp)

    # Transfer from dark to the end of the linear range
    try:
        swing, step_up = model.line_steps(pixel, line, reset_level)
        output = model.amplify(step_up, cs, cf, cp, swing_output, swing_input, VREF)
        span, _, _ = model.linearity(swing, output)
        inl_200, _, _ = measure.inl_over(swing, output, 0.2)
    except ValueError as error:
        fail(f"transfer: {error}")

    # Keep the parameters beside the run for the long records
    parameters = {"corner": env["SIGNOFF_CORNER"], "temp": temp, "vref": VREF, "reset_level": reset_level,
                  "cs": cs, "cf": cf, "cp": cp, "open_loop_gain": a0, "follower_gain": a_sf, "gain": gain,
                  "offset_sigma": sigma, "offsets": offsets.tolist(), "integration_gain": integration,
                  "comparator_sigma": comparator_sigma,
                  "pixel": pixel.tolist(), "line": line.tolist(),
                  "swing_input": swing_input.tolist(), "swing_output": swing_output.tolist()}
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # Compare with one transistor readout of a lit and a dark row
    print("model: transistor readout of a lit and a dark row", file=sys.stderr)
    readout = sar.readout(env, env["SIGNOFF_NETLIST"], sar.MIDSCALE, rows=2)
    transistor = readout.get("gain")
    if transistor is None or not math.isfinite(transistor) or transistor <= 0:
        fail(f"the transistor readout gave no usable gain ({transistor})")
    error = 100 * abs(gain - transistor) / transistor

    print(f"model: A_sf {a_sf:.5f} (gm/(gm+gmb+gds) {a_sf_simple:.5f}, swept {a_sf_swept:.5f}), "
          f"charge gain {charge:.5f} (Cs {cs * 1e15:.1f} fF, Cf {cf * 1e15:.1f} fF, Cp {cp * 1e15:.1f} fF, A0 {a0:.0f})",
          file=sys.stderr)
    print(f"model: offset sigma {sigma * 1e3:.3f} mV, step {step * 1e3:.3f} mV, integration gain {integration:.2f}, "
          f"comparator {comparator_sigma * 1e3:.2f} mV, codes {codes.min()} to {codes.max()}", file=sys.stderr)

    figures = {
        "gain_error_pct": error,
        "fpn_mv": 1e3 * fpn,
        "gain": gain,
        "transistor_gain": transistor,
        "follower_gain": a_sf,
        "follower_gain_swept": a_sf_swept,
        "body_effect": model.body_effect(follower["follower_gm"], follower["follower_gmb"]),
        "charge_gain": charge,
        "open_loop_gain": a0,
        "cs_ff": 1e15 * cs,
        "cf_ff": 1e15 * cf,
        "cp_ff": 1e15 * cp,
        "follower_ua": 1e6 * follower["follower_ids"],
        "offset_sigma_mv": 1e3 * sigma,
        "systematic_offset_mv": 1e3 * offsets[sar.MIDSCALE],
        "step_mv": 1e3 * step,
        "trim_range_mv": 1e3 * (offsets[-1] - offsets[0]),
        "integration_gain": integration,
        "comparator_sigma_mv": 1e3 * comparator_sigma,
        "comparator_referred_mv": 1e3 * model.comparator_referred(comparator_sigma, integration),
        "trim_worst_mv": 1e3 * float(np.max(np.abs(residuals))),
        "range_mv": 1e3 * span,
        "inl_200mv_pct": inl_200,
        "ktc_noise_uv": 1e6 * ktc,
        "photodiode_noise_uv": 1e6 * photodiode,
        "rail_noise_uv": 1e6 * rail_noise,
        "pixel_cap_ff": 1e15 * follower["pixel_cap"],
        "dose_follower_ua": 1e6 * follower["dosed_ids"],
        "dose_gain_shift_pct": 100 * abs(a_sf_dosed / a_sf - 1),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
