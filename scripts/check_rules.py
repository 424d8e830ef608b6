#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# check_rules.py  latch-up and wide-line spacing on drawn GDS
#-------------------------------------------------------------------------------
# Layers are those of the kit's layer properties and DRC layer definitions for
# SG13G2: Activ 1/0, nSD.block 7/21, pSD 14/0, NWell 31/0, PWell.block 46/21,
# DigiSub 60/0, IND 27/0, Metal1 to Metal5 8/0, 10/0, 30/0, 50/0, 67/0 and
# TopMetal2 134/0. As in the kit's deck, the N+ area is Activ outside pSD and
# nSD.block, the substrate is the chip outside NWell, PWell.block and the
# DigiSub edge, and a substrate tie is Activ under pSD on that substrate.

import math
import sys

import klayout.db as db

#-------------------------------------------------------------------------------
# Rules
#-------------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
IND         = (27, 0)

LATCHUP_REACH = 20.0

# rule, layer, wider than, run above, least space (um)
WIDE_LINE_RULES = [
    ("M1.e",   (8, 0),   0.30,  1.0,  0.22),
    ("M1.f",   (8, 0),   10.0,  10.0, 0.60),
    ("M2.e",   (10, 0),  0.39,  1.0,  0.24),
    ("M2.f",   (10, 0),  10.0,  10.0, 0.60),
    ("M3.e",   (30, 0),  0.39,  1.0,  0.24),
    ("M3.f",   (30, 0),  10.0,  10.0, 0.60),
    ("M4.e",   (50, 0),  0.39,  1.0,  0.24),
    ("M4.f",   (50, 0),  10.0,  10.0, 0.60),
    ("M5.e",   (67, 0),  0.39,  1.0,  0.24),
    ("M5.f",   (67, 0),  10.0,  10.0, 0.60),
    ("TM2.bR", (134, 0), 5.0,   50.0, 5.00),
]

# The reach is a disc drawn round the circle, its corners 1.5 nm out at 256
# sides, so no point within 20 um is flagged.
DISC_SIDES = 256


class JudgeError(Exception):
    pass


#-------------------------------------------------------------------------------
# Layout access
#-------------------------------------------------------------------------------
def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise JudgeError("cannot read: %s" % str(error).splitlines()[0])
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise JudgeError("needs exactly one top cell, found %s" % names)
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


#-------------------------------------------------------------------------------
# LU.b
#-------------------------------------------------------------------------------
def disc(radius, dbu):
    outer = radius / math.cos(math.pi / DISC_SIDES) / dbu
    points = [db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / DISC_SIDES)),
                       round(outer * math.sin(2 * math.pi * (k + 0.5) / DISC_SIDES)))
              for k in range(DISC_SIDES)]
    return db.Polygon(points)


def out_of_reach(nplus, ties, radius, dbu):
    if ties.is_empty():
        return nplus.dup()
    return nplus - ties.minkowski_sum(disc(radius, dbu))


def check_latchup(layout, top):
    dbu = layout.dbu
    activ = flat_region(layout, top, ACTIV)
    substrate = db.Region(top.bbox().enlarged(1, 1))
    substrate -= flat_region(layout, top, NWELL)
    substrate -= flat_region(layout, top, PWELL_BLOCK)
    digisub = flat_region(layout, top, DIGISUB)
    substrate -= digisub - digisub.sized(-1)

    psd = flat_region(layout, top, PSD)
    nplus = (activ - psd - flat_region(layout, top, NSD_BLOCK)) & substrate
    ties = activ & psd & substrate

    # Every part of the N+ area is judged. The kit's deck passes a whole N+
    # shape once any of it is in reach of its octagon-grown ties.
    far = out_of_reach(nplus, ties, LATCHUP_REACH, dbu)
    far.merge()
    count = far.count()
    if count == 0:
        return count, None
    if ties.is_empty():
        centre = far.bbox().center()
        return count, "no substrate tie, N+ at (%.3f, %.3f)" % (centre.x * dbu, centre.y * dbu)

    # Widen the reach until nothing is left, to 10 nm
    low = LATCHUP_REACH
    high = LATCHUP_REACH + (nplus.bbox() + ties.bbox()).width() * dbu \
        + (nplus.bbox() + ties.bbox()).height() * dbu
    last = far
    while high - low > 0.01:
        middle = 0.5 * (low + high)
        left = out_of_reach(far, ties, middle, dbu)
        if left.is_empty():
            high = middle
        else:
            low = middle
            last = left
    centre = last.bbox().center()
    return count, "worst %.2f um from a tie at (%.3f, %.3f)" % (
        high, centre.x * dbu, centre.y * dbu)


#-------------------------------------------------------------------------------
# Wide-line spacing
#-------------------------------------------------------------------------------
def check_wide_lines(layout, top, layer, width, run, space, exclude=None):
    dbu = layout.dbu
    metal = flat_region(layout, top, layer)
    if metal.is_empty():
        return 0, None

    half = round(0.5 * width / dbu)
    source = metal - exclude if exclude is not None else metal
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None

    # Wide lines are checked against each other, then against the rest. The
    # kit's deck checks all the metal against its own wide part, where the
    # coincident edges shield every gap between two wide lines.
    limit = round(space / dbu)
    least_run = round(run / dbu) + 1
    pairs = wide.space_check(limit, False, db.Region.Euclidian, None, least_run, None)
    pairs += wide.separation_check(
        metal - wide, limit, False, db.Region.Euclidian, None, least_run, None,
        zero_distance_mode=db.Region.NeverIncludeZeroDistance)
    count = pairs.count()
    if count == 0:
        return 0, None
    worst = min(pairs.each(), key=lambda pair: pair.distance())
    centre = worst.bbox().center()
    return count, "worst space %.3f um at (%.3f, %.3f)" % (
        worst.distance() * dbu, centre.x * dbu, centre.y * dbu)


#-------------------------------------------------------------------------------
# Report
#-------------------------------------------------------------------------------
def judge(path):
    layout, top = read_top(path)
    results = [("LU.b",) + check_latchup(layout, top)]
    inductor = flat_region(layout, top, IND)
    for rule, layer, width, run, space in WIDE_LINE_RULES:
        exclude = inductor if rule.startswith("TM2") else None
        results.append((rule,) + check_wide_lines(layout, top, layer, width, run, space, exclude))
    return top.name, results


def main(paths):
    if not paths:
        print("check_rules: no GDS file given", file=sys.stderr)
        return 2

    violations = 0
    failures = 0
    for path in paths:
        try:
            cell, results = judge(path)
        except JudgeError as error:
            print("ERROR   %s: %s" % (path, error))
            failures += 1
            continue
        for rule, count, worst in results:
            line = "%-7s %-20s violations %d" % (rule, cell, count)
            if worst:
                line += "  " + worst
            print(line)
            violations += count

    if failures:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
