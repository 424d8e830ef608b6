#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# layout_gm_cell.py  gm_cell layout from the kit's PCells
#-------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, db  # noqa: E402
import gds_picture  # noqa: E402

#-------------------------------------------------------------------------------
# Devices, as in netlist/gm_cell.spice
#-------------------------------------------------------------------------------
# Each PCell holds "per" fingers of w / ng. The mirrors and the tails share
# their drains in pairs of fingers, which halves the junction capacitance on
# side_a, side_b, z and the tails; the other devices need single fingers for
# their patterns.
#  name          kind     w      l     ng  per   drain      gate       source
DEVICES = {
    "diode":     ("nmos", 88.0,  2.0,  44,  1,  "ib",        "ib",        "vss"),
    "tail_1":    ("nmos", 36.0,  2.0,  18,  2,  "tail1",     "ib",        "vss"),
    "tail_2":    ("nmos", 16.0,  2.0,   8,  2,  "tail2",     "ib",        "vss"),
    "tail_3":    ("nmos", 36.0,  2.0,  18,  2,  "tail3",     "ib",        "vss"),
    "tail_f":    ("nmos",  8.0,  2.0,   4,  1,  "follow",    "ib",        "vss"),
    "big_p":     ("nmos", 72.0,  0.5,  18,  1,  "side_a",    "inp",       "tail1"),
    "small_n":   ("nmos",  4.0,  0.5,   1,  1,  "side_b",    "inn",       "tail1"),
    "mid_p":     ("nmos", 28.0,  0.5,   7,  1,  "side_a",    "inp",       "tail2"),
    "mid_n":     ("nmos", 28.0,  0.5,   7,  1,  "side_b",    "inn",       "tail2"),
    "small_p":   ("nmos",  4.0,  0.5,   1,  1,  "side_a",    "inp",       "tail3"),
    "big_n":     ("nmos", 72.0,  0.5,  18,  1,  "side_b",    "inn",       "tail3"),
    "load_a":    ("pmos", 96.0,  0.3,  24,  2,  "side_a",    "side_a",    "vdd"),
    "load_b":    ("pmos", 96.0,  0.3,  24,  2,  "side_b",    "side_b",    "vdd"),
    "source_a":  ("pmos", 96.0,  0.3,  24,  2,  "z",         "side_a",    "vdd"),
    "source_b":  ("pmos", 96.0,  0.3,  24,  2,  "sink_in",   "side_b",    "vdd"),
    "bias_a":    ("pmos",  4.0,  0.3,   1,  1,  "casc_bias", "side_a",    "vdd"),
    "bias_b":    ("pmos",  4.0,  0.3,   1,  1,  "casc_bias", "side_b",    "vdd"),
    "follow":    ("nmos",  2.0,  0.5,   1,  1,  "vdd",       "z",         "follow"),
    "shift":     ("pmos", 48.0,  0.3,  12,  2,  "sink_gate", "follow",    "sink_in"),
    "sink_in":   ("nmos",  6.0,  1.5,   2,  1,  "sink_gate", "sink_gate", "vss"),
    "sink_out":  ("nmos",  6.0,  1.5,   2,  1,  "sink_low",  "sink_gate", "vss"),
    "bias_sink": ("nmos",  0.5,  1.5,   1,  1,  "bias_mid",  "bias_mid",  "vss"),
    "casc_out":  ("nmos", 12.0,  1.0,   2,  1,  "z",         "casc_bias", "sink_low"),
    "bias_casc": ("nmos",  2.0,  1.0,   1,  1,  "casc_bias", "casc_bias", "bias_mid"),
}

PORTS = ["inp", "inn", "z", "ib", "vdd", "vss"]

#-------------------------------------------------------------------------------
# Drawing rules, um
#-------------------------------------------------------------------------------
# Drawn wires stay at 0.3 um or narrower, so the wide-metal spacings never
# apply to them.
TRACK_PITCH    = 0.60
MIRROR_SPACE   = 0.40
TRACK_WIDTH    = 0.26
TAIL_WIDTH     = 0.20
STUB_WIDTH     = 0.26
VIA            = 0.19
VIA_END        = 0.145
TRUNK_PITCH    = 0.70
TRUNK_WIDTH    = 0.30
TAIL_TRUNK     = 0.20
UNIT_GAP       = 0.26
SD_TRACK_GAP   = 0.60
GATE_TRACK_GAP = 1.00
DUMMY_FINGERS  = 1
TIE_HEIGHT     = 1.0
TIE_GAP        = 0.70
WELL_MARGIN    = 1.20
CHANNEL_GAP    = 1.00
WELL_GAP       = 2.00

