#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = BUILD / "cells"
NETLIST = ROOT / "build" / "xschem" / "erramp.spice"
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

PORTS = ["VDD", "VSS", "INP", "INM", "PG", "PC"]
PITCH = 0.8        # track pitch, M3 trunks and M4 tracks
WIRE = 0.3
PAD = 0.4
GAP = 4.0          # between device extents, wide enough for wells of different nets
CHANNEL_GAP = 1.5  # between a row and the first track above it
CAP_PITCH = 31.4   # cap_cmim units of 28.6 um, plates 29.8 um on Metal5

# PLACEMENT
# Each row is a list of (instance, cell, nets) with nets as D G S B for a MOS
# and as the two string ends and the ring for a resistor string. The sinks and
# the mirror are drawn as two parallel halves each, in ABBA order.
MOS_ROWS = [
    [("MNB", "nmos_16x16", "NBIAS NBIAS SNB VSS"), ("MNC", "nmos_8x8", "NCASC NCASC SNC VSS"),
     ("MSINKP_A", "nmos_8x16", "FOLDP NBIAS SSINKP VSS"), ("MSINKM_A", "nmos_8x16", "FOLDM NBIAS SSINKM VSS"),
     ("MSINKM_B", "nmos_8x16", "FOLDM NBIAS SSINKM VSS"), ("MSINKP_B", "nmos_8x16", "FOLDP NBIAS SSINKP VSS"),
     ("MCASP", "nmos_8x8", "MIRROR NCASC FOLDP VSS"), ("MCASM", "nmos_8x8", "PG NCASC FOLDM VSS")],
    [(f"MIN{side}_{k}", "pmos_20x10", f"FOLD{side} IN{side} TAIL TAIL") for k, side in enumerate("PMMP")],
    [(f"MIN{side}_{k}", "pmos_20x10", f"FOLD{side} IN{side} TAIL TAIL") for k, side in enumerate("MPPM", 4)],
    [("MPTAIL", "pmos_2x2", "TAIL PG SPTAIL VDD"), ("MPNB", "pmos_2x2", "NBIAS PG SPNB VDD"),
     ("MPNC", "pmos_2x2", "NCASC PG SPNC VDD"),
     ("MMIRP_A", "pmos_4x16", "CMIRP MIRROR SMIRP VDD"), ("MMIRM_A", "pmos_4x16", "CMIRM MIRROR SMIRM VDD"),
     ("MMIRM_B", "pmos_4x16", "CMIRM MIRROR SMIRM VDD"), ("MMIRP_B", "pmos_4x16", "CMIRP MIRROR SMIRP VDD"),
     ("MPCP", "pmos_2x8", "MIRROR PC CMIRP VDD"), ("MPCM", "pmos_2x8", "PG PC CMIRM VDD")],
]
STRINGS = [("RPTAIL", "VDD", "SPTAIL"), ("RPNB", "VDD", "SPNB"), ("RPNC", "VDD", "SPNC"),
           ("RNB", "SNB", "VSS"), ("RNC", "SNC", "VSS"), ("RSINKP", "SSINKP", "VSS"),
           ("RSINKM", "SSINKM", "VSS"), ("RMIRP", "VDD", "SMIRP"), ("RMIRM", "VDD", "SMIRM")]

MOS_CELLS = {  # kind, w, l; the w of a half is half the schematic's
    "nmos_16x16": ("nmos", 16, 16), "nmos_8x16": ("nmos", 8, 16), "nmos_8x8": ("nmos", 8, 8),
    "pmos_20x10": ("pmos", 20, 10), "pmos_2x2": ("pmos", 2, 2), "pmos_4x16": ("pmos", 4, 16),
    "pmos_2x8": ("pmos", 2, 8),
}
SEGMENT_L = 77


