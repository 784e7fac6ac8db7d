"""Trim drift bench: codes read away from the temperature they were found at."""

import sys

import sar

LIMITS = (-40, 105)
ROOM = 27
COLDER = (-13, -40)
WARMER = (67, 105)
LIMIT_MV = 2.0


def drifted(env, netlist, code, tag, temp):
    there = sar.readout(env, netlist, code, rows=1, tag=tag, temp=temp)
    return sar.larger(there["reset_mv"], there["late_mv"])


def tolerance(env, netlist, code, offset, temps):
    """Temperature change from ROOM at which the offset first passes LIMIT_MV, interpolated linearly."""
    change, size = 0, abs(offset)
    if size > LIMIT_MV:
        return 0
    for temp in temps:
        offset = drifted(env, netlist, code, f"from{ROOM}_at{temp}_", temp)
        print(f"drift: code {code} from {ROOM} C, {offset:.3f} mV at {temp} C", file=sys.stderr)
        distance = abs(temp - ROOM)
        if abs(offset) > LIMIT_MV:
            return change + (LIMIT_MV - size) * (distance - change) / (abs(offset) - size)
        change, size = distance, abs(offset)
    return change


def main():
    env = sar.environment()
    netlist = env["SIGNOFF_NETLIST"]
    worst = 0.0

    # Trim at each limit and read at the other
    for found, read in (LIMITS, LIMITS[::-1]):
        code = sar.search(env, netlist, tag=f"at{found}_", temp=found)
        here = sar.readout(env, netlist, code, rows=1, tag=f"at{found}_", temp=found)
        offset = drifted(env, netlist, code, f"from{found}_", read)
        print(f"drift: code {code} found at {found} C, {here['reset_mv']:.3f} mV there, {offset:.3f} mV at {read} C", file=sys.stderr)
        worst = sar.larger(worst, offset)

    # Trim at room temperature and walk outward until the offset passes the limit
    code = sar.search(env, netlist, tag=f"at{ROOM}_", temp=ROOM)
    offset = drifted(env, netlist, code, f"at{ROOM}_", ROOM)
    print(f"drift: code {code} found at {ROOM} C, {offset:.3f} mV there", file=sys.stderr)
    colder = tolerance(env, netlist, code, offset, COLDER)
    warmer = tolerance(env, netlist, code, offset, WARMER)
    print(f"drift: code {code} holds {colder:.1f} C colder and {warmer:.1f} C warmer", file=sys.stderr)

    print(f"offset_mv = {abs(worst):.6g}")
    print(f"tolerance_c = {min(colder, warmer):.6g}")


if __name__ == "__main__":
    main()
