#!/usr/bin/env python3
import hashlib
import json
import math
import os
import sys
import tempfile

import klayout.db as db

import draw
from draw import CUT, Path

BUILD = draw.BUILD
KIT = draw.KIT
drawing = draw.Drawing("core")
rect = drawing.rect
stack = drawing.stack
wire = drawing.wire
place = drawing.place


# VIA GROUPS
def via(level, x, y):
    stack(level, level + 1, x, y)


def via_pair(level, x, y):
    """Two cuts side by side, with a pad on each metal."""
    stack(level, level + 1, x, y, columns=2)
    for metal in (level, level + 1):
        rect(f"metal{metal}", x - 0.5, y - 0.3, x + 0.5, y + 0.3)


def stack_pair(low, high, x, y):
    for level in range(low, high):
        via_pair(level, x, y)


def via_quad(level, x, y):
    """Four cuts in a square, with a pad on each metal."""
    stack(level, level + 1, x, y, columns=2, rows=2)
    for metal in (level, level + 1):
        rect(f"metal{metal}", x - 0.5, y - 0.5, x + 0.5, y + 0.5)


def stack_quad(low, high, x, y):
    for level in range(low, high):
        via_quad(level, x, y)


def label(name, level, x, y):
    drawing.label(name, f"metal{level}", x, y)


def device(key, generator, parameters):
    drawing.device(key, generator, parameters)


def place_device(key, x, y):
    place(f"${key}", x, y)


def tie_bar(x1, y1, x2, y2):
    """A contacted p+ substrate tie over the rectangle, Metal1 on top."""
    rect("pwell", x1, y1, x2, y2)
    rect("psubdiff", x1, y1, x2, y2)
    rect("psubdiffcont", x1 + 0.15, y1 + 0.15, x2 - 0.15, y2 - 0.15)
    TIES.append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


TIES = []


PATHS = {name: Path() for name in ("R4A_low", "R4A_high", "R4B", "R1", "ground")}
HEAD_CONTACTS = {}  # rppd head contacts a path passes, which the kit's rppd card holds itself


def length(points):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))


def route(path, level, points, width=0.4):
    wire(level, points, width)
    if path is not None:
        path.metal(level, length(points), width)


def jumper(path, points, width=1.0):
    """Verticals on Metal4 (1 um) and horizontals on Metal5, four cuts at every via, Metal2 heads at both ends."""
    segments = list(zip(points, points[1:]))
    if segments[0][0][0] != segments[0][1][0] or segments[-1][0][0] != segments[-1][1][0]:
        raise ValueError("a jumper starts and ends with a vertical")
    for end in (points[0], points[-1]):
        stack_quad(2, 4, *end)
        path.cuts(2, 4)
        path.cuts(3, 4)
    levels = [4 if start[0] == end[0] else 5 for start, end in segments]
    for (start, end), level in zip(segments, levels):
        route(path, level, [start, end], 1.0 if level == 4 else width)
    for corner, before, after in zip(points[1:], levels, levels[1:]):
        if before != after:
            via_quad(4, *corner)
            path.cuts(4, 4)


# NPN ARRAY
# Units abut at their outlines: 6.7 um (Nx=1) and 19.65 um (Nx=8) wide, 7.11 um
# tall, origin on the first emitter 3.35 um from the left and 3.33 um from the
# bottom. Tie bars run between row groups, and a tie ring surrounds the array.
NPN_WIDTH = {1: 6.7, 8: 19.65}
ROW_HEIGHT = 7.11
ACTIVE_ROWS = 20
HALF_ROW = [1, 8, 8, 1, 1, 8, 8, 1]
TRACK = {"collector_a": 2.0, "collector_b": 3.3, "emitter_2": 0.4, "vss": -0.5, "base": -2.2}
TRACK_WIDTH = {"collector_a": 0.3, "collector_b": 0.3, "emitter_2": 0.5, "vss": 0.5, "base": 0.3}
STRIPS = (6, 11, 16)  # rows with a tie bar below them
STRIP = 1.6
RING = 0.8  # tie ring centre line outside the array outline
ARRAY_WIDTH = 2 * NPN_WIDTH[1] + 8 * (NPN_WIDTH[1] + NPN_WIDTH[8])
ARRAY_HEIGHT = (ACTIVE_ROWS + 2) * ROW_HEIGHT + len(STRIPS) * STRIP
SPINE = {"A": -2.4, "B": -3.6, "E2": -6.0, "VSS": -10.5}
SPINE_WIDTH = {"A": 0.6, "B": 0.6, "E2": 3.0, "VSS": 4.0}
UNITS = {1: [], 8: []}  # outline boxes of the active units


def row_base(row):
    return row * ROW_HEIGHT + STRIP * sum(row >= strip for strip in STRIPS)


def collected(positions, end):
    """Mean drop along a line, in um of line, from equal sources at `positions` to a sink at `end`."""
    distances = sorted(abs(position - end) for position in positions)
    count = len(distances)
    drop, previous, total = 0.0, 0.0, 0.0
    for index, distance in enumerate(distances):
        drop += (distance - previous) * (count - index) / count
        previous = distance
        total += drop
    return total / count


