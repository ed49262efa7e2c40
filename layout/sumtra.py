#!/usr/bin/env python3
import hashlib
import json
import os
import sys

import klayout.db as db

import draw

BUILD = draw.BUILD
MACRO_JSON = os.path.join(BUILD, "sumtra.json")
LEF = os.path.join(BUILD, "sumtra.lef")

# FLOOR PLAN
# The blocks stand in one column, bottom to top, left edges aligned. The
# signal channel runs on the left (Metal4 verticals, Metal5 stubs), the gaps
# between blocks hold Metal4 horizontals with Metal5 risers, and VDD and VSS
# come down two TopMetal2 straps over the channel.
COLUMN = ["startup", "ptrt", "erramp", "core", "buffer"]
GAP_ABOVE = {"startup": 4.0, "ptrt": 7.0, "erramp": 10.0, "core": 5.0, "buffer": 4.0}
BOTTOM = 1.0

# Channel tracks, outer to inner: pin lines, the VSS shield, then the nets between blocks
TRACKS = ["IPTAT", "IPTRT", "ITRIM4", "ITRIM3", "ITRIM2", "ITRIM1", "ITRIM0", "SHDN",
          "SHIELD", "T", "PC", "PG"]
TRACK_X = 1.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.4
HOP = 1.5  # Via4 of a block's pad, left of the block's outline
LEFT = 15.5  # the blocks' left edge

# Gap tracks below the core and below the error amplifier, um below the gap's top track
CORE_GAP = {"T": 0.0, "PG": 0.8, "PC": 1.6, "VDD": 2.8, "VSS": 4.4, "B": 5.8, "A": 6.6}
ERRAMP_GAP = {"VSS": 0.0, "VDD": 1.6, "PC": 3.2}
SUPPLY_WIDTH = 1.2

# Supply straps over the channel. Wide TopMetal2 lines in parallel need 5 um
# between them (TM2.bR), so VSS reaches past the VDD strap on TopMetal1.
STRAP = {"VSS": (0.3, 3.3), "VDD": (8.3, 11.3)}
STRAP_STACK = {"VSS": 1.8, "VDD": 9.8}
UNDERPASS = 14.6  # TopVia2 of a VSS finger, its finger's end 2 um right of the VDD strap
FINGER_WIDTH = 2.4  # under the 2.5 um of TM2.bR
FINGER_OUT = 2.5  # stack of a finger, right of its block

# Ports in the subcircuit's order, and the left edge's pins from the top down
PORTS = ["VDD", "VSS", "VREF", "IPTAT", "IPTRT", "SHDN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4",
         "ITRIM0", "ITRIM1", "ITRIM2", "ITRIM3", "ITRIM4"]
EDGE_ORDER = ["VREF", "IPTAT", "IPTRT", "SHDN", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
              "ITRIM4", "ITRIM3", "ITRIM2", "ITRIM1", "ITRIM0"]

# Budgets of the supply current at tt, uA, for the strap drop
CURRENT = {"buffer": 65, "core": 20, "erramp": 15, "ptrt": 51, "startup": 11}
LIMIT_UA = 200  # the specification's supply current, to which the budgets are scaled
SHEET = draw.SHEET["typical"]
CUT_OHMS = draw.CUT["typical"]


