#!/usr/bin/env python3
import pathlib
import re
import sys

import draw

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = BUILD / "cells"
NETLIST = ROOT / "build" / "xschem" / "erramp.spice"

PORTS = ["VDD", "VSS", "INP", "INM", "PG", "PC"]
PITCH = 0.8          # M4 track pitch
TRUNK_PITCH = 1.0    # M5 trunk pitch, Via4 pads are 0.6 um
WIRE = 0.3
PAD = 0.4
CLEAR = 1.2          # between two tracks that share a slot
NEAR = 1.0           # between device extents of one kind and one bulk net
APART = 2.0          # between wells of different nets, or between NMOS and PMOS
ROW_GAP = 2.0
CAP_PITCH = 30.4     # cap_cmim units of 28.6 um, plates 29.8 um on Metal5
CAP_GAP = 2.0        # between the rows and the capacitor column

# PLACEMENT
# Each row is a list of (instance, cell, nets) with nets as D G S B. The input
# pair is cross-coupled over two rows, PMMP over MPPM, and the fold sinks and
# the PMOS mirror are drawn as two parallel halves each, in ABBA order. The
# bias and cascode devices form a short row below the capacitor array.
INPUT_A = [(f"MIN{side}_{k}", "pmos_20x10", f"FOLD{side} IN{side} TAIL TAIL") for k, side in enumerate("PMMP")]
INPUT_B = [(f"MIN{side}_{k}", "pmos_20x10", f"FOLD{side} IN{side} TAIL TAIL") for k, side in enumerate("MPPM", 4)]
SINKS = [(f"MSINK{side}_{half}", "nmos_8x16", f"FOLD{side} NBIAS SSINK{side} VSS")
         for side, half in (("P", "A"), ("M", "A"), ("M", "B"), ("P", "B"))]
MIRROR = [(f"MMIR{side}_{half}", "pmos_4x16", f"CMIR{side} MIRROR SMIR{side} VDD")
          for side, half in (("P", "A"), ("M", "A"), ("M", "B"), ("P", "B"))]
BIAS = [("MNB_A", "nmos_8x16", "NBIAS NBIAS SNB VSS"), ("MNB_B", "nmos_8x16", "NBIAS NBIAS SNB VSS"),
        ("MNC", "nmos_8x8", "NCASC NCASC SNC VSS"),
        ("MCASP", "nmos_8x8", "MIRROR NCASC FOLDP VSS"), ("MCASM", "nmos_8x8", "PG NCASC FOLDM VSS"),
        ("MPTAIL", "pmos_2x2", "TAIL PG SPTAIL VDD"), ("MPNB", "pmos_2x2", "NBIAS PG SPNB VDD"),
        ("MPNC", "pmos_2x2", "NCASC PG SPNC VDD"),
        ("MPCP", "pmos_2x8", "MIRROR PC CMIRP VDD"), ("MPCM", "pmos_2x8", "PG PC CMIRM VDD")]
STRINGS = [("RPTAIL", "VDD", "SPTAIL"), ("RPNB", "VDD", "SPNB"), ("RPNC", "VDD", "SPNC"),
           ("RNB", "SNB", "VSS"), ("RNC", "SNC", "VSS"), ("RSINKP", "SSINKP", "VSS"),
           ("RSINKM", "SSINKM", "VSS"), ("RMIRP", "VDD", "SMIRP"), ("RMIRM", "VDD", "SMIRM")]

MOS_CELLS = {  # kind, w, l; the w of a half is half the schematic's
    "nmos_8x16": ("nmos", 8, 16), "nmos_8x8": ("nmos", 8, 8),
    "pmos_20x10": ("pmos", 20, 10), "pmos_2x2": ("pmos", 2, 2), "pmos_4x16": ("pmos", 4, 16),
    "pmos_2x8": ("pmos", 2, 8),
}
SEGMENT_L = 77