def npn_array():
    spans = {name: [] for name in SPINE}
    rows = {"emitter_2": [], "vss": []}
    for row in range(ACTIVE_ROWS + 2):
        # Every row holds eight units of each kind in a mirror-symmetric order,
        # and odd rows swap the kinds, so both centroids sit on the array centre.
        pattern = HALF_ROW + HALF_ROW[::-1]
        if row % 2 == 0:
            pattern = [9 - kind for kind in pattern]
        active = 0 < row <= ACTIVE_ROWS
        units = [(1, False)] + [(kind, active) for kind in pattern] + [(1, False)]
        y = row_base(row) + 3.33
        x = 0.0
        sources = {1: [], 8: []}
        for kind, used in units:
            emitter = x + 3.35
            place("npn13G2" if kind == 1 else "npn13G2_8", emitter, y)
            if not used:
                # dummy: collector, base and emitter strapped to VSS
                via(1, emitter, y + 1.14)
                via(1, emitter, y - 1.135)
                rect("metal2", emitter - 0.15, y - 1.235, emitter + 0.15, y + 1.24)
                via(2, emitter, y + TRACK["vss"])
            else:
                collector = TRACK["collector_a"] if kind == 1 else TRACK["collector_b"]
                via(1, emitter, y + 1.14)
                rect("metal2", emitter - 0.15, y + 1.04, emitter + 0.15, y + collector + 0.15)
                via(2, emitter, y + collector)
                via(1, emitter, y - 1.135)
                rect("metal2", emitter - 0.15, y + TRACK["base"] - 0.15, emitter + 0.15, y - 1.035)
                via(2, emitter, y + TRACK["base"])
                via(2, emitter, y + (TRACK["vss"] if kind == 1 else TRACK["emitter_2"]))
                sources[kind].append(x + NPN_WIDTH[kind] / 2)
                UNITS[kind].append((x, row_base(row), x + NPN_WIDTH[kind], row_base(row) + ROW_HEIGHT))
            x += NPN_WIDTH[kind]

        # row tracks run out to the spines on the left
        tracks = {"vss": "VSS"}
        if active:
            tracks.update({"collector_a": "A", "base": "A", "collector_b": "B", "emitter_2": "E2"})
        for track, net in tracks.items():
            level = y + TRACK[track]
            wire(3, [(SPINE[net], level), (ARRAY_WIDTH, level)], TRACK_WIDTH[track])
            if net in ("E2", "VSS"):
                via_pair(3, SPINE[net], level)
            else:
                via(3, SPINE[net], level)
            spans[net].append(level)
        if active:
            for track, kind in (("emitter_2", 8), ("vss", 1)):
                path = Path()
                path.metal(3, collected(sources[kind], SPINE[TRACK_NET[track]]), TRACK_WIDTH[track])
                path.cuts(3, 2)
                rows[track].append((path, y + TRACK[track]))

    # tie ring and bars between row groups
    half = 0.4
    left, right, bottom, top = -RING, ARRAY_WIDTH + RING, -RING, ARRAY_HEIGHT + RING
    tie_bar(left - half, bottom - half, left + half, top + half)
    tie_bar(right - half, bottom - half, right + half, top + half)
    tie_bar(left - half, bottom - half, right + half, bottom + half)
    tie_bar(left - half, top - half, right + half, top + half)
    bars = [bottom, top]
    for strip in STRIPS:
        centre = row_base(strip) - STRIP / 2
        tie_bar(left, centre - half, right, centre + half)
        bars.append(centre)
    for level in bars:
        wire(1, [(left, level), (SPINE["VSS"], level)], 0.6)
        stack_pair(1, 4, SPINE["VSS"], level)
    spans["VSS"] += [bottom, top]
    return spans, rows


TRACK_NET = {"emitter_2": "E2", "vss": "VSS"}


def tie_distance():
    """Largest distance from a point of the array (1 um grid, outline included) to the nearest tie."""
    def distance(x, y, box):
        x1, y1, x2, y2 = box
        return math.hypot(max(x1 - x, 0, x - x2), max(y1 - y, 0, y - y2))

    worst = 0.0
    steps_x = int(ARRAY_WIDTH) + 1
    steps_y = int(ARRAY_HEIGHT) + 1
    for i in range(steps_x + 1):
        for j in range(steps_y + 1):
            x, y = ARRAY_WIDTH * i / steps_x, ARRAY_HEIGHT * j / steps_y
            worst = max(worst, min(distance(x, y, box) for box in TIES))
    return worst


def centroids():
    """Centroid of each kind's active units against the array centre (um)."""
    centre = (ARRAY_WIDTH / 2, ARRAY_HEIGHT / 2)
    offsets = {}
    for kind, boxes in UNITS.items():
        cx = sum((x1 + x2) / 2 for x1, _, x2, _ in boxes) / len(boxes)
        cy = sum((y1 + y2) / 2 for _, y1, _, y2 in boxes) / len(boxes)
        offsets[kind] = (cx - centre[0], cy - centre[1])
    return offsets


# RESISTOR STRINGS
# R4A and R4B interdigitate A B B A segment by segment, with a dummy at each
# end. Links on the first side join segments 0-1, 2-3 and so on: where an A link
# spans two B segments, the B link between them runs at head level inside it,
# and on the other side the strings swap roles. Both strings so have the same
# links, all on Metal2, each through the heads' two or more Via1 cuts.
LINK_WIDTH = {"unit": 0.6, "trim": 2.0}
HEAD_CONTS = {"unit": 3, "trim": 11}

