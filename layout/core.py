#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile

import klayout.db as db

import picture as picture_module

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
MAGICRC = os.path.join(KIT, "libs.tech", "magic", "ihp-sg13g2.magicrc")
PRIMITIVES = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

tcl = []


# DRAWING PRIMITIVES
def grid(value):
    return f"{round(value * 200) / 200:.3f}"


def rect(layer, x1, y1, x2, y2):
    tcl.append(f"box {grid(min(x1, x2))}um {grid(min(y1, y2))}um {grid(max(x1, x2))}um {grid(max(y1, y2))}um")
    tcl.append(f"paint {layer}")


def via(level, x, y):
    rect(f"via{level}", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stack(low, high, x, y):
    """Vias from metal `low` to metal `high`, with pads on the metals between."""
    for level in range(low, high):
        via(level, x, y)
    for level in range(low + 1, high):
        rect(f"metal{level}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def wire(level, points, width=0.4):
    """Manhattan path through `points`, each end held half a width past its point."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(f"metal{level}", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def place(cell, x, y):
    tcl.append(f"getcell {cell} child 0 0 parent {grid(x)} {grid(y)}")


def label(name, level, x, y):
    tcl.append(f"box {grid(x)}um {grid(y)}um {grid(x)}um {grid(y)}um")
    tcl.append(f"label {name} c metal{level}")


def device(key, generator, parameters):
    """A gencell made once in a scratch cell; its def name is kept in a Tcl variable."""
    tcl.append("box 0 0 0 0")
    tcl.append(f"magic::gencell sg13g2::{generator} {key} {parameters}")
    tcl.append(f"set def({key}) [instance list celldef {key}]")


def place_device(key, x, y):
    tcl.append(f"getcell $def({key}) child 0 0 parent {grid(x)} {grid(y)}")


# NPN ARRAY
# Units abut at their outlines: 6.7 um (Nx=1) and 19.65 um (Nx=8) wide, 7.11 um
# tall, origin on the first emitter 3.35 um from the left and 3.33 um from the bottom.
NPN_WIDTH = {1: 6.7, 8: 19.65}
ROW_HEIGHT = 7.11
ACTIVE_ROWS = 20
HALF_ROW = [1, 8, 8, 1, 1, 8, 8, 1]
TRACK = {"collector_a": 2.0, "collector_b": 3.3, "emitter_2": 0.35, "vss": -0.45, "base": -2.2}
ARRAY_WIDTH = 2 * NPN_WIDTH[1] + 8 * (NPN_WIDTH[1] + NPN_WIDTH[8])
SPINE = {"A": -2.0, "VSS": -4.0, "B": ARRAY_WIDTH + 2.0, "E2": ARRAY_WIDTH + 4.0}


def npn_array():
    spans = {name: [] for name in SPINE}
    for row in range(ACTIVE_ROWS + 2):
        # Every row holds eight units of each kind in a mirror-symmetric order,
        # and odd rows swap the kinds, so both centroids sit on the array centre.
        pattern = HALF_ROW + HALF_ROW[::-1]
        if row % 2 == 0:
            pattern = [9 - kind for kind in pattern]
        active = 0 < row <= ACTIVE_ROWS
        units = [(1, False)] + [(kind, active) for kind in pattern] + [(1, False)]
        y = row * ROW_HEIGHT + 3.33
        x = 0.0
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
            x += NPN_WIDTH[kind]

        # row tracks run out to the spines
        tracks = {"vss": "VSS"}
        if active:
            tracks.update({"collector_a": "A", "base": "A", "collector_b": "B", "emitter_2": "E2"})
        for track, net in tracks.items():
            wire(3, [(min(SPINE[net], 0.0), y + TRACK[track]), (max(SPINE[net], ARRAY_WIDTH), y + TRACK[track])], 0.3)
            via(3, SPINE[net], y + TRACK[track])
            spans[net].append(y + TRACK[track])
    return spans


# RESISTOR STRINGS
# R4A and R4B alternate column by column, each string a serpentine whose links
# alternate between the heads: R4A links on Metal2 outside the heads, R4B links
# on Metal3 over the heads.
def string_row(key, y, columns, pad, link, tie_offset, start_top=False):
    """columns: x and role ('A', i), ('B', i), ('R', name) or 'D'. Returns terminal pads."""
    ends = {}
    for name in ("A", "B"):
        members = sorted((role[1], x) for x, role in columns if isinstance(role, tuple) and role[0] == name)
        count = len(members)
        for index, x in members:
            place_device(key, x, y)
        for (index, x), (_, x_next) in zip(members, members[1:]):
            top = (index % 2 == 0) != start_top
            side = 1 if top else -1
            if name == "A":
                wire(2, [(x, y + side * pad), (x, y + side * link), (x_next, y + side * link), (x_next, y + side * pad)])
            else:
                via(2, x, y + side * pad)
                via(2, x_next, y + side * pad)
                wire(3, [(x, y + side * pad), (x_next, y + side * pad)])
        first_side = 1 if start_top else -1
        last_side = first_side if count % 2 == 0 else -first_side
        ends[name] = ((members[0][1], y + first_side * pad), (members[-1][1], y + last_side * pad))
    for x, role in columns:
        if role == "D":
            place_device(key, x, y)
            # dummy: both heads strapped on Metal1 to a substrate tie beside it
            rect("metal1", x - 0.2, y - pad - 0.1, x + 0.2, y + pad + 0.1)
            tie = x + tie_offset if x > columns[1][0] else x - tie_offset
            tcl.append(f"getcell ptap1 child 0.39 0.39 parent {grid(tie)} {grid(y)}")
            rect("metal1", min(x, tie), y - 0.2, max(x, tie), y + 0.2)
    return ends


def jumper(level, points, both=True):
    """A path on `level`, with stacks down to the Metal2 heads at its start and (with both) its end."""
    stack(2, level, *points[0])
    if both:
        stack(2, level, *points[-1])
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
LEVEL_PITCH = 9.5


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
        for index, x_in in enumerate(xs):
            low = index % 2 == 0
            switch(x_in - SWITCH_IN_X, y, "inverse" if low else "bit", "bit" if low else "inverse", in_end, y + JOIN)
            if level == 0:
                via(3, x_in, in_end)
        inverter(inverter_x, y)
        right = xs[-1] - SWITCH_IN_X + 3.8
        wire(4, [(inverter_x, y + GATE_LINE["bit"]), (right, y + GATE_LINE["bit"])])
        wire(4, [(inverter_x + 1.8, y + GATE_LINE["inverse"]), (right, y + GATE_LINE["inverse"])])
        label(f"TRIM{level}", 4, inverter_x, y + GATE_LINE["bit"])

        # supply rails on Metal2 out to the lanes
        wire(2, [(lanes["VSS"], y - 2.45), (right + 1.0, y - 2.45)], 0.3)
        wire(2, [(lanes["VDD"], y + 2.65), (right + 1.0, y + 2.65)], 0.3)
        stack(2, 4, lanes["VSS"], y - 2.45)
        stack(2, 4, lanes["VDD"], y + 2.65)

        pairs = list(zip(xs[0::2], xs[1::2]))
        for left, right_x in pairs:
            wire(3, [(left, y + JOIN), (right_x, y + JOIN)], 0.3)
        xs = [(left + right_x) / 2 for left, right_x in pairs]
    return xs[0], y0 + LEVEL_PITCH * 4 + JOIN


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
BUS_ORDER = ["NB", "PC", "PG", "D0", "T", "VDD", "VSS", "SC", "SB", "S0"]


def mos_row(x, y, lanes):
    bus_y = {net: y + 6.5 + index for index, net in enumerate(BUS_ORDER)}
    reach = {net: [lanes[net]] if net in lanes else [] for net in BUS_ORDER}
    for key, drain, gate, source, body in MOS_ROW:
        pins = PINS[key]
        x += pins["half"]
        place_device(key, x, y)
        for net, offsets in ((drain, pins["D"]), (source, pins["S"])):
            for offset in offsets:
                via(2, x + offset, y + pins["strip"] - 0.15)
                rect("metal3", x + offset - 0.15, y + pins["strip"] - 0.25, x + offset + 0.15, bus_y[net] + 0.15)
                via(3, x + offset, bus_y[net])
                reach[net].append(x + offset)
        gate_x, gate_y = pins["G"]
        via(2, x + gate_x, y + gate_y)
        rect("metal3", x + gate_x - 0.15, y + gate_y - 0.1, x + gate_x + 0.15, bus_y[gate] + 0.15)
        via(3, x + gate_x, bus_y[gate])
        reach[gate].append(x + gate_x)
        body_x, ring = pins["B"]
        rect("metal1", x + body_x - 0.2, y + ring, x + body_x + 0.2, y + ring + 0.6)
        stack(1, 3, x + body_x, y + ring + 0.4)
        rect("metal3", x + body_x - 0.15, y + ring + 0.25, x + body_x + 0.15, bus_y[body] + 0.15)
        via(3, x + body_x, bus_y[body])
        reach[body].append(x + body_x)
        x += pins["half"] + 2.5
    for net in BUS_ORDER:
        wire(4, [(min(reach[net]), bus_y[net]), (max(reach[net]), bus_y[net])])
    for net in ("VDD", "VSS", "PG", "PC", "T"):
        label(net, 4, max(reach[net]), bus_y[net])
    return bus_y


def main():
    os.makedirs(BUILD, exist_ok=True)
    npn8_gds = os.path.join(BUILD, "npn13G2_8.gds")
    npn8_pcell(npn8_gds)

    tcl.extend([
        "gds readonly true",
        f"gds read {PRIMITIVES}",
        f"gds read {npn8_gds}",
        "load core_parts",
    ])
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
    tcl.append("load core")

    array_spans = npn_array()
    array_top = (ACTIVE_ROWS + 2) * ROW_HEIGHT

    # UNIT ROW
    # R1 takes both ends of the row, so its centre matches that of R4A and R4B.
    y_unit = array_top + 12.0
    roles = ["D", ("R", "R1_VSS")]
    for index in range(15):
        roles += [("A", index), ("B", index)]
    roles += [("R", "R1_E2"), "D"]
    columns = [(1.0 + 2.0 * column, role) for column, role in enumerate(roles)]
    unit_ends = string_row("unit", y_unit, columns, 5.44, 6.64, 1.7)
    r1_vss_x, r1_e2_x = columns[1][0], columns[-2][0]
    for x in (r1_vss_x, r1_e2_x):
        place_device("unit", x, y_unit)
        via(2, x, y_unit + 5.44)
    wire(3, [(r1_vss_x, y_unit + 5.44), (r1_vss_x, y_unit + 7.6), (r1_e2_x, y_unit + 7.6), (r1_e2_x, y_unit + 5.44)])

    # bottom heads out to the array spines
    low_vss, low_a = y_unit - 7.6, y_unit - 8.4
    for (x, y), y_line, net in (((r1_vss_x, y_unit - 5.44), low_vss, "VSS"), (unit_ends["A"][0], low_a, "A"),
                                (unit_ends["B"][0], low_vss, "B"), ((r1_e2_x, y_unit - 5.44), low_a, "E2")):
        wire(2, [(x, y), (x, y_line)])
        via(2, x, y_line)
        wire(3, [(x, y_line), (SPINE[net], y_line)], 0.3)
        via(3, SPINE[net], y_line)
        array_spans[net].append(y_line)
    for net, x in SPINE.items():
        wire(4, [(x, min(array_spans[net])), (x, max(array_spans[net]))], 0.6)
    label("A", 4, SPINE["A"], low_a)
    label("B", 4, SPINE["B"], low_vss)

    # TRIM ROWS
    # The low segments (22 a string) run right to left over the unit row, the
    # high segments (14) right to left on the row above, and the tap segments
    # (31) left to right on the top row, under the tap tree.
    pitch = 5.0
    y_low = y_unit + 18.0
    y_high = y_low + 12.0
    y_taps = y_high + 12.0

    def trim_columns(count, x0, reverse):
        roles = ["D"] + [None] * (2 * count) + ["D"]
        for index in range(count):
            a_column = 2 * count - 2 * index if reverse else 1 + 2 * index
            b_column = a_column - 1 if reverse else a_column + 1
            roles[a_column], roles[b_column] = ("A", index), ("B", index)
        return [(x0 + pitch * column, role) for column, role in enumerate(roles)]

    low = string_row("trim", y_low, trim_columns(22, 0.0, True), 0.945, 2.145, 3.2)
    taps = string_row("trim", y_taps, trim_columns(31, 0.0, False), 0.945, 2.145, 3.2)
    high = string_row("trim", y_high, trim_columns(14, 165.0, True), 0.945, 2.145, 3.2, start_top=True)

    # unit row to low segments
    (xa, ya), (xb, yb) = unit_ends["A"][1], unit_ends["B"][1]
    (xa1, ya1), (xb1, yb1) = low["A"][0], low["B"][0]
    jumper(4, [(xa, ya), (xa, y_low - 5.5), (xa1, y_low - 5.5), (xa1, ya1)])
    jumper(5, [(xb, yb), (xb, y_low - 6.5), (xb1, y_low - 6.5), (xb1, yb1)])

    # low segments to the tap row: TAP0 rises on Metal4 at x = 0
    (xa, ya), (xb, yb) = low["A"][1], low["B"][1]
    (xa1, ya1), (xb1, yb1) = taps["A"][0], taps["B"][0]
    jumper(4, [(xa, ya), (xa, y_low - 3.5), (0.0, y_low - 3.5), (0.0, ya1), (xa1, ya1)])
    jumper(5, [(xb, yb), (xb, y_low - 4.5), (-3.0, y_low - 4.5), (-3.0, y_taps - 5.0), (xb1, y_taps - 5.0), (xb1, yb1)])

    # tap row to high segments: TAP31 rises at x = 310
    (xa, ya), (xb, yb) = taps["A"][1], taps["B"][1]
    (xa1, ya1), (xb1, yb1) = high["A"][0], high["B"][0]
    jumper(4, [(xa, ya), (xa1, ya1)])
    via(2, xb, yb)
    wire(3, [(xb, yb), (xb + 10.0, yb)])
    stack(3, 5, xb + 10.0, yb)
    stack(2, 5, xb1, yb1)
    wire(5, [(xb + 10.0, yb), (xb + 10.0, y_high + 3.2), (xb1, y_high + 3.2), (xb1, yb1)])

    # taps to the tree
    y_tree = y_taps + 9.0
    tap_inputs = [10.0 * k for k in range(32)]
    wire(4, [(0.0, taps["A"][0][1]), (0.0, y_tree - 3.5)])
    for k in range(1, 31):
        side = 1 if k % 2 == 1 else -1
        stack(2, 4, 10.0 * k, y_taps + side * 2.145)
        wire(4, [(10.0 * k, y_taps + side * 2.145), (10.0 * k, y_tree - 3.5)])
    wire(4, [(xa, ya), (310.0, ya), (310.0, y_tree - 3.5)])

    # LANES
    lanes = {"T": -16.0, "VDD": -18.0, "VSS": -20.0, "SC": -24.0, "SB": -26.0, "S0": -44.0}

    # high segments to T on Metal3, then up the T lane
    y_t = y_taps - 4.0
    for x, y in high["A"][1], high["B"][1]:
        via(2, x, y)
        wire(3, [(x, y), (x, y_t)])
    wire(3, [(high["A"][1][0], y_t), (lanes["T"], y_t)])
    via(3, lanes["T"], y_t)

    # VSS spine to the VSS lane
    wire(3, [(SPINE["VSS"], 80.0), (lanes["VSS"], 80.0)], 0.4)
    via(3, SPINE["VSS"], 80.0)
    via(3, lanes["VSS"], 80.0)

    # DEGENERATION RESISTORS
    # Six columns left of the array: RSBB, RSBA, RS0 (two stacked halves) twice,
    # RSCA, RSCB. Supply ends on top.
    centre = array_top / 2
    xs = [-40.0 + 2.0 * column for column in range(6)]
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
    via(2, xs[4], top)
    wire(3, [(xs[4], top), (lanes["VDD"], top)])
    via(3, lanes["VDD"], top)
    jumper(4, [(xs[5], long_top), (xs[5], top + 1.5), (lanes["SC"], top + 1.5)], both=False)
    jumper(4, [(xs[0], long_top), (xs[0], top + 2.5), (lanes["SB"], top + 2.5)], both=False)
    jumper(4, [(xs[2], lower - 38.74), (xs[2], -2.0), (lanes["S0"], -2.0)], both=False)
    lane_bottom = {"T": y_t, "VDD": top, "VSS": 80.0, "SC": top + 1.5, "SB": top + 2.5, "S0": -2.0}

    # TREE AND MOS ROW
    vtap_x, vtap_y = tap_tree(y_tree, tap_inputs, -12.0, lanes)
    label("VTAP", 3, vtap_x, vtap_y)
    y_mos = y_tree + 4 * LEVEL_PITCH + 16.0
    bus_y = mos_row(-8.0, y_mos, lanes)
    for net, x in lanes.items():
        wire(4, [(x, lane_bottom[net]), (x, bus_y[net])])

    tcl.append(f"cd {BUILD}")
    tcl.append("save core")
    tcl.append("gds write core.gds")
    tcl.append("quit -noprompt")
    script = os.path.join(BUILD, "core.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(tcl) + "\n")
    for name in os.listdir(BUILD):
        if name.endswith(".mag"):
            os.remove(os.path.join(BUILD, name))
    with open(os.path.join(BUILD, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=BUILD, check=True,
                       stdout=log, stderr=subprocess.STDOUT)
    add_extblock(os.path.join(BUILD, "core.gds"))


def add_extblock(path):
    """Magic writes rppd without EXTBlock (111/0): add it over each resistor, heads and body, grown 0.2 um."""
    layout = db.Layout()
    layout.read(path)
    heads = layout.layer(5, 0)
    body = layout.layer(52, 0)
    block = layout.layer(111, 0)
    found = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            region = (db.Region(cell.shapes(heads)) + db.Region(cell.shapes(body))).merged()
            cell.shapes(block).insert(region.sized(200))
            found += 1
    if found == 0:
        raise SystemExit("no rppd cell in the layout")
    layout.write(path)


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
    picture_module.save(os.path.join(BUILD, "core.gds"), path, "layout/core.py --png")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--png"]:
        picture(sys.argv[2])
    else:
        main()