# Matched pairs whose pins must be wired alike, terminal by terminal
MATCHED = ([(f"MINP_{p}", f"MINM_{m}") for p, m in ((0, 1), (3, 2), (5, 4), (6, 7))]
           + [("MSINKP_A", "MSINKM_A"), ("MSINKP_B", "MSINKM_B"), ("MSINKP_A", "MSINKP_B"),
              ("MMIRP_A", "MMIRM_A"), ("MMIRP_B", "MMIRM_B"), ("MMIRP_A", "MMIRP_B"),
              ("MCASP", "MCASM"), ("MPCP", "MPCM"), ("RSINKP", "RSINKM"), ("RMIRP", "RMIRM")])


def segments():
    """Segment count of each resistor string, from the schematic netlist."""
    names = re.findall(r"^X(R[A-Z]+)\d+ ", NETLIST.read_text(), re.MULTILINE)
    counts = {name: names.count(name) for name in set(names)}
    for name, _, _ in STRINGS:
        if counts.get(name, 0) % 2:
            raise SystemExit(f"{name}: {counts.get(name, 0)} segments; a folded string needs an even count")
    return counts


# DEVICE CELLS
def make_cells(counts):
    lines = ["load scratch -silent", "box values 0um 0um 0um 0um"]
    made = {}
    for name, (kind, w, l) in MOS_CELLS.items():
        made[name] = (f"sg13g2::sg13_hv_{kind}", f"w {w} l {l} nf 1 guard 1 conn_gates 1 viasrc 80 viadrn 80")
    for count in sorted({counts[name] for name, _, _ in STRINGS}):
        made[f"rppd_{count}"] = ("sg13g2::rppd", f"w 1.0 l {SEGMENT_L} bar 0 nx {count}")
    made["cmim"] = ("sg13g2::cap_cmim", "w 28.6 l 28.6")
    for name, (generator, params) in made.items():
        lines += [f"magic::gencell {generator} i_{name} {params}",
                  f"set def_{name} [instance list celldef i_{name}]"]
    for name in made:
        lines += [f"cellname rename $def_{name} {name}"]
    lines += [f"cd {CELLS}"]
    for name in made:
        lines += [f"load {name}", f"save {name}"]
    draw.run(lines, str(CELLS), "cells")
    return {name: read_cell(CELLS / f"{name}.mag") for name in made}


def read_cell(path):
    """Labels and extent of a generated cell, in um about its origin."""
    text = path.read_text()
    scale = 0.01
    match = re.search(r"^magscale (\d+) (\d+)", text, re.MULTILINE)
    if match:
        scale *= int(match.group(1)) / int(match.group(2))
    rects, labels, layer = [], {}, None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        words = line.split()
        if words and words[0] == "rect" and layer not in ("checkpaint", "properties"):
            rects.append((layer, *[int(word) * scale for word in words[1:5]]))
        if words and words[0] == "rlabel":
            labels[words[-1]] = (int(words[2]) * scale, int(words[3]) * scale, words[1])
    extent = (min(r[1] for r in rects), min(r[2] for r in rects), max(r[3] for r in rects), max(r[4] for r in rects))
    metal1 = [r for r in rects if r[0] == "metal1" or r[0].endswith("cont")]
    ring_left = min(r[1] for r in metal1) if metal1 else None
    return {"labels": labels, "extent": extent, "ring_left": ring_left}


# GEOMETRY
def box(drawing, x1, y1, x2, y2, *layers):
    for layer in layers:
        drawing.rect(layer, x1, y1, x2, y2)


def pad(drawing, x, y, *layers, size=PAD):
    box(drawing, x - size / 2, y - size / 2, x + size / 2, y + size / 2, *layers)


def via(drawing, x, y, lower, cut, upper, size=0.3, margin=0.05):
    """A contact with both metals 0.05 um past it on every side."""
    drawing.stack(int(cut[3:]), int(cut[3:]) + 1, x, y, cut=size, pad=size + 2 * margin, end_pads=True)


def stack_to_metal3(drawing, x, y, layer):
    """Vias from a pin's own layer up to Metal3 at one point."""
    steps = {"metal1": [("metal1", "via1", "metal2"), ("metal2", "via2", "metal3")],
             "metal2": [("metal2", "via2", "metal3")]}
    for lower, cut, upper in steps[layer]:
        via(drawing, x, y, lower, cut, upper)


