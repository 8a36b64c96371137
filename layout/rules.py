#!/usr/bin/env python3
"""Two of the kit's rules measured on a drawn cell: the substrate ties' reach (LU.b) and the
space beside wide lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).

    python3 layout/rules.py CELL.gds [TOPCELL]

prints each measure and exits non-zero when a rule is broken or the file can't be read."""

import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
TIE_REACH = 20.0

# name, layer, and (rule, least space, line wider than, parallel run above) in um
WIDE_RULES = (
    ("Metal1", (8, 0), (("M1.e", 0.22, 0.3, 1.0), ("M1.f", 0.6, 10.0, 10.0))),
    ("Metal2", (10, 0), (("Mn.e", 0.24, 0.39, 1.0), ("Mn.f", 0.6, 10.0, 10.0))),
    ("Metal3", (30, 0), (("Mn.e", 0.24, 0.39, 1.0), ("Mn.f", 0.6, 10.0, 10.0))),
    ("Metal4", (50, 0), (("Mn.e", 0.24, 0.39, 1.0), ("Mn.f", 0.6, 10.0, 10.0))),
    ("Metal5", (67, 0), (("Mn.e", 0.24, 0.39, 1.0), ("Mn.f", 0.6, 10.0, 10.0))),
    ("TopMetal2", (134, 0), (("TM2.bR", 5.0, 5.0, 50.0),)),
)

# sides of the polygon that stands in for a circle in the tie reach
CIRCLE_SIDES = 64


class RuleError(Exception):
    pass


@dataclass
class TieReach:
    worst_um: float  # farthest any part of an N+ area lies from a tie; inf without ties
    where: tuple  # (x, y) um of that part


@dataclass
class WideSpace:
    rule: str
    layer: str
    space_um: float
    least_um: float
    where: tuple


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _disc(radius):
    # inscribed, so that a reach is read up to 0.12 % long and never short
    step = 2 * math.pi / CIRCLE_SIDES
    points = [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def _uncovered(nplus, ties, reach):
    return nplus - ties.minkowski_sum(_disc(reach)) if reach > 0 else nplus - ties


def tie_reach(layout, cell):
    """The farthest any part of an N+ area outside a well lies from a substrate tie (P+ outside
    a well), to 5 nm; None when there is no such N+ area."""
    activ = _region(layout, cell, ACTIV)
    psd = _region(layout, cell, PSD)
    nwell = _region(layout, cell, NWELL)
    nplus = (activ - psd - _region(layout, cell, NSD_BLOCK) - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    if nplus.is_empty():
        return None
    dbu = layout.dbu
    if ties.is_empty():
        centre = nplus.bbox().center()
        return TieReach(math.inf, (centre.x * dbu, centre.y * dbu))

    span = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(span.width(), span.height())) + 1
    if _uncovered(nplus, ties, low).is_empty():
        high = 0
    resolution = max(1, round(0.005 / dbu))
    while high - low > resolution:
        middle = (low + high) // 2
        if _uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    left = _uncovered(nplus, ties, low)
    centre = (left.bbox() if not left.is_empty() else nplus.bbox()).center()
    return TieReach(high * dbu, (centre.x * dbu, centre.y * dbu))


def wide_spaces(layout, cell):
    """For each wide-line rule with a space under its least: the closest pair found."""
    dbu = layout.dbu
    found = []
    for name, layer, rules in WIDE_RULES:
        metal = _region(layout, cell, layer).merged()
        if metal.is_empty():
            continue
        for rule, least, width, run in rules:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            pairs = metal.separation_check(wide, round(least / dbu), False, db.Metrics.Euclidian,
                                           None, round(run / dbu) + 1, None)
            if pairs.is_empty():
                continue
            worst = min(pairs.each(), key=lambda pair: pair.distance())
            centre = worst.bbox().center()
            found.append(WideSpace(rule, name, worst.distance() * dbu, least,
                                   (centre.x * dbu, centre.y * dbu)))
    return found


def check(layout, cell):
    """Messages for every broken rule, and the tie reach (None without N+ outside a well)."""
    messages = []
    reach = tie_reach(layout, cell)
    if reach is not None and reach.worst_um > TIE_REACH:
        far = "no substrate tie at all" if math.isinf(reach.worst_um) else f"{reach.worst_um:.3f} um"
        messages.append(f"LU.b: N+ area at ({reach.where[0]:.2f}, {reach.where[1]:.2f}) um lies "
                        f"{far} from the nearest substrate tie (at most {TIE_REACH} um)")
    for space in wide_spaces(layout, cell):
        messages.append(f"{space.rule}: {space.layer} space {space.space_um:.3f} um beside a wide "
                        f"line at ({space.where[0]:.2f}, {space.where[1]:.2f}) um "
                        f"(at least {space.least_um} um)")
    return messages, reach


def read(path, top=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path} has no cell {top}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one")
        cell = layout.cell(tops[0])
    return layout, cell


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        layout, cell = read(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    messages, reach = check(layout, cell)
    if reach is None:
        print("tie_reach_um = none (no N+ area outside a well)")
    else:
        print(f"tie_reach_um = {reach.worst_um:.3f}")
    for message in messages:
        print(message)
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
