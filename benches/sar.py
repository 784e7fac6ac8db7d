"""Trim search on transistors."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BITS = 5
MIDSCALE = 1 << (BITS - 1)
# The strobe rises on the clock's falling edge, and the controller takes the decision at the next
# rising edge, half a clock later
STEP_NS = {"preset": 200, "integrate": 150, "strobe": 100, "decide": 50}
LIT_STEP = 0.15
ROWS = 255
PHOTODIODE = f".include {ROOT}/benches/photodiode.inc"
# pixel node at the reset level: photodiode, Cpix and the follower's gate
PIXEL_F = 93e-15
# Column gain for a one-row readout, from the function rows (1.74 to 1.82 over the corners)
NOMINAL_GAIN = 1.78
# The dose bench writes the amplifier level under the dose set beside its dosed netlist
DOSED_AMPLIFIER = "dosed_amp.spice"


def environment():
    """Corner, files and folder that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"sar: {', '.join(missing)} not set; run this bench through signoff")
    return {name: os.environ[name] for name in names}


def mismatch(env):
    """Whether this run is a mismatch sample, from the device libraries that its header loads."""
    header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
    return re.search(r"(?mi)^\.lib\s+\S+\s+\w+_mismatch\s*$", header) is not None


def circuit(netlist, vdd, code, stimulus, pd=0, dose=False):
    """The amplifier, comparator, pixel and sink, with the trim code on buffered bench sources."""
    amplifier = pathlib.Path(netlist).parent / DOSED_AMPLIFIER if dose else ROOT / "spice/soacol_amp.spice"
    bits = "\n".join(f"vtrim{bit} trim{bit}_drive 0 {vdd if code >> bit & 1 else 0}\n"
                     f"xtrim{bit} trim{bit} trim{bit}_drive vdd vss sg13g2_buf_1" for bit in range(BITS))
    return f"""
.include {netlist}
.include {amplifier}

* supplies, references and power-down
vdd vdd 0 {vdd}
vss vss 0 0
vref_src vref_drive 0 0.75
rref vref_drive vref 50
.include {ROOT}/benches/iref.inc
.include {ROOT}/benches/reset_level.inc
vpd pd 0 {pd}
xpd_n pd_n pd vdd vss sg13g2_inv_1

* trim code {code}
{bits}

* pixel, sink, 255 unselected rows
xpixel vdd vrst vwell pix rst_n sel col vss soacol_pixel
xsink vdd iref vbn vrst pd pd_n col vss soacol_sink
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select col rows_gate rows vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255
{rows_dose(dose)}

* amplifier, comparator and next stage
xamp vdd vss col vref out vbn reset cal preset line trim0 trim1 trim2 trim3 trim4 pd pd_n soacol_amp
xcomp vdd vss out vref strobe decision soacol_comp
xload out vss cap_cmim w=25.8u l=25.8u m=1

* phases through kit buffers
{stimulus}
"""


def rows_dose(dose):
    """The unselected rows' select gates at vss, and under the dose set 255 pixels' shift and leakage."""
    if not dose:
        return "vrows_gate rows_gate vss 0"
    leak = ROWS * 30e-9
    return (f"vrows_gate rows_gate vss 0.03\n"
            f"brows_select rows col i={leak:g}*tanh(v(rows,col)/0.05)\n"
            f"brows_follower vdd rows i={leak:g}*tanh(v(vdd,rows)/0.05)")


def power_down_stimulus(vdd):
    """Every phase low with pd high, to watch the column line."""
    return "\n".join([
        driven("cal", "0"), driven("preset", "0"), driven("strobe", "0"), driven("line", "0"), driven("reset", "0"),
        driven("sel", "0"), driven("rst_n", f"pwl 0 0 0.2u 0 0.21u {vdd}"),
        PHOTODIODE,
        # Stronger node shunts (100 pA/V) let the power-down operating point converge with floating
        # nodes under the dose set; the line's 7.65 uA of leakage dwarfs them.
        ".option rshunt=1e10",
        ".tran 10n 5u",
        ".control\nrun",
        "meas tran line_max max v(col) from=1u to=5u",
        "meas tran line_min min v(col) from=1u to=5u",
        ".endc",
    ])


def driven(name, wave):
    return f"v{name} {name}_drive 0 {wave}\nx{name} {name} {name}_drive vdd vss sg13g2_buf_1"


def step_stimulus(vdd):
    """One search step in the calibration set-up: preset, integrate, strobe."""
    preset_end = STEP_NS["preset"]
    strobe_start = preset_end + STEP_NS["integrate"]
    strobe_end = strobe_start + STEP_NS["strobe"]
    return "\n".join([
        driven("cal", f"{vdd}"),
        driven("line", "0"),
        driven("reset", "0"),
        driven("preset", f"pwl 0 {vdd} {preset_end}n {vdd} {preset_end + 1}n 0"),
        driven("strobe", f"pwl 0 0 {strobe_start}n 0 {strobe_start + 1}n {vdd} {strobe_end}n {vdd} {strobe_end + 1}n 0"),
        driven("sel", f"{vdd}"),
        driven("rst_n", f"pwl 0 0 50n 0 51n {vdd}"),
        PHOTODIODE,
        f".tran 1n {strobe_end + 50}n",
        ".control\nrun",
        f"meas tran decision find v(decision) at={strobe_start + STEP_NS['decide'] - 1}n",
        f"meas tran integrated find v(out) at={strobe_start}n",
        ".endc",
    ])