def segments():
    """Segment count of each resistor string, from the schematic netlist."""
    names = re.findall(r"^X(R[A-Z]+)\d+ ", NETLIST.read_text(), re.MULTILINE)
    counts = {name: names.count(name) for name in set(names)}
    for name, _, _ in STRINGS:
        if counts.get(name, 0) % 2:
            raise SystemExit(f"{name}: {counts.get(name, 0)} segments; a folded string needs an even count")
    return counts


def magic(script, name):
    path = BUILD / f"{name}.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), path.name],
                            cwd=BUILD, capture_output=True, text=True)
    (BUILD / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"magic failed on {name}.tcl, see {name}.log")
    return result.stdout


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
    magic("\n".join(lines), "cells")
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
class Drawing:
    def __init__(self):
        self.lines = []

    def box(self, x1, y1, x2, y2, *layers):
        self.lines.append(f"box values {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um")
        self.lines += [f"paint {layer}" for layer in layers]

    def pad(self, x, y, *layers, size=PAD):
        self.box(x - size / 2, y - size / 2, x + size / 2, y + size / 2, *layers)

    def place(self, cell, x, y):
        self.lines.append(f"getcell {cell} child 0 0 parent {x:.3f}um {y:.3f}um")

    def label(self, x, y, net, layer, port=None):
        self.lines.append(f"box values {x - 0.05:.3f}um {y - 0.05:.3f}um {x + 0.05:.3f}um {y + 0.05:.3f}um")
        self.lines.append(f"label {net} c {layer}")
        if port is not None:
            self.lines.append(f"port make {port}")


def via(drawing, x, y, lower, cut, upper, size=0.3, margin=0.05):
    """A contact with both metals 0.05 um past it on every side."""
    drawing.pad(x, y, lower, upper, size=size + 2 * margin)
    drawing.pad(x, y, cut, size=size)


def stack_to_metal3(drawing, x, y, layer):
    """Vias from a pin's own layer up to Metal3 at one point."""
    steps = {"metal1": [("metal1", "via1", "metal2"), ("metal2", "via2", "metal3")],
             "metal2": [("metal2", "via2", "metal3")],
             "metal5": [("metal4", "via4", "metal5"), ("metal3", "via3", "metal4")]}
    for lower, cut, upper in steps[layer]:
        via(drawing, x, y, lower, cut, upper, size=0.5 if cut == "via4" else 0.3)