TAILS = {"tail1", "tail2", "tail3"}

# The tail trunks stand last, beside the rows, to keep the tail tracks short
NET_ORDER = ["follow", "inp", "inn", "ib", "side_a", "vdd", "side_b", "vss", "sink_in", "sink_gate",
             "sink_low", "bias_mid", "casc_bias", "z", "tail1", "tail2", "tail3"]

# Tracks of a row are stacked outwards in this order. The triplet's tracks
# put side_a between tail1 and tail2 and side_b between tail2 and tail3, so
# each side couples to the tails as its devices do. In the mirror rows a rail
# lies between side_a and side_b, with z beside side_a and sink_in beside
# side_b, and vss separates follow from ib, so z cannot reach the tail gates.
MIRROR_NODES = {"side_a", "side_b", "sink_in", "sink_gate"}
TRACK_ORDER = ["follow", "tail1", "z", "side_a", "vdd", "tail2", "side_b", "sink_in", "tail3", "vss",
               "ib", "inp", "inn", "sink_gate", "sink_low", "bias_mid", "casc_bias"]


#-------------------------------------------------------------------------------
# Placement patterns
#-------------------------------------------------------------------------------
def units(name):
    """PCells of one device."""
    _, _, _, fingers, per = DEVICES[name][:5]
    assert fingers % per == 0, name
    return fingers // per


def spread(counts):
    """Names interleaved evenly, each at its own fractional positions."""
    slots = []
    for order, (name, count) in enumerate(counts.items()):
        slots += [((i + 0.5) / count, order, name) for i in range(count)]
    return [name for _, _, name in sorted(slots)]


def mirrored_rows(pairs, singles):
    """Two rows, the lower one the upper reversed with each pair exchanged.

    The devices of a pair are then mirror images about the array centre, and
    a device without a partner is centred exactly."""
    upper = {}
    swap = {}
    for a, b in pairs:
        assert units(a) == units(b)
        half, odd = divmod(units(a), 2)
        upper[a], upper[b] = half + odd, half
        swap[a], swap[b] = b, a
    for name in singles:
        assert units(name) % 2 == 0, name
        upper[name] = units(name) // 2
    top = spread({name: count for name, count in upper.items() if count})
    bottom = [swap.get(name, name) for name in reversed(top)]
    return bottom, top


