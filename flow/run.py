#!/usr/bin/env python3
# Controller place and route

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CORNERS = ("slow", "fast")
THREADS = 2
NO_PATHS = 1e6


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on PATH")
    return path


def environment():
    env = dict(os.environ)
    home = WORK / "home"
    scratch = WORK / "tmp"
    home.mkdir(parents=True, exist_ok=True)
    scratch.mkdir(parents=True, exist_ok=True)

    # Give the tools a home and a scratch folder inside build/, because KLayout writes its
    # settings into HOME and nothing may land outside the project's build folder
    env.update(HOME=str(home), TMPDIR=str(scratch), PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2",
               FLOW_HOME=str(FLOW_HOME))
    return env


def make_command(*targets):
    results = WORK / "results"
    return [
        "make", "-C", str(WORK), "-f", str(FLOW_HOME / "Makefile"), "--no-print-directory",
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"FLOW_HOME={FLOW_HOME}",
        f"WORK_HOME={WORK}",
        f"LOG_DIR={WORK / 'logs'}",
        f"OBJECTS_DIR={WORK / 'objects'}",
        f"REPORTS_DIR={WORK / 'reports'}",
        f"RESULTS_DIR={results}",
        f"NUM_CORES={THREADS}",
        f"OPENROAD_EXE={tool('openroad')}",
        f"OPENSTA_EXE={tool('sta')}",
        f"YOSYS_EXE={tool('yosys')}",
        *targets,
    ]


def flow_variables(env, names):
    result = subprocess.run(make_command(*(f"print-{name}" for name in names)), env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not read the flow settings:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow settings lack {', '.join(missing)}")
    return values


def run_flow(env):
    log_path = WORK / "flow.log"
    started = time.monotonic()
    progress(f"running the stock flow, log in {log_path.relative_to(ROOT)}")

    # Echo each stage as the flow starts it
    stage = re.compile(r"^Running \S+, stage (\S+)")
    with open(log_path, "w") as log:
        process = subprocess.Popen(make_command("finish"), env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = stage.search(line)
            if match:
                progress(f"stage {match.group(1)}")
        status = process.wait()

    minutes = (time.monotonic() - started) / 60
    if status != 0:
        raise FlowError(f"the flow stopped with status {status} after {minutes:.1f} min, "
                        f"see {log_path}")
    progress(f"flow done in {minutes:.1f} min")


def route_violations():
    log_path = WORK / "logs" / "5_2_route.log"
    report_path = WORK / "reports" / "5_route_drc.rpt"
    if not log_path.is_file():
        raise FlowError(f"{log_path} is missing")
    if not report_path.is_file():
        raise FlowError(f"{report_path} is missing")

    # Take the router's last count, then check it against its own report
    counts = re.findall(r"Number of violations = (\d+)", log_path.read_text())
    if not counts:
        raise FlowError(f"{log_path} has no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_path.read_text(), re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router counted {count} violations but {report_path} lists {listed}")
    return count


STA_SCRIPT = r"""
read_db {odb}
{liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set sta_recovery_removal_checks_enabled 1

# Count unannotated drivers that reach a load
# Register outputs that synthesis left open sit on one-pin nets, which are never routed.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {{
  set name [string trim $line]
  if {{$name eq "" || [string match "Found *" $name]}} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {{$net eq ""}} continue
  set ends [expr {{[llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]]}}]
  if {{$ends > 1}} {{
    puts "unannotated: $name"
    incr unannotated
  }}
}}
puts "unannotated nets $unannotated"

sta::redirect_string_begin
check_setup -verbose
set setup_issues [string trim [sta::redirect_string_end]]
puts $setup_issues
puts "setup issues [expr {{$setup_issues eq "" ? 0 : [llength [split $setup_issues "\n"]]}}]"
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap fanout}} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap fanout}} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "worst setup [format %.4f [worst_slack -max]]"
puts "worst hold [format %.4f [worst_slack -min]]"
"""


def corner_slack(env, corner, libraries):
    results = WORK / "results"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef, *map(Path, libraries)):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    liberty = "\n".join(f"read_liberty {path}" for path in libraries)

    script = WORK / f"sta_{corner}.tcl"
    log_path = WORK / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(odb=odb, liberty=liberty, sdc=FLOW / "soacol_ctrl.sdc",
                                        spef=spef))
    progress(f"timing the routed design at the {corner} corner")
    result = subprocess.run([tool("openroad"), "-no_init", "-exit", "-threads", "1", str(script)],
                            env=env, cwd=WORK, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log_path.write_text(output)
    if result.returncode != 0 or re.search(r"^\[ERROR", output, re.MULTILINE):
        raise FlowError(f"STA at {corner} failed, see {log_path}")

    # Every net must carry the router's parasitics
    if not re.search(r"Found \d+ unannotated drivers", output):
        raise FlowError(f"{log_path} has no parasitic annotation report")
    unannotated = re.search(r"^unannotated nets (\d+)$", output, re.MULTILINE)
    if unannotated is None:
        raise FlowError(f"{log_path} has no count of unannotated nets")
    if int(unannotated.group(1)) != 0:
        raise FlowError(f"{unannotated.group(1)} nets lack parasitics at {corner}, see {log_path}")

    # Every endpoint must be constrained
    issues = re.search(r"^setup issues (\d+)$", output, re.MULTILINE)
    if issues is None:
        raise FlowError(f"{log_path} has no result of check_setup")
    if int(issues.group(1)) != 0:
        raise FlowError(f"check_setup found problems at {corner}, see {log_path}")

    slack = {}
    for check in ("setup", "hold"):
        found = re.search(rf"^worst {check} (\S+)$", output, re.MULTILINE)
        if found is None:
            raise FlowError(f"{log_path} has no {check} slack")
        value = float(found.group(1))
        if abs(value) >= NO_PATHS:
            raise FlowError(f"no constrained {check} path at {corner}, see {log_path}")
        slack[check] = value
    progress(f"{corner}: setup {slack['setup']:.3f} ns, hold {slack['hold']:.3f} ns")
    return slack


def keep_logs(corners):
    destination = os.environ.get("SIGNOFF_DIR")
    if not destination:
        return
    names = [WORK / "logs" / "5_2_route.log", WORK / "reports" / "5_route_drc.rpt"]
    names += [WORK / f"sta_{corner}.log" for corner in corners]
    for path in names:
        shutil.copy(path, Path(destination) / f"flow_{path.name}")


def main():
    # Start from an empty work area so that no report of an earlier run is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = environment()

    libraries = flow_variables(env, [f"{corner.upper()}_LIB_FILES" for corner in CORNERS])
    run_flow(env)
    violations = route_violations()

    slacks = [corner_slack(env, corner, libraries[f"{corner.upper()}_LIB_FILES"].split())
              for corner in CORNERS]
    keep_logs(CORNERS)

    print(f"setup_slack_ns = {min(slack['setup'] for slack in slacks):.4f}")
    print(f"hold_slack_ns = {min(slack['hold'] for slack in slacks):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        progress(f"FAILED: {error}")
        sys.exit(1)
