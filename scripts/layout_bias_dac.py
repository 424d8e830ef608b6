#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_bias_dac.py  draws the bias DAC from the kit's PCells
# ------------------------------------------------------------------------------
"""Draw the bias DAC: python3 scripts/layout_bias_dac.py build/gds/bias_dac.gds

Unit counts are read from the netlist that scripts/gen_bias_dac.py writes, so
the layout follows the generator's table. The script also writes
doc/layout_bias_dac.png.
"""

import math
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from gen_bias_dac import BITS, netlist  # noqa: E402
import gds_picture  # noqa: E402

KLAYOUT = Path(os.environ.get("KLAYOUT_PATH")
               or Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout")
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

PNG = ROOT / "doc" / "layout_bias_dac.png"

# ------------------------------------------------------------------------------
# Layers and wiring rules, um
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "Metal3.pin": (30, 2),
    "NWell":      (31, 0),
}

STUB        = 0.20  # Metal1 stub width
VIA         = 0.19  # Via1 and Via2 edge
PAD         = 0.29  # metal around a via
TRACK       = 0.55  # Metal2 track pitch in a channel
COLUMN      = 0.80  # Metal3 collector pitch
RAIL_GAP    = 0.70  # Activ top to tap Activ
CLEAR       = 0.50  # tap Activ to the next row's lowest metal
BUS         = 1.00  # supply bus width
UPPER_ALONG = 0.35  # gate contact along a long gate, upper row of a channel
LOWER_ALONG = 0.65  # and lower row

UNIT     = {"w": "2u",    "l": "10u",   "ng": "1"}
SWITCH_N = {"w": "1u",    "l": "0.13u", "ng": "1"}
SWITCH_P = {"w": "0.5u",  "l": "0.13u", "ng": "1"}
WEAK_N   = {"w": "0.15u", "l": "10u",   "ng": "1"}
WEAK_P   = {"w": "0.5u",  "l": "10u",   "ng": "1"}

# ------------------------------------------------------------------------------
# Leg table
# ------------------------------------------------------------------------------
# instances named X<group>_<index>, such as Xbit5_17
UNITS = Counter(re.findall(r"^X([a-z]+[0-9]?)_[0-9]+\s", netlist(), re.MULTILINE))

# leg: (units, drain, gate)
LEGS = {
    "reference": (UNITS["reference"], "pbias", "pbias"),
    "base":      (UNITS["base"], "ib_gm", "pbias"),
    "dda":       (UNITS["dda"], "ib_dda", "pbias"),
    **{f"bit{bit}": (UNITS[f"bit{bit}"], "ib_gm", f"gate{bit}") for bit in range(BITS)},
}