# The kit's rppd cell puts one row of Via1 cuts on each head (two on a unit,
# nine on a trim segment). A second row is added outside it, on Metal1 and
# Metal2 grown outwards: head to head, the cuts are most of the strings' wiring.
HEAD_CUTS = {"unit": 4, "trim": 18}
HEAD_VIAS = {"unit": [-0.205, 0.205], "trim": [-1.64 + 0.41 * k for k in range(9)]}
HEAD_HALF = {"unit": (0.48, 0.43), "trim": (1.98, 1.93)}  # half widths of the head's Metal1 and Metal2
HEAD_ROW = {"unit": (5.86, 6.1, 6.05), "trim": (1.4, 1.6, 1.6)}  # second row, Metal1 and Metal2 outer edges
HEAD_INNER = {"unit": (5.295, 5.255), "trim": (0.8, 0.76)}  # inner edges of the head's Metal1 and Metal2


def head_vias(key, x, y):
    """The second row of Via1 cuts on both heads of a segment centred at (x, y)."""
    row, metal1, metal2 = HEAD_ROW[key]
    half1, half2 = HEAD_HALF[key]
    inner1, inner2 = HEAD_INNER[key]
    for side in (1, -1):
        rect("metal1", x - half1, y + side * inner1, x + half1, y + side * metal1)
        rect("metal2", x - half2, y + side * inner2, x + half2, y + side * metal2)
        for offset in HEAD_VIAS[key]:
            via(1, x + offset, y + side * row)


def string_pair(key, y, x0, pitch, count, pad, outer, reverse=False, first_top=True, tie_offset=1.7, swap=False):
    last = 2 * count + 1

    def column_x(column):
        return x0 + pitch * ((last - column) if reverse else column)

    columns = {"A": [1 + 2 * i + i % 2 for i in range(count)], "B": [2 + 2 * i - i % 2 for i in range(count)]}
    if swap:
        columns = {"A": columns["B"], "B": columns["A"]}
    result = {}
    start_side = -1 if first_top else 1
    end_side = start_side if count % 2 == 0 else -start_side
    width = LINK_WIDTH[key]
    inner = pad + (width - 0.37) / 2  # an adjacent link keeps clear of the body, flush with the head's inner edge
    for name, cols in columns.items():
        for column in cols:
            place_device(key, column_x(column), y)
            head_vias(key, column_x(column), y)
        links = []
        for index in range(count - 1):
            x1, x2 = column_x(cols[index]), column_x(cols[index + 1])
            side = 1 if (index % 2 == 0) == first_top else -1
            if abs(cols[index + 1] - cols[index]) == 1:
                points = [(x1, y + side * inner), (x2, y + side * inner)]
                middle = ((x1 + x2) / 2, y + side * inner)
            else:
                points = [(x1, y + side * pad), (x1, y + side * outer), (x2, y + side * outer), (x2, y + side * pad)]
                middle = ((x1 + x2) / 2, y + side * outer)
            wire(2, points, width)
            halves = (Path(), Path())
            for half in halves:
                half.cuts(1, HEAD_CUTS[key])
                half.metal(2, length(points) / 2, width)
            links.append((halves, middle))
        result[name] = {
            "start": (column_x(cols[0]), y + start_side * pad),
            "end": (column_x(cols[-1]), y + end_side * pad),
            "links": links,
        }
    for column in (0, last):
        x = column_x(column)
        place_device(key, x, y)
        # dummy: both heads strapped on Metal1 to a substrate tie beside it
        rect("metal1", x - 0.2, y - pad - 0.1, x + 0.2, y + pad + 0.1)
        outward = -1 if x == min(column_x(0), column_x(last)) else 1
        tie = x + outward * tie_offset
        place("ptap1", tie, y, child="0.39 0.39")
        rect("metal1", min(x, tie), y - 0.2, max(x, tie), y + 0.2)
    return result


def add_links(path, links):
    for halves, _ in links:
        path.add(halves[0])
        path.add(halves[1])


def riser(level, points):
    """A path on `level`, with a stack of two cuts a via down to the Metal2 head at its start."""
    stack_pair(2, level, *points[0])
    wire(level, points)


# TAP TREE
# A switch is an NMOS with its PMOS 3.6 um to the right. IN (both sources) runs
# on Metal3 below the centre line and leaves downwards at x = 1.8, OUT (both
# drains) runs above it and leaves upwards at the same x. Gates rise on Metal3
# to the two Metal4 bit lines over the row.
SWITCH_IN_X = 1.8
PMOS_WIDTH = 2.0
PMOS_GATE = PMOS_WIDTH / 2 + 0.22  # gate contact centre above the device centre
PMOS_RING = PMOS_WIDTH / 2 + 0.51  # inner edge of the guard ring
GATE_LINE = {"bit": 3.5, "inverse": 4.3}
JOIN = 5.5
LAST_JOIN = 4.9  # VTAP, with no gate line of a level above to clear
LEVEL_PITCH = 5.9
INVERTER_STEP = 0.1
TREE_LEFT = -11.6  # first input, 1.1 um off the 2.5 um grid of the taps
TREE_PITCH = 7.5
TRACK_PITCH = 1.0