def row_gap(left, right):
    """Space between two neighbours in a row, from their kinds and bulk nets."""
    (_, cell_a, nets_a), (_, cell_b, nets_b) = left, right
    same_kind = MOS_CELLS[cell_a][0] == MOS_CELLS[cell_b][0]
    return NEAR if same_kind and nets_a.split()[3] == nets_b.split()[3] else APART


class Router:
    """Pins rise on Metal3 to a Metal4 track over their own row, and the
    tracks of one net in different rows meet on a Metal5 trunk."""

    def __init__(self):
        self.pins = []       # (region, x, y, net, instance, terminal, stack)
        self.regions = {}    # name: list of slot heights, lowest first
        self.fixed = {}      # (region, net): slot height

    def pin(self, region, x, y, net, instance, terminal, stack):
        self.pins.append((region, x, y, net, instance, terminal, stack))

    def route(self, drawing, trunk_right, reserved):
        nets_in = {}
        for region, x, _, net, *_ in self.pins:
            nets_in.setdefault(net, set()).add(region)
        crossing = sorted((net for net, regions in nets_in.items() if len(regions) > 1),
                          key=lambda net: (net not in reserved, net))
        trunk_x, x = {}, trunk_right
        for net in crossing:
            trunk_x[net] = x
            x -= reserved.get(net, TRUNK_PITCH)
        self.trunk_x = trunk_x

        self.tracks = {}
        for region, slots in self.regions.items():
            spans = {}
            for name, px, _, net, *_ in self.pins:
                if name == region:
                    low, high = spans.get(net, (px, px))
                    spans[net] = (min(low, px), max(high, px))
            for net in spans:
                if net in trunk_x:
                    low, high = spans[net]
                    spans[net] = (min(low, trunk_x[net]), max(high, trunk_x[net]))
            ends = {slot: -1e9 for slot in slots}
            for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
                if (region, net) in self.fixed:
                    self.tracks[region, net] = (self.fixed[region, net], low, high)
                    continue
                free = [slot for slot in slots if ends[slot] + CLEAR <= low]
                if not free:
                    raise SystemExit(f"no free track for {net} over {region}")
                ends[free[0]] = high
                self.tracks[region, net] = (free[0], low, high)

        # Stubs and tracks are as wide as the via pads, to leave no notch
        # where a short one joins two pads.
        for region, px, py, net, *_ in self.pins:
            ty = self.tracks[region, net][0]
            box(drawing, px - PAD / 2, min(py, ty), px + PAD / 2, max(py, ty), "metal3")
            via(drawing, px, ty, "metal3", "via3", "metal4")
        for (region, net), (ty, low, high) in self.tracks.items():
            box(drawing, low, ty - PAD / 2, high, ty + PAD / 2, "metal4")
            if net in trunk_x:
                tx = trunk_x[net]
                via(drawing, tx, ty, "metal4", "via4", "metal5", size=0.5)
                near = [px for name, px, _, other, *_ in self.pins
                        if name == region and other == net and abs(px - tx) < 1.2]
                if near:
                    box(drawing, min(near + [tx]), ty - 0.3, max(near + [tx]), ty + 0.3, "metal4")
        for net, tx in trunk_x.items():
            heights = [ty for (_, name), (ty, _, _) in self.tracks.items() if name == net]
            box(drawing, tx - WIRE / 2, min(heights), tx + WIRE / 2, max(heights), "metal5")

    def paths(self):
        """Layers and cuts from each pin to its net's trunk, or to its track."""
        result = {}
        for _, _, _, net, instance, terminal, stack in self.pins:
            path = list(stack) + ["metal3", "via3", "metal4"]
            if net in self.trunk_x:
                path += ["via4", "metal5"]
            result[instance, terminal] = path
        return result


