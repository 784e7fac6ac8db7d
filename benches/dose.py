"""Dose bench: the column undosed and under the dose set, each trimmed."""

import pathlib
import sys

import sar

# Dose set per device class: gate-series shift (V) and drain-source leakage (A)
INPUT_NMOS = (0.030, 30e-9)
MIRROR_NMOS = (0.004, 30e-9)
PMOS = (0.005, 0.0)
LEAKAGE_KNEE = 0.05

# Bias nets whose NMOS are mirrors. Extracted cells number their devices, so the class is read
# from each device's connections rather than its name.
MIRROR_GATES = {"vbn", "mirror"}
INPUT_GATES = {"inp", "inn"}


def nmos_class(cell, drain, gate):
    """Dose class of an NMOS in one of the column's own cells, or None."""
    if cell == "soacol_pixel":
        return INPUT_NMOS
    if cell == "soacol_ota" and gate in INPUT_GATES:
        return INPUT_NMOS
    if cell in ("soacol_ota", "soacol_sink", "soacol_dac", "soacol_trim_bias") and (gate == drain or gate in MIRROR_GATES):
        return MIRROR_NMOS
    return None


def device(cell, words):
    """Dose class and parallel group of a MOS line in one of the column's own cells, or None."""
    if not (cell and cell.startswith("soacol_") and len(words) > 5 and words[0][0] in "xX"):
        return None
    model = words[5].lower()
    drain, gate, source = (word.lower() for word in words[1:4])
    if model == "sg13_lv_pmos":
        shift = PMOS
    elif model == "sg13_lv_nmos":
        shift = nmos_class(cell, drain, gate)
    else:
        return None
    if shift is None:
        return None
    # Fingers of one schematic device share their nets, so they share its leakage
    return shift, (cell, model, gate, *sorted((drain, source)))


def lines_in_cells(text):
    """Each line with the split words and the subcircuit it sits in."""
    cell = None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower().startswith(".ends"):
            cell = None
        yield line, words, cell


def dosed(text):
    """The netlist with each listed NMOS and every PMOS of the column's own cells under the dose set."""

    # Count the parallel fingers of each device, since an extracted cell draws them one by one
    fingers = {}
    for _, words, cell in lines_in_cells(text):
        found = device(cell, words)
        if found:
            fingers[found[1]] = fingers.get(found[1], 0) + 1

    lines, count = [], 0
    for line, words, cell in lines_in_cells(text):
        found = device(cell, words)
        if found is None:
            lines.append(line)
            continue

        # Move the gate behind a series source, and put the leakage across drain and source
        shift, group = found
        name, drain, gate, source = words[0], words[1], words[2], words[3]
        lines.append(" ".join([name, drain, f"{gate}_dose_{name}", *words[3:]]))
        # A higher gate lowers an NMOS threshold and raises a PMOS threshold magnitude
        lines.append(f"vdose_{name} {gate}_dose_{name} {gate} {shift[0]}")
        if shift[1]:
            leak = shift[1] / fingers[group]
            lines.append(f"bdose_{name} {drain} {source} i={leak:g}*tanh(v({drain},{source})/{LEAKAGE_KNEE})")
        count += 1
    print(f"dose: {count} devices in {len(fingers)} groups under the dose set", file=sys.stderr)
    if not count:
        raise SystemExit("dose: no device of the dose set found in the netlist")
    return "\n".join(lines)


def main():
    env = sar.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    plain = env["SIGNOFF_NETLIST"]
    dosed_netlist = folder / "dosed.spice"
    dosed_netlist.write_text(dosed(pathlib.Path(plain).read_text()))
    (folder / sar.DOSED_AMPLIFIER).write_text(dosed((sar.ROOT / "spice/soacol_amp.spice").read_text()))

    # Trim and read both columns in the same run. A mismatch sample serves the offset row alone, so
    # it trims and reads only the dosed column, and the runs without mismatch give the gain shift.
    columns = [("dosed", str(dosed_netlist), True)]
    if not sar.mismatch(env):
        columns.insert(0, ("undosed", plain, False))
    results = {}
    for tag, netlist, dose in columns:
        code = sar.search(env, netlist, tag=f"{tag} ", dose=dose)
        results[tag] = sar.readout(env, netlist, code, rows=2, tag=tag, dose=dose)
        results[tag]["code"] = code
        print(f"dose: {tag} code {code}, offset {results[tag]['reset_mv']:.3f} mV, "
              f"late {results[tag]['late_mv']:.3f} mV, gain {results[tag]['gain']:.4f}", file=sys.stderr)

    # Hold the dosed column in power-down and watch the line
    line = sar.simulate(env, str(dosed_netlist), 0, sar.power_down_stimulus(float(env["SIGNOFF_VDD"])), "dosed_down", pd=env["SIGNOFF_VDD"], dose=True)
    margin = 1e3 * min(float(env["SIGNOFF_VDD"]) - line["line_max"], line["line_min"])
    print(f"dose: line {line['line_min']:.3f} V to {line['line_max']:.3f} V in power-down", file=sys.stderr)

    offset = sar.larger(results["dosed"]["reset_mv"], results["dosed"]["late_mv"])
    print(f"offset_mv = {abs(offset):.6g}")
    print(f"line_margin_mv = {margin:.6g}")
    if "undosed" in results:
        shift = 100 * abs(results["dosed"]["gain"] / results["undosed"]["gain"] - 1)
        print(f"gain_shift_pct = {shift:.6g}")
        print(f"code_shift = {results['dosed']['code'] - results['undosed']['code']}")


if __name__ == "__main__":
    main()