# BLOCKS
class Block:
    """A drawn block read from its GDS: outline, port labels and the metals that stubs must miss."""

    def __init__(self, name):
        self.name = name
        self.gds = os.path.join(BUILD, f"{name}.gds")
        if not os.path.exists(self.gds):
            raise SystemExit(f"{self.gds} is missing: run make layout")
        self.layout = db.Layout()
        self.layout.read(self.gds)
        top = self.layout.top_cell()
        if top.name != name:
            raise SystemExit(f"{self.gds}: top cell {top.name}, not {name}")
        self.box = top.dbbox()
        self.pins = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for shape in top.shapes(index).each():
                if shape.is_text():
                    center = shape.dbbox().center()
                    self.pins[shape.text_string] = (center.x, center.y, info.layer)
        self.cells = {cell.name: cell for cell in self.layout.each_cell()}
        self.dx = self.dy = 0.0

    def region(self, layer):
        top = self.layout.top_cell()
        shift = db.Vector(round(self.dx / self.layout.dbu), round(self.dy / self.layout.dbu))
        return db.Region(top.begin_shapes_rec(self.layout.layer(layer, 0))).moved(shift)

    def riser(self, port, start=0.0):
        """The first point of a port's Metal4 track, from `start` um along, where a Metal5 riser
        straight down to the outline misses the block's own Metal5 and Via4."""
        x, y, _ = self.pin(port)
        dbu = self.layout.dbu
        track = self.region(50).merged().interacting(
            db.Region(db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(dbu)))
        low, high = track.bbox().left * dbu + 0.5, track.bbox().right * dbu - 0.5
        metal5 = self.region(67) + self.region(66)
        step = low + start
        while step < high:
            lane = db.Region(db.DBox(step - 0.6, self.bottom - 1.0, step + 0.6, y + 0.6).to_itype(dbu))
            if (metal5 & lane).is_empty():
                return round(step, 3), y
            step += 0.5
        raise SystemExit(f"{self.name} {port}: no point of its track can drop on Metal5")

    def pin(self, name):
        if name not in self.pins:
            raise SystemExit(f"{self.name} has no port label {name}")
        x, y, layer = self.pins[name]
        return x + self.dx, y + self.dy, layer

    @property
    def left(self):
        return self.box.left + self.dx

    @property
    def right(self):
        return self.box.right + self.dx

    @property
    def bottom(self):
        return self.box.bottom + self.dy

    @property
    def top(self):
        return self.box.top + self.dy


def check_cell_names(blocks):
    """Kit and generated cells may be shared by name only where their contents are the same."""
    seen = {}
    for block in blocks.values():
        for name, cell in block.cells.items():
            if name == block.name:
                continue
            shapes = sorted((block.layout.get_info(index).layer, block.layout.get_info(index).datatype,
                             str(db.Region(cell.begin_shapes_rec(index)).merged().bbox()),
                             db.Region(cell.begin_shapes_rec(index)).merged().area())
                            for index in block.layout.layer_indexes())
            if name in seen and seen[name][1] != shapes:
                raise SystemExit(f"cell {name} differs between {seen[name][0]} and {block.name}")
            seen[name] = (block.name, shapes)


