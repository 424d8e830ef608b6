#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_dda.py  dda layout from the kit's PCells
# ------------------------------------------------------------------------------
"""Draw the dda: python3 scripts/layout_dda.py build/gds/dda.gds

The script also writes doc/layout_dda.png.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gds_picture  # noqa: E402
from drawing import PAD, Drawing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PNG = ROOT / "doc" / "layout_dda.png"

# ------------------------------------------------------------------------------
# Devices and counts, as in netlist/dda.spice
# ------------------------------------------------------------------------------
#            kind    w        l        fingers  units
DEVICES = {
    "pair":   ("nmos", "24u",   "0.13u",  12,      4),    # a side, four sides
    "tail":   ("nmos", "20u",   "1u",     4,       2),    # a source, four sources
    "sink":   ("nmos", "10u",   "1u",     2,       21),   # and the bias diode
    "casc":   ("nmos", "10u",   "0.5u",   2,       21),   # and the bias cascode
    "mirror": ("pmos", "26u",   "0.25u",  8,       4),    # diodes, and as many loads
    "drive":  ("pmos", "8u",    "0.15u",  2,       32),
    "degen":  ("rppd", "1u",    "14u",    None,    1),    # each pair
    "null":   ("rppd", "1u",    "30u",    None,    1),
    "shift":  ("rppd", "0.5u",  "40u",    None,    1),
    "miller": ("cmim", "8.6u",  "8.6u",   None,    1),
}


def device(name):
    kind, width, length, fingers, _ = DEVICES[name]
    params = {"w": width, "l": length}
    if fingers:
        params["ng"] = str(fingers)
    if kind == "rppd":
        params["b"] = "0"
    return kind, params


def microns(name, key):
    return float(device(name)[1][key].rstrip("u"))


UNITS = {name: row[4] for name, row in DEVICES.items()}

# netlist groups (X<group>_<index>) drawn by each table entry
GROUPS = {"pair": ["z", "n", "p", "w"], "tail": ["tail_z", "tail_n", "tail_p", "tail_w"],
          "sink": ["sink"], "casc": ["sink_casc"], "mirror": ["mirror", "load"], "drive": ["drive"]}
SINGLES = {"degen": ["deg_zn", "deg_pw"], "null": ["null"], "shift": ["bias_shift"], "miller": ["comp"]}


def check_table():
    """The table must agree with the netlist in sizes and unit counts."""
    found, single = {}, {}
    for line in (ROOT / "netlist" / "dda.spice").read_text().splitlines():
        match = re.match(r"X([a-z_]+?)_([0-9]+)\s.*w=(\S+)\s+l=(\S+)\s+ng=(\S+)", line)
        if match:
            group, _, width, length, fingers = match.groups()
            found.setdefault(group, []).append((width, length, int(fingers)))
        match = re.match(r"X([a-z_]+)\s.*\s(rppd|cap_cmim)\s+w=(\S+)\s+l=(\S+)", line)
        if match:
            single[match.group(1)] = (match.group(3), match.group(4))
    for name, groups in GROUPS.items():
        _, width, length, fingers, units = DEVICES[name]
        for group in groups:
            assert found.get(group) == [(width, length, fingers)] * units, f"{name} differs from X{group}"
    for name, instances in SINGLES.items():
        _, width, length, _, _ = DEVICES[name]
        for instance in instances:
            assert single.get(instance) == (width, length), f"{name} differs from X{instance}"


PAIR, TAIL, SINK, CASC = device("pair"), device("tail"), device("sink"), device("casc")
MIRROR, DRIVE = device("mirror"), device("drive")
DEGEN, NULL, SHIFT, MILLER = device("degen"), device("null"), device("shift"), device("miller")

# ------------------------------------------------------------------------------
# Wiring rules, um
# ------------------------------------------------------------------------------
GAP        = 0.50  # Activ to Activ in a row
RAIL_GAP   = 0.70  # Activ to tap Activ
RAIL       = 1.00  # tap width
EDGE       = 0.85  # Activ edge to the nearest channel track
PITCH      = 0.52  # track pitch, Metal2 tracks and Metal3 lines
WIRE       = 0.29  # track and line width, as wide as a pad so that pads leave no notch
OVER_FIRST = 0.25  # first track over a device, from its gate side
STUB       = 0.20
BUS        = 1.00
WELL       = 1.00  # NWell beyond the PMOS rows, over the ntap cells' own
RPPD_END   = 0.28  # rppd body end to the centre of its contact
TOP_PAD    = 1.64  # TopMetal1 round the TopVia1
LINE_MIN   = 0.60  # least length of a Metal2 or Metal3 piece, for its minimum area
DEGEN_GAP  = 5.40  # array centre to the inner end of each degeneration rppd


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row stands on its base, the Activ edge on its gate side, and a lower row
# of a pair is flipped, so that both rows face one channel. A slot is (device,
# drain, gate, source), or (device, None) for a dummy tied to the rail. Even
# Metal1 strips are sources and odd ones drains, so a two-finger drain is the
# single middle strip.
class Row:
    def __init__(self, drawing, slots, x, rail, over):
        self.drawing, self.slots, self.x, self.rail, self.over = drawing, slots, x, rail, over
        shapes = [drawing.pcell(*slot[0])[1] for slot in slots]
        self.pitch = max(shape["width"] for shape in shapes) + GAP
        self.height = max(shape["height"] for shape in shapes)
        self.right = x + len(slots) * self.pitch - GAP
        self.base, self.flip = 0.0, False

    def y(self, v):
        return self.base - v if self.flip else self.base + v

    def box(self, layer, x1, v1, x2, v2):
        self.drawing.box(layer, x1, self.y(v1), x2, self.y(v2))

    def draw(self, base, flip, channel):
        self.base, self.flip = base, flip
        drawing = self.drawing
        rail_v = self.height + RAIL_GAP + RAIL / 2
        levels = {}
        for index, slot in enumerate(self.slots):
            (kind, params), nets = slot[0], slot[1:]
            cell, shape = drawing.pcell(kind, params)
            x = self.x + index * self.pitch
            drawing.place(cell, x, base, flip=flip)
            dummy = nets[0] is None
            drain, gate, source = (self.rail,) * 3 if dummy else nets
            strips = [x + strip for strip in shape["strips"]]
            fingers = [(x + left, x + right) for left, right in shape["fingers"]]

            # gate strap with one contact a finger
            left, right = fingers[0][0] - 0.10, fingers[-1][1] + 0.10
            self.box("GatPoly", left, -0.50, right, -0.13)
            for finger_left, finger_right in fingers:
                centre = (finger_left + finger_right) / 2
                self.box("Cont", centre - 0.08, -0.42, centre + 0.08, -0.26)
            if dummy:
                left, right = strips[0] - 0.08, strips[-1] + 0.08
            self.box("Metal1", left, -0.47, right, -0.21)

            for number, strip in enumerate(strips):
                net = source if number % 2 == 0 else drain
                if net == self.rail:
                    self.box("Metal1", strip - 0.08, -0.21 if dummy else self.height - 0.10, strip + 0.08, rail_v)
                else:
                    level = self.y(self.over[net])
                    drawing.via(1, strip, level)
                    drawing.track(net, level, strip)
                    levels[net] = level
            if dummy:
                continue

            # gate to its channel track, or by a Metal2 jog to a track over the row
            finger = fingers[0] if flip else fingers[-1]
            gate_x = (finger[0] + finger[1]) / 2
            if gate in channel:
                drawing.box("Metal1", gate_x - STUB / 2, self.y(-0.34), gate_x + STUB / 2, channel[gate])
                drawing.via(1, gate_x, channel[gate])
                drawing.track(gate, channel[gate], gate_x)
            else:
                # the jog runs up a drain strip, because no Metal2 fits between two strip pads
                gate_x = strips[-2]
                level = self.y(self.over[gate])
                drawing.via(1, gate_x, self.y(-0.34))
                drawing.box("Metal2", gate_x - WIRE / 2, self.y(-0.34), gate_x + WIRE / 2, level)
                drawing.track(gate, level, gate_x)

        # one pSD over a PMOS row, because the devices' own leave notches
        if self.slots[0][0][0] == "pmos":
            self.box("pSD", self.x - 0.18, -0.30, self.right + 0.18, self.height + 0.30)
        return levels


def draw_rail(drawing, kind, y, x_left, x_right, buses):
    """A tap rail centred on y, its Metal1 carried on to the supply buses."""
    length = round(x_right - x_left + 1.0, 2)
    tap, _ = drawing.pcell(kind, {"w": "1u", "l": f"{length}u"})
    drawing.place(tap, x_left - 0.5 + length, y - RAIL / 2, rotate=True)
    left = min([x_left - 0.5] + [bus - BUS / 2 for bus in buses])
    right = max([x_left - 0.5 + length] + [bus + BUS / 2 for bus in buses])
    drawing.box("Metal1", left, y - 0.40, right, y + 0.40)
    for bus in buses:
        for offset in (-0.25, 0.25):
            drawing.via(1, bus + offset, y)


def draw_pair(drawing, lower, upper, rail_y, channel_nets, rail_kind, extent, buses):
    """Two rows on one gate channel, the lower one over the rail at rail_y.

    Returns {net: [track levels]} and the centre of the new rail on top.
    """
    low_base = rail_y + RAIL / 2 + RAIL_GAP + lower.height
    channel = {net: low_base + EDGE + index * PITCH for index, net in enumerate(channel_nets)}
    high_base = low_base + 2 * EDGE + (len(channel_nets) - 1) * PITCH
    levels = {net: [level] for net, level in channel.items()}
    for row, base, flip in ((lower, low_base, True), (upper, high_base, False)):
        for net, level in row.draw(base, flip, channel).items():
            levels.setdefault(net, []).append(level)
    top_rail = high_base + upper.height + RAIL_GAP + RAIL / 2
    draw_rail(drawing, rail_kind, top_rail, *extent, buses)
    return levels, top_rail, high_base


def merge(*maps):
    merged = {}
    for mapping in maps:
        for net, levels in mapping.items():
            merged.setdefault(net, []).extend(levels)
    return merged


def centred(slots, pitch, x_left, x_right):
    return (x_left + x_right) / 2 - (len(slots) * pitch - GAP) / 2


def dummy(device):
    return (device, None)


# ------------------------------------------------------------------------------
# First stage: split tails, both input pairs, PMOS mirror
# ------------------------------------------------------------------------------
# Each pair has a row of its own, its two sides in the order ABBAABBA, so that
# both sides share one centroid. The tails interleave the four sources about
# the same centre.
SIDES = {"z": ("stage1", "z", "src_z"), "n": ("mirror", "n", "src_n"),
         "p": ("stage1", "p", "src_p"), "w": ("mirror", "w_sense", "src_w")}
ZN_ORDER   = ["z", "n", "n", "z", "z", "n", "n", "z"]
PW_ORDER   = ["p", "w", "w", "p", "p", "w", "w", "p"]
TAIL_ORDER = ["z", "n", "p", "w", "w", "p", "n", "z"]

ZN_OVER     = {"mirror": OVER_FIRST, "src_z": OVER_FIRST + PITCH,
               "src_n": OVER_FIRST + 2 * PITCH, "stage1": OVER_FIRST + 3 * PITCH}
PW_OVER     = {"mirror": OVER_FIRST, "src_p": OVER_FIRST + PITCH,
               "src_w": OVER_FIRST + 2 * PITCH, "stage1": OVER_FIRST + 3 * PITCH}
TAIL_OVER   = {"src_z": OVER_FIRST + PITCH, "src_n": OVER_FIRST + 2 * PITCH,
               "src_p": OVER_FIRST + 3 * PITCH, "src_w": OVER_FIRST + 4 * PITCH}
MIRROR_OVER = {"mirror": OVER_FIRST, "stage1": OVER_FIRST + 2 * PITCH}


def first_stage(drawing, x, buses):
    for order in (ZN_ORDER, PW_ORDER):
        for name in set(order):
            assert order.count(name) == UNITS["pair"]
    for name in SIDES:
        assert TAIL_ORDER.count(name) == UNITS["tail"]

    def input_row(order, over):
        return Row(drawing, [dummy(PAIR)] + [(PAIR, *SIDES[name]) for name in order] + [dummy(PAIR)],
                   x, "vss", over)

    zn_row, pw_row = input_row(ZN_ORDER, ZN_OVER), input_row(PW_ORDER, PW_OVER)
    extent = (x, zn_row.right)
    tail_slots = [dummy(TAIL)] + [(TAIL, SIDES[name][2], "bias", "vss") for name in TAIL_ORDER] + [dummy(TAIL)]
    tail_pitch = Row(drawing, tail_slots, 0.0, "vss", TAIL_OVER).pitch
    tails = Row(drawing, tail_slots, centred(tail_slots, tail_pitch, *extent), "vss", TAIL_OVER)

    diode, load = (MIRROR, "mirror", "mirror", "vdd"), (MIRROR, "stage1", "mirror", "vdd")
    mirror_slots = [dummy(MIRROR)] + [diode, load, load, diode, diode, load, load, diode] + [dummy(MIRROR)]
    assert mirror_slots.count(diode) == mirror_slots.count(load) == UNITS["mirror"]
    mirror_pitch = Row(drawing, mirror_slots, 0.0, "vdd", MIRROR_OVER).pitch
    mirror = Row(drawing, mirror_slots, centred(mirror_slots, mirror_pitch, *extent), "vdd", MIRROR_OVER)

    levels_tz, rail_ab, _ = draw_pair(drawing, tails, zn_row, RAIL / 2, ["bias", "z", "n"], "ptap1",
                                      extent, buses["vss"])
    levels_pm, rail_top, mirror_base = draw_pair(drawing, pw_row, mirror, rail_ab, ["p", "w_sense"], "ntap1",
                                                 extent, buses["vdd"])
    drawing.box("NWell", extent[0] - WELL, mirror_base - 0.31 - 0.20,
                extent[1] + WELL, rail_top + RAIL / 2 + 0.50)
    return merge(levels_tz, levels_pm), (rail_ab, rail_top)


# ------------------------------------------------------------------------------
# Second stage: sinks under their cascodes, drive PMOS
# ------------------------------------------------------------------------------
# The bias diode and its cascode take one sink column, so the 21 sinks and
# their cascodes fill two rows of eleven each.
SINK_OVER  = {"sink_mid": OVER_FIRST + PITCH, "bias_mid": OVER_FIRST + 3 * PITCH}
CASC_OVER  = {"bias": OVER_FIRST, "sink_mid": OVER_FIRST + PITCH,
              "bias_mid": OVER_FIRST + 2 * PITCH, "w": OVER_FIRST + 4 * PITCH}
DRIVE_OVER = {"w": OVER_FIRST + 3 * PITCH}
BIAS_SLOT  = 4


def second_stage(drawing, x, buses):
    sink, casc = (SINK, "sink_mid", "bias", "vss"), (CASC, "w", "ib", "sink_mid")
    columns = sink_columns()

    def with_bias(unit, bias_unit):
        units = [unit] * (columns - 1)
        units.insert(BIAS_SLOT - 1, bias_unit)
        return [dummy(unit[0])] + units + [dummy(unit[0])]

    sinks_low = Row(drawing, [dummy(SINK)] + [sink] * columns + [dummy(SINK)], x, "vss", SINK_OVER)
    sinks_high = Row(drawing, with_bias(sink, (SINK, "bias_mid", "bias", "vss")), x, "vss", SINK_OVER)
    extent = (x, sinks_low.right)
    casc_slots = with_bias(casc, (CASC, "bias", "ib", "bias_mid"))
    cascs_low = Row(drawing, casc_slots, x, "vss", CASC_OVER)
    cascs_high = Row(drawing, [dummy(CASC)] + [casc] * columns + [dummy(CASC)], x, "vss", CASC_OVER)

    drive = (DRIVE, "w", "stage1", "vdd")
    per_row = (UNITS["drive"] + 1) // 2
    drives_low = Row(drawing, [dummy(DRIVE)] + [drive] * per_row + [dummy(DRIVE)], x, "vdd", DRIVE_OVER)
    drives_high = Row(drawing, [dummy(DRIVE)] + [drive] * (UNITS["drive"] - per_row)
                      + [dummy(DRIVE)] * (1 + 2 * per_row - UNITS["drive"]), x, "vdd", DRIVE_OVER)
    drive_extent = (x, drives_low.right)

    levels_s, rail_sc, _ = draw_pair(drawing, sinks_low, sinks_high, RAIL / 2, ["bias"], "ptap1",
                                     extent, buses["vss"])
    levels_c, rail_cd, _ = draw_pair(drawing, cascs_low, cascs_high, rail_sc, ["ib"], "ptap1",
                                     extent, buses["vss"])
    # the lower ntap rail runs to the right bus only, clear of the nulling rppd
    rail_well = rail_cd + RAIL + 1.30
    draw_rail(drawing, "ntap1", rail_well, *drive_extent, buses["vdd"][1:])
    levels_d, rail_top, _ = draw_pair(drawing, drives_low, drives_high, rail_well, ["stage1"], "ntap1",
                                      drive_extent, buses["vdd"])
    drawing.box("NWell", x - WELL, rail_well - RAIL / 2 - 0.50,
                drive_extent[1] + WELL, rail_top + RAIL / 2 + 0.50)
    return merge(levels_s, levels_c, levels_d), (rail_cd, rail_well, rail_top)


def sink_columns():
    return (UNITS["sink"] + 1) // 2


# ------------------------------------------------------------------------------
# Metal3 lines
# ------------------------------------------------------------------------------
def draw_line(drawing, net, x, levels, label=False):
    """A Metal3 line at x, tapping the net's tracks at every level."""
    for level in levels:
        drawing.via(2, x, level)
        drawing.track(net, level, x)
    low, high = min(levels) - PAD / 2, max(levels) + PAD / 2
    if high - low < LINE_MIN:
        low = (low + high - LINE_MIN) / 2
        high = low + LINE_MIN
    drawing.box("Metal3", x - WIRE / 2, low, x + WIRE / 2, high)
    if label:
        drawing.label("Metal3.pin", net, x, min(levels), WIRE)