def row_stimulus(vdd, rows):
    """Released rows of 4 us. With two rows the first is lit, its signal LIT_STEP below the reset level."""
    phi1, line, reset = [], [], ["0 0", "0.1u 0"]
    for row in range(rows):
        start = 4 * row
        phi1 += [f"{start}u {vdd}", f"{start + 1.2}u {vdd}", f"{start + 1.201}u 0", f"{start + 3.999}u 0"]
        line += [f"{start}u {vdd}", f"{start + 3.8}u {vdd}", f"{start + 3.801}u 0", f"{start + 3.999}u 0"]
        reset += [f"{start + 0.101}u {vdd}", f"{start + 1.4}u {vdd}", f"{start + 1.401}u 0", f"{start + 1.9}u 0", f"{start + 1.901}u {vdd}", f"{start + 4.1}u {vdd}"]
    # light the first of two rows, LIT_STEP below the reset level, and stop before the signal sample
    photo = LIT_STEP * PIXEL_F / 0.95e-6 if rows > 1 else 0
    lines = [
        driven("cal", "0"), driven("preset", "0"), driven("strobe", "0"), driven("sel", f"{vdd}"),
        driven("reset", "pwl " + " ".join(phi1)),
        driven("line", "pwl " + " ".join(line)),
        driven("rst_n", "pwl " + " ".join(reset)),
        PHOTODIODE, f"iphoto pix vss pwl 0 0 0.15u 0 0.151u {photo:g} 1.1u {photo:g} 1.101u 0",
        f".tran 2n {4 * rows}u",
        ".control\nrun",
    ]
    for row in range(rows):
        start = 4 * row
        lines += [f"meas tran reset{row} find v(out) at={start + 1.19}u",
                  f"meas tran late{row} find v(out) at={start + 3.75}u",
                  f"meas tran amplified{row} find v(out) at={start + 3.79}u",
                  f"meas tran signal{row} find v(pix) at={start + 1.19}u",
                  f"meas tran level{row} find v(pix) at={start + 3.5}u",
                  f"meas tran pixlate{row} find v(pix) at={start + 3.75}u",
                  f"meas tran vref{row} find v(vref) at={start + 1.19}u"]
    lines.append(".endc")
    return "\n".join(lines)


def run_deck(env, name, text):
    """Write a deck into the run folder, run it, and return its printed figures. Any ngspice error stops the bench."""
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)

    # Run a deck that stopped on its step size again with chgtol at 0.1 fC. With the default 10 fC
    # one step can span the comparator's reset at the strobe's fall (dose bench, tt sample 3), and
    # the small charge floor makes a run about half as long again, so only the decks that need it
    # pay for it.
    if re.search(r"(?i)timestep too small", log) and "chgtol" not in text:
        print(f"sar: {name} stopped on its step size, running it again with chgtol=1e-16", file=sys.stderr)
        return run_deck(env, f"{name}_chgtol", text.replace("\n.control", "\n.option chgtol=1e-16\n.control", 1))
    if done.returncode or re.search(r"(?mi)^\s*error|timestep too small|failed", log):
        raise SystemExit(f"ngspice failed on {deck}; see {name}.log")
    return {match[1].lower(): float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s+=\s+([-+\d.eE]+)", log)}


def simulate(env, netlist, code, stimulus, name, pd=0, dose=False, temp=None):
    # A later .temp overrides the corner's own
    moved = f".temp {temp}\n" if temp is not None else ""
    return run_deck(env, name, f"* Soacol trim {name}\n.include {env['SIGNOFF_HEADER']}\n{moved}"
                    + circuit(netlist, float(env["SIGNOFF_VDD"]), code, stimulus, pd, dose) + "\n.end\n")


def search(env, netlist, tag="", dose=False, temp=None):
    """Successive approximation, MSB first. A decision high means the trial code over-corrects."""
    vdd = float(env["SIGNOFF_VDD"])
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        values = simulate(env, netlist, trial, step_stimulus(vdd), f"{tag.strip()}step{bit}", dose=dose, temp=temp)
        keep = values["decision"] < vdd / 2
        print(f"sar: {tag}bit {bit}, trial {trial}, out {values['integrated']:.4f} V, {'kept' if keep else 'cleared'}", file=sys.stderr)
        code = trial if keep else code
    return code


def readout(env, netlist, code, rows, tag="", dose=False, temp=None):
    """Offsets of the dark row, and the gain from dark and lit rows where there are two."""
    values = simulate(env, netlist, code, row_stimulus(float(env["SIGNOFF_VDD"]), rows), f"{tag}rows{code}", dose=dose, temp=temp)
    # row 0 is lit, the last row is dark
    dark = rows - 1
    gain = NOMINAL_GAIN
    if rows > 1:
        swing = [values[f"reset{row}"] - values[f"amplified{row}"] for row in range(rows)]
        pixel = [values[f"level{row}"] - values[f"signal{row}"] for row in range(rows)]
        gain = (swing[0] - swing[dark]) / (pixel[0] - pixel[dark])

    # Refer the late reading to the dark pixel's own swing, which is dark signal rather than offset
    dark_swing = values[f"pixlate{dark}"] - values[f"signal{dark}"]
    figures = {"reset_mv": 1e3 * (values[f"reset{dark}"] - values[f"vref{dark}"]),
               "late_mv": 1e3 * (values[f"late{dark}"] - values[f"vref{dark}"] + gain * dark_swing)}
    if rows > 1:
        figures["gain"] = gain
    return figures


def larger(first, second):
    return first if abs(first) >= abs(second) else second