def switch(x, y, nmos_gate, pmos_gate, in_end, out_end):
    place_device("nswitch", x, y)
    place_device("pswitch", x + 3.6, y)
    via(2, x + 0.415, y - 0.3)
    via(2, x + 4.015, y - 0.3)
    wire(3, [(x + 0.365, y - 0.3), (x + 4.065, y - 0.3)], 0.2)
    via(2, x - 0.415, y + 0.3)
    via(2, x + 3.185, y + 0.3)
    wire(3, [(x - 0.465, y + 0.3), (x + 3.235, y + 0.3)], 0.2)
    rect("metal3", x + 1.65, in_end - 0.15, x + 1.95, y - 0.2)
    rect("metal3", x + 1.65, y + 0.2, x + 1.95, out_end + 0.15)
    for gate_x, gate_y, line in ((x, y + 0.72, nmos_gate), (x + 3.6, y + PMOS_GATE, pmos_gate)):
        via(2, gate_x, gate_y)
        rect("metal3", gate_x - 0.15, gate_y - 0.1, gate_x + 0.15, y + GATE_LINE[line] + 0.15)
        via(3, gate_x, y + GATE_LINE[line])
    pair_straps(x, y)


def pair_straps(x, y):
    # Gate contacts of the small devices are grown to the Metal2 minimum area (M2.d).
    for gate_x, inner, outer in ((x, 0.575, 1.21), (x + 3.6, PMOS_GATE - 0.145, PMOS_GATE + 0.49)):
        rect("metal2", gate_x - 0.115, y + inner, gate_x + 0.115, y + outer)
        rect("metal2", gate_x - 0.115, y - outer, gate_x + 0.115, y - inner)

    # guard rings to the supply rails
    rect("metal1", x - 0.75, y - 2.65, x - 0.35, y - 1.01)
    via(1, x - 0.55, y - 2.45)
    rect("metal1", x + 4.0, y + PMOS_RING, x + 4.4, y + 2.85)
    via(1, x + 4.2, y + 2.65)


def inverter(x, y):
    place_device("nswitch", x, y)
    place_device("pswitch", x + 3.6, y)
    via(2, x - 0.415, y + 0.3)
    via(2, x + 3.185, y + 0.3)
    wire(3, [(x - 0.465, y + 0.3), (x + 3.235, y + 0.3)], 0.2)
    rect("metal3", x + 1.65, y + 0.2, x + 1.95, y + GATE_LINE["inverse"] + 0.15)
    via(3, x + 1.8, y + GATE_LINE["inverse"])
    via(2, x + 0.415, y - 0.3)
    rect("metal3", x + 0.265, y - 2.6, x + 0.565, y - 0.2)
    via(2, x + 0.415, y - 2.45)
    via(2, x + 4.015, y + 0.7)
    rect("metal3", x + 3.865, y + 0.6, x + 4.165, y + 2.8)
    via(2, x + 4.015, y + 2.65)
    via(2, x, y + 0.72)
    rect("metal3", x - 0.15, y + 0.62, x + 0.15, y + GATE_LINE["bit"] + 0.15)
    via(3, x, y + GATE_LINE["bit"])
    # PMOS gate from its lower contact, round the supply strap
    via(2, x + 3.6, y - PMOS_GATE)
    wire(3, [(x + 3.6, y - PMOS_GATE + 0.1), (x + 3.6, y - 1.7), (x + 5.0, y - 1.7), (x + 5.0, y + GATE_LINE["bit"])], 0.3)
    via(3, x + 5.0, y + GATE_LINE["bit"])
    pair_straps(x, y)


def tap_tree(y0, inputs, inverter_x, lanes):
    """inputs: x of each level-0 IN line; returns the VTAP join point."""
    xs = list(inputs)
    for level in range(5):
        y = y0 + LEVEL_PITCH * level
        in_end = y - 3.5 if level == 0 else y - LEVEL_PITCH + JOIN
        join = JOIN if level < 4 else LAST_JOIN
        for index, x_in in enumerate(xs):
            low = index % 2 == 0
            switch(x_in - SWITCH_IN_X, y, "inverse" if low else "bit", "bit" if low else "inverse", in_end, y + join)
            if level == 0:
                via(3, x_in, in_end)

        # Each level's inverter sits 0.1 um right of the one below, which keeps
        # its source strap clear of the gate stub under it.
        column = inverter_x + INVERTER_STEP * level
        inverter(column, y)
        right = max(xs) - SWITCH_IN_X + 3.8
        wire(4, [(column, y + GATE_LINE["bit"]), (right, y + GATE_LINE["bit"])])
        wire(4, [(column + 1.8, y + GATE_LINE["inverse"]), (right, y + GATE_LINE["inverse"])])
        label(f"TRIM{level}", 4, column, y + GATE_LINE["bit"])

        # supply rails on Metal2 out to the lanes
        wire(2, [(lanes["VSS"], y - 2.45), (right + 1.0, y - 2.45)], 0.3)
        wire(2, [(lanes["VDD"], y + 2.65), (right + 1.0, y + 2.65)], 0.3)
        stack(2, 4, lanes["VSS"], y - 2.45)
        stack(2, 4, lanes["VDD"], y + 2.65)

        pairs = list(zip(xs[0::2], xs[1::2]))
        for left, right_x in pairs:
            wire(3, [(left, y + join), (right_x, y + join)], 0.3)
        xs = [(left + right_x) / 2 for left, right_x in pairs]
    return xs[0], y0 + LEVEL_PITCH * 4 + LAST_JOIN


