"""Trim bench: raw offset, search, trimmed offset."""

import sys

import sar


def main():
    env = sar.environment()
    netlist = env["SIGNOFF_NETLIST"]

    # Read the raw offset at the code of zero net imbalance
    raw = sar.readout(env, netlist, sar.MIDSCALE, rows=1)
    print(f"trim: raw offset {raw['reset_mv']:.3f} mV at code {sar.MIDSCALE}", file=sys.stderr)

    # Search, then read in the reset set-up and late in the amplify phase
    code = sar.search(env, netlist)
    trimmed = sar.readout(env, netlist, code, rows=1)
    print(f"trim: code {code}, {trimmed['reset_mv']:.3f} mV in reset, {trimmed['late_mv']:.3f} mV late in amplify", file=sys.stderr)

    print(f"raw_offset_mv = {abs(raw['reset_mv']):.6g}")
    print(f"offset_mv = {abs(sar.larger(trimmed['reset_mv'], trimmed['late_mv'])):.6g}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
