#-------------------------------------------------------------------------------
# rule_layouts.py  small layouts for the latch-up and wide-line checks
#-------------------------------------------------------------------------------
# Each case is drawn in um and lists the violations it must give. Rules left
# out of "expect" must report none. Distances in the names are the gap that
# the rule judges: for LU.b, from the far side of the N+ area to the tie.

import klayout.db as db

# Layer numbers as in the kit's layer properties
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "IND":         (27, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}


def box(layer, x1, y1, x2, y2):
    return (layer, (x1, y1, x2, y2))


def polygon(layer, *points):
    return (layer, tuple(points))


def nplus(x1, y1, x2, y2):
    return [box("Activ", x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [box("Activ", x1, y1, x2, y2), box("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def tie_ring(inner, width=1.0):
    """A square ring of tie, of the given inner half-size, in four bars."""
    outer = inner + width
    bars = [(-outer, -outer, outer, -inner), (-outer, inner, outer, outer),
            (-outer, -inner, -inner, inner), (inner, -inner, outer, inner)]
    return [shape for bar in bars for shape in tie(*bar)]


def pair(layer, width, gap, run, neighbour=0.25, offset=0.0):
    """A line of the given width and a neighbour beside it over a common run."""
    return [box(layer, 0, 0, width, run),
            box(layer, width + gap, offset, width + gap + neighbour, offset + run)]


#-------------------------------------------------------------------------------
# Cases
#-------------------------------------------------------------------------------
CASES = [
    # clean block, no Metal5 or TopMetal2
    dict(name="clean_block", expect={}, shapes=
         nplus(0, 0, 4, 2) + tie(-3, 0, -2, 2) + tie(6, 0, 7, 2)
         + pair("Metal1", 0.5, 0.23, 5) + [box("Metal1", 0, 6, 12, 18), box("Metal1", 12.62, 6, 13, 18)]
         + [box("Metal2", 0, 0, 0.5, 5), box("Metal2", 0.75, 0, 1.0, 5)]
         + [box("Metal3", 0, 0, 20, 20)]),

    # LU.b
    dict(name="lu_tie_19", expect={}, shapes=nplus(0, 0, 1, 1) + tie(19, 0, 20, 1)),
    dict(name="lu_tie_21", expect={"LU.b": 1}, shapes=nplus(0, 0, 1, 1) + tie(21, 0, 22, 1)),
    dict(name="lu_diagonal_19_5", expect={}, shapes=nplus(0, 0, 1, 1) + tie(13.79, 13.79, 14.79, 14.79)),
    dict(name="lu_diagonal_20_5", expect={"LU.b": 1}, shapes=nplus(0, 0, 1, 1) + tie(14.5, 14.5, 15.5, 15.5)),
    dict(name="lu_long_strip", expect={"LU.b": 1}, shapes=nplus(0, 0, 30, 1) + tie(-2, 0, -1, 1)),
    dict(name="lu_between_ties", expect={"LU.b": 1}, shapes=
         nplus(0, 0, 41, 1) + tie(-1.2, 0, -0.2, 1) + tie(41.2, 0, 42.2, 1)),
    dict(name="lu_tie_in_nwell", expect={"LU.b": 1}, shapes=
         nplus(0, 0, 1, 1) + tie(5, 0, 6, 1) + [box("NWell", 4, -1, 7, 2)]),
    dict(name="lu_tie_in_pwell_block", expect={"LU.b": 1}, shapes=
         nplus(0, 0, 1, 1) + tie(5, 0, 6, 1) + [box("PWell.block", 4, -1, 7, 2)]),
    dict(name="lu_psd_without_activ", expect={"LU.b": 1}, shapes=
         nplus(0, 0, 1, 1) + [box("pSD", 5, 0, 6, 1)]),
    dict(name="lu_nplus_in_nwell", expect={}, shapes=
         nplus(0, 0, 1, 1) + [box("NWell", -1, -1, 2, 2)]),
    dict(name="lu_nsd_block", expect={}, shapes=
         nplus(0, 0, 1, 1) + [box("nSD.block", -0.5, -0.5, 1.5, 1.5)]),
    dict(name="lu_tie_ring_19", expect={}, shapes=nplus(-1, -1, 1, 1) + tie_ring(19)),
    dict(name="lu_tie_ring_21", expect={"LU.b": 1}, shapes=nplus(-1, -1, 1, 1) + tie_ring(21)),

    # shapes in a placed cell
    dict(name="hier_lu_tie_19", expect={}, shapes=nplus(0, 0, 1, 1), child=tie(0, 0, 1, 1), at=[(19, 0)]),
    dict(name="hier_m1_gap_021", expect={"M1.e": 1}, shapes=[box("Metal1", 0, 0, 0.5, 5)],
         child=[box("Metal1", 0, 0, 0.25, 5)], at=[(0.71, 0)]),

    # Metal1, wider than 0.3 um over a run above 1 um
    dict(name="m1_gap_021", expect={"M1.e": 1}, shapes=pair("Metal1", 0.5, 0.21, 5)),
    dict(name="m1_gap_023", expect={}, shapes=pair("Metal1", 0.5, 0.23, 5)),
    dict(name="m1_narrow_019", expect={}, shapes=pair("Metal1", 0.25, 0.19, 5)),
    dict(name="m1_width_030", expect={}, shapes=pair("Metal1", 0.30, 0.21, 5)),
    dict(name="m1_width_031", expect={"M1.e": 1}, shapes=pair("Metal1", 0.31, 0.21, 5)),
    dict(name="m1_run_0_9", expect={}, shapes=pair("Metal1", 0.5, 0.21, 5, offset=4.1)),
    dict(name="m1_run_1_1", expect={"M1.e": 1}, shapes=pair("Metal1", 0.5, 0.21, 5, offset=3.9)),
    dict(name="m1_two_wide", expect={"M1.e": 1}, shapes=pair("Metal1", 0.5, 0.21, 5, neighbour=0.5)),
    dict(name="m1_notch", expect={"M1.e": 1}, shapes=
         [polygon("Metal1", (0, 0), (1.21, 0), (1.21, 5), (0.71, 5), (0.71, 1), (0.5, 1), (0.5, 5), (0, 5))]),
    dict(name="m1_comb", expect={"M1.e": 1}, shapes=
         [box("Metal1", 0, 0, 0.5, 5), box("Metal1", 0, -0.5, 1, 0), box("Metal1", 0.71, 0, 0.96, 5)]),
    dict(name="m1_diagonal", expect={"M1.e": 1}, shapes=
         [polygon("Metal1", (0, 0), (0.5, 0), (5.5, 5), (5.0, 5)),
          polygon("Metal1", (0.8, 0), (1.3, 0), (6.3, 5), (5.8, 5))]),
    dict(name="m1_on_pin_layer", expect={}, shapes=
         [box("Metal1", 0, 0, 0.5, 5), ((8, 2), (0.71, 0, 0.96, 5))]),

    # Metal2 to Metal5, wider than 0.39 um over a run above 1 um
    dict(name="m2_gap_023", expect={"M2.e": 1}, shapes=pair("Metal2", 0.5, 0.23, 5)),
    dict(name="m2_gap_025", expect={}, shapes=pair("Metal2", 0.5, 0.25, 5)),
    dict(name="m2_width_035", expect={}, shapes=pair("Metal2", 0.35, 0.23, 5)),
    dict(name="m3_gap_023", expect={"M3.e": 1}, shapes=pair("Metal3", 0.5, 0.23, 5)),
    dict(name="m4_gap_023", expect={"M4.e": 1}, shapes=pair("Metal4", 0.5, 0.23, 5)),
    dict(name="m5_gap_023", expect={"M5.e": 1}, shapes=pair("Metal5", 0.5, 0.23, 5)),

    # width and run past 10 um
    dict(name="m1_wide_gap_050", expect={"M1.f": 1}, shapes=pair("Metal1", 12, 0.5, 12, neighbour=0.5)),
    dict(name="m1_wide_gap_062", expect={}, shapes=pair("Metal1", 12, 0.62, 12, neighbour=0.5)),
    dict(name="m1_wide_run_9", expect={}, shapes=pair("Metal1", 12, 0.5, 9, neighbour=0.5)),
    dict(name="m1_wide_width_9_9", expect={}, shapes=pair("Metal1", 9.9, 0.5, 12, neighbour=0.5)),
    dict(name="m1_wide_shielded", expect={"M1.e": 1, "M1.f": 1}, shapes=
         [box("Metal1", 0, 0, 12, 12), box("Metal1", 12.2, 0, 12.36, 12), box("Metal1", 12.56, 0, 12.8, 12)]),
    dict(name="m3_wide_gap_050", expect={"M3.f": 1}, shapes=pair("Metal3", 12, 0.5, 12, neighbour=0.5)),
    dict(name="m5_wide_gap_059", expect={"M5.f": 1}, shapes=pair("Metal5", 11, 0.59, 11, neighbour=0.5)),

    # TopMetal2, wider than 5 um over a run above 50 um
    dict(name="tm2_gap_4_5", expect={"TM2.bR": 1}, shapes=pair("TopMetal2", 6, 4.5, 60, neighbour=2)),
    dict(name="tm2_gap_2_6", expect={"TM2.bR": 1}, shapes=pair("TopMetal2", 6, 2.6, 60, neighbour=2)),
    dict(name="tm2_gap_5_1", expect={}, shapes=pair("TopMetal2", 6, 5.1, 60, neighbour=2)),
    dict(name="tm2_width_4_8", expect={}, shapes=pair("TopMetal2", 4.8, 4.5, 60, neighbour=2)),
    dict(name="tm2_run_45", expect={}, shapes=pair("TopMetal2", 6, 4.5, 45, neighbour=2)),
    dict(name="tm2_inductor", expect={}, shapes=
         pair("TopMetal2", 6, 4.5, 60, neighbour=2) + [box("IND", -1, -1, 7, 61)]),
]


def insert(layout, cell, shapes):
    for layer, geometry in shapes:
        number = LAYERS[layer] if isinstance(layer, str) else layer
        target = cell.shapes(layout.layer(*number))
        if isinstance(geometry[0], tuple):
            target.insert(db.DPolygon([db.DPoint(x, y) for x, y in geometry]))
        else:
            target.insert(db.DBox(*geometry))


def write(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["name"])
    insert(layout, top, case["shapes"])
    if "child" in case:
        child = layout.create_cell(case["name"] + "_child")
        insert(layout, child, case["child"])
        for x, y in case["at"]:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    path = folder / (case["name"] + ".gds")
    layout.write(str(path))
    return path
