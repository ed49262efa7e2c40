#!/usr/bin/env python3
import os
import sys

import klayout.db as db

from draw import BUILD, Drawing, add_extblock, picture

MOS = "nf 1 guard 1 conn_gates 1 viasrc 80 viadrn 80"
CELLS = {  # w and l per finger; a schematic device of several fingers is drawn as parallel cells
    "n_unit": ("sg13_hv_nmos", f"w 1.0 l 8.0 {MOS}"),
    "n_half": ("sg13_hv_nmos", "w 0.5 l 8.0 nf 1 guard 1 viasrc 80 viadrn 80"),  # see HALF_STRIP
    "n_switch": ("sg13_hv_nmos", f"w 1.0 l 0.5 {MOS}"),
    "n_input": ("sg13_hv_nmos", f"w 15.0 l 8.0 {MOS}"),
    "n_tail": ("sg13_hv_nmos", f"w 5.0 l 2.0 {MOS}"),
    "n_follower": ("sg13_hv_nmos", f"w 10.0 l 1.0 {MOS}"),
    "n_diode": ("sg13_hv_nmos", f"w 10.0 l 2.0 {MOS}"),
    "p_copy": ("sg13_hv_pmos", f"w 4.0 l 2.0 {MOS}"),
    "p_load": ("sg13_hv_pmos", f"w 4.0 l 10.0 {MOS}"),
    "p_mirror": ("sg13_hv_pmos", f"w 4.0 l 8.0 {MOS}"),
    "p_cascode": ("sg13_hv_pmos", f"w 4.0 l 1.0 {MOS}"),
    "p_switch": ("sg13_hv_pmos", f"w 1.0 l 0.5 {MOS}"),
    "ra_bank": ("rppd", "w 1.0 l 77 bar 0 nx 4"),
    "r_bank": ("rppd", "w 1.0 l 76.865 bar 0 nx 18"),  # see R_BANK
    "r3_bank": ("rppd", "w 1.0 l 75.75 bar 0 nx 22"),
    "rs_bank": ("rsil", "w 1.0 l 71.665 bar 0 nx 6 guard 0"),  # the ring's pSD sits 0.2 um from EXTBlock (EXTB.c)
    "cap": ("cap_cmim", "w 19.975 l 19.975"),
}

# A 0.5 um finger's drain and source strips are short of the Metal2 minimum
# area (M2.d), and with its gates joined on Metal2 too close to them (M2.b).
# The half cells leave the gates joined through poly, and each strip is
# widened outward to 0.4 um.
HALF_STRIP = {"n_half": 0.185}

PITCH = 0.8      # Metal4 tracks in a channel
CLEAR = 0.7      # from a row's cells to the nearest track
GAP = 1.0        # between resistor banks; MOS cells of a row abut
WIRE = 0.3       # Metal3 stubs
LANE = 0.4       # Metal5 lanes

PORTS = "VDD VSS PG T IPTAT IPTRT SENSE SENSEIN ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 SHDN".split()


# CELL GEOMETRY
def make_devices(drawing):
    for key, (generator, parameters) in CELLS.items():
        drawing.device(key, generator, parameters)


def geometry():
    """Extent, pin texts and the left edge of Metal1 of each kit cell, from a scratch GDS."""
    drawing = Drawing("ptrt_cells")
    make_devices(drawing)
    for index, key in enumerate(CELLS):
        drawing.place(f"${key}", 200.0 * index, 0.0)
    drawing.write()
    layout = db.Layout()
    layout.read(os.path.join(BUILD, "ptrt_cells.gds"))
    metal1 = layout.find_layer(8, 0)
    found = {}
    for instance in layout.cell("ptrt_cells").each_inst():
        key = list(CELLS)[round(instance.dcplx_trans.disp.x / 200.0)]
        cell = instance.cell
        box = cell.dbbox()
        pins = {}
        for layer in layout.layer_indexes():
            for shape in cell.shapes(layer).each():
                if shape.is_text():
                    pins[shape.text_string] = (shape.text_dpos.x, shape.text_dpos.y)
        ring = cell.dbbox_per_layer(metal1) if metal1 is not None else box
        found[key] = {"box": (box.left, box.bottom, box.right, box.top), "pins": pins, "ring_left": ring.left}
    return found


