#!/usr/bin/env python3
import hashlib
import json
import os
import sys

from draw import BUILD, ROOT, Drawing, Path, add_extblock, picture

GDS = os.path.join(BUILD, "buffer.gds")
WIRING_JSON = os.path.join(BUILD, "buffer_wiring.json")

# DEVICES
# Magic's generator names a cell from a hash of its parameters, and two sizes
# here hash alike, so each cell is renamed as soon as it is made.
MOS = {
    "pmos_20x10": ("sg13_hv_pmos", 20.0, 10.0, 1),
    "nmos_8x16": ("sg13_hv_nmos", 8.0, 16.0, 1),
    "pmos_4x2": ("sg13_hv_pmos", 4.0, 2.0, 1),
    "pmos_2x2": ("sg13_hv_pmos", 2.0, 2.0, 1),
    "pmos_clamp": ("sg13_hv_pmos", 16.0, 2.0, 2),
    "nmos_4x2": ("sg13_hv_nmos", 4.0, 2.0, 1),
    "nmos_4x4": ("sg13_hv_nmos", 4.0, 4.0, 1),
    "nmos_2x1": ("sg13_hv_nmos", 2.0, 1.0, 1),
    "nmos_follower": ("sg13_hv_nmos", 80.0, 0.5, 8),
    "nmos_10x045": ("sg13_hv_nmos", 10.0, 0.45, 1),
    "nmos_2x045": ("sg13_hv_nmos", 2.0, 0.45, 1),
}
RESISTORS = {"unit": 21, "long": 77, "zero": 46}  # rppd lengths, w = 1 um
CAP_SIDE = 22.47

# Half width and height of each generated cell, its drain and source strips
# (Metal2, x about the centre), and the gate strap height (Metal2, top and bottom).
SHAPE = {
    "pmos_20x10": (6.47, 11.36, [-5.19], [5.19], 10.22),
    "nmos_8x16": (9.12, 5.01, [-8.19], [8.19], 4.22),
    "pmos_4x2": (2.47, 3.36, [-1.19], [1.19], 2.22),
    "pmos_2x2": (2.47, 2.36, [-1.19], [1.19], 1.22),
    "pmos_clamp": (3.66, 5.36, [0.0], [-2.38, 2.38], 4.22),
    "nmos_4x2": (2.12, 3.01, [-1.19], [1.19], 2.22),
    "nmos_4x4": (3.12, 3.01, [-2.19], [2.19], 2.22),
    "nmos_2x1": (1.62, 2.01, [-0.69], [0.69], 1.22),
    "nmos_follower": (4.45, 6.01, [-2.64, -0.88, 0.88, 2.64], [-3.52, -1.76, 0.0, 1.76, 3.52], 5.22),
    "nmos_10x045": (1.345, 6.01, [-0.415], [0.415], 5.22),
    "nmos_2x045": (1.345, 2.01, [-0.415], [0.415], 1.22),
}
RING_INSET = {"pmos": 0.62, "nmos": 0.27}  # guard ring's outer edge inside the cell's extent
HEAD = {"unit": 10.74, "long": 38.78, "zero": 23.28}  # head centre from the resistor centre
BODY_HALF = {"unit": 11.11, "long": 39.11, "zero": 23.61}

d = Drawing("buffer")
tracks = []  # (net, y, x1, x2, width) of every Metal4 track, checked for overlaps
REACH = {}  # pin x on each net of the row being drawn
WIDE = {}  # tracks wider than 0.4 um


def make_devices():
    # resistor cells keep the rppd prefix, which add_extblock looks for
    for key, (generator, width, length, fingers) in MOS.items():
        d.device(key, generator, f"w {width / fingers:g} l {length:g} nf {fingers} guard 1 conn_gates 1 "
                                 "viasrc 80 viadrn 80", name=f"buffer_{key}")
    for key, length in RESISTORS.items():
        d.device(key, "rppd", f"w 1.0 l {length} bar 0 guard 0", name=f"rppd_buffer_{key}")
    d.device("cap", "cap_cmim", f"w {CAP_SIDE} l {CAP_SIDE}", name="buffer_cap")