def tap_routes(taps, inputs, tracks, top, heads=()):
    """Each tap rises on Metal4 to a Metal5 track, runs along it and rises to its input at `top`."""
    order = sorted(range(len(taps)), key=lambda k: min(taps[k][0], inputs[k]))
    used = {track: [] for track in tracks}
    for k in order:
        (x, y), x_in = taps[k], inputs[k]
        low, high = min(x, x_in) - 0.7, max(x, x_in) + 0.7
        free = [track for track in tracks if all(high < start or low > end for start, end in used[track])]
        if not free:
            raise SystemExit(f"tap {k} finds no free Metal5 track")
        track = free[0]
        used[track].append((low, high))
        if k not in heads:
            stack(2, 4, x, y)
        wire(4, [(x, y), (x, track)])
        wire(5, [(x, track), (x_in, track)])
        via(4, x, track)
        via(4, x_in, track)
        wire(4, [(x_in, track), (x_in, top)])


# BIAS AND MIRROR ROW
# Pin places relative to each device centre: drains, sources, gate contact,
# body strap on the guard ring (top edge), and the top of the source and drain strips.
PINS = {
    "mirror": {"D": [-2.38, 2.38], "S": [0.0], "G": (-1.19, 2.22), "B": (1.19, 2.51), "strip": 1.585, "half": 3.66},
    "cascode": {"D": [-1.38, 1.38], "S": [0.0], "G": (-0.69, 2.22), "B": (0.69, 2.51), "strip": 1.585, "half": 2.66},
    "bias": {"D": [-1.19], "S": [1.19], "G": (0.0, 2.22), "B": (0.6, 2.51), "strip": 1.97, "half": 2.47},
    "pcdiode": {"D": [-1.69], "S": [1.69], "G": (0.0, 0.72), "B": (0.85, 1.01), "strip": 0.47, "half": 2.97},
    "sink": {"D": [-2.19], "S": [2.19], "G": (0.0, 4.22), "B": (1.1, 4.51), "strip": 3.97, "half": 3.12},
}
MOS_ROW = [  # key, drain, gate, source, body
    ("mirror", "D0", "PG", "S0", "VDD"),
    ("mirror", "D0", "PG", "S0", "VDD"),
    ("cascode", "T", "PC", "D0", "VDD"),
    ("cascode", "T", "PC", "D0", "VDD"),
    ("bias", "NB", "PG", "SB", "VDD"),
    ("pcdiode", "PC", "PC", "SC", "VDD"),
    ("sink", "NB", "NB", "VSS", "VSS"),
    ("sink", "PC", "NB", "VSS", "VSS"),
]
# Buses from the top down. A lane further left has its bus lower, so no
# lane crosses another net's bus.
BUS_ORDER = ["NB", "PC", "PG", "D0", "T", "SB", "SC", "S0", "VDD", "VSS"]


def stub(x, pin_low, pin_high, bus):
    """A Metal3 stub from a pin's via to its bus, up or down, at least 0.5 um long (M3.d)."""
    if bus > pin_high:
        rect("metal3", x - 0.15, pin_low, x + 0.15, max(bus + 0.15, pin_low + 0.5))
    else:
        rect("metal3", x - 0.15, min(bus - 0.15, pin_high - 0.5), x + 0.15, pin_high)


def mos_row(x, y, lanes, top):
    """Devices from `x` along `y`, their buses on Metal4 over them from `top` down."""
    bus_y = {net: top - 0.9 * index for index, net in enumerate(BUS_ORDER)}
    reach = {net: [lanes[net]] if net in lanes else [] for net in BUS_ORDER}
    for key, drain, gate, source, body in MOS_ROW:
        pins = PINS[key]
        x += pins["half"]
        place_device(key, x, y)
        for net, offsets in ((drain, pins["D"]), (source, pins["S"])):
            for offset in offsets:
                via(2, x + offset, y + pins["strip"] - 0.15)
                stub(x + offset, y + pins["strip"] - 0.25, y + pins["strip"] - 0.05, bus_y[net])
                via(3, x + offset, bus_y[net])
                reach[net].append(x + offset)
        gate_x, gate_y = pins["G"]
        via(2, x + gate_x, y + gate_y)
        stub(x + gate_x, y + gate_y - 0.1, y + gate_y + 0.1, bus_y[gate])
        via(3, x + gate_x, bus_y[gate])
        reach[gate].append(x + gate_x)
        body_x, ring = pins["B"]
        rect("metal1", x + body_x - 0.2, y + ring, x + body_x + 0.2, y + ring + 0.6)
        stack(1, 3, x + body_x, y + ring + 0.4)
        stub(x + body_x, y + ring + 0.25, y + ring + 0.6, bus_y[body])
        via(3, x + body_x, bus_y[body])
        reach[body].append(x + body_x)
        x += pins["half"] + 2.5
    for net in BUS_ORDER:
        wire(4, [(min(reach[net]), bus_y[net]), (max(reach[net]), bus_y[net])])
    for net in ("VDD", "PG", "PC", "T"):
        label(net, 4, max(reach[net]), bus_y[net])
    return bus_y