# NET-TAGGED DRAWING
class Block:
    def __init__(self, drawing):
        self.drawing = drawing
        self.shapes = []     # (layer, net, x1, y1, x2, y2) of our own routing metal
        self.tracks = {}     # channel: {net: y}
        self.reach = {}      # (channel, net): [x, ...]
        self.channels = {}   # channel: first track y
        self.lanes = {}      # net: x
        self.lane_y = {}     # net: [y, ...]

    def rect(self, layer, net, x1, y1, x2, y2):
        self.drawing.rect(layer, x1, y1, x2, y2)
        self.shapes.append((layer, net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, level, net, x, y):
        """One cut from metal `level` to the next, with 0.4 um pads on both."""
        self.drawing.stack(level, level + 1, x, y, end_pads=True)
        for layer in (f"metal{level}", f"metal{level + 1}"):
            self.shapes.append((layer, net, x - 0.2, y - 0.2, x + 0.2, y + 0.2))

    def channel(self, name, bottom, nets):
        """Tracks from `bottom` up, one a net; returns the top of the last one."""
        self.tracks[name] = {net: bottom + PITCH * k for k, net in enumerate(nets)}
        return bottom + PITCH * (len(nets) - 1)

    def pin(self, channel, net, x, y, level=2):
        """A pin at (x, y) on Metal2 (or a Metal1 tie) to its net's track in `channel`."""
        if net not in self.tracks[channel]:
            raise SystemExit(f"{net} has no track in channel {channel}")
        track = self.tracks[channel][net]
        if level == 1:
            self.via(1, net, x, y)
            self.via(2, net, x, y)
        else:
            # the cell's own Metal2 strip carries the cut, since a wider pad leaves notches in it
            self.drawing.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.drawing.rect("metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            self.shapes.append(("metal3", net, x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        low, high = sorted((y, track))
        self.rect("metal3", net, x - WIRE / 2, low, x + WIRE / 2, high)
        self.via(3, net, x, track)
        self.reach.setdefault((channel, net), []).append(x)

    def finish(self):
        """Tracks across their pins and lane, and the lanes across their tracks."""
        for channel, nets in self.tracks.items():
            for net, y in nets.items():
                xs = list(self.reach.get((channel, net), []))
                if not xs:
                    raise SystemExit(f"track {net} in {channel} serves no pin")
                if net in self.lanes:
                    xs.append(self.lanes[net])
                    self.lane_y.setdefault(net, []).append(y)
                    self.via(4, net, self.lanes[net], y)
                self.rect("metal4", net, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        for net, ys in self.lane_y.items():
            x = self.lanes[net]
            self.rect("metal5", net, x - LANE / 2, min(ys) - 0.2, x + LANE / 2, max(ys) + 0.2)

    def check(self):
        """Our own metal of different nets closer than 0.25 um on one layer."""
        faults = []
        by_layer = {}
        for shape in self.shapes:
            by_layer.setdefault(shape[0], []).append(shape)
        for layer, shapes in by_layer.items():
            shapes.sort(key=lambda shape: shape[2])
            for index, (_, net, x1, y1, x2, y2) in enumerate(shapes):
                for _, other, u1, v1, u2, v2 in shapes[index + 1:]:
                    if u1 > x2 + 0.25:
                        break
                    if other != net and v1 < y2 + 0.25 and y1 < v2 + 0.25:
                        faults.append(f"{layer} {net} ({x1:.2f},{y1:.2f};{x2:.2f},{y2:.2f}) against {other} "
                                      f"({u1:.2f},{v1:.2f};{u2:.2f},{v2:.2f})")
        return faults


# ROWS
def row_top(cells, items, bottom):
    lift = max(cells[key]["pins"]["B"][1] - cells[key]["box"][1] for key, *_ in items)
    return bottom + lift + max(cells[key]["box"][3] - cells[key]["pins"]["B"][1] for key, *_ in items)


def mos_row(block, cells, items, x, bottom, below, above):
    """MOS cells left to right from x, lowest extent on `bottom`, rings on one baseline.

    items: (key, drain, gate, source); drains and sources run down to `below`,
    gates up to `above`. Returns the right end and the top of the row."""
    lift = max(cells[key]["pins"]["B"][1] - cells[key]["box"][1] for key, *_ in items)
    baseline = bottom + lift
    bulk = "VSS" if items[0][0].startswith("n") else "VDD"
    first = None
    top = bottom
    for key, drain, gate, source in items:
        info = cells[key]
        left, _, right, high = info["box"]
        cx, cy = x - left, baseline - info["pins"]["B"][1]
        block.drawing.place(f"${key}", cx, cy)
        for name, net in (("D", drain), ("S", source)):
            px, py = info["pins"][name]
            block.pin(below, net, cx + px, cy + py)
            if key in HALF_STRIP:
                outward = -1 if name == "D" else 1
                block.drawing.rect("metal2", cx + px - 0.1 * outward, cy + py - HALF_STRIP[key],
                                   cx + px + 0.3 * outward, cy + py + HALF_STRIP[key])
        gx, gy = info["pins"]["G"]
        block.pin(above, gate, cx + gx, cy + gy)
        first = cx if first is None else first
        x = cx + right
        top = max(top, cy + high)
    # rings joined along their lower edge, tied past the right end
    block.rect("metal1", bulk, first, baseline - 0.08, x + 0.9, baseline + 0.08)
    block.pin(below, bulk, x + 0.6, baseline, level=1)
    return x + 1.2, top


def bank(block, cells, key, segments, x, bottom, below, above):
    """A resistor cell of `segments` (top net, bottom net); nets starting with _ are links only."""
    info = cells[key]
    left, low, right, high = info["box"]
    cx, cy = x - left, bottom - low
    block.drawing.place(f"${key}", cx, cy)
    pins = info["pins"]
    for end, channel, which in (("R1", above, 0), ("R2", below, 1)):
        for index, nets in enumerate(segments):
            net = nets[which]
            px, py = pins[f"{end}_{index}"]
            if index + 1 < len(segments) and segments[index + 1][which] == net:
                qx, _ = pins[f"{end}_{index + 1}"]
                block.rect("metal2", net, cx + px, cy + py - 0.185, cx + qx, cy + py + 0.185)
            if not net.startswith("_"):
                block.pin(channel, net, cx + px, cy + py)
    # ring tied from its left side, on Metal1 out past the ring
    ring = cx + info["ring_left"]
    block.rect("metal1", "VSS", ring - 0.75, cy + low + 1.0 - 0.2, ring + 0.3, cy + low + 1.0 + 0.2)
    block.pin(below, "VSS", ring - 0.5, cy + low + 1.0, level=1)
    return cx + right, cy + high


# PLACEMENT
# The mirror's unit array: 5 rows of 12 between dummies, point-symmetric about
# its centre except for the single units of the trim, with five more dummies
# filling out the middle row.
B = ("n_unit", "DG", "DG", "VSS")
M = ("n_unit", "NC", "DG", "VSS")
Q4 = ("n_unit", "ND4", "DG", "VSS")
Q3 = ("n_unit", "ND3", "DG", "VSS")
Q2 = ("n_unit", "ND2", "DG", "VSS")
Q1 = ("n_half", "ND1", "DG", "VSS")
Q0A = ("n_half", "NQ0", "DG", "VSS")
Q0B = ("n_half", "ND0", "DG", "NQ0")
XN = ("n_unit", "VSS", "VSS", "VSS")
EDGE = [B, M, B, M, B, Q4, M, B, M, B, M, B]
INNER = [M, B, M, B, M, B, Q4, B, M, B, M, B]
MIDDLE = [XN, XN, Q3, Q0A, Q1, B, XN, Q2, Q0B, Q3, XN, XN]
UNIT_ROWS = [[XN] + row + [XN] for row in (EDGE, INNER, MIDDLE, INNER[::-1], EDGE[::-1])]

# The OTA's input pair, cross-coupled: ABBA over BAAB
MNI1 = ("n_input", "OD", "T", "TAIL")
MNI2 = ("n_input", "FG", "SENSEIN", "TAIL")
FIRST_N = [MNI1, MNI2, MNI2, MNI1,
           ("n_diode", "F", "F", "DG"), ("n_diode", "F", "F", "DG"),
           ("n_diode", "X", "F", "NC"), ("n_diode", "X", "F", "NC"),
           ("n_follower", "F", "FG", "SENSE"), ("n_follower", "F", "FG", "SENSE")]
SECOND_N = [MNI2, MNI1, MNI1, MNI2,
            ("n_tail", "TAIL", "NB", "VSS"), ("n_tail", "TAIL", "NB", "VSS"),
            ("n_tail", "NB", "NB", "VSS"), ("n_tail", "NB", "NB", "VSS"),
            ("n_switch", "ND4", "ITRIM4", "NC"), ("n_switch", "ND3", "ITRIM3", "NC"),
            ("n_switch", "ND2", "ITRIM2", "NC"), ("n_switch", "ND1", "ITRIM1", "NC"),
            ("n_switch", "ND0", "ITRIM0", "NC"),
            ("n_switch", "SHDNB", "SHDN", "VSS"), ("n_switch", "FG", "SHDN", "VSS"),
            ("n_switch", "DG", "SHDN", "VSS"), ("n_switch", "NB", "SHDN", "VSS")]

# MPD against MPO, ABBA BAAB between dummies, and their cascodes likewise
MPD = ("p_mirror", "XD", "X", "VDD")
MPO = ("p_mirror", "XO", "X", "VDD")
XP = ("p_mirror", "VDD", "VDD", "VDD")
MPDC = ("p_cascode", "X", "PG", "XD")
MPOC = ("p_cascode", "IPTRT", "PG", "XO")
FIRST_P = [XP, MPD, MPO, MPO, MPD, MPO, MPD, MPD, MPO, XP, MPDC, MPOC, MPOC, MPDC, MPOC, MPDC, MPDC, MPOC]
MPL1 = ("p_load", "OD", "OD", "VDD")
MPL2 = ("p_load", "FG", "OD", "VDD")
SECOND_P = [("p_copy", "IPTAT", "PG", "SA"), ("p_copy", "IPTAT", "PG", "SA"),
            ("p_copy", "F", "PG", "SP"), ("p_copy", "F", "PG", "SP"), ("p_copy", "F", "PG", "SP"),
            ("p_copy", "NB", "PG", "SB"),
            MPL1, MPL2, MPL2, MPL1,
            ("p_switch", "SHDNB", "SHDN", "VDD"), ("p_switch", "X", "SHDNB", "VDD")]

# Resistors: RA as two 77u segments, RP1, RP2, RB1 and RB2 as pairs of
# segments, each chain ending at the top; R3 as ten parallel pairs in series,
# RS3 as six rsil segments in series. A schematic unit of 154u has two heads
# and its drawn pair four, and each head adds 35 Ohm, so the pair's segments
# are 76.865u: 39.636 kOhm against the unit's 39.635 kOhm at tt, where two
# 77u segments give 39.705 kOhm.
RA_BANK = [("VSS", "VSS"), ("VDD", "_a"), ("SA", "_a"), ("VSS", "VSS")]
R_BANK = ([("VSS", "VSS")]
          + [pair for k in range(3) for pair in (("VDD", f"_p{k}"), ("SP1", f"_p{k}"))]
          + [pair for k in range(3) for pair in (("SP1", f"_q{k}"), ("SP", f"_q{k}"))]
          + [("VDD", "_b0"), ("_b1", "_b0"), ("_b1", "_b2"), ("SB", "_b2"), ("VSS", "VSS")])
R3_NODES = ["SENSE"] + [f"_r{k}" for k in range(1, 10)] + ["R3_10"]
R3_BANK = [("VSS", "VSS")]
for stage in range(10):
    upper, lower = (R3_NODES[stage], R3_NODES[stage + 1]) if stage % 2 == 0 else (R3_NODES[stage + 1], R3_NODES[stage])
    R3_BANK += [(upper, lower), (upper, lower)]
R3_BANK.append(("VSS", "VSS"))
RS_BANK = [("R3_10", "_s0"), ("_s1", "_s0"), ("_s1", "_s2"), ("_s3", "_s2"), ("_s3", "_s4"), ("VSS", "_s4")]

# CHANNELS, bottom track first: nets from the row below, then shared, then from the row above
CHANNELS = {
    "u0": ["DG", "NC", "ND4", "VSS"],
    "u1": ["DG", "NC", "ND4", "VSS"],
    "u2": ["DG", "ND3", "NQ0", "ND1", "ND2", "ND0", "VSS"],
    "u3": ["DG", "VSS", "NC", "ND4"],
    "u4": ["DG", "NC", "ND4", "VSS"],
    "n1": ["DG", "OD", "FG", "TAIL", "F", "X", "NC", "SENSE", "VSS"],
    "n2": ["T", "SENSEIN", "F", "FG", "OD", "TAIL", "NB", "ND4", "ND3", "ND2", "ND1", "ND0", "NC", "SHDNB", "DG",
           "VSS"],
    "p1": ["SENSEIN", "T", "NB", "ITRIM4", "ITRIM3", "ITRIM2", "ITRIM1", "ITRIM0", "SHDN", "XD", "XO", "X",
           "IPTRT", "VDD"],
    "p2": ["PG", "X", "VDD", "IPTAT", "SA", "F", "SP", "NB", "SB", "OD", "FG", "SHDNB"],
    "top": ["PG", "OD", "SHDN", "SHDNB"],
    "r0": ["VSS"],
    "r1": ["VDD", "SA", "SP1", "SP", "SB", "SENSE", "R3_10", "VSS"],
}

# Metal5 lanes: ports near the left edge, the resistors' nets in the gap
# between the MOS rows and the resistors, the rest over the rows.
LANES = {net: 0.8 + 1.0 * k for k, net in enumerate(
    ["PG", "T", "IPTAT", "IPTRT", "SENSEIN", "ITRIM0", "ITRIM1", "ITRIM2", "ITRIM3", "ITRIM4", "SHDN"])}
LANES.update({net: 20.8 + 1.0 * k for k, net in enumerate(
    ["DG", "NC", "ND4", "ND3", "ND2", "ND1", "ND0", "F", "OD", "TAIL", "NB", "X", "SHDNB"])})
LANES["FG"] = 35.3
GAP_LANES = ["SENSE", "SA", "SP", "SB", "VDD", "VSS"]


def plan(cells):
    drawing = Drawing("ptrt")
    make_devices(drawing)
    block = Block(drawing)
    x0 = 0.6

    # MOS ROWS
    order = [("u0", "u1", UNIT_ROWS[0]), ("u1", "u2", UNIT_ROWS[1]), ("u2", "u3", UNIT_ROWS[2]),
             ("u3", "u4", UNIT_ROWS[3]), ("u4", "n1", UNIT_ROWS[4]), ("n1", "n2", FIRST_N),
             ("n2", "p1", SECOND_N), ("p1", "p2", FIRST_P), ("p2", "top", SECOND_P)]
    y = block.channel("u0", 0.4, CHANNELS["u0"]) + CLEAR
    right = 0.0
    bands = []
    for below, above, items in order:
        bottom = y
        if items is FIRST_P:
            bottom += 1.5   # wells apart from the NMOS rings
        top = row_top(cells, items, bottom)
        following = block.channel(above, top + CLEAR, CHANNELS[above]) + CLEAR
        row_right, _ = mos_row(block, cells, items, x0, bottom, below, above)
        right = max(right, row_right)
        bands.append((bottom, top))
        y = following

    # RESISTOR BANKS
    gap_left = right + 0.8
    for k, net in enumerate(GAP_LANES):
        LANES[net] = gap_left + 1.0 * k
    bank_x = gap_left + len(GAP_LANES) + 0.4
    bank_bottom = 8.0
    block.channel("r0", bank_bottom - CLEAR, CHANNELS["r0"])
    bank_top = bank_bottom + max(cells[key]["box"][3] - cells[key]["box"][1] for key in ("ra_bank", "r_bank", "r3_bank"))
    block.channel("r1", bank_top + CLEAR, CHANNELS["r1"])
    x = bank_x
    for key, segments in (("ra_bank", RA_BANK), ("r_bank", R_BANK), ("r3_bank", R3_BANK), ("rs_bank", RS_BANK)):
        x, _ = bank(block, cells, key, segments, x, bank_bottom, "r0", "r1")
        x += GAP
    bank_right = x - GAP
    block.lanes = LANES
    return block, bands, bank_x, bank_right, bank_bottom


def build():
    cells = geometry()
    block, bands, bank_x, bank_right, bank_bottom = plan(cells)
    drawing = block.drawing
    width = bank_right

    # PORTS
    # Left-edge pads at heights inside the MOS rows, where no track runs
    spots = []
    for bottom, top in bands:
        y = bottom + 1.2
        while y < top - 1.2:
            spots.append(y)
            y += 3.0
    signals = [port for port in PORTS if port not in ("VDD", "VSS")]
    if len(spots) < len(signals):
        raise SystemExit("not enough room for the port pads")
    for port, y in zip(signals, spots[-len(signals):]):
        lane = LANES[port]
        block.rect("metal4", port, 0.0, y - 1.0, 2.0, y + 1.0)
        block.rect("metal4", port, 0.0, y - 0.2, lane + 0.2, y + 0.2)
        block.via(4, port, lane, y)
        block.lane_y.setdefault(port, []).append(y)
        drawing.label(port, "metal4", 1.0, y, port=PORTS.index(port) + 1)

    # SUPPLY PADS on the right edge, over the banks
    for k, port in enumerate(("VDD", "VSS")):
        y = bank_bottom + 20.0 + 10.0 * k
        block.rect("metal4", port, width - 4.0, y - 2.0, width, y + 2.0)
        block.rect("metal4", port, LANES[port] - 0.2, y - 0.2, width, y + 0.2)
        block.via(4, port, LANES[port], y)
        block.lane_y.setdefault(port, []).append(y)
        drawing.label(port, "metal4", width - 2.0, y, port=PORTS.index(port) + 1)

    block.finish()
    cap_array(block, bank_x, bank_bottom)
    faults = block.check()
    for fault in faults[:40]:
        print("clash:", fault)
    if faults:
        raise SystemExit(f"{len(faults)} clashes in the routing")
    drawing.write(drc="--drc" in sys.argv)
    # one box a bank, because each segment's own box leaves 0.08 um between neighbours (EXTB.b wants 0.31)
    add_extblock(os.path.join(BUILD, "ptrt.gds"), whole=True)
    layout = db.Layout()
    layout.read(os.path.join(BUILD, "ptrt.gds"))
    outline = layout.top_cell().dbbox()
    print(f"ptrt: {outline.width():.2f} x {outline.height():.2f} um")


# COMPENSATION CAPACITOR
# Four 19.975u units over the resistor banks, top plates (FG) strapped on TopMetal1
# to the FG lane, bottom plates (VSS) on Metal5 to the VSS lane, which is the
# rightmost lane of the gap.
def cap_array(block, bank_x, bank_bottom):
    drawing = block.drawing
    pitch = 22.6
    x0 = bank_x + 3.0 + 10.6
    y0 = bank_bottom + 30.0
    for column in range(2):
        for row in range(2):
            cx, cy = x0 + pitch * column, y0 + pitch * row
            drawing.place("$cap", cx, cy)
            if column == 0:
                drawing.rect("metal5", cx + 10.0, cy - 2.0, cx + pitch - 10.0, cy + 2.0)
                drawing.rect("metal6", cx + 6.0, cy - 1.0, cx + pitch - 6.0, cy + 1.0)
            if row == 0:
                drawing.rect("metal5", cx - 2.0, cy + 10.0, cx + 2.0, cy + pitch - 10.0)
                drawing.rect("metal6", cx - 1.0, cy + 6.0, cx + 1.0, cy + pitch - 6.0)
    vss = LANES["VSS"]
    drawing.rect("metal5", vss - 0.2, y0 - 2.0, x0 - 10.0, y0 + 2.0)
    block.lane_y["VSS"].append(y0)
    fg = LANES["FG"]
    top_y = y0 + pitch
    drawing.rect("metal6", fg - 1.0, top_y - 1.0, x0 - 6.0, top_y + 1.0)
    drawing.rect("metal5", fg - 0.6, top_y - 0.6, fg + 0.6, top_y + 0.6)
    drawing.rect("via5", fg - 0.31, top_y - 0.31, fg + 0.31, top_y + 0.31)
    ys = block.lane_y["FG"]
    drawing.rect("metal5", fg - LANE / 2, min(ys), fg + LANE / 2, top_y)
    drawing.rect("metal5", vss - LANE / 2, min(block.lane_y["VSS"]), vss + LANE / 2, max(block.lane_y["VSS"]))


if __name__ == "__main__":
    if sys.argv[1:2] == ["--png"]:
        picture(os.path.join(BUILD, "ptrt.gds"), sys.argv[2], "layout/ptrt.py --png")
    else:
        build()