PORTS = ["ibias"] + [f"tune{bit}" for bit in reversed(range(BITS))] + ["ib_gm", "ib_dda"]
COLLECTED = PORTS + ["pbias"] + [f"gate{bit}" for bit in reversed(range(BITS))]


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("bias_dac")
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.devices = {}
        self.tracks = {}
        self.axis = None

    def mirror(self, y):
        return y if self.axis is None else 2 * self.axis - y

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = self.mirror(y1), self.mirror(y2)
        self.top.shapes(self.layer[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def label(self, layer, text, x, y, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layer[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def via(self, cut, lower, upper, x, y):
        half = VIA / 2
        self.box(cut, x - half, y - half, x + half, y + half)
        for layer in (lower, upper):
            self.box(layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.devices:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            self.devices[key] = (cell, self.geometry(cell))
        return self.devices[key]

    def geometry(self, cell):
        def region(name):
            return db.Region(cell.begin_shapes_rec(self.layer[name])).merged()
        metal = sorted(region("Metal1").each(), key=lambda polygon: polygon.bbox().left)
        activ = region("Activ").bbox()
        poly = region("GatPoly").bbox()
        to_um = self.layout.dbu
        return {
            "activ": [value * to_um for value in (activ.left, activ.bottom, activ.right, activ.top)],
            "poly": [value * to_um for value in (poly.left, poly.bottom, poly.right, poly.top)],
            "source": metal[0].bbox().center().x * to_um,
            "drain": metal[-1].bbox().center().x * to_um,
            "strip": [metal[0].bbox().bottom * to_um, metal[0].bbox().top * to_um],
        }

    def place(self, cell, x, y, rotate=False):
        if self.axis is None:
            trans = db.Trans(1 if rotate else 0, False, nm(x), nm(y))
        else:
            trans = db.Trans(db.Trans.M0, nm(x), nm(self.mirror(y)))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))


# ------------------------------------------------------------------------------
# Gate contacts
# ------------------------------------------------------------------------------
# A long gate is contacted on a tab below it. A short gate gets an
# L-shaped poly run to a pad left of the source strip, because a Metal1 stub
# beside the gate would break the Metal1 space to the source and drain strips.
def gate_pad(geometry, along):
    """Centre of the gate contact, in device coordinates."""
    left, bottom, right, _ = geometry["poly"]
    long_gate = right - left >= 1.0
    return left + along * (right - left) if long_gate else geometry["activ"][0] - 0.55, bottom - 0.35


def gate_contact(drawing, geometry, x, y, along):
    left, bottom, right, _ = geometry["poly"]
    centre, level = gate_pad(geometry, along)
    tab_bottom = level - 0.15
    if centre > left:
        drawing.box("GatPoly", x + centre - 0.15, y + tab_bottom, x + centre + 0.15, y + bottom + 0.05)
    else:
        drawing.box("GatPoly", x + left, y + tab_bottom, x + right, y + bottom + 0.05)
        drawing.box("GatPoly", x + centre - 0.15, y + tab_bottom, x + right, y + tab_bottom + 0.30)
    drawing.box("Cont", x + centre - 0.08, y + level - 0.08, x + centre + 0.08, y + level + 0.08)
    drawing.box("Metal1", x + centre - 0.13, y + level - 0.13, x + centre + 0.13, y + level + 0.13)
    return centre, level - 0.13


# ------------------------------------------------------------------------------
# Rows and shared channels
# ------------------------------------------------------------------------------
# items: (kind, params, x, drain, gate, source). A terminal on the rail's net
# runs away from the channel to the rail, and a gate on it (a dummy's) is tied
# through the drain strip. Every other terminal drops a Metal1 stub to its
# net's Metal2 track in the channel.
def row_extent(drawing, items, along):
    """Channel top to Activ bottom, and Activ height, of a row."""
    geometries = [drawing.pcell(kind, params)[1] for kind, params, *_ in items]
    lift = -min(gate_pad(geometry, along)[1] - 0.13 for geometry in geometries)
    return lift, max(geometry["activ"][3] for geometry in geometries)


def draw_row(drawing, items, track_y, channel_top, rail_net, along, swap):
    cells = [(drawing.pcell(kind, params), x, nets) for kind, params, x, *nets in items]
    lift, activ_top = row_extent(drawing, items, along)
    device_y = channel_top + lift
    tap_y = device_y + activ_top + RAIL_GAP

    reach = {}
    for (cell, geometry), x, (drain, gate, source) in cells:
        drawing.place(cell, x, device_y)
        gate_x, pad_bottom = gate_contact(drawing, geometry, x, device_y, along)
        strip_bottom, strip_top = geometry["strip"]
        strips = {"source": x + geometry["source"], "drain": x + geometry["drain"]}
        if swap:
            strips = {"source": strips["drain"], "drain": strips["source"]}
        for net, pin_x in ((source, strips["source"]), (drain, strips["drain"])):
            if net == rail_net:
                drawing.box("Metal1", pin_x - STUB / 2, device_y + strip_top - 0.05,
                            pin_x + STUB / 2, tap_y + 0.20)
            else:
                drawing.box("Metal1", pin_x - STUB / 2, device_y + strip_bottom + 0.05,
                            pin_x + STUB / 2, track_y[net] - PAD / 2)
                drawing.via("Via1", "Metal1", "Metal2", pin_x, track_y[net])
                reach.setdefault(net, []).append(pin_x)
        if gate == rail_net:
            assert drain == rail_net, "a gate on the rail needs its drain there too"
            drain_x = strips["drain"]
            drawing.box("Metal1", min(x + gate_x, drain_x) - 0.13, device_y + pad_bottom,
                        max(x + gate_x, drain_x) + 0.13, device_y + pad_bottom + 0.26)
            drawing.box("Metal1", drain_x - STUB / 2, device_y + pad_bottom,
                        drain_x + STUB / 2, device_y + strip_bottom + 0.05)
        else:
            drawing.box("Metal1", x + gate_x - STUB / 2, device_y + pad_bottom + 0.05,
                        x + gate_x + STUB / 2, track_y[gate] - PAD / 2)
            drawing.via("Via1", "Metal1", "Metal2", x + gate_x, track_y[gate])
            reach.setdefault(gate, []).append(x + gate_x)
    return reach, tap_y


def draw_rail(drawing, tap_y, tap_kind, x_left, x_right):
    length = round(x_right - x_left + 1.0, 1)
    tap, _ = drawing.pcell(tap_kind, {"w": "1u", "l": f"{length}u"})
    drawing.place(tap, x_left - 0.5 + length, tap_y, rotate=True)
    drawing.box("Metal1", x_left - 2.0 - BUS, tap_y + 0.10, x_left - 0.5 + length, tap_y + 0.90)
    bus_x = x_left - 2.0 - BUS / 2
    for offset in (-0.25, 0.25):
        drawing.via("Via1", "Metal1", "Metal2", bus_x + offset, tap_y + 0.50)


def channel_nets(items, rail_net):
    nets = {net for *_, drain, gate, source in items for net in (drain, gate, source)} - {rail_net}
    return sorted(nets, key=lambda net: (COLLECTED.index(net) if net in COLLECTED else len(COLLECTED), net))


# Two rows share one channel: the lower row is mirrored below it, on the rail
# under it, and the upper row stands above it with a new rail on top. The
# lower row puts its drains on the left strips and its gate contacts further
# right, so that no stub of one row meets a stub of the other.
def draw_pair(drawing, lower, upper, base, rail_net, tap_kind, x_left, x_right):
    """base: the rail under the lower row, or the free floor with no lower row.

    Returns the new rail's y (None without an upper row) and the next floor.
    """
    nets = channel_nets((lower or []) + (upper or []), rail_net)
    height = 2 * 0.40 + PAD + (len(nets) - 1) * TRACK if nets else 0.0
    if lower:
        lift, activ_top = row_extent(drawing, lower, LOWER_ALONG)
        bottom = base + 1.0 + RAIL_GAP + activ_top + lift
    else:
        bottom = base
    top = bottom + height
    track_y = {net: bottom + 0.40 + PAD / 2 + index * TRACK for index, net in enumerate(reversed(nets))}

    reach = {}
    if lower:
        drawing.axis = (bottom + top) / 2
        local = {net: drawing.mirror(level) for net, level in track_y.items()}
        lower_reach, _ = draw_row(drawing, lower, local, top, rail_net, LOWER_ALONG, True)
        drawing.axis = None
        reach = lower_reach
    rail = None
    if upper:
        upper_reach, rail = draw_row(drawing, upper, track_y, top, rail_net, UPPER_ALONG, False)
        if lower:
            crossing = [(a, b) for net_a in upper_reach for a in upper_reach[net_a]
                        for net_b in lower_reach for b in lower_reach[net_b] if abs(a - b) < PAD + 0.25]
            assert not crossing, f"stubs of two rows meet in a channel at {crossing[:3]}"
        for net, xs in upper_reach.items():
            reach.setdefault(net, []).extend(xs)
        draw_rail(drawing, rail, tap_kind, x_left, x_right)

    # a net of this channel alone (a stacked pair's middle) needs no collector
    for net in nets:
        end = collector_x(x_right, net) if net in COLLECTED else max(reach[net])
        drawing.box("Metal2", min(reach[net]) - PAD / 2, track_y[net] - PAD / 2,
                    end + PAD / 2, track_y[net] + PAD / 2)
        if net in COLLECTED:
            drawing.tracks.setdefault(net, []).append(track_y[net])
    return rail, (rail + 1.0 + CLEAR if rail is not None else top + CLEAR)


def collector_x(x_right, net):
    return x_right + 2.0 + COLUMN * COLLECTED.index(net)


# ------------------------------------------------------------------------------
# Placement of the PMOS array
# ------------------------------------------------------------------------------
def spread(counts):
    """Interleave labels so that each label's members are spaced evenly."""
    total = sum(counts.values())
    slots = [((index + 0.5) / count * total, order, label)
             for order, (label, count) in enumerate(counts.items()) for index in range(count)]
    return [label for _, _, label in sorted(slots)]


def centroid_grid():
    """Leg of every unit in an odd square, point-symmetric about the centre.

    The smallest odd leg takes the centre cell. Each other odd leg puts its
    spare unit next to the centre, opposite a dummy.
    """
    odd = sorted((leg for leg, (units, _, _) in LEGS.items() if units % 2), key=lambda leg: LEGS[leg][0])
    pairs = {leg: units // 2 for leg, (units, _, _) in LEGS.items()}
    needed = 1 + 2 * max(len(odd) - 1, 0) + 2 * sum(pairs.values())
    side = 1
    while side * side < needed:
        side += 2
    centre = side // 2
    half = [(row, column) for row in range(side) for column in range(side)
            if (row, column) > (centre, centre)]
    half.sort(key=lambda cell: ((cell[0] - centre) ** 2 + (cell[1] - centre) ** 2,
                                math.atan2(cell[0] - centre, cell[1] - centre)))

    grid = {(centre, centre): odd[0] if odd else "dummy"}
    sequence = [(leg, "dummy") for leg in odd[1:]]
    sequence += [(leg, leg) for leg in spread({leg: count for leg, count in pairs.items() if count})]
    sequence += [("dummy", "dummy")] * (len(half) - len(sequence))
    for (row, column), (first, second) in zip(half, sequence):
        grid[(row, column)] = first
        grid[(2 * centre - row, 2 * centre - column)] = second
    return side, grid


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
def build(drawing):
    side, grid = centroid_grid()
    _, unit = drawing.pcell("pmos", UNIT)
    pitch = unit["activ"][2] + 0.70
    columns = side + 2
    x_left = 0.0
    x_right = x_left + columns * pitch

    def unit_item(leg, x):
        if leg == "dummy":
            return ("pmos", UNIT, x, "vdd", "vdd", "vdd")
        _, drain, gate = LEGS[leg]
        return ("pmos", UNIT, x, drain, gate, "vdd")

    # NMOS master and mirror, interdigitated between dummies, with the switches
    # at the far end, mirrored under the weak pull-downs. The pull-downs sit half
    # a pitch over, so that their stubs miss the mirror row's.
    mirror_row = ["dummy"] + spread({"mirror": UNITS["mirror"], "master": UNITS["master"]}) + ["dummy"]
    nets = {"mirror": ("pbias", "ibias", "vss"), "master": ("ibias", "ibias", "vss"),
            "dummy": ("vss", "vss", "vss")}
    mirror = [("nmos", UNIT, x_left + index * pitch, *nets[role]) for index, role in enumerate(mirror_row)]
    switch_x = x_right - BITS * 2.2
    for bit in reversed(range(BITS)):
        mirror.append(("nmos", SWITCH_N, switch_x, f"gate{bit}", f"tune{bit}", "pbias"))
        switch_x += 2.2

    weak = []
    weak_x = x_left + pitch / 2
    for bit in range(BITS - 1):
        weak.append(("nmos", WEAK_N, weak_x, f"tune{bit}", "ibias", f"sink{bit}"))
        weak.append(("nmos", WEAK_N, weak_x + pitch, f"sink{bit}", "ibias", "vss"))
        weak_x += 2 * pitch
    draw_rail(drawing, 0.0, "ptap1", x_left, x_right)
    vss_top, floor = draw_pair(drawing, mirror, weak, 0.0, "vss", "ptap1", x_left, x_right)

    # NWell rows: switches, weak pull-up, then the unit array in pairs of rows
    well_bottom = floor
    items = []
    switch_x = x_left + 1.0
    for bit in reversed(range(BITS)):
        items.append(("pmos", SWITCH_P, switch_x, f"gate{bit}", f"tune{bit}", "vdd"))
        switch_x += 2.2
    items.append(("pmos", WEAK_P, switch_x + 0.5, "tune5", "pbias", "vdd"))
    vdd_bottom, _ = draw_pair(drawing, None, items, floor + 1.0, "vdd", "ntap1", x_left, x_right)

    rows = [["dummy"] * columns]
    for row in range(side):
        rows.append(["dummy"] + [grid[(row, column)] for column in range(side)] + ["dummy"])
    rows.append(["dummy"] * columns)
    rows = [[unit_item(leg, x_left + index * pitch) for index, leg in enumerate(legs)] for legs in rows]
    vdd_top = vdd_bottom
    for lower, upper in zip(rows[0::2], rows[1::2] + [None]):
        rail, well_top = draw_pair(drawing, lower, upper, vdd_top, "vdd", "ntap1", x_left, x_right)
        vdd_top = rail if rail is not None else vdd_top

    drawing.box("NWell", x_left - 1.5, well_bottom, x_right + 1.0, well_top)

    # supply buses and collectors
    bus_left = x_left - 2.0 - BUS
    drawing.box("Metal2", bus_left, 0.0, bus_left + BUS, vss_top + 1.0)
    drawing.box("Metal2", bus_left, vdd_bottom, bus_left + BUS, vdd_top + 1.0)
    drawing.label("Metal2.pin", "vss", bus_left + BUS / 2, vss_top + 0.5,
                  bus_left, vss_top, bus_left + BUS, vss_top + 1.0)
    drawing.label("Metal2.pin", "vdd", bus_left + BUS / 2, vdd_top + 0.5,
                  bus_left, vdd_top, bus_left + BUS, vdd_top + 1.0)

    for net, levels in drawing.tracks.items():
        x = collector_x(x_right, net)
        for level in levels:
            drawing.via("Via2", "Metal2", "Metal3", x, level)
        bottom, top = min(levels) - PAD / 2, max(levels) + PAD / 2
        if net in PORTS:
            top = max(top, bottom + 2.0)
            drawing.label("Metal3.pin", net, x, top - 0.5, x - PAD / 2, top - 1.0, x + PAD / 2, top)
        drawing.box("Metal3", x - PAD / 2, bottom, x + PAD / 2, top)
    return drawing


if __name__ == "__main__":
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "bias_dac.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing = build(Drawing())
    drawing.layout.write(str(output))
    gds_picture.save(output, PNG, "scripts/layout_bias_dac.py")