def build():
    BUILD.mkdir(parents=True, exist_ok=True)
    CELLS.mkdir(exist_ok=True)
    counts = segments()
    cells = make_cells(counts)
    drawing = Drawing()
    drawing.lines += ["addpath cells", "load erramp -silent"]
    nets = []
    pins_by_row = []       # each row: list of (x, y, net)
    extras = []            # resistor bodies for EXTBlock, in um
    x_start = 30.0
    y = 0.0

    def add_net(net):
        if net not in nets:
            nets.append(net)

    # MOS ROWS
    rows = []
    for row in MOS_ROWS:
        placed, height_low, height_high = [], 0.0, 0.0
        for _, cell, _ in row:
            low, high = cells[cell]["extent"][1], cells[cell]["extent"][3]
            height_low, height_high = min(height_low, low), max(height_high, high)
        rows.append((row, height_low, height_high))

    mos_right = 0.0
    for row, low, high in rows:
        y_center = y - low
        x = x_start
        pins = []
        for instance, cell, terminal_nets in row:
            info = cells[cell]
            left, _, right, _ = info["extent"]
            x_center = x - left + 1.0
            drawing.place(cell, x_center, y_center)
            drain, gate, source, bulk = terminal_nets.split()
            for terminal, net in (("D", drain), ("G", gate), ("S", source)):
                lx, ly, _ = info["labels"][terminal]
                stack_to_metal3(drawing, x_center + lx, y_center + ly, "metal2")
                pins.append((x_center + lx, y_center + ly, net))
            ring = info["ring_left"]
            drawing.box(x_center + ring - 0.75, y_center - 0.2, x_center + ring + 0.12, y_center + 0.2, "metal1")
            stack_to_metal3(drawing, x_center + ring - 0.5, y_center, "metal1")
            pins.append((x_center + ring - 0.5, y_center, bulk))
            mos_right = max(mos_right, x_center + right)
            x = x_center + right + GAP
        pins_by_row.append((pins, y_center + high))
        y = y_center + high + CHANNEL_GAP + PITCH * (len({net for _, _, net in pins}) + 1)

    # RESISTOR STRINGS
    x = x_start
    pins = []
    string_top = 0.0
    for name, top_net, bottom_net in STRINGS:
        count = counts[name]
        info = cells[f"rppd_{count}"]
        left, low, right, high = info["extent"]
        x_center = x - left + 1.0
        y_center = y - low
        drawing.place(f"rppd_{count}", x_center, y_center)
        # one EXTBlock over the whole string, since segments lie closer than its spacing rule
        first, last = info["labels"]["R1_0"], info["labels"][f"R1_{count - 1}"]
        extras.append((x_center + first[0] - 0.7, y_center - first[1] - 0.37,
                       x_center + last[0] + 0.7, y_center + first[1] + 0.37))
        for k in range(count):
            top = info["labels"][f"R1_{k}"]
            bottom = info["labels"][f"R2_{k}"]
            if k % 2 == 0 and k + 1 < count:
                nxt = info["labels"][f"R2_{k + 1}"]
                drawing.box(x_center + bottom[0], y_center + bottom[1] - 0.185,
                            x_center + nxt[0], y_center + nxt[1] + 0.185, "metal2")
            if k % 2 == 1 and k + 1 < count:
                nxt = info["labels"][f"R1_{k + 1}"]
                drawing.box(x_center + top[0], y_center + top[1] - 0.185,
                            x_center + nxt[0], y_center + nxt[1] + 0.185, "metal2")
        for k, net in ((0, top_net), (count - 1, bottom_net)):
            lx, ly, _ = info["labels"][f"R1_{k}"]
            stack_to_metal3(drawing, x_center + lx, y_center + ly, "metal2")
            pins.append((x_center + lx, y_center + ly, net))
        ring = info["ring_left"]
        drawing.box(x_center + ring - 0.75, y_center - 0.2, x_center + ring + 0.12, y_center + 0.2, "metal1")
        stack_to_metal3(drawing, x_center + ring - 0.5, y_center, "metal1")
        pins.append((x_center + ring - 0.5, y_center, "VSS"))
        string_top = max(string_top, y_center + high)
        x = x_center + right + GAP

    string_right = x - GAP

    # CAPACITOR
    # 16 units of 28.6 um, three columns by six rows, to the right of every
    # row. Bottom plates (Metal5, PG) and top plates (TopMetal1, VDD) are
    # strapped to their neighbours, and both nets join the top channel.
    cap = cells["cmim"]
    half_m5 = cap["extent"][2]
    x0 = max(mos_right, string_right) + 8.0 + half_m5
    y0 = half_m5
    units = {(k % 3, k // 3) for k in range(16)}
    for col, row in sorted(units):
        cx, cy = x0 + col * CAP_PITCH, y0 + row * CAP_PITCH
        drawing.place("cmim", cx, cy)
        if (col + 1, row) in units:
            drawing.box(cx + half_m5 - 0.5, cy - 2.0, cx + CAP_PITCH - half_m5 + 0.5, cy + 2.0, "metal5")
            drawing.box(cx + 13.0, cy + 6.0, cx + CAP_PITCH - 13.0, cy + 8.0, "metal6")
        if (col, row + 1) in units:
            drawing.box(cx - 2.0, cy + half_m5 - 0.5, cx + 2.0, cy + CAP_PITCH - half_m5 + 0.5, "metal5")
            drawing.box(cx + 6.0, cy + 13.0, cx + 8.0, cy + CAP_PITCH - 13.0, "metal6")
    # PG leaves the lowest left plate on Metal5, VDD the highest on TopMetal1
    pg_x, vdd_x = x0 - half_m5 - 2.0, x0 - half_m5 - 5.0
    drawing.box(pg_x - 0.3, y0 - 2.0, x0 - half_m5 + 0.5, y0 + 2.0, "metal5")
    stack_to_metal3(drawing, pg_x, y0, "metal5")
    pins.append((pg_x, y0, "PG"))
    top_y = y0 + max(row for _, row in units) * CAP_PITCH
    drawing.box(vdd_x - 1.0, top_y - 1.0, x0 - 10.0, top_y + 1.0, "metal6")
    via(drawing, vdd_x, top_y, "metal5", "via5", "metal6", size=1.0, margin=0.4)
    stack_to_metal3(drawing, vdd_x, top_y, "metal5")
    pins.append((vdd_x, top_y, "VDD"))
    pins_by_row.append((pins, max(string_top, top_y + half_m5)))

    # CHANNELS AND TRUNKS
    # Every pin rises on Metal3 to its net's Metal4 track in the channel above
    # its row, and each track runs left to the net's Metal3 trunk.
    for pins, _ in pins_by_row:
        for _, _, net in pins:
            add_net(net)
    for port in PORTS:
        add_net(port)
    trunk_x = {net: 2.0 + PITCH * k for k, net in enumerate(nets)}
    trunk_span = {}
    for pins, row_top in pins_by_row:
        row_nets = sorted({net for _, _, net in pins}, key=nets.index)
        track_y = {net: row_top + CHANNEL_GAP + PITCH * k for k, net in enumerate(row_nets)}
        far = {}
        for px, py, net in pins:
            drawing.box(px - WIRE / 2, min(py, track_y[net]), px + WIRE / 2, max(py, track_y[net]), "metal3")
            via(drawing, px, track_y[net], "metal3", "via3", "metal4")
            far[net] = max(far.get(net, 0.0), px)
        for net in row_nets:
            ty = track_y[net]
            drawing.box(trunk_x[net], ty - WIRE / 2, far[net], ty + WIRE / 2, "metal4")
            via(drawing, trunk_x[net], ty, "metal3", "via3", "metal4")
            low, high = trunk_span.get(net, (ty, ty))
            trunk_span[net] = (min(low, ty), max(high, ty))
    for net in nets:
        low, high = trunk_span.get(net, (0.0, 0.0))
        tx = trunk_x[net]
        drawing.box(tx - WIRE / 2, low - 0.2, tx + WIRE / 2, high + 0.2, "metal3")
        port = PORTS.index(net) + 1 if net in PORTS else None
        drawing.label(tx, low, net, "metal3", port)

    drawing.lines += [f"cd {BUILD}", "select top cell", "save erramp",
                      "drc catchup", 'puts "DRC_COUNT [drc list count total]"',
                      "gds write erramp_magic.gds"]
    output = magic("\n".join(drawing.lines), "erramp")
    match = re.search(r"DRC_COUNT (\S+)", output)
    print(f"magic drc count: {match.group(1) if match else 'not reported'}")
    return extras


# EXTBLOCK
def add_extblock(extras):
    """Magic writes rppd without EXTBlock (111/0), without which the kit's decks see no resistor."""
    script = f"""
import klayout.db as db
layout = db.Layout()
layout.read({str(BUILD / 'erramp_magic.gds')!r})
top = layout.cell("erramp")
layer = layout.layer(111, 0)
for x1, y1, x2, y2 in {extras!r}:
    top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
layout.write({str(BUILD / 'erramp.gds')!r})
"""
    python = os.environ.get("PYTHON_EXE", sys.executable)
    subprocess.run([python, "-c", script], check=True)


def picture(path):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    subprocess.run([python, str(ROOT / "layout" / "picture.py"), str(BUILD / "erramp.gds"), path,
                    "layout/erramp.py --png"], check=True)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--png"]:
        picture(sys.argv[2])
    else:
        add_extblock(build())
        print(f"wrote {BUILD / 'erramp.gds'}")