def triplet_rows(pairs):
    """Common-centroid array of the three pairs over two rows.

    Each column holds a device over its counterpart, and the right half is the
    left half turned by 180 degrees, so every even device is centred exactly.
    The odd fingers of up to two pairs fill the two centre columns, each pair
    on a diagonal, so that its two fingers are turned into each other about
    the true centre of the array."""
    columns = spread({a: units(a) // 2 for a, _ in pairs if units(a) > 1})
    partner = dict(pairs)
    partner.update({b: a for a, b in pairs})
    left = []
    for index, name in enumerate(columns):
        upper = name if index % 2 == 0 else partner[name]
        left.append((upper, partner[upper]))
    odd = [(a, b) for a, b in pairs if units(a) % 2]
    assert len(odd) <= 2
    odd += [("dummy", "dummy")] * (2 - len(odd))
    centre = [(odd[1][0], odd[0][1]), (odd[0][0], odd[1][1])]
    right = [(lower, upper) for upper, lower in reversed(left)]
    array = left + centre + right
    return [column[1] for column in array], [column[0] for column in array]


def with_dummies(row):
    count = -(-DUMMY_FINGERS // unit_size(row)[3])
    return ["dummy"] * count + row + ["dummy"] * count


#-------------------------------------------------------------------------------
# Layout helpers
#-------------------------------------------------------------------------------
class Block(Drawing):
    def device(self, kind, params, x, y):
        """Place a PCell; its contact strip centres, gate span and width, in cell units."""
        cell, shape = self.pcell(kind, params)
        self.place(cell, x, y)
        left = min(finger[0] for finger in shape["fingers"])
        right = max(finger[1] for finger in shape["fingers"])
        return sorted(round(strip, 3) for strip in shape["strips"]), left, right, shape["width"]

    def via1(self, x, y):
        self.square("Via1", x, y, VIA)


#-------------------------------------------------------------------------------
# Rows of fingers
#-------------------------------------------------------------------------------
def unit_size(row):
    """Kind, length, widest finger and fingers per PCell of a row."""
    names = [name for name in row if name != "dummy"]
    kinds = {DEVICES[name][0] for name in names}
    lengths = {DEVICES[name][2] for name in names}
    pers = {DEVICES[name][4] for name in names}
    assert len(kinds) == 1 and len(lengths) == 1 and len(pers) == 1, row
    width = max(DEVICES[name][1] / DEVICES[name][3] for name in names)
    return kinds.pop(), lengths.pop(), width, pers.pop()


def draw_row(block, row, x0, edge, gate_up, sd_tracks, gate_tracks, straps=None, alternate=False):
    """One row of fingers with its Activ edge on the gate side at y = edge.

    A net in straps runs on Metal1 straight into the tie strip at that y.
    With alternate, every other PCell has its source on the right."""
    straps = straps or {}
    kind, length, dummy_width, per = unit_size(row)
    rail = "vdd" if kind == "pmos" else "vss"
    sign = 1 if gate_up else -1
    x = x0
    for column, name in enumerate(row):
        if name == "dummy":
            width, drain, gate, source = dummy_width, rail, rail, rail
        else:
            _, total, _, count, _, drain, gate, source = DEVICES[name]
            width = total / count
        params = {"w": f"{width * per:.3f}u", "l": f"{length:.3f}u", "ng": str(per)}
        y0 = edge - width if gate_up else edge
        strips, poly_left, poly_right, cell_width = block.device(kind, params, x, y0)
        assert abs(cell_width + UNIT_GAP - unit_pitch(row)) < 1e-6

        # gate bar, contact and stub
        # The contact sits 0.5 um out, clear of the drain strip below a bar.
        gate_x = x + (poly_left + poly_right) / 2
        contact_y = edge + sign * 0.50
        block.box("GatPoly", x + poly_left, edge + sign * 0.18, x + poly_right, contact_y + sign * 0.15)
        block.square("Cont", gate_x, contact_y, 0.16)
        target = gate_tracks[gate]
        block.box("Metal1", gate_x - STUB_WIDTH / 2, contact_y - sign * 0.13,
                  gate_x + STUB_WIDTH / 2, target + sign * VIA_END)
        block.via1(gate_x, target)
        block.track(gate, target, gate_x)

        # source and drain stubs
        far = edge - sign * width
        for index, strip in enumerate(strips):
            net = drain if (index + (alternate and column % 2)) % 2 else source
            if net in straps:
                block.box("Metal1", x + strip - STUB_WIDTH / 2, far + sign * 0.3,
                          x + strip + STUB_WIDTH / 2, straps[net])
                continue
            target = sd_tracks[net]
            block.box("Metal1", x + strip - STUB_WIDTH / 2, far + sign * 0.3,
                      x + strip + STUB_WIDTH / 2, target - sign * VIA_END)
            block.via1(x + strip, target)
            block.track(net, target, x + strip)

        x += cell_width + UNIT_GAP
    return x - UNIT_GAP


def unit_pitch(row):
    """PCell width plus the gap: 0.3 um of end strip and L + 0.38 um a finger."""
    _, length, _, per = unit_size(row)
    return 0.30 + per * (length + 0.38) + UNIT_GAP


def row_nets(row, role, skip=()):
    nets = set()
    for name in row:
        if name == "dummy":
            nets.add("vdd" if unit_size(row)[0] == "pmos" else "vss")
        else:
            nets.update(DEVICES[name][5:8:2] if role == "sd" else DEVICES[name][6:7])
    return sorted(nets - set(skip), key=TRACK_ORDER.index)


def row_width(row):
    """Extent of a row with the lower row's half-pitch shift, plus a margin."""
    return (len(row) + 0.5) * unit_pitch(row) + 1.0


def row_height(row):
    return unit_size(row)[2]


def offsets(nets):
    """Track positions from the row outwards, spaced wider beside a mirror node."""
    position, result = 0.0, {}
    for index, net in enumerate(nets):
        if index:
            position += TRACK_PITCH
            if {net, nets[index - 1]} & MIRROR_NODES:
                position += MIRROR_SPACE
        result[net] = position
    return result


def draw_group(block, x0, y, bottom, top, strap=(), alternate=False):
    """A lower row with its gates up and an upper row with its gates down,
    sharing the gate tracks between them. Returns the group's upper end.

    Nets in strap run straight into the tie strips on either side, which must
    sit TIE_GAP from the outer tracks."""
    pitch = unit_pitch(top)
    gate_nets = set(row_nets(top, "gate")) | set(row_nets(bottom, "gate") if bottom else [])
    gates = offsets(sorted(gate_nets, key=TRACK_ORDER.index))
    if bottom:
        lower = offsets(row_nets(bottom, "sd", strap))
        span = max(lower.values())
        lower_tracks = {net: y + span - offset for net, offset in lower.items()}
        lower_straps = {net: y - TIE_GAP - TIE_HEIGHT / 2 for net in strap}
        lower_edge = y + span + SD_TRACK_GAP + row_height(bottom)
        gate_tracks = {net: lower_edge + GATE_TRACK_GAP + offset for net, offset in gates.items()}
        upper_edge = lower_edge + 2 * GATE_TRACK_GAP + max(gates.values())
        # The lower row sits half a PCell pitch across, so that no two gate stubs meet
        draw_row(block, bottom, x0 + pitch / 2, lower_edge, True, lower_tracks, gate_tracks, lower_straps,
                 alternate)
    else:
        span = max(gates.values())
        gate_tracks = {net: y + span - offset for net, offset in gates.items()}
        upper_edge = y + span + GATE_TRACK_GAP
    upper_start = upper_edge + row_height(top) + SD_TRACK_GAP
    upper_nets = row_nets(top, "sd", strap)
    if strap:
        # Stacked the other way up, so that tail1 and tail3 each lie once beside a tie
        upper_nets.reverse()
    upper_tracks = {net: upper_start + offset for net, offset in offsets(upper_nets).items()}
    upper_end = max(upper_tracks.values())
    upper_straps = {net: upper_end + TIE_GAP + TIE_HEIGHT / 2 for net in strap}
    draw_row(block, top, x0, upper_edge, False, upper_tracks, gate_tracks, upper_straps, alternate)
    return upper_end


def draw_tie(block, kind, x0, x1, y, net=None):
    """A substrate or well tie strip, joined to its net by one via."""
    net = net or ("vss" if kind == "ptap1" else "vdd")
    cell, _ = block.pcell(kind, {"w": f"{x1 - x0:.3f}u", "l": f"{TIE_HEIGHT:.3f}u"})
    block.place(cell, x0, y)
    block.via1(x0 + 0.5, y + TIE_HEIGHT / 2)
    block.track(net, y + TIE_HEIGHT / 2, x0 + 0.5)
    return y + TIE_HEIGHT


#-------------------------------------------------------------------------------
# Tracks, trunks and ports
#-------------------------------------------------------------------------------
def draw_wires(block, channel_x):
    trunk_x = {net: channel_x + TRUNK_PITCH * index for index, net in enumerate(NET_ORDER)}
    spans = {}
    for key, xs in block.tracks.items():
        spans.setdefault(key, []).extend(xs)
    levels = {}
    for (net, y), xs in spans.items():
        left = trunk_x[net]
        half = (TAIL_WIDTH if net in TAILS else TRACK_WIDTH) / 2
        block.box("Metal2", left - 0.2, y - half, max(xs) + 0.2, y + half)
        block.square("Via2", left, y, VIA)
        levels.setdefault(net, []).append(y)
    for net, ys in levels.items():
        x = trunk_x[net]
        low, high = min(ys) - 0.25, max(ys) + 0.25
        half = (TAIL_TRUNK if net in TAILS else TRUNK_WIDTH) / 2
        block.box("Metal3", x - half, low, x + half, high)
        if net in PORTS:
            block.box("Metal3.pin", x - TRUNK_WIDTH / 2, max(low, high - 1.0), x + TRUNK_WIDTH / 2, high)
            block.top.shapes(block.layer["Metal3.pin"]).insert(db.Text(net, db.Trans(round(x * 1000), round((high - 0.25) * 1000))))


#-------------------------------------------------------------------------------
# gm_cell
#-------------------------------------------------------------------------------
def build():
    block = Block("gm_cell")
    channel = 0.0
    x0 = channel + TRUNK_PITCH * len(NET_ORDER) + CHANNEL_GAP

    tail_rows = mirrored_rows([("tail_1", "tail_3")], ["tail_2"])
    diode_rows = mirrored_rows([], ["diode", "tail_f"])
    triplet = triplet_rows([("big_p", "big_n"), ("mid_p", "mid_n"), ("small_p", "small_n")])
    mirror_rows = mirrored_rows([("load_a", "load_b"), ("source_a", "source_b")], [])
    sink_row = ["bias_sink", "sink_in", "sink_out", "sink_out", "sink_in"]
    cascode_row = ["bias_casc", "casc_out", "casc_out"]

    groups = [[with_dummies(row) for row in diode_rows],
              [with_dummies(row) for row in tail_rows],
              [with_dummies(row) for row in triplet],
              [with_dummies(sink_row), with_dummies(cascode_row)],
              [None, with_dummies(["follow"])]]
    # vss of the tail and triplet rows goes straight into the ties, so that no
    # vss track lies beside a tail track
    straps = [(), ("vss",), ("vss",), (), ()]

    # The triplet's PCells alternate in sense, so that sources face sources
    # across the gaps and each tail strip has a side strip on one side only.
    # A pair's mirrored fingers then take both senses equally.
    alternates = [False, False, True, False, False]
    mirrors = [with_dummies(row) for row in mirror_rows]
    copies = with_dummies(["bias_a", "bias_b"])
    shift = ["shift"] * units("shift")
    rows = [row for group in groups + [mirrors, [copies, shift]] for row in group if row]
    width = max(row_width(row) for row in rows)

    # NMOS groups between substrate ties, a few um from every N+ area (LU.b)
    y = 0.0
    for (bottom, top), strap, alternate in zip(groups, straps, alternates):
        y = draw_tie(block, "ptap1", x0, x0 + width, y) + TIE_GAP
        y = draw_group(block, x0, y, bottom, top, strap, alternate) + TIE_GAP
    y = draw_tie(block, "ptap1", x0, x0 + width, y)

    # PMOS mirrors and the bias copies in one well between two well ties
    well_bottom = y + 2.0
    well_width = max(row_width(row) for row in mirrors + [copies])
    y = draw_tie(block, "ntap1", x0, x0 + well_width, well_bottom + WELL_MARGIN) + TIE_GAP
    y = draw_group(block, x0, y, *mirrors) + TIE_GAP
    y = draw_group(block, x0, y, None, copies) + TIE_GAP
    well_width = max(row_width(row) for row in mirrors + [copies])
    y = draw_tie(block, "ntap1", x0, x0 + well_width, y)
    block.box("NWell", x0 - WELL_MARGIN, well_bottom, x0 + well_width + WELL_MARGIN, y + WELL_MARGIN)

    # The shift has its own well on sink_in, apart from the vdd well
    well_bottom = y + WELL_MARGIN + WELL_GAP
    well_width = row_width(shift)
    y = draw_tie(block, "ntap1", x0, x0 + well_width, well_bottom + WELL_MARGIN, "sink_in") + TIE_GAP
    y = draw_group(block, x0, y, None, shift) + TIE_GAP
    y = draw_tie(block, "ntap1", x0, x0 + well_width, y, "sink_in")
    block.box("NWell", x0 - WELL_MARGIN, well_bottom, x0 + well_width + WELL_MARGIN, y + WELL_MARGIN)

    draw_wires(block, channel)
    return block


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout_gm_cell.py OUTPUT.gds")
    block = build()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    block.write(sys.argv[1])
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    gds_picture.save(sys.argv[1], os.path.join(root, "doc", "layout_gm_cell.png"), "scripts/layout_gm_cell.py")


if __name__ == "__main__":
    main()