def place_row(drawing, router, cells, region, row, x, y):
    """Devices left to right from x, bottoms on y; returns the right end and top."""
    top = y
    for k, (instance, cell, terminal_nets) in enumerate(row):
        if k:
            x += row_gap(row[k - 1], row[k])
        info = cells[cell]
        left, low, right, high = info["extent"]
        cx, cy = x - left, y - low
        drawing.place(cell, cx, cy)
        drain, gate, source, bulk = terminal_nets.split()
        for terminal, net in (("D", drain), ("G", gate), ("S", source)):
            lx, ly, _ = info["labels"][terminal]
            stack_to_metal3(drawing, cx + lx, cy + ly, "metal2")
            router.pin(region, cx + lx, cy + ly, net, instance, terminal, ["via2"])
        ring = info["ring_left"]
        box(drawing, cx + ring - 0.75, cy - 0.2, cx + ring + 0.12, cy + 0.2, "metal1")
        stack_to_metal3(drawing, cx + ring - 0.5, cy, "metal1")
        router.pin(region, cx + ring - 0.5, cy, bulk, instance, "B", ["metal1", "via1", "via2"])
        x = cx + right
        top = max(top, cy + high)
    return x, top


def place_strings(drawing, router, cells, counts, x, y):
    """The degeneration strings side by side, both ends of each at the top."""
    extras, top = [], y
    for k, (name, top_net, bottom_net) in enumerate(STRINGS):
        if k:
            x += NEAR
        count = counts[name]
        info = cells[f"rppd_{count}"]
        left, low, right, high = info["extent"]
        cx, cy = x - left, y - low
        drawing.place(f"rppd_{count}", cx, cy)
        # one EXTBlock over the whole string, since segments lie closer than its spacing rule
        first, last = info["labels"]["R1_0"], info["labels"][f"R1_{count - 1}"]
        extras.append((cx + first[0] - 0.7, cy - first[1] - 0.37, cx + last[0] + 0.7, cy + first[1] + 0.37))
        for j in range(count - 1):
            end = "R2" if j % 2 == 0 else "R1"
            here, there = info["labels"][f"{end}_{j}"], info["labels"][f"{end}_{j + 1}"]
            box(drawing, cx + here[0], cy + here[1] - 0.185, cx + there[0], cy + there[1] + 0.185, "metal2")
        for j, net, terminal in ((0, top_net, "A"), (count - 1, bottom_net, "B")):
            lx, ly, _ = info["labels"][f"R1_{j}"]
            stack_to_metal3(drawing, cx + lx, cy + ly, "metal2")
            router.pin("strings", cx + lx, cy + ly, net, name, terminal, ["via2"])
        ring = info["ring_left"]
        box(drawing, cx + ring - 0.75, cy - 0.2, cx + ring + 0.12, cy + 0.2, "metal1")
        stack_to_metal3(drawing, cx + ring - 0.5, cy, "metal1")
        router.pin("strings", cx + ring - 0.5, cy, "VSS", name, "ring", ["metal1", "via1", "via2"])
        x = cx + right
        top = max(top, cy + high)
    return extras, x, top


def slots(low, high):
    count = int((high - low) / PITCH + 1e-6) + 1
    return [round(low + PITCH * k, 3) for k in range(count)]


