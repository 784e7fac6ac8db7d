"""Controller benches in Icarus."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/soacol_ctrl.sv"
BENCHES = {
    "soacol_ctrl_tb": ("failures",),
    "soacol_ctrl_reset_tb": ("failures", "unknown_outputs"),
}


class BenchError(Exception):
    """A bench that could not be built or run, or whose result could not be read."""


def figure(text, name):
    """The count printed once as 'NAME = N' in a bench's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled line '{lines[0]}'")
    return int(match[1])


def progress(text, names):
    """The bench's own lines, without its figure lines."""
    pattern = re.compile(rf"\s*({'|'.join(names)})\s*=")
    return [line for line in text.splitlines() if not pattern.match(line)]


def run(top, folder):
    """Compile and simulate one testbench, and return its output."""
    image = folder / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(image),
                       str(ROOT / f"benches/logic/{top}.sv"), str(RTL)]
    compiled = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{top} did not compile:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"{top} stopped with exit code {simulated.returncode}:\n{simulated.stderr}")
    return simulated.stdout


def main():
    # Check the tools
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"logic: {', '.join(missing)} not found", file=sys.stderr)
        return 1

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)

    # Run each bench and read its counts
    totals = {"failures": 0, "unknown_outputs": 0}
    try:
        for top, names in BENCHES.items():
            print(f"{top}: compiling and running in {folder}", flush=True)
            text = run(top, folder)
            for line in progress(text, names):
                print(f"  {line}")
            for name in names:
                totals[name] += figure(text, name)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