def main():
    os.makedirs(BUILD, exist_ok=True)
    npn8_gds = os.path.join(BUILD, "npn13G2_8.gds")
    npn8_pcell(npn8_gds)

    drawing.read_gds(draw.PRIMITIVES)
    drawing.read_gds(npn8_gds)
    drawing.edit("core_parts")
    device("unit", "rppd", "w 1.0 l 10.4 bar 0 guard 0")
    device("trim", "rppd", "w 4.0 l 1.41 bar 0 guard 0")
    device("half", "rppd", "w 1.0 l 77 bar 0 guard 0")
    device("long", "rppd", "w 1.0 l 154 bar 0 guard 0")
    device("nswitch", "sg13_hv_nmos", "w 1.0 l 0.45 nf 1 guard 1")
    device("pswitch", "sg13_hv_pmos", f"w {PMOS_WIDTH} l 0.45 nf 1 guard 1")
    device("mirror", "sg13_hv_pmos", "w 4.0 l 2.0 nf 2 guard 1 conn_gates 1 viasrc 80 viadrn 80")
    device("cascode", "sg13_hv_pmos", "w 4.0 l 1.0 nf 2 guard 1 conn_gates 1 viasrc 80 viadrn 80")
    device("bias", "sg13_hv_pmos", "w 4.0 l 2.0 nf 1 guard 1")
    device("pcdiode", "sg13_hv_pmos", "w 1.0 l 3.0 nf 1 guard 1")
    device("sink", "sg13_hv_nmos", "w 8.0 l 4.0 nf 1 guard 1")
    drawing.edit("core")

    spans, rows = npn_array()
    array_top = ARRAY_HEIGHT
    low_path, high_path, b_path = PATHS["R4A_low"], PATHS["R4A_high"], PATHS["R4B"]

    # R1 AND THE ARRAY GROUND
    # R1's units stand side by side under the E2 and VSS spines, on 2 um
    # straps. The VSS spine ends in the VSS pin below the array, where the MOS
    # row's lane joins it, so no other current shares the array's return.
    y_r1 = -8.5
    r1_x = {"E2": -6.5, "VSS": -9.0}
    head_top, head_bottom = y_r1 + 5.44, y_r1 - 5.44
    y_pin = head_top - 1.05
    for x in r1_x.values():
        place_device("unit", x, y_r1)
        head_vias("unit", x, y_r1)
        rect("metal2", x - 1.0, head_top - 1.0, x + 1.0, head_top + 1.0)
        rect("metal3", x - 1.0, head_top - 1.0, x + 1.0, head_top + 1.0)
        for offset in (-0.35, 0.35):
            via_pair(2, x, head_top + offset)
            via_pair(3, x, head_top + offset)
    rect("metal2", r1_x["VSS"] - 1.0, head_bottom - 1.0, r1_x["E2"] + 1.0, head_bottom + 1.0)

    r1 = PATHS["R1"]
    r1.parallel(*[path for path, _ in rows["emitter_2"]])
    r1.metal(4, collected([y for _, y in rows["emitter_2"]], head_top), SPINE_WIDTH["E2"])
    r1.cuts(3, 4)
    r1.cuts(2, 4)
    r1.metal(2, 1.0, 2.0)
    r1.cuts(1, HEAD_CUTS["unit"])
    r1.cuts(1, HEAD_CUTS["unit"])
    r1.metal(2, r1_x["E2"] - r1_x["VSS"], 2.0)
    r1.cuts(1, HEAD_CUTS["unit"])
    r1.cuts(1, HEAD_CUTS["unit"])
    r1.metal(2, 1.0, 2.0)
    r1.cuts(2, 4)
    r1.cuts(3, 4)
    r1.metal(4, head_top - y_pin, SPINE_WIDTH["VSS"])

    ground = PATHS["ground"]
    ground.parallel(*[path for path, _ in rows["vss"]])
    ground.metal(4, collected([y for _, y in rows["vss"]], y_pin), SPINE_WIDTH["VSS"])

    wire(4, [(SPINE["E2"], head_top), (SPINE["E2"], max(spans["E2"]))], SPINE_WIDTH["E2"])
    wire(4, [(SPINE["VSS"], y_pin), (SPINE["VSS"], max(spans["VSS"]))], SPINE_WIDTH["VSS"])
    label("VSS", 4, SPINE["VSS"], y_pin)

    # UNIT ROW
    # The unit row lies under the array beside the MOS row. Its first heads
    # run out to the A and B spines on Metal3 over the MOS row, and its last
    # heads rise over the array.
    y_unit = y_r1
    units = string_pair("unit", y_unit, 75.0, 2.0, 15, 5.44, 6.7, first_top=False)
    add_links(low_path, units["A"]["links"])
    add_links(b_path, units["B"]["links"])

    # first heads out to the spines, alike for both strings
    line = {"A": y_unit + 6.1, "B": y_unit + 7.4}
    for name, path in (("A", low_path), ("B", b_path)):
        x, y = units[name]["start"]
        path.cuts(1, HEAD_CUTS["unit"])
        stack_quad(2, 3, x, y)
        path.cuts(2, 4)
        route(path, 3, [(x, y), (x, line[name]), (SPINE[name], line[name])], 1.0)
        via_quad(3, SPINE[name], line[name])
        path.cuts(3, 4)
        spans[name].append(line[name])
    for name in ("A", "B"):
        wire(4, [(SPINE[name], min(spans[name])), (SPINE[name], max(spans[name]))], SPINE_WIDTH[name])
        label(name, 4, SPINE[name], line[name])

    # TRIM ROWS
    # Three rows over the array hold the 67 trim segments of each string in
    # one serpentine: 22 low segments left to right, the taps right to left,
    # then the last taps and the high segments left to right. The first two
    # rows start with B, so every row ends head over the next row's start
    # and both strings join rows on a plain Metal4 riser.
    rows_y = [array_top + 5.6 + 10.45 * index for index in range(3)]
    trim = {"pad": 0.945, "outer": 4.1, "tie_offset": 3.2}
    first = string_pair("trim", rows_y[0], -5.5, 5.0, 22, first_top=False, swap=True, **trim)
    second = string_pair("trim", rows_y[1], -15.5, 5.0, 23, reverse=True, swap=True, **trim)
    third = string_pair("trim", rows_y[2], -15.5, 5.0, 22, **trim)

    def joined(path, points, heads, width=1.0):
        path.cuts(1, HEAD_CUTS[heads[0]])
        jumper(path, points, width)
        path.cuts(1, HEAD_CUTS[heads[1]])

    # unit row to the first row, over the array
    for name, path, level in (("A", low_path, -6.0), ("B", b_path, -3.5)):
        (x1, y1), (x2, y2) = units[name]["end"], first[name]["start"]
        joined(path, [(x1, y1), (x1, rows_y[0] + level), (x2, rows_y[0] + level), (x2, y2)], ("unit", "trim"), 2.0)
    add_links(low_path, first["A"]["links"])
    add_links(b_path, first["B"]["links"])

    # first row to the second, head over head at the right end
    for name, path in (("A", low_path), ("B", b_path)):
        joined(path, [first[name]["end"], second[name]["start"]], ("trim", "trim"))

    # tap 16 splits R4A halfway along the link that carries it
    for index, (halves, _) in enumerate(second["A"]["links"]):
        (low_path if index <= 15 else high_path).add(halves[0])
        (low_path if index < 15 else high_path).add(halves[1])
    add_links(b_path, second["B"]["links"])

    # second row to the third at the left end
    for name, path in (("A", high_path), ("B", b_path)):
        joined(path, [second[name]["end"], third[name]["start"]], ("trim", "trim"))
    add_links(high_path, third["A"]["links"])
    add_links(b_path, third["B"]["links"])

    # LANES
    # Lanes run on Metal4 over the degeneration resistors, clear of the
    # Metal4 pads of the risers on the first, third and last columns.
    lanes = {"VSS": -22.5, "VDD": -21.5, "S0": -20.5, "SC": -18.5, "SB": -17.5, "T": -16.5}

    # last segments to T, alike, joined halfway between the ends
    y_join = rows_y[2] + 6.5
    x_join = (third["A"]["end"][0] + third["B"]["end"][0]) / 2
    for name, path in (("A", high_path), ("B", b_path)):
        x, y = third[name]["end"]
        path.cuts(1, HEAD_CUTS["trim"])
        stack_quad(2, 4, x, y)
        path.cuts(2, 4)
        path.cuts(3, 4)
        route(path, 4, [(x, y), (x, y_join)], 1.0)
        via_quad(4, x, y_join)
        path.cuts(4, 4)
        route(path, 5, [(x, y_join), (x_join, y_join)], 1.0)
    wire(5, [(x_join, y_join), (lanes["T"], y_join)], 1.0)
    via_quad(4, lanes["T"], y_join)

    # taps to the tree
    # Tap k sits on R4A's node 22 + k: taps 0 to 23 in the second row, from
    # its right end, and taps 23 to 31 in the third, from its left end. The
    # tree's inputs take taps 24 to 31, then 23 down to 0, from the left.
    # The third row's drops sit 2.5 um along their links, off the grid of the
    # second row's drops that rise past them.
    taps = [second["A"]["start"]] + [middle for _, middle in second["A"]["links"]] + [third["A"]["start"]]
    taps += [(x + 2.5, y) for _, (x, y) in third["A"]["links"][:8]]
    position = [31 - k if k < 24 else k - 24 for k in range(32)]
    tap_inputs = [TREE_LEFT + TREE_PITCH * position[k] for k in range(32)]
    y_tree = rows_y[2] + 8.0
    # Spare tracks below the third row are taken only when those over it are full.
    tracks = [rows_y[2] - 4.0 + TRACK_PITCH * index for index in range(10)]
    tracks += [rows_y[2] - 4.0 - TRACK_PITCH * index for index in range(1, 4)]
    tap_routes(taps, tap_inputs, tracks, y_tree - 3.5, heads=(0, 23))

    # DEGENERATION RESISTORS
    # Six columns left of the array: RSBB, RSBA, RS0 (two stacked halves) twice,
    # RSCA, RSCB. Supply ends on top.
    centre = array_top / 2
    xs = [-23.5 + 2.0 * column for column in range(6)]
    for x in (xs[0], xs[1], xs[4], xs[5]):
        place_device("long", x, centre)
    upper, lower = centre + 39.61, centre - 39.61
    for x in (xs[2], xs[3]):
        place_device("half", x, upper)
        place_device("half", x, lower)
        wire(2, [(x, lower + 38.74), (x, upper - 38.74)])
    wire(2, [(xs[2], centre), (xs[3], centre)])
    long_top, long_bottom = centre + 77.24, centre - 77.24
    top = centre + 78.6
    for x, y in ((xs[1], long_top), (xs[2], upper + 38.74), (xs[3], upper + 38.74), (xs[4], long_top)):
        wire(2, [(x, y), (x, top)])
    wire(2, [(xs[1], top), (xs[4], top)])
    wire(2, [(xs[0], long_bottom), (xs[1], long_bottom)])
    wire(2, [(xs[4], long_bottom), (xs[5], long_bottom)])
    wire(2, [(xs[2], lower - 38.74), (xs[3], lower - 38.74)])
    via_pair(2, xs[4], top)
    wire(3, [(xs[4], top), (lanes["VDD"], top)])
    via_pair(3, lanes["VDD"], top)
    # The lanes run over the columns, so the risers cross them on Metal5.
    for net, column, y in (("SC", xs[5], top + 1.5), ("SB", xs[0], top + 2.5)):
        riser(5, [(column, long_top), (column, y), (lanes[net], y)])
        via_pair(4, lanes[net], y)
    riser(5, [(xs[2], lower - 38.74), (xs[2], -2.0), (lanes["S0"], -2.0)])
    via_pair(4, lanes["S0"], -2.0)
    wire(3, [(lanes["VSS"], y_pin), (SPINE["VSS"], y_pin)], 1.0)
    via_quad(3, lanes["VSS"], y_pin)
    via_quad(3, SPINE["VSS"] - 1.0, y_pin)

    # TREE AND MOS ROW
    vtap_x, vtap_y = tap_tree(y_tree, tap_inputs, -20.8, lanes)
    label("VTAP", 3, vtap_x, vtap_y)
    bus_y = mos_row(1.0, y_r1 - 0.3, lanes, -7.2)
    tree_top = y_tree + 4 * LEVEL_PITCH
    lane_top = {"VSS": tree_top - 2.45, "T": y_join, "VDD": tree_top + 2.65, "SC": top + 1.5, "SB": top + 2.5,
                "S0": -2.0}
    for net, x in lanes.items():
        wire(4, [(x, bus_y[net]), (x, lane_top[net])])

    drawing.write()
    if draw.add_extblock(os.path.join(BUILD, "core.gds")) == 0:
        raise SystemExit("no rppd cell in the layout")
    report_wiring()