def plan(cells, counts):
    """Placement and routing as Magic commands, the EXTBlock boxes and the router."""
    drawing = draw.Drawing("erramp")
    drawing.tcl.append(f"addpath {CELLS}")
    drawing.edit("erramp")
    router = Router()
    x0 = 1.0

    # ROWS
    # The strings at the bottom, the two input-pair rows above them, each
    # filled out to the strings' length by the sinks or the mirror.
    extras, strings_right, strings_top = place_strings(drawing, router, cells, counts, x0, 0.0)
    first_y = strings_top + ROW_GAP
    first = INPUT_A + SINKS
    second = INPUT_B + MIRROR
    first_right, first_top = place_row(drawing, router, cells, "first", first, x0, first_y)
    second_y = first_top + ROW_GAP
    second_right, second_top = place_row(drawing, router, cells, "second", second, x0, second_y)
    rows_right = max(strings_right, first_right, second_right)

    # CAPACITOR COLUMN
    # The bias row sits below a 4 x 4 array of cap_cmim units. Bottom plates
    # (Metal5, PG) and top plates (TopMetal1, VDD) are strapped to their
    # neighbours.
    column_x = rows_right + CAP_GAP
    bias_right, bias_top = place_row(drawing, router, cells, "bias", BIAS, column_x, 0.0)
    cap = cells["cmim"]
    half = cap["extent"][2]
    cap_x0 = column_x + half
    cap_y0 = bias_top + 2.0 + half
    for col in range(4):
        for row in range(4):
            cx, cy = cap_x0 + col * CAP_PITCH, cap_y0 + row * CAP_PITCH
            drawing.place("cmim", cx, cy)
            if col < 3:
                box(drawing, cx + half - 0.5, cy - 2.0, cx + CAP_PITCH - half + 0.5, cy + 2.0, "metal5")
                box(drawing, cx + 13.0, cy + 6.0, cx + CAP_PITCH - 13.0, cy + 8.0, "metal6")
            if row < 3:
                box(drawing, cx - 2.0, cy + half - 0.5, cx + 2.0, cy + CAP_PITCH - half + 0.5, "metal5")
                box(drawing, cx + 6.0, cy + 13.0, cx + 8.0, cy + CAP_PITCH - 13.0, "metal6")
    height = max(second_top, cap_y0 + 3 * CAP_PITCH + half)

    # TRACKS
    # The PG track runs just below the lowest plates and rises into them on
    # Via4 and a Metal5 tab. The kit's Magic rules want Via4 0.81 um from any
    # MIM (MIM.i), which the KLayout deck does not check.
    plate_bottom = cap_y0 - half
    pg_y = plate_bottom - 0.5
    router.regions = {
        "bias": slots(0.4, pg_y - PITCH),
        "strings": slots(pg_y + PITCH, strings_top + ROW_GAP / 2 - 0.4),
        "first": slots(first_y - ROW_GAP / 2 + 0.4, first_top + ROW_GAP / 2 - 0.4),
        "second": slots(second_y - ROW_GAP / 2 + 0.4, height - 0.4),
    }
    router.fixed[("bias", "PG")] = pg_y
    vdd_x = rows_right - 1.5
    router.route(drawing, vdd_x, {"VDD": 2.0})
    pg_low = router.tracks["bias", "PG"][1]
    box(drawing, column_x + 1.0, pg_y - PAD / 2, pg_low, pg_y + PAD / 2, "metal4")
    for x in (column_x + 1.0, column_x + 1.0 + CAP_PITCH):
        via(drawing, x, pg_y, "metal4", "via4", "metal5", size=0.5)
        box(drawing, x - 0.3, pg_y, x + 0.3, plate_bottom + 0.3, "metal5")

    # VDD leaves the lowest left plate on TopMetal1 for its trunk
    box(drawing, vdd_x - 1.0, cap_y0 - 1.0, cap_x0 - 10.0, cap_y0 + 1.0, "metal6")
    via(drawing, vdd_x, cap_y0, "metal5", "via5", "metal6", size=1.0, margin=0.4)

    # PORTS
    for number, port in enumerate(PORTS, 1):
        ty, low, _ = next(track for (_, net), track in router.tracks.items() if net == port)
        drawing.label(port, "metal4", low + 0.3, ty, port=number, size=0.1)
    return drawing, extras, router


def build():
    BUILD.mkdir(parents=True, exist_ok=True)
    CELLS.mkdir(exist_ok=True)
    counts = segments()
    cells = make_cells(counts)
    drawing, extras, router = plan(cells, counts)
    drawing.write(drc=True)
    draw.add_extblock(str(BUILD / "erramp.gds"), boxes=extras)
    return extras, router


def picture(path):
    draw.picture(str(BUILD / "erramp.gds"), path, "layout/erramp.py --png")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--png"]:
        picture(sys.argv[2])
    else:
        build()
        print(f"wrote {BUILD / 'erramp.gds'}")