# ROUTING STEPS
# Pins rise on Metal3 stubs to Metal4 tracks; nets that leave a row run on
# Metal5 trunks.
def pin(x, y, level, track_y, strap=False):
    """A pin on Metal`level` at (x, y) joined to the Metal4 track at track_y.

    On a multi-finger gate strap the Metal2 pad keeps the strap's height, since
    a square pad leaves notches against the contact stubs beside it."""
    if strap:
        d.rect("metal2", x - 0.3, y - 0.1, x + 0.3, y + 0.1)
        d.stack(2, 3, x, y)
        d.rect("metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    else:
        d.stack(level, 3, x, y, end_pads=True)
    d.wire(3, [(x, y), (x, track_y)])
    d.stack(3, 4, x, track_y, end_pads=True)


def track(net, y, xs, width=0.4):
    x1, x2 = min(xs), max(xs)
    d.wire(4, [(x1, y), (x2, y)], width)
    tracks.append((net, y, x1 - width / 2, x2 + width / 2, width))


def trunk(x, ys, width=0.4, cuts=1, top=None):
    d.wire(5, [(x, min(ys)), (x, max(ys + [top or 0]))], width)
    for y in ys:
        d.stack(4, 5, x, y, columns=cuts, rows=cuts, end_pads=True)


def mos(key, cx, cy, drain, gate, source, body, rows):
    """A MOS with its centre at (cx, cy); `rows` maps a net to its track height."""
    half_width, _, drains, sources, gate_y = SHAPE[key]
    d.place(f"${key}", cx, cy)
    for offsets, net in ((drains, drain), (sources, source)):
        for offset in offsets:
            pin(cx + offset, cy, 2, rows[net])
            reach(net, cx + offset)
    pin(cx, cy + gate_y, 2, rows[gate], strap=MOS[key][3] > 1)
    reach(gate, cx)
    # body tab outside the guard ring on its left
    ring = cx - half_width + RING_INSET[MOS[key][0][8:12]]
    tab = ring - 0.65
    d.rect("metal1", tab - 0.2, cy - 0.2, ring + 0.1, cy + 0.2)
    pin(tab, cy, 1, rows[body])
    reach(body, tab)



def reach(net, x):
    REACH.setdefault(net, []).append(x)


def row_tracks(rows, extra):
    """Tracks of one row: from the pins that reached them to the x listed in extra."""
    for net, y in rows.items():
        xs = REACH.pop(net, []) + extra.get(net, [])
        if net in WIDE:
            track(net, y, xs, WIDE[net])
        elif len(xs) > 0:
            track(net, y, xs)
    REACH.clear()



# LAYOUT
LEFT = 4.6  # device extents start here, right of the pad channel
RAIL = 1.0  # VSS rail centre, 2 um wide
VDD_Y = 78.0
VREF_Y = 81.0
SINK_STRINGS_X = 197.5
RIGHT = SINK_STRINGS_X + 22.0 + 0.7 + 5.8
VTAP_X = 128.0
PADS = {"VREF": VREF_Y, "PG": 74.4, "SHDN": 71.4, "PC": 68.4, "FBIN": 14.8, "FB": 11.8}
PORTS = ["VDD", "VSS", "VTAP", "VREF", "FB", "FBIN", "PG", "PC", "SHDN"]

# Column trunks over the load strings
TRUNK = {"VTAP": 61.0, "TAIL": 62.2, "MIRROR": 63.4, "STAGE1": 64.6, "SINKBIAS": 65.8, "CLAMPED": 67.0}
# Follower column trunks
STAGE1_X, GATE_X, SINKBIAS_X = 150.8, 152.0, 153.4
SHDN_X, VSS_X, VREF_X, VDD_X = 185.0, 188.0, 190.3, 193.3
FBIN_X = 2.6
EDGE = 0.2  # a 0.4 um track ending here reaches the left outline


def input_rows():
    """The input pair in two rows, P M M P over M P P M, all on the TAIL well."""
    centres = [LEFT + 6.47 + k * (12.94 + 1.0) for k in range(4)]
    for order, y0, name in (("PMMP", 15.0, "A"), ("MPPM", 38.72, "B")):
        cy = y0 + 11.36
        rows = {"TAIL": cy - 1.2, "MIRROR": cy + 0.8, "STAGE1": cy + 1.6, "VTAP": cy + 8.4, "FBIN": cy + 9.2}
        for side, cx in zip(order, centres):
            if side == "P":
                mos("pmos_20x10", cx, cy, "STAGE1", "VTAP", "TAIL", "TAIL", rows)
            else:
                mos("pmos_20x10", cx, cy, "MIRROR", "FBIN", "TAIL", "TAIL", rows)
        extra = {net: [TRUNK[net]] for net in ("TAIL", "MIRROR", "STAGE1", "VTAP")}
        extra["FBIN"] = [FBIN_X]
        if name == "A":
            extra["VTAP"].append(VTAP_X)
            extra["STAGE1"].append(STAGE1_X)
        row_tracks(rows, extra)
        yield rows


def build():
    make_devices()
    d.edit("buffer")

    # RAILS
    # VSS runs along the bottom, broken round the VTAP pad and bridged on Metal5.
    track("VSS", RAIL, [LEFT - 0.6, VTAP_X - 3.6], 2.0)
    track("VSS", RAIL, [VTAP_X + 3.6, RIGHT - 1.0], 2.0)
    for x in (VTAP_X - 3.4, VTAP_X + 3.4):
        d.stack(4, 5, x, RAIL, columns=2, rows=2, end_pads=True)
    d.wire(5, [(VTAP_X - 3.4, RAIL), (VTAP_X + 3.4, RAIL)], 1.0)
    track("VDD", VDD_Y, [LEFT - 0.6, RIGHT - 1.0], 2.0)
    track("VREF", VREF_Y, [1.0, VREF_X], 2.0)

    # VTAP rises from its pad on Metal3, between the divider's units
    d.stack(3, 4, VTAP_X, RAIL, end_pads=True)
    d.wire(3, [(VTAP_X, RAIL), (VTAP_X, 26.36 + 8.4)])
    d.stack(3, 4, VTAP_X, 26.36 + 8.4, end_pads=True)

    # LOAD ROW
    # The matched loads, then the sink bias, bleed and spill devices.
    cy = 8.01
    rows = {"VSS": RAIL, "SLOADO": 4.6, "SLOADD": 5.4, "STAGE1": 6.2, "SINKBIAS": 7.0, "CLAMPED": 9.4,
            "MIRROR": 11.0}
    mos("nmos_8x16", 13.72, cy, "STAGE1", "MIRROR", "SLOADO", "VSS", rows)
    mos("nmos_8x16", 33.56, cy, "MIRROR", "MIRROR", "SLOADD", "VSS", rows)
    mos("nmos_4x2", 46.40, cy, "SINKBIAS", "SINKBIAS", "VSS", "VSS", rows)
    mos("nmos_4x2", 52.24, cy, "CLAMPED", "SINKBIAS", "VSS", "VSS", rows)
    mos("nmos_2x1", 57.58, cy, "CLAMPED", "CLAMPED", "STAGE1", "VSS", rows)
    REACH.pop("VSS")
    strings_x = [63.0 + 2.0 * k for k in range(12)]
    # The two source tracks take the same stub lengths and cuts, and the longer
    # one is widened to the same number of squares, so both loads see the same
    # wiring in series with their degeneration.
    spans = {net: max(strings_x[first], *REACH[net]) - min(REACH[net]) for net, first in (("SLOADO", 0), ("SLOADD", 4))}
    WIDE["SLOADO"] = round(0.4 * spans["SLOADO"] / spans["SLOADD"], 2)
    row_tracks(rows, {"SLOADO": [strings_x[0]], "SLOADD": [strings_x[4]], "STAGE1": [TRUNK["STAGE1"]],
                      "SINKBIAS": [TRUNK["SINKBIAS"]], "CLAMPED": [TRUNK["CLAMPED"]], "MIRROR": [TRUNK["MIRROR"]]})
    WIDE.clear()
    load_rows = rows

    # INPUT PAIR
    row_a, row_b = list(input_rows())

    # BIAS ROW
    cy = 68.8
    rows = {"TAIL": 64.4, "SPTAIL": 65.2, "SPLOAD": 66.0, "SPSINK": 66.8, "GATE": 67.6, "SINKBIAS": 69.6,
            "CLAMPED": 70.4, "PG": PADS["PG"], "VDD": VDD_Y}
    mos("pmos_4x2", 7.07, cy, "TAIL", "PG", "SPTAIL", "VDD", rows)
    mos("pmos_4x2", 13.61, cy, "GATE", "PG", "SPLOAD", "VDD", rows)
    mos("pmos_2x2", 20.15, cy, "SINKBIAS", "PG", "SPSINK", "VDD", rows)
    mos("pmos_clamp", 27.88, cy, "CLAMPED", "PG", "GATE", "VDD", rows)
    REACH.pop("VDD")
    row_tracks({net: y for net, y in rows.items() if net != "VDD"},
               {"TAIL": [TRUNK["TAIL"]], "SPTAIL": [strings_x[11]], "SPLOAD": [SINK_STRINGS_X + 6.0],
                "SPSINK": [SINK_STRINGS_X + 22.0], "GATE": [GATE_X], "SINKBIAS": [TRUNK["SINKBIAS"]],
                "CLAMPED": [TRUNK["CLAMPED"]], "PG": [EDGE]})
    bias_rows = rows

    # COLUMN TRUNKS
    trunk(TRUNK["VTAP"], [row_a["VTAP"], row_b["VTAP"]])
    trunk(TRUNK["TAIL"], [row_a["TAIL"], row_b["TAIL"], bias_rows["TAIL"]])
    trunk(TRUNK["MIRROR"], [load_rows["MIRROR"], row_a["MIRROR"], row_b["MIRROR"]])
    trunk(TRUNK["STAGE1"], [load_rows["STAGE1"], row_a["STAGE1"], row_b["STAGE1"]])
    trunk(TRUNK["SINKBIAS"], [load_rows["SINKBIAS"], 14.0, bias_rows["SINKBIAS"]])
    trunk(TRUNK["CLAMPED"], [load_rows["CLAMPED"], bias_rows["CLAMPED"]])
    trunk(FBIN_X, [PADS["FBIN"], row_a["FBIN"], row_b["FBIN"]])
    track("FBIN", PADS["FBIN"], [EDGE, FBIN_X])
    track("SINKBIAS", 14.0, [TRUNK["SINKBIAS"], SINKBIAS_X])

    load_strings(strings_x, load_rows, bias_rows)
    divider()
    miller(row_a)
    follower()

    # PADS
    # Signal pads on the left edge, the supplies on the right.
    for net, y in PADS.items():
        d.rect("metal4", 0.0, y - 1.0, 2.0, y + 1.0)
    track("SHDN", PADS["SHDN"], [EDGE, SHDN_X])
    d.rect("metal4", RIGHT - 4.0, RAIL - 1.0, RIGHT, RAIL + 4.0)
    d.rect("metal4", RIGHT - 4.0, VDD_Y - 3.0, RIGHT, VDD_Y + 1.0)
    d.rect("metal4", VTAP_X - 1.0, 0.0, VTAP_X + 1.0, 2.0)
    places = dict(PADS)
    for number, name in enumerate(PORTS, 1):
        if name == "VDD":
            d.label(name, "metal4", RIGHT - 2.0, VDD_Y - 1.0, port=number)
        elif name == "VSS":
            d.label(name, "metal4", RIGHT - 2.0, RAIL + 1.0, port=number)
        elif name == "VTAP":
            d.label(name, "metal4", VTAP_X, 1.0, port=number)
        else:
            d.label(name, "metal4", 1.0, places[name], port=number)
    check_tracks()


def load_strings(xs, load_rows, bias_rows):
    """77 um segments, four to a 308 um string: RLOADO, RLOADD and RPTAIL beside the input
    pair, RPLOAD and RPSINK (eight) right of the follower."""
    cy = 3.0 + BODY_HALF["long"]
    top, bottom = cy + HEAD["long"], cy - HEAD["long"]
    right = [SINK_STRINGS_X + 2.0 * k for k in range(12)]
    for x in xs + right:
        d.place("$long", x, cy)

    def string(columns, ends, first_y, last_y):
        """Segments joined in turn on the side away from the ends, which lie on side `ends`."""
        for k in range(len(columns) - 1):
            y = (bottom if ends == top else top) if k % 2 == 0 else ends
            d.rect("metal2", columns[k], y - 0.185, columns[k + 1], y + 0.185)
        pin(columns[0], ends, 2, first_y)
        pin(columns[-1], ends, 2, last_y)

    string(xs[0:4], bottom, load_rows["SLOADO"], RAIL)
    string(xs[4:8], bottom, load_rows["SLOADD"], RAIL)
    string(xs[8:12], top, VDD_Y, bias_rows["SPTAIL"])
    string(right[0:4], top, VDD_Y, bias_rows["SPLOAD"])
    string(right[4:12], top, VDD_Y, bias_rows["SPSINK"])


def follower():
    """MCS, the follower and the shutdown switches in one row, the sinks in four rows above."""
    cy = 9.01
    rows = {"VSS": RAIL, "GATE": 4.2, "VREF": 6.5, "VDD": 11.6, "STAGE1": 12.4, "GATE_UPPER": 15.6, "SHDN": 16.8}
    mos("nmos_4x4", 157.72, cy, "GATE", "STAGE1", "VSS", "VSS", rows)
    mos("nmos_4x4", 165.56, cy, "GATE", "STAGE1", "VSS", "VSS", rows)
    mos("nmos_follower", 174.73, cy, "VDD", "GATE_UPPER", "VREF", "VSS", rows)
    mos("nmos_10x045", 182.125, cy, "VREF", "SHDN", "VSS", "VSS", rows)
    mos("nmos_2x045", 186.415, cy, "GATE", "SHDN", "VSS", "VSS", rows)
    REACH.pop("VSS")
    WIDE.update({"VREF": 2.0, "VDD": 2.0})
    row_tracks(rows, {"GATE": [GATE_X], "GATE_UPPER": [GATE_X], "VREF": [VREF_X], "VDD": [VDD_X], "STAGE1": [STAGE1_X], "SHDN": [SHDN_X]})
    WIDE.clear()
    trunk(STAGE1_X, [rows["STAGE1"], 26.36 + 1.6])
    trunk(GATE_X, [rows["GATE"], rows["GATE_UPPER"], 67.6], top=72.0)
    trunk(SHDN_X, [rows["SHDN"], PADS["SHDN"]])
    trunk(VREF_X, [rows["VREF"], VREF_Y], 2.0, 3)
    trunk(VDD_X, [rows["VDD"], VDD_Y], 2.0, 3)

    sink_rows = []
    for level in range(4):
        cy = 22.01 + 7.2 * level
        rows = {"VSS": cy - 1.2, "VREF": cy + 0.8, "SINKBIAS": cy + 2.6}
        for column in range(4):
            mos("nmos_4x2", 156.72 + 5.84 * column, cy, "VREF", "SINKBIAS", "VSS", "VSS", rows)
        row_tracks(rows, {"VSS": [VSS_X], "VREF": [VREF_X], "SINKBIAS": [SINKBIAS_X]})
        sink_rows.append(rows)
    trunk(VSS_X, [RAIL] + [rows["VSS"] for rows in sink_rows])
    trunk(SINKBIAS_X, [14.0] + [rows["SINKBIAS"] for rows in sink_rows])
    for rows in sink_rows:
        d.stack(4, 5, VREF_X, rows["VREF"], end_pads=True)


def miller(row_a):
    """CC as a 2 x 2 array of units over the divider, RZ as five segments beside it."""
    pitch = CAP_SIDE + 1.83
    half = CAP_SIDE / 2 + 0.6
    x0, y0 = 89.0 + half, 29.0 + half
    centres = [(x0 + pitch * i, y0 + pitch * j) for i in range(2) for j in range(2)]
    for cx, cy in centres:
        d.place("$cap", cx, cy)
    # bottom plates (Metal5, MILLER) and top plates (TopMetal1, GATE) strapped to their neighbours
    d.rect("metal5", x0 + half - 0.5, y0 - 2.0, x0 + pitch - half + 0.5, y0 + 2.0)
    d.rect("metal5", x0 + half - 0.5, y0 + pitch - 2.0, x0 + pitch - half + 0.5, y0 + pitch + 2.0)
    d.rect("metal5", x0 - 2.0, y0 + half - 0.5, x0 + 2.0, y0 + pitch - half + 0.5)
    d.rect("metal5", x0 + pitch - 2.0, y0 + half - 0.5, x0 + pitch + 2.0, y0 + pitch - half + 0.5)
    inner = CAP_SIDE / 2 - 0.2
    d.rect("metal6", x0 + inner - 2.0, y0 + 6.0, x0 + pitch - inner + 2.0, y0 + 8.0)
    d.rect("metal6", x0 + inner - 2.0, y0 + pitch + 6.0, x0 + pitch - inner + 2.0, y0 + pitch + 8.0)
    d.rect("metal6", x0 + 6.0, y0 + inner - 2.0, x0 + 8.0, y0 + pitch - inner + 2.0)
    d.rect("metal6", x0 + pitch + 6.0, y0 + inner - 2.0, x0 + pitch + 8.0, y0 + pitch - inner + 2.0)

    # GATE leaves the upper right plate on TopMetal1 for its trunk
    right = x0 + pitch
    d.rect("metal6", right + inner - 2.0, 71.0, GATE_X + 1.0, 73.0)
    d.stack(5, 6, GATE_X, 72.0, pad=1.6, end_pads=True)

    # RZ
    xs = [139.5 + 2.0 * k for k in range(5)]
    cy = 29.0 + BODY_HALF["zero"]
    top, bottom = cy + HEAD["zero"], cy - HEAD["zero"]
    for x in xs:
        d.place("$zero", x, cy)
    for k in range(4):
        y = bottom if k % 2 == 0 else top
        d.rect("metal2", xs[k], y - 0.185, xs[k + 1], y + 0.185)
    # MILLER from the upper right bottom plate on a Metal5 tab to the first head
    d.rect("metal5", right + half - 0.5, top - 0.5, xs[0] + 0.3, top + 0.5)
    d.stack(2, 5, xs[0], top, end_pads=True)
    pin(xs[4], bottom, 2, row_a["STAGE1"])


# DIVIDER
# RF (3 units) and RG (20 units) in one row with a dummy at each end. RF holds
# the middle three places, so both centroids sit on the row's centre. Every
# link joins two heads on Metal2 through the heads' own two Via1 cuts. The
# string runs from VREF at the middle out to the right end, back over the
# row on one long link, and on to the left end at VSS.
DIVIDER_X = 89.0
DIVIDER_PITCH = 2.0
OUTER = 1.75  # long link above the top heads


def head_stack(x, y):
    """Two Via2 cuts on a head or link, on a Metal2 pad that leaves no notch."""
    d.rect("metal2", x - 0.5, y - 0.2, x + 0.5, y + 0.2)
    d.stack(2, 3, x, y, columns=2, end_pads=True)


def divider():
    cy = 3.0 + BODY_HALF["unit"]
    top, bottom = cy + HEAD["unit"], cy - HEAD["unit"]
    x = [DIVIDER_X + DIVIDER_PITCH * (place + 1) for place in range(23)]
    for column in range(25):
        d.place("$unit", DIVIDER_X + DIVIDER_PITCH * column, cy)
    rf, rg, tap = PATHS["RF"], PATHS["RG"], PATHS["FB_tap"]

    def link(path, a, b, y, halves=None):
        d.rect("metal2", x[a], y - 0.185, x[b], y + 0.185)
        length = abs(x[b] - x[a])
        if halves is None:
            path.cuts(1, 2)
            path.metal(2, length, 0.37)
            path.cuts(1, 2)
        else:
            for half in halves:
                half.cuts(1, 2)
                half.metal(2, length / 2, 0.37)

    # VREF down a 2 um Metal3 riser to the bottom head of place 10
    riser = VREF_Y - bottom
    d.wire(3, [(x[10], bottom), (x[10], VREF_Y)], 2.0)
    d.stack(3, 4, x[10], VREF_Y, columns=3, rows=3, end_pads=True)
    head_stack(x[10], bottom)
    rf.cuts(3, 9)
    rf.metal(3, riser, 2.0)
    rf.cuts(2, 2)
    rf.cuts(1, 2)

    # RF: 10 to 11 on top, 11 to 12 below
    link(rf, 10, 11, top)
    link(rf, 11, 12, bottom)
    # the FB tap sits halfway along the link from 12 to 13
    link(None, 12, 13, top, halves=(rf, rg))
    middle = (x[12] + x[13]) / 2
    head_stack(middle, top)
    d.wire(3, [(middle, top), (middle, PADS["FB"])])
    d.stack(3, 4, middle, PADS["FB"], end_pads=True)
    track("FB", PADS["FB"], [EDGE, middle])
    tap.cuts(2, 2)
    tap.metal(3, top - PADS["FB"], 0.4)
    tap.cuts(3, 1)
    tap.metal(4, middle, 0.4)

    # RG from 13 to the right end, alternating sides
    for place in range(13, 22):
        link(rg, place, place + 1, bottom if place % 2 else top)
    # the long link from 22 back to 9 over the top
    high = top + OUTER
    d.wire(2, [(x[22], top), (x[22], high), (x[9], high), (x[9], top)], 1.0)
    rg.cuts(1, 2)
    rg.metal(2, 2 * OUTER + x[22] - x[9], 1.0)
    rg.cuts(1, 2)
    # and from 9 to the left end
    for place in range(9, 0, -1):
        link(rg, place - 1, place, bottom if place % 2 else top)
    # place 0 ends on VSS through its top head
    head_stack(x[0], top)
    d.wire(3, [(x[0], top), (x[0], RAIL)], 1.0)
    d.stack(3, 4, x[0], RAIL, columns=2, end_pads=True)
    rg.cuts(1, 2)
    rg.cuts(2, 2)
    rg.metal(3, top - RAIL, 1.0)
    rg.cuts(3, 2)

    # dummies: heads strapped, tied to VSS
    left, right = DIVIDER_X, DIVIDER_X + DIVIDER_PITCH * 24
    for column_x in (left, right):
        d.rect("metal2", column_x - 0.2, bottom, column_x + 0.2, top)
    d.rect("metal2", left, top - 0.185, x[0], top + 0.185)
    pin(right, top, 2, RAIL)


# WIRING RESISTANCE
PATHS = {name: Path() for name in ("RF", "RG", "FB_tap")}


def check_tracks():
    """Metal4 tracks of different nets must keep apart where they share height."""
    for index, (net, y, x1, x2, width) in enumerate(tracks):
        for other, y2, u1, u2, width2 in tracks[index + 1:]:
            if net == other:
                continue
            apart = abs(y - y2) - (width + width2) / 2
            if apart < 0.25 and x1 < u2 + 0.25 and u1 < x2 + 0.25:
                raise SystemExit(f"Metal4 tracks {net} at {y} and {other} at {y2} meet near x {max(x1, u1):.1f}")


def report_wiring():
    table = {}
    for name, path in PATHS.items():
        table[name] = {f"{corner}_ohm": round(path.ohms(corner), 3) for corner in ("typical", "high")}
    print(f"{'path':8} {'typical':>9} {'high':>9}")
    for name, entry in table.items():
        print(f"{name:8} {entry['typical_ohm']:9.2f} {entry['high_ohm']:9.2f}  Ohm")
    with open(GDS, "rb") as gds:
        digest = hashlib.sha256(gds.read()).hexdigest()
    with open(WIRING_JSON, "w") as handle:
        json.dump({"gds_sha256": digest, "paths": table}, handle, indent=1)
        handle.write("\n")


def main():
    build()
    d.write(drc="--drc" in sys.argv)
    if add_extblock(GDS) == 0:
        raise SystemExit("no rppd cell in the layout")
    report_wiring()


if __name__ == "__main__":
    if sys.argv[1:2] == ["--png"]:
        picture(GDS, sys.argv[2], "layout/buffer.py --png")
    else:
        main()
