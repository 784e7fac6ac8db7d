"""Power bench: power-down current and active power of the whole column."""

import pathlib
import re
import sys

import sar

ROOT = pathlib.Path(__file__).resolve().parent.parent


# The specification sets active power at the typical corner
ACTIVE_CORNERS = ("tt",)

# Count what the reset level and well pins deliver, whichever way it flows
PIN_CURRENTS = ("meas tran rst_pin avg i(vrst_src) from={start} to={end}\n"
                "meas tran well_pin avg i(vwell_src) from={start} to={end}")


def column_body(controller):
    """The column bench's circuit and stimulus, with the given controller view and no control block."""
    text = (ROOT / "benches/column.sp").read_text()
    text = re.sub(r"(?ms)^\.control.*?^\.endc\s*", "", text.split("\n", 1)[1])
    text = re.sub(r"(?m)^\.(tran|save)\b.*$", "", text)
    text = text.replace("../spice/soacol_ctrl_cosim.spice", str(controller))
    return re.sub(r"(?m)^\.include (?!/)(\S+)", lambda match: f".include {(ROOT / 'benches' / match[1]).resolve()}", text)


def simulate(env, name, body):
    return sar.run_deck(env, name, f"* Soacol power, {name}\n.include {env['SIGNOFF_HEADER']}\n"
                        f".include {env['SIGNOFF_NETLIST']}\n{body}\n.end\n")


def main():
    env = sar.environment()
    vdd = float(env["SIGNOFF_VDD"])
    folder = pathlib.Path(env["SIGNOFF_DIR"])

    # Hold pd high with the clock and rows running, the controller as kit cells behind its header
    down = column_body(ROOT / "build/ctrl/soacol_ctrl_cells.spice")
    down = re.sub(r"(?m)^vpd pd_drive 0 .*$", "vpd pd_drive 0 {vdd}", down)
    down = re.sub(r"(?m)^iphoto .*$", "", down)
    down += ("\n.tran 2n 3u\n.save i(vdd) i(vrst_src) i(vwell_src)\n.control\nrun\n"
             f"{PIN_CURRENTS.format(start='1u', end='3u')}\nmeas tran down_current avg i(vdd) from=1u to=3u\n.endc\n")
    values = simulate(env, "down", down)
    figures = {"down_ua": 1e6 * (-values["down_current"] + abs(values["rst_pin"]) + abs(values["well_pin"]))}
    print(f"power: {figures['down_ua']:.4f} uA in power-down", file=sys.stderr)

    # Take the active power only where a row judges it, because the wake deck is a whole column run
    if env["SIGNOFF_CORNER"] not in ACTIVE_CORNERS:
        print(f"power: no active deck at {env['SIGNOFF_CORNER']}, which has no active-power row", file=sys.stderr)
        report(figures)
        return

    # Wake with the co-simulated controller and average one whole dark row after the hand-over
    link = folder / "soacol_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/ctrl/soacol_ctrl.vvp")
    view = folder / "soacol_ctrl_cosim.spice"
    view.write_text((ROOT / "spice/soacol_ctrl_cosim.spice").read_text().replace("$ROOT/build/ctrl/soacol_ctrl.vvp", "./soacol_ctrl.vvp"))
    active = column_body(view)
    active += ("\n.tran 2n 16.6u\n.save i(vdd) i(vrst_src) i(vwell_src) v(ready) v(vrst) v(vwell)\n.control\nrun\n"
               "meas tran ready_at when v(ready)=0.6 rise=1\n"
               f"{PIN_CURRENTS.format(start='12.54u', end='16.54u')}\n"
               "meas tran rst_level avg v(vrst) from=12.54u to=16.54u\nmeas tran well_level avg v(vwell) from=12.54u to=16.54u\n"
               "meas tran active_current avg i(vdd) from=12.54u to=16.54u\n.endc\n")
    values = simulate(env, "active", active)
    if not values.get("ready_at", 0) < 12.54e-6:
        raise SystemExit("power: the column was not released before the row that is averaged")
    pins = abs(values["rst_pin"]) * values["rst_level"] + abs(values["well_pin"]) * values["well_level"]
    figures["active_uw"] = 1e6 * (-values["active_current"] * vdd + pins)
    figures["pins_uw"] = 1e6 * pins
    print(f"power: {figures['active_uw']:.2f} uW in the row after the hand-over", file=sys.stderr)
    report(figures)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
