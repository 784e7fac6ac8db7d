"""Trim drift bench: a code found at one temperature limit, read at the other."""

import sys

import sar

LIMITS = (-40, 105)


def main():
    env = sar.environment()
    netlist = env["SIGNOFF_NETLIST"]
    worst = 0.0

    # Trim at each limit and read at the other
    for found, read in (LIMITS, LIMITS[::-1]):
        code = sar.search(env, netlist, tag=f"at{found}_", temp=found)
        here = sar.readout(env, netlist, code, rows=1, tag=f"at{found}_", temp=found)
        there = sar.readout(env, netlist, code, rows=1, tag=f"from{found}_", temp=read)
        offset = sar.larger(there["reset_mv"], there["late_mv"])
        print(f"drift: code {code} found at {found} C, {here['reset_mv']:.3f} mV there, {offset:.3f} mV at {read} C", file=sys.stderr)
        worst = sar.larger(worst, offset)

    print(f"offset_mv = {abs(worst):.6g}")


if __name__ == "__main__":
    main()