def draw_tracks(drawing):
    for (net, y), xs in drawing.tracks.items():
        drawing.box("Metal2", min(xs) - PAD / 2, y - WIRE / 2, max(xs) + PAD / 2, y + WIRE / 2)


# ------------------------------------------------------------------------------


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
def contacts(name, x, y):
    """Both contact centres of an rppd laid along x with its body's right end at x."""
    end = microns(name, "l") + RPPD_END
    middle = y + microns(name, "w") / 2
    return (x - end, middle), (x + RPPD_END, middle)


def build(drawing):
    left_bus = -2.0 - BUS / 2
    first_width = Row(drawing, [dummy(PAIR)] * (len(ZN_ORDER) + 2), 0.0, "vss", {}).right
    shift_x = first_width + 2.0
    second_x = shift_x + 4.0
    second_width = Row(drawing, [dummy(SINK)] * (sink_columns() + 2), 0.0, "vss", {}).right
    right_bus = second_x + second_width + 2.0 + BUS / 2

    draw_rail(drawing, "ptap1", RAIL / 2, 0.0, second_x + second_width, [left_bus, right_bus])
    first, (rail_ab, rail_mirror) = first_stage(drawing, 0.0, {"vss": [left_bus], "vdd": [left_bus]})
    second, (rail_cd, rail_well, rail_top) = second_stage(
        drawing, second_x, {"vss": [right_bus], "vdd": [left_bus, right_bus]})

    # supply buses
    for x, bottom, top, net in ((left_bus, 0.0, rail_ab, "vss"), (left_bus, rail_mirror, rail_top, "vdd"),
                                (right_bus, 0.0, rail_cd, "vss"), (right_bus, rail_well, rail_top, "vdd")):
        drawing.box("Metal2", x - BUS / 2, bottom - 0.5, x + BUS / 2, top + 0.5)
    drawing.label("Metal2.pin", "vss", left_bus, 0.5, BUS)
    drawing.label("Metal2.pin", "vdd", left_bus, rail_top, BUS)

    # first-stage lines at the centre of the input rows
    centre = first_width / 2
    names = ["stage1", "z", "n", "p", "w_sense", "mirror"]
    stage1_level = second["stage1"][0]
    for index, net in enumerate(names):
        x = centre + (index - (len(names) - 1) / 2) * PITCH
        levels = first[net] + ([stage1_level] if net == "stage1" else [])
        draw_line(drawing, net, x, levels, label=net in ("z", "n", "p", "w_sense"))

    # degeneration rppd over the mirror, mirror images about the centre, each
    # end on a Metal3 line down to its tail and pair tracks
    degen, _ = drawing.pcell(*DEGEN)
    degen_y = rail_mirror + RAIL / 2 + 1.0
    right_end = {"zn": centre - DEGEN_GAP, "pw": centre + DEGEN_GAP + microns("degen", "l")}
    ends = {"zn": ("src_z", "src_n"), "pw": ("src_w", "src_p")}
    for pair, x in right_end.items():
        drawing.place(degen, x, degen_y, rotate=True)
        for net, (end_x, end_y) in zip(ends[pair], contacts("degen", x, degen_y)):
            drawing.via(1, end_x, end_y)
            drawing.box("Metal2", end_x - WIRE / 2, end_y - LINE_MIN / 2, end_x + WIRE / 2, end_y + LINE_MIN / 2)
            draw_line(drawing, net, end_x, first[net] + [end_y])
    degen_top = degen_y + microns("degen", "w")

    # second-stage lines near its left edge; bias_mid over the bias column
    bias_level = first["bias"][0]
    assert bias_level in second["bias"]
    shift_top = bias_level + microns("shift", "l") + 2 * RPPD_END
    drive_w = min(level for level in second["w"] if rail_well < level < rail_top)
    for index, net in enumerate(["w", "ib", "sink_mid", "bias"]):
        x = second_x + 0.6 + index * PITCH
        levels = second[net] + ([shift_top] if net == "ib" else [])
        draw_line(drawing, net, x, levels, label=net in ("w", "ib"))
    casc_pitch = drawing.pcell(*CASC)[1]["width"] + GAP
    draw_line(drawing, "bias_mid", second_x + (BIAS_SLOT + 1) * casc_pitch + 0.3, second["bias_mid"])

    # level shift rppd between the columns, bias end on the bias track
    shift, _ = drawing.pcell(*SHIFT)
    drawing.place(shift, shift_x, bias_level + RPPD_END)
    shift_x += microns("shift", "w") / 2
    drawing.via(1, shift_x, bias_level)
    drawing.track("bias", bias_level, shift_x)
    drawing.via(1, shift_x, shift_top)
    drawing.track("ib", shift_top, shift_x)

    # Miller capacitor at the left under the stage1 track, its bottom plate
    # carried by a Metal5 tab to the drive drain track
    cap, _ = drawing.pcell(*MILLER)
    side = microns("miller", "l")
    cap_x, cap_y = 2.0, stage1_level - 1.0 - side
    assert cap_y < drive_w - 0.3 and drive_w + 0.3 < cap_y + side
    drawing.place(cap, cap_x, cap_y)
    tab_x = second_x - 1.0
    drawing.box("Metal5", cap_x + side, drive_w - 0.30, tab_x + 0.30, drive_w + 0.30)
    drawing.stack(tab_x, drive_w, 2, 5)
    drawing.track("w", drive_w, tab_x)

    # nulling rppd beside the capacitor: top plate by TopMetal1 from its left
    # end, stage1 by a Metal1 stub from its right end
    null, _ = drawing.pcell(*NULL)
    null_y = cap_y + 2.5
    assert null_y + microns("null", "w") + 1.1 < drive_w and null_y > degen_top + 1.0
    miller_x = cap_x + side + 1.6
    null_right = miller_x + microns("null", "l") + RPPD_END
    drawing.place(null, null_right, null_y, rotate=True)
    (miller_x, miller_y), (stage1_x, stage1_y) = contacts("null", null_right, null_y)
    drawing.stack(miller_x, miller_y, 1, 5)
    drawing.square("Metal5", miller_x, miller_y, 1.0)
    drawing.square("TopVia1", miller_x, miller_y, 0.42)
    drawing.box("TopMetal1", cap_x + side - 2.0, miller_y - TOP_PAD / 2,
                miller_x + TOP_PAD / 2, miller_y + TOP_PAD / 2)
    drawing.box("Metal1", stage1_x - 0.15, stage1_y, stage1_x + 0.15, stage1_level)
    drawing.via(1, stage1_x, stage1_level)
    drawing.track("stage1", stage1_level, stage1_x)

    draw_tracks(drawing)
    return drawing


if __name__ == "__main__":
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "dda.gds"
    check_table()
    drawing = build(Drawing("dda"))
    drawing.write(output)
    gds_picture.save(output, PNG, "scripts/layout_dda.py", 900, 700)