# WIRING REPORT
# Segments whose heads each path passes. The kit's rppd card carries its own
# end resistance (rzspec), so the head contacts are listed and not added.
SEGMENTS = {
    "R4A_low": {"unit": 15, "trim": 38},
    "R4A_high": {"trim": 29},
    "R4B": {"unit": 15, "trim": 67},
    "R1": {"unit": 2},
    "ground": {},
}
WIRING_JSON = os.path.join(BUILD, "core_wiring.json")
TIE_REACH = 25.0  # um from any point of the npn array to a substrate tie


def report_wiring():
    table = {}
    for name, path in PATHS.items():
        entry = {}
        for corner in ("typical", "high"):
            entry[f"{corner}_ohm"] = round(path.ohms(corner), 3)
            contacts = sum(count * 2 * CUT[corner][0] / HEAD_CONTS[key] for key, count in SEGMENTS[name].items())
            entry[f"head_contacts_{corner}_ohm"] = round(contacts, 3)
        table[name] = entry
    distance = tie_distance()
    offsets = centroids()

    print(f"{'path':10} {'typical':>9} {'high':>9}   head contacts, typical and high (in the rppd card)")
    for name, entry in table.items():
        print(f"{name:10} {entry['typical_ohm']:9.2f} {entry['high_ohm']:9.2f}   "
              f"{entry['head_contacts_typical_ohm']:.1f} {entry['head_contacts_high_ohm']:.1f}  Ohm")
    print(f"largest distance from the npn array to a substrate tie: {distance:.1f} um")
    for kind, (dx, dy) in offsets.items():
        print(f"Nx={kind} centroid from the array centre: {dx:+.3f} {dy:+.3f} um")
    if distance > TIE_REACH:
        raise SystemExit(f"a point of the npn array lies {distance:.1f} um from a substrate tie, over {TIE_REACH} um")
    if any(abs(offset) > 1e-6 for pair in offsets.values() for offset in pair):
        raise SystemExit("the npn centroids are off the array centre")
    with open(WIRING_JSON, "w") as handle:
        with open(os.path.join(BUILD, "core.gds"), "rb") as gds:
            digest = hashlib.sha256(gds.read()).hexdigest()
        centroids_um = {f"Nx{kind}": [round(dx, 4), round(dy, 4)] for kind, (dx, dy) in offsets.items()}
        json.dump({"gds_sha256": digest, "paths": table, "tie_distance_um": round(distance, 2),
                   "centroid_offset_um": centroids_um}, handle, indent=1)
        handle.write("\n")


def npn8_pcell(path):
    """The kit's Nx=8 PCell, flattened and renamed so it cannot replace the Nx=1 cell."""
    tech = os.path.join(KIT, "libs.tech", "klayout", "python")
    sys.path.append(tech)
    sys.path.append(os.path.join(tech, "pycell4klayout-api", "source", "python"))
    # The kit's library writes each PCell module to <temp>/<name>_pre.py and
    # deletes it; a temp folder of our own keeps two builds from sharing it.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sumtra_pcell_") as scratch:
        tempfile.tempdir = scratch
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared

    layout = db.Layout()
    top = layout.create_cell("npn13G2_8")
    pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 8})
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top.flatten(True)
    layout.write(path)


def picture(path):
    draw.picture(os.path.join(BUILD, "core.gds"), path, "layout/core.py --png")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--png"]:
        picture(sys.argv[2])
    else:
        main()
