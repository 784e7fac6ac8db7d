#!/usr/bin/env python3
"""Controller cell netlist for SPICE."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "soacol_ctrl"
SUBCKT = "soacol_ctrl"

INPUT_PORTS = ["clk", "rst_n", "comp"]
OUTPUT_PORTS = ["cal", "preset", "strobe", "trim", "done", "run", "arm"]
PORT_WIDTHS = {"trim": 5}

# Name each output bit, a vector port's as the port plus its bit number, LSB first
OUTPUT_NAMES = [f"{port}{bit}" if port in PORT_WIDTHS else port
                for port in OUTPUT_PORTS for bit in range(PORT_WIDTHS.get(port, 1))]
SUPPLY = {"VDD": "vddc", "VSS": "vss"}

TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}
BUFFER_CELL = ("sg13g2_buf_1", "A", "X")
FLOP_PATTERN = re.compile(r"^sg13g2_s?df")


class NetlistError(Exception):
    pass


def default_kit_spice():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_kit_ports(path):
    ports = {}
    logical = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    return name or "net"


def pin_directions(modules, cell):
    directions = {pin: info["direction"]
                  for pin, info in modules.get(cell["type"], {}).get("ports", {}).items()}
    directions.update(cell.get("port_directions", {}))
    return directions


def build(design, kit_ports):
    modules = design.get("modules", {})
    if TOP not in modules:
        raise NetlistError(f"module {TOP} not found in the netlist")
    top = modules[TOP]

    # Check port widths
    names = {}
    instances = []
    port_bits = {}
    for direction, ports in (("input", INPUT_PORTS), ("output", OUTPUT_PORTS)):
        bits = []
        for port in ports:
            info = top["ports"].get(port)
            if info is None:
                raise NetlistError(f"port {port} not found on {TOP}")
            if info.get("direction") != direction:
                raise NetlistError(f"port {port} is not an {direction}")
            width = PORT_WIDTHS.get(port, 1)
            if len(info["bits"]) != width:
                raise NetlistError(f"port {port} has {len(info['bits'])} bits, expected {width}")
            bits += info["bits"]
        port_bits[direction] = bits
    input_bits = port_bits["input"]
    output_bits = port_bits["output"]

    # Map port bits to pins
    # An output bit that repeats a pin or carries a constant needs its own driver cell,
    # because two subcircuit pins cannot share a node.
    for bit, pin in zip(input_bits, INPUT_PORTS):
        if isinstance(bit, str):
            raise NetlistError(f"input {pin} is tied to a constant inside the netlist")
        names[bit] = pin
    for bit, pin in zip(output_bits, OUTPUT_NAMES):
        if isinstance(bit, str):
            if bit not in TIE_CELLS:
                raise NetlistError(f"output {pin} is undriven ({bit})")
            cell, out = TIE_CELLS[bit]
            instances.append((cell, {out: pin}))
        elif bit in names:
            cell, inp, out = BUFFER_CELL
            instances.append((cell, {inp: names[bit], out: pin}))
        else:
            names[bit] = pin

    # Name remaining nets
    used = set(names.values())
    for netname, net in sorted(top.get("netnames", {}).items()):
        if net.get("hide_name", 1):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            candidate = spice_name(netname if len(bits) == 1 else f"{netname}_{index}")
            if candidate in used:
                candidate = f"{candidate}_{bit}"
            names[bit] = candidate
            used.add(candidate)

    # Collect drivers and loads
    cells = top.get("cells", {})
    drivers = {bit: "port" for bit in input_bits}
    loads = {}
    for cell_name, cell in cells.items():
        cell_type = cell["type"]
        if cell_type not in kit_ports:
            raise NetlistError(f"cell {cell_type} ({cell_name}) is not in the kit SPICE")
        directions = pin_directions(modules, cell)
        for pin, bits in cell["connections"].items():
            for bit in bits:
                if isinstance(bit, str):
                    continue
                if directions.get(pin) == "output":
                    drivers[bit] = cell_name
                else:
                    loads[bit] = loads.get(bit, 0) + 1
    for bit in output_bits:
        if not isinstance(bit, str):
            loads[bit] = loads.get(bit, 0) + 1

    # Connect cell pins
    ties = {}
    dummy_count = 0
    for cell_name, cell in sorted(cells.items(), key=lambda item: (item[1]["type"], item[0])):
        cell_type = cell["type"]
        directions = pin_directions(modules, cell)
        pins = {}
        for pin in kit_ports[cell_type]:
            if pin in SUPPLY:
                continue
            bits = cell["connections"].get(pin, [])
            output = directions.get(pin) == "output"
            if len(bits) > 1:
                raise NetlistError(f"{cell_name} pin {pin} has {len(bits)} bits")
            bit = bits[0] if bits else None
            if output:
                if bit is None or isinstance(bit, str) or loads.get(bit, 0) == 0:
                    dummy_count += 1
                    pins[pin] = f"nc{dummy_count}"
                else:
                    pins[pin] = names.setdefault(bit, f"n{bit}")
                continue
            if bit is None or bit in ("x", "z"):
                raise NetlistError(f"input pin {pin} of {cell_type} ({cell_name}) is unconnected")
            if isinstance(bit, str):
                if bit not in ties:
                    tie_cell, tie_pin = TIE_CELLS[bit]
                    ties[bit] = f"tie_{'hi' if bit == '1' else 'lo'}"
                    instances.append((tie_cell, {tie_pin: ties[bit]}))
                pins[pin] = ties[bit]
                continue
            if bit not in drivers:
                raise NetlistError(f"input pin {pin} of {cell_type} ({cell_name}) has no driver")
            pins[pin] = names.setdefault(bit, f"n{bit}")
        instances.append((cell_type, pins))

    return instances


def write(path, instances, kit_ports):
    lines = [
        "* Generated by scripts/ctrl_spice.py from the synthesised netlist, do not edit",
        "",
        f".subckt {SUBCKT} vddc vss " + " ".join(INPUT_PORTS + OUTPUT_NAMES),
    ]
    counters = {}
    for cell_type, pins in instances:
        short = cell_type.removeprefix("sg13g2_")
        counters[short] = counters.get(short, 0) + 1
        nets = [SUPPLY[pin] if pin in SUPPLY else pins[pin] for pin in kit_ports[cell_type]]
        lines.append(f"X{short}_{counters[short]} " + " ".join(nets) + f" {cell_type}")
    lines += [".ends", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", type=Path, default=ROOT / "build/ctrl/soacol_ctrl_gates.json")
    parser.add_argument("--kit-spice", type=Path, default=default_kit_spice())
    parser.add_argument("--out", type=Path, default=ROOT / "build/ctrl/soacol_ctrl_cells.spice")
    args = parser.parse_args()

    try:
        # Check inputs
        for path in (args.json, args.kit_spice):
            if not path.is_file():
                raise NetlistError(f"missing input file {path}")

        # Read netlist and kit
        print(f"ctrl_spice: reading {args.json}")
        design = json.loads(args.json.read_text())
        kit_ports = read_kit_ports(args.kit_spice)
        print(f"ctrl_spice: {len(kit_ports)} kit cells in {args.kit_spice}")

        # Convert and write
        instances = build(design, kit_ports)
        for cell_type, _ in instances:
            if cell_type not in kit_ports:
                raise NetlistError(f"cell {cell_type} is not in the kit SPICE")
        write(args.out, instances, kit_ports)
    except (NetlistError, json.JSONDecodeError, KeyError) as error:
        print(f"ctrl_spice: error: {error}", file=sys.stderr)
        return 1

    flops = sum(1 for cell_type, _ in instances if FLOP_PATTERN.match(cell_type))
    print(f"ctrl_spice: {len(instances)} cells, {flops} flip-flops")
    print(f"ctrl_spice: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