# ROUTES
class Macro:
    def __init__(self):
        self.drawing = draw.Drawing("sumtra")
        self.spans = {}        # channel track: [low, high]
        self.horizontal = []   # metal5 runs across the channel, for the overlap check
        self.supply_taps = []  # (net, y, block, Ohm from the strap)

    def track_x(self, net):
        return TRACK_X + TRACK_PITCH * TRACKS.index(net)

    def reach(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def run5(self, net, y, x1, x2, width=STUB_WIDTH):
        self.drawing.wire(5, [(x1, y), (x2, y)], width)
        self.horizontal.append((net, y, min(x1, x2), max(x1, x2), width))

    def to_track(self, net, x, y):
        """A Metal5 stub from a Via4 at (x, y) to the net's channel track."""
        tx = self.track_x(net)
        self.drawing.stack(4, 5, x, y)
        self.run5(net, y, tx, x)
        self.drawing.stack(4, 5, tx, y)
        self.reach(net, y)

    def left_pad(self, block, port, net=None):
        """A port on a block's left outline: a Metal4 tab out to a Via4, then to the net's track."""
        x, y, _ = block.pin(port)
        self.drawing.wire(4, [(block.left + 0.5, y), (block.left - HOP, y)], 0.6)
        self.to_track(net or port, block.left - HOP, y)

    def joined_pads(self, block, first, second):
        """Two ports that the macro ties, such as a loop's break and return."""
        points = []
        for port in (first, second):
            x, y, _ = block.pin(port)
            self.drawing.wire(4, [(block.left + 0.5, y), (block.left - HOP, y)], 0.6)
            self.drawing.stack(4, 5, block.left - HOP, y)
            points.append((block.left - HOP, y))
        self.drawing.wire(5, points, STUB_WIDTH)
        return points

    def supply_pad(self, block, port):
        """A VDD or VSS pad on a block's right outline: a stack up to TopMetal2 beside the block, and
        a TopMetal2 finger over the block to its strap (VSS under the VDD strap on TopMetal1)."""
        _, y, _ = block.pin(port)
        x = block.right + FINGER_OUT
        self.drawing.wire(4, [(block.right - 0.5, y), (x, y)], SUPPLY_WIDTH)
        self.drawing.stack(4, 7, x, y, rows=2)
        self.drawing.rect("metal7", x - FINGER_WIDTH / 2, y - 2.1, x + FINGER_WIDTH / 2, y + 2.1)
        if port == "VDD":
            self.drawing.wire(7, [(x, y), (STRAP_STACK["VDD"], y)], FINGER_WIDTH)
        else:
            self.drawing.wire(7, [(x, y), (UNDERPASS, y)], FINGER_WIDTH)
            self.drawing.stack(6, 7, UNDERPASS, y)
            self.drawing.wire(6, [(UNDERPASS, y), (STRAP_STACK["VSS"], y)], FINGER_WIDTH)
            self.drawing.stack(6, 7, STRAP_STACK["VSS"], y)
        ohms = (SHEET[4] * (FINGER_OUT + 0.5) / SUPPLY_WIDTH + sum(CUT_OHMS[level] / 2 for level in (4, 5, 6))
                + SHEET[7] * (x - UNDERPASS) / FINGER_WIDTH)
        if port == "VSS":
            ohms += 2 * CUT_OHMS[6] + SHEET[6] * (UNDERPASS - STRAP_STACK["VSS"]) / FINGER_WIDTH
        else:
            ohms += SHEET[7] * (UNDERPASS - STRAP_STACK["VDD"]) / FINGER_WIDTH
        self.supply_taps.append((port, y, block.name, ohms))

    def supply_run(self, net, y, x, owner):
        """A supply's Metal4 run in a gap to the channel, then Metal5 to a stack under its strap."""
        self.drawing.wire(4, [(x, y), (LEFT - HOP, y)], SUPPLY_WIDTH)
        self.drawing.stack(4, 5, LEFT - HOP, y, rows=2)
        self.run5(net, y, STRAP_STACK[net], LEFT - HOP, SUPPLY_WIDTH)
        self.drawing.stack(5, 7, STRAP_STACK[net], y)
        ohms = (SHEET[4] * abs(x - LEFT + HOP) / SUPPLY_WIDTH + CUT_OHMS[4] / 2
                + SHEET[5] * (LEFT - HOP - STRAP_STACK[net]) / SUPPLY_WIDTH + sum(CUT_OHMS[level] for level in (5, 6)))
        self.supply_taps.append((net, y, owner, ohms))

    def check(self):
        """Metal5 runs of different nets must not touch, nor channel tracks."""
        runs = sorted(self.horizontal, key=lambda run: run[1])
        for index, (net, y, x1, x2, width) in enumerate(runs):
            for other, y2, u1, u2, width2 in runs[index + 1:]:
                if y2 - y > 2.0:
                    break
                if other != net and x1 < u2 + 0.5 and u1 < x2 + 0.5 and abs(y2 - y) < (width + width2) / 2 + 0.3:
                    raise SystemExit(f"Metal5 runs of {net} and {other} meet near y = {y:.2f}")


def free_heights(macro, below, count, step=1.6):
    """Heights for edge pins, going down from `below`, clear of every Metal5 run near the edge."""
    heights, y = [], below
    while len(heights) < count:
        y -= step
        if all(abs(y - run[1]) > 1.0 or run[2] > TRACK_X + TRACK_PITCH * len(TRACKS) for run in macro.horizontal):
            heights.append(round(y, 3))
    return heights


def build():
    blocks = {name: Block(name) for name in COLUMN}
    check_cell_names(blocks)

    # PLACEMENT
    y = BOTTOM
    for name in COLUMN:
        block = blocks[name]
        block.dx = LEFT - block.box.left
        block.dy = y - block.box.bottom
        y = block.top + GAP_ABOVE[name]
    height = y
    width = max(block.right for block in blocks.values())
    startup, ptrt, erramp, core, buffer = (blocks[name] for name in COLUMN)

    macro = Macro()
    drawing = macro.drawing
    for block in blocks.values():
        drawing.read_gds(block.gds)
    drawing.edit("sumtra")
    for block in blocks.values():
        drawing.place(block.name, block.dx, block.dy)

    # BELOW THE CORE
    # Each port drops on Metal5 to its own Metal4 track in the gap. T, PG and
    # PC go on to the channel, VDD and VSS to their stacks, and A and B down
    # to the error amplifier's inputs.
    core_gap = {net: core.bottom - 1.5 - offset for net, offset in CORE_GAP.items()}
    for net in CORE_GAP:
        px, py, _ = core.pin(net)
        drawing.stack(4, 5, px, py)
        drawing.wire(5, [(px, py), (px, core_gap[net])], STUB_WIDTH)
        drawing.stack(4, 5, px, core_gap[net])
    for net in ("T", "PG", "PC"):
        px, _, _ = core.pin(net)
        drawing.wire(4, [(px, core_gap[net]), (LEFT - HOP, core_gap[net])])
        macro.to_track(net, LEFT - HOP, core_gap[net])
    for net in ("VDD", "VSS"):
        px, _, _ = core.pin(net)
        macro.supply_run(net, core_gap[net], px, "core")
    for net, port in (("A", "INM"), ("B", "INP")):
        cx, _, _ = core.pin(net)
        ex, ey, _ = erramp.pin(port)
        drawing.wire(4, [(cx, core_gap[net]), (ex, core_gap[net])])
        drawing.stack(4, 5, ex, core_gap[net])
        drawing.wire(5, [(ex, core_gap[net]), (ex, ey)], STUB_WIDTH)
        drawing.stack(4, 5, ex, ey)

    # The amplifier's PG rises from its capacitor plates (Metal5)
    plates = erramp.region(67).merged()
    dbu = erramp.layout.dbu
    plate_x = next(x / 10 for x in range(int((erramp.left + 140) * 10), int(erramp.right * 10))
                   if not (plates & db.Region(db.DBox(x / 10 - 0.3, erramp.top - 0.2, x / 10 + 0.3,
                                                     erramp.top - 0.1).to_itype(dbu))).is_empty())
    drawing.wire(5, [(plate_x, erramp.top - 0.3), (plate_x, core_gap["PG"])], 0.6)
    drawing.stack(4, 5, plate_x, core_gap["PG"])
    drawing.wire(4, [(plate_x, core_gap["PG"]), (core.pin("PG")[0], core_gap["PG"])])

    # BELOW THE ERROR AMPLIFIER
    erramp_gap = {net: erramp.bottom - 1.5 - offset for net, offset in ERRAMP_GAP.items()}
    risers = {}
    for net in ERRAMP_GAP:
        x, y = risers[net] = erramp.riser(net, 2.0)
        drawing.stack(4, 5, x, y, columns=2 if net != "PC" else 1)
        drawing.wire(5, [(x, y), (x, erramp_gap[net])], 1.0 if net != "PC" else STUB_WIDTH)
        drawing.stack(4, 5, x, erramp_gap[net], columns=2 if net != "PC" else 1)
    for net in ("VDD", "VSS"):
        macro.supply_run(net, erramp_gap[net], risers[net][0], "erramp")
    drawing.wire(4, [(risers["PC"][0], erramp_gap["PC"]), (LEFT - HOP, erramp_gap["PC"])])
    macro.to_track("PC", LEFT - HOP, erramp_gap["PC"])

    # VTAP
    # The core's VTAP leaves its top edge on Metal3 and rises to Metal4 in the
    # gap, then runs to the buffer's pad on its bottom edge.
    tx, ty, _ = core.pin("VTAP")
    bx, by, _ = buffer.pin("VTAP")
    jog = core.top + 2.0
    drawing.wire(3, [(tx, ty), (tx, jog)], 0.6)
    drawing.stack(3, 4, tx, jog)
    drawing.wire(4, [(tx, jog), (bx, jog), (bx, by)], 0.6)

    # LEFT PADS OF THE OTHER BLOCKS
    for port in ("PG", "PC", "SHDN"):
        macro.left_pad(buffer, port)
    buffer_loop = macro.joined_pads(buffer, "FB", "FBIN")
    for port in ("PG", "T", "SHDN", "IPTAT", "IPTRT") + tuple(f"ITRIM{bit}" for bit in range(5)):
        macro.left_pad(ptrt, port)
    ptrt_loop = macro.joined_pads(ptrt, "SENSE", "SENSEIN")
    for port in ("PG", "SHDN"):
        macro.left_pad(startup, port)
    for block in (buffer, ptrt, startup):
        for net in ("VDD", "VSS"):
            macro.supply_pad(block, net)

    # MACRO PINS
    # VREF leaves at the buffer's pad height, the TRIM lines at the core's
    # pads, and the others at free heights in the order of the pin table.
    edge = {}
    vx, vy, _ = buffer.pin("VREF")
    drawing.wire(4, [(buffer.left + 0.5, vy), (buffer.left - HOP, vy)], 0.6)
    drawing.stack(4, 5, buffer.left - HOP, vy)
    macro.run5("VREF", vy, 0.0, buffer.left - HOP, 0.6)
    edge["VREF"] = vy
    for bit in range(5):
        px, py, _ = core.pin(f"TRIM{bit}")
        drawing.stack(4, 5, px, py)
        macro.run5(f"TRIM{bit}", py, 0.0, px)
        edge[f"TRIM{bit}"] = py
    for net, y_pin in zip(("IPTAT", "IPTRT", "SHDN"), free_heights(macro, vy, 3)):
        macro.run5(net, y_pin, 0.0, macro.track_x(net))
        drawing.stack(4, 5, macro.track_x(net), y_pin)
        macro.reach(net, y_pin)
        edge[net] = y_pin
    for bit, y_pin in zip(range(4, -1, -1), free_heights(macro, edge["TRIM0"], 5)):
        net = f"ITRIM{bit}"
        macro.run5(net, y_pin, 0.0, macro.track_x(net))
        drawing.stack(4, 5, macro.track_x(net), y_pin)
        macro.reach(net, y_pin)
        edge[net] = y_pin
    order = sorted(edge, key=lambda net: -edge[net])
    if order != EDGE_ORDER:
        raise SystemExit(f"pins on the left edge read {order}, not the pin table's order")

    # CHANNEL
    # The shield runs the full length beside the inner tracks and joins the
    # VSS strap at the top.
    shield_top = height - 2.0
    macro.reach("SHIELD", shield_top)
    macro.reach("SHIELD", min(low for low, _ in macro.spans.values()) - 1.0)
    for net, (low, high) in macro.spans.items():
        x = macro.track_x(net)
        drawing.wire(4, [(x, low), (x, high)], TRACK_WIDTH if net != "SHIELD" else 0.6)
    shield_x = macro.track_x("SHIELD")
    drawing.stack(4, 5, shield_x, shield_top)
    macro.run5("VSS", shield_top, STRAP_STACK["VSS"], shield_x, 0.6)
    drawing.stack(5, 7, STRAP_STACK["VSS"], shield_top)
    macro.check()

    # SUPPLY STRAPS
    for net, (low, high) in STRAP.items():
        drawing.rect("metal7", low, BOTTOM, high, height)

    # LABELS
    for number, net in enumerate(PORTS, 1):
        if net in STRAP:
            low, high = STRAP[net]
            drawing.label(net, "metal7", (low + high) / 2, height - 1.0, port=number, size=0.2)
        else:
            drawing.label(net, "metal5", 0.3, edge[net], port=number, size=0.2)
    drawing.write()

    report = {
        "size_um": [round(width, 3), round(height, 3)],
        "area_um2": round(width * height, 1),
        "block_area_um2": {name: round(block.box.width() * block.box.height(), 1) for name, block in blocks.items()},
        "edge_pins_um": {net: round(value, 3) for net, value in edge.items()},
        "loops_joined": {"buffer": buffer_loop, "ptrt": ptrt_loop},
        "supply_drop_mv": supply_drop(macro, blocks, height),
    }
    report["area_ratio"] = round(report["area_um2"] / sum(report["block_area_um2"].values()), 4)
    write_lef(width, height, edge)
    with open(os.path.join(BUILD, "sumtra.gds"), "rb") as handle:
        report["gds_sha256"] = hashlib.sha256(handle.read()).hexdigest()
    with open(MACRO_JSON, "w") as handle:
        json.dump(report, handle, indent=1)
        handle.write("\n")
    print(f"sumtra: {width:.1f} x {height:.1f} um, {report['area_ratio']:.3f} of the blocks' sum")
    for net, drop in report["supply_drop_mv"].items():
        print(f"{net} drop at {LIMIT_UA} uA: {drop:.3f} mV")


# SUPPLY DROP
def supply_drop(macro, blocks, height):
    """Largest drop from a supply pin to a block's tap, in mV, at the specification's supply current.

    The blocks' budget currents are scaled up to that limit. Each strap segment carries the
    current of every tap below it, and a tap adds its own path (stacks, runs and finger) at the
    kit's typical sheet and cut values."""
    scale = LIMIT_UA / sum(CURRENT.values())
    drops = {}
    for net, (low, high) in STRAP.items():
        taps = sorted((tap for tap in macro.supply_taps if tap[0] == net), key=lambda tap: -tap[1])
        share = {}
        for tap in taps:
            share[tap[2]] = share.get(tap[2], 0) + 1
        worst, strap_drop, above, flowing = 0.0, 0.0, height, LIMIT_UA
        for _, y, owner, ohms in taps:
            strap_drop += flowing * SHEET[7] * (above - y) / (high - low)
            current = CURRENT[owner] * scale / share[owner]
            own = current * ohms
            worst = max(worst, strap_drop + own)
            flowing -= current
            above = y
        drops[net] = round(worst * 1e-3, 4)
    return drops


# LEF
def write_lef(width, height, edge):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", "MACRO sumtra", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN sumtra 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for net in PORTS:
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "SIGNAL")
        direction = {"VREF": "OUTPUT", "IPTAT": "OUTPUT", "IPTRT": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}.get(
            net, "INPUT")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        if net in STRAP:
            low, high = STRAP[net]
            lines += ["      LAYER TopMetal2 ;",
                      f"        RECT {low:.3f} {height - 2.0:.3f} {high:.3f} {height:.3f} ;"]
        else:
            half = 0.3 if net == "VREF" else STUB_WIDTH / 2
            lines += ["      LAYER Metal5 ;", f"        RECT 0.000 {edge[net] - half:.3f} 1.000 {edge[net] + half:.3f} ;"]
        lines += ["    END", f"  END {net}"]
    lines += ["  OBS"]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "TopMetal1"):
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
    lines += ["    LAYER Metal5 ;", f"      RECT 1.000 0.000 {width:.3f} {height:.3f} ;"]
    lines += ["    LAYER TopMetal2 ;", f"      RECT 0.000 0.000 {width:.3f} {height - 2.0:.3f} ;"]
    lines += ["  END", "END sumtra", "", "END LIBRARY", ""]
    with open(LEF, "w") as handle:
        handle.write("\n".join(lines))


def picture(path):
    draw.picture(os.path.join(BUILD, "sumtra.gds"), path, "layout/sumtra.py --png")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--png"]:
        picture(sys.argv[2])
    else:
        build()
        print(f"wrote {os.path.join(BUILD, 'sumtra.gds')} and {LEF}")
