"""Latch-up and wide-metal spacing check for drawn cells."""

import argparse
import pathlib
import sys

import klayout.db as kdb

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)

TIE_REACH_UM = 20.0
REACH_STEP_UM = 0.05

# Layer, width above which a line is wide, run above which the space applies, space (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def report(text):
    print(f"check_rules: {text}", flush=True)


def load(path):
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one is needed")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def dbu(layout, microns):
    return int(round(microns / layout.dbu))


def tie_reach(layout, top):
    """Farthest distance (um) from any N+ area outside a well to a contacted substrate tie."""
    active = region(layout, top, ACTIV)
    if active.is_empty():
        raise RuleError("the layout has no Activ shapes, so latch-up can't be judged")
    wells = region(layout, top, NWELL) + region(layout, top, NBULAY)
    pplus = region(layout, top, PSD)
    nplus = (active - pplus) - wells
    ties = ((active & pplus) - wells).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        raise RuleError("N+ areas outside a well but no substrate tie")

    # Grow the ties until they cover every N+ area
    reach = 0.0
    while not (nplus - ties.sized(dbu(layout, reach))).is_empty():
        reach += REACH_STEP_UM
        if reach > 10 * TIE_REACH_UM:
            break
    return reach, nplus.count()


def wide_spaces(layout, top, layer, width, run, space):
    """Smallest space beside lines wider than width over a parallel run above run, and the count under space."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return None, 0
    half = dbu(layout, width / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, 0

    # Check against a wider window than the rule to report the nearest neighbour too
    window = dbu(layout, space) * 3
    pairs = metal.space_check(window, False, kdb.Metrics.Projection, None, dbu(layout, run) + 1)
    smallest, violations = None, 0
    for pair in pairs.each():
        touching = [kdb.Region(edge.bbox().enlarged(1, 1)) for edge in (pair.first, pair.second)]
        if not any(not (box & wide).is_empty() for box in touching):
            continue
        gap = pair.distance() * layout.dbu
        smallest = gap if smallest is None else min(smallest, gap)
        if pair.distance() < dbu(layout, space):
            violations += 1
    return smallest, violations


def check(path):
    layout, top = load(path)
    report(f"{path.name}: top cell {top.name}")
    failures = 0

    # LU.b
    reach, count = tie_reach(layout, top)
    verdict = "ok" if reach <= TIE_REACH_UM else "VIOLATION"
    report(f"{path.name}: LU.b farthest N+ area is {reach:.2f} um from a substrate tie "
           f"({count} N+ areas, limit {TIE_REACH_UM:g} um) {verdict}")
    failures += reach > TIE_REACH_UM

    # Wide-metal spacing
    if region(layout, top, (8, 0)).is_empty():
        raise RuleError(f"{path.name}: the layout has no Metal1 shapes")
    for name, layer, width, run, space in WIDE_RULES:
        smallest, violations = wide_spaces(layout, top, layer, width, run, space)
        figure = "no neighbour within reach" if smallest is None else f"smallest space {smallest:.3f} um"
        verdict = "ok" if not violations else f"{violations} VIOLATIONS"
        report(f"{path.name}: {name} wider than {width:g} um over {run:g} um: {figure} "
               f"(at least {space:g} um) {verdict}")
        failures += violations
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on GDS files.")
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    args = parser.parse_args(argv)
    failures = 0
    for path in args.gds:
        try:
            failures += check(path)
        except RuleError as error:
            report(f"error: {error}")
            return 2
    report(f"{failures} violations in {len(args.gds)} layouts")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
