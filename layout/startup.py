#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import BUILD, Drawing, add_extblock, picture  # noqa: E402

GDS = os.path.join(BUILD, "startup.gds")

# DEVICE CELLS
# Bounding box (half width, half height), pins about the cell's centre and
# the guard ring's bottom, from Magic's generator. The long channels are
# single devices, so l = 50 and 100 um are drawn as the schematic has them.
MOS = "guard 1 conn_gates 1 viasrc 80 viadrn 80"
CELLS = {
    "n1": ("sg13_hv_nmos", "w 1.0 l 0.45 nf 1", (1.385, 1.55), {"D": (-0.415, 0), "S": (0.415, 0), "G": (0, 0.72)}, -1.09),
    "n50": ("sg13_hv_nmos", "w 0.5 l 50 nf 1", (26.16, 1.3), {"D": (-25.19, 0), "S": (25.19, 0), "G": (0, 0.47)}, -0.84),
    "n50w": ("sg13_hv_nmos", "w 4.0 l 50 nf 1", (26.16, 3.05), {"D": (-25.19, 0), "S": (25.19, 0), "G": (0, 2.22)}, -2.59),
    "n100": ("sg13_hv_nmos", "w 0.5 l 100 nf 1", (51.16, 1.3), {"D": (-50.19, 0), "S": (50.19, 0), "G": (0, 0.47)}, -0.84),
    "p1": ("sg13_hv_pmos", "w 1.0 l 0.45 nf 1", (1.695, 1.86), {"D": (-0.415, 0), "S": (0.415, 0), "G": (0, 0.72)}, -1.09),
    "p2": ("sg13_hv_pmos", "w 2.0 l 0.45 nf 1", (1.695, 2.36), {"D": (-0.415, 0), "S": (0.415, 0), "G": (0, 1.22)}, -1.59),
    "p4": ("sg13_hv_pmos", "w 4.0 l 0.45 nf 1", (1.695, 3.36), {"D": (-0.415, 0), "S": (0.415, 0), "G": (0, 2.22)}, -2.59),
    "p1l4": ("sg13_hv_pmos", "w 1.0 l 4 nf 1", (3.47, 1.86), {"D": (-2.19, 0), "S": (2.19, 0), "G": (0, 0.72)}, -1.09),
    "p4l4": ("sg13_hv_pmos", "w 4.0 l 4 nf 1", (3.47, 3.36), {"D": (-2.19, 0), "S": (2.19, 0), "G": (0, 2.22)}, -2.59),
    "p50": ("sg13_hv_pmos", "w 0.5 l 50 nf 1", (26.47, 1.61), {"D": (-25.19, 0), "S": (25.19, 0), "G": (0, 0.47)}, -0.84),
    "p100": ("sg13_hv_pmos", "w 0.5 l 100 nf 1", (51.47, 1.61), {"D": (-50.19, 0), "S": (50.19, 0), "G": (0, 0.47)}, -0.84),
    # MPR, two fingers of 4 um with the drain on both outer strips
    "preplica": ("sg13_hv_pmos", "w 4.0 l 2 nf 2", (3.66, 3.36),
                 {"D": (-2.38, 0), "S": (0, 0), "D2": (2.38, 0), "G": (-1.19, 2.22)}, -2.59),
}
RES_HALF = (17.06, 39.95)  # rppd w 1 l 77, 22 segments side by side, before it is turned
RES_PITCH, RES_HEAD = 1.48, 38.78
CAP_HALF = {"cs": 13.1, "clow": 5.6}

# PLACEMENT
# Each row lists (instance, cell, drain, gate, source); bulks are the rows'
# rails. Source and drain are swapped where that puts a shared net on
# neighbouring pins.
ROWS = {
    "n1": [("MNS1", "n100", "SENSE", "SHDN_N", "LOAD"),
           ("MNS0", "n100", "LOAD", "VDD", "VSS")],
    "n2": [("MNV0", "n50", "V2", "V2", "V2LOW"),
           ("MNV1", "n50w", "LOWSUP", "V2", "NV2"),
           ("MNVS0", "n1", "VSS", "SHDN_N", "V2LOW"),
           ("MNVS1", "n1", "NV2", "SHDN_N", "VSS"),
           ("MNI0", "n1", "SHDN_N", "SHDN", "VSS"),
           ("MNSR", "n1", "SENSE", "SHDN", "VSS"),
           ("MNSL", "n1", "SENSE", "LOWB", "VSS"),
           ("MNI1", "n1", "FIRE", "SENSE", "VSS"),
           ("MNI2", "n1", "FIRE_N", "FIRE", "VSS"),
           ("MNE0", "n1", "KNEE", "FIRE", "SINK"),
           ("MNE1", "n1", "SINK", "RUN", "VSS"),
           ("MNN0", "n1", "RUN", "SHDN", "VSS"),
           ("MNN1", "n1", "RUN", "LOWB", "VSS"),
           ("MNT3", "n1", "LOWB", "SUPOK", "VSS"),
           ("MNT2", "n1", "VDD", "SUPOK", "TN"),
           ("MNT1", "n1", "SUPOK", "LOWSUP", "TN"),
           ("MNT0", "n1", "TN", "LOWSUP", "VSS")],
    "p1": [("MPV3", "p100", "LOWSUP", "VSS", "VDD"),
           ("MPV1", "p50", "V2", "V2", "VDD")],
    "p2": [("MPI0", "p2", "SHDN_N", "SHDN", "VDD"),
           ("MPOFF", "p2", "PG", "RUN", "VDD"),
           ("MPS", "p1l4", "SENSE", "PG", "VDD"),
           ("MPH0", "p4l4", "HYST", "PG", "VDD"),
           ("MPH1", "p1", "SENSE", "FIRE", "HYST"),
           ("MPI1", "p1", "FIRE", "SENSE", "VDD"),
           ("MPI2", "p2", "FIRE_N", "FIRE", "VDD"),
           ("MPT0", "p2", "TP", "LOWSUP", "VDD"),
           ("MPT1", "p2", "SUPOK", "LOWSUP", "TP"),
           ("MPT2", "p1", "VSS", "SUPOK", "TP"),
           ("MPT3", "p2", "LOWB", "SUPOK", "VDD"),
           ("MPN0", "p2", "VDD", "SHDN", "RUNP"),
           ("MPN1", "p2", "RUNP", "LOWB", "RUN"),
           ("MPE0", "p4", "VDD", "SHDN", "RTOP0"),
           ("MPE1", "p4", "RTOP0", "FIRE_N", "RTOP"),
           ("MPR", "preplica", "PG", "PG", "RSRC")],
}
GAP = {"n1": 0.6, "n2": 0.6, "p1": 0.0, "p2": 0.0}  # between device boxes; PMOS wells merge
RAIL_NET = {"n1": "VSS", "n2": "VSS", "p1": "VDD", "p2": "VDD"}

# Tracks of the channel above each row, lowest first
TRACKS = {
    "n1": ["LOAD", "SHDN_N", "SENSE", "VDD", "VSS"],
    "n2": ["V2LOW", "NV2", "TN", "SINK", "V2", "LOWSUP", "SHDN_N", "SENSE", "FIRE", "FIRE_N", "KNEE",
           "RUN", "LOWB", "SUPOK", "SHDN", "VDD", "VSS"],
    "p1": ["V2", "LOWSUP", "VSS", "VDD"],
    "p2": ["LOWSUP", "TP", "RUNP", "RTOP0", "HYST", "SHDN_N", "SHDN", "RUN", "FIRE", "FIRE_N", "SUPOK",
           "LOWB", "SENSE", "VSS", "RTOP", "RSRC", "PG", "VDD"],
}

# Metal5 trunks between channels, right of the upper PMOS row and clear of
# the capacitor plates
TRUNKS = {"VSS": 150.0, "VDD": 151.2, "SENSE": 152.4, "SHDN_N": 153.6, "SHDN": 154.8, "LOWSUP": 156.0,
          "V2": 157.2, "FIRE": 158.4, "FIRE_N": 159.6, "LOWB": 160.8, "SUPOK": 162.0, "RUN": 163.2,
          "KNEE": 164.4, "PG": 165.6, "RTOP": 166.8, "RSRC": 168.0}

ROW_X = {"n1": 2.0, "n2": 82.0, "p1": 82.0, "p2": 82.0}  # first device box
TIE_X = {"n1": 1.0, "n2": 80.8, "p1": 81.5, "p2": 80.8}  # rail ties, left of the devices
TRACK_PITCH = 0.8
JOG = 0.5             # source and drain vias, out from their strips
# On the 0.5 um wide devices the generator's Metal2 gate bar comes 0.185 um
# from the drain strip, under the deck's 0.21 um, so their gates stay on Metal1
# and get a via of their own.
NARROW = {"n50", "n100", "p50", "p100"}


def main():
    drawing = Drawing("startup")
    drawing.edit("startup_parts")
    for key, (generator, size, *_rest) in CELLS.items():
        drawing.device(key, generator, f"{size} {MOS}" + (" viagate 0" if key in NARROW else ""))
    drawing.device("res", "rppd", "w 1.0 l 77 bar 0 nx 22")
    drawing.device("cs", "cap_cmim", "w 25.0 l 25.0")
    drawing.device("clow", "cap_cmim", "w 10.0 l 10.0")
    drawing.edit("startup")

    tracks = {}      # (row, net): y
    spans = {}       # (row, net): [x, ...]

    def reach(row, net, x):
        spans.setdefault((row, net), []).append(x)

    def stub(row, net, x, y):
        """Metal3 from a Via2 at (x, y) up to the net's track over the row."""
        track = tracks[row, net]
        drawing.wire(3, [(x, y), (x, track)], 0.3)
        drawing.stack(3, 4, x, track)
        reach(row, net, x)

    # ROWS AND CHANNELS
    bottom = 1.0
    rows = {}
    for row, devices in ROWS.items():
        x = ROW_X[row]
        placed = []
        for instance, cell, drain, gate, source in devices:
            half_w, half_h = CELLS[cell][2]
            cx, cy = x + half_w, bottom + half_h
            placed.append((instance, cell, drain, gate, source, cx, cy))
            x = cx + half_w + GAP[row]
        top = max(p[6] + CELLS[p[1]][2][1] for p in placed)
        first = top + 0.7
        for k, net in enumerate(TRACKS[row]):
            tracks[row, net] = round(first + k * TRACK_PITCH, 3)
        rows[row] = (placed, bottom, x - GAP[row])
        bottom = first + (len(TRACKS[row]) - 1) * TRACK_PITCH + 0.9

    for row, (placed, row_bottom, row_right) in rows.items():
        for instance, cell, drain, gate, source, cx, cy in placed:
            drawing.place(f"${cell}", cx, cy)
            pins = CELLS[cell][3]
            for terminal, net in (("D", drain), ("S", source), ("D2", drain)):
                if terminal not in pins:
                    continue
                px, py = cx + pins[terminal][0], cy + pins[terminal][1]
                if pins[terminal][0]:
                    out = px + (JOG if pins[terminal][0] > 0 else -JOG)
                    half = 0.15 if cell in NARROW else 0.2
                    drawing.rect("metal2", min(px, out - 0.2), py - half, max(px, out + 0.2), py + half)
                    px = out
                drawing.stack(2, 3, px, py)
                stub(row, net, px, py)
            gx, gy = cx + pins["G"][0], cy + pins["G"][1]
            if cell in NARROW:
                drawing.rect("metal1", gx - 0.3, gy - 0.11, gx + 0.3, gy + 0.11)
                drawing.stack(1, 3, gx, gy)
            else:
                drawing.stack(2, 3, gx, gy)
            stub(row, gate, gx, gy)

            # guard ring to the rail below the row
            ring = cy + CELLS[cell][4]
            drawing.rect("metal1", cx - 0.15, row_bottom - 0.6, cx + 0.15, ring)

        # RAIL
        rail = row_bottom - 0.45
        tie = TIE_X[row]
        left = tie - 0.3
        drawing.rect("metal1", left, rail - 0.15, row_right, rail + 0.15)
        drawing.stack(1, 3, tie, rail)
        drawing.rect("metal1", tie - 0.2, rail - 0.2, tie + 0.2, rail + 0.2)
        stub(row, RAIL_NET[row], tie, rail)

    # RESISTOR ROW
    # Turned a quarter clockwise over the first channel, so the segments run
    # along x with segment 0 on top. Segments 0 to 19 are RLIM from PG to
    # KNEE, 20 and 21 are RRA and RRB. Neighbours are joined at alternate
    # ends, so every outer end is on the right, where a Metal4 line of its
    # own leads it to its trunk.
    rx, ry = RES_HALF[1], rows["n2"][1] + RES_HALF[0]
    drawing.place("$res", rx, ry, turn=90)
    heads = [ry + 15.54 - RES_PITCH * k for k in range(22)]
    links = [(k, k + 1, -1) for k in range(0, 20, 2)] + [(k, k + 1, 1) for k in range(1, 19, 2)] + [(20, 21, -1)]
    for upper, lower, side in links:
        x = rx + side * RES_HEAD
        drawing.rect("metal2", x - 0.2, heads[lower], x + 0.2, heads[upper])
    for segment, net in ((0, "PG"), (19, "KNEE"), (20, "RTOP"), (21, "RSRC")):
        x, y = rx + RES_HEAD, heads[segment]
        drawing.stack(2, 4, x, y)
        tracks["res", net] = y
        reach("res", net, x)
    # ring to the first channel's VSS track
    ring = ry - RES_HALF[0] + 0.46
    drawing.rect("metal1", rx - 0.3, ring - 0.2, rx + 0.3, ring + 0.2)
    drawing.stack(1, 4, rx, ring)
    drawing.wire(4, [(rx, ring), (rx, tracks["n1", "VSS"])], 0.4)
    reach("n1", "VSS", rx)

    # CAPACITORS
    # CS (SENSE over VSS) and CLOW (VDD over LOWSUP) stand right of the
    # upper PMOS row. A top plate leaves on a TopMetal1 strap to a TopVia1;
    # the kit's Magic rules keep Via4 0.81 um from any MIM.
    top_p1 = rows["p1"][1] + 2 * CELLS["p100"][2][1]
    cs_x, cs_y = 213.0, top_p1 + 0.6 + CAP_HALF["cs"]
    drawing.place("$cs", cs_x, cs_y)
    sense_x, strap_y = 171.0, cs_y - 9.0
    drawing.rect("metal6", sense_x - 1.0, strap_y - 1.0, cs_x, strap_y + 1.0)
    drawing.stack(5, 6, sense_x, strap_y)
    drawing.wire(5, [(sense_x, strap_y), (sense_x, tracks["p2", "SENSE"])], 0.6)
    drawing.stack(4, 5, sense_x, tracks["p2", "SENSE"])
    reach("p2", "SENSE", sense_x)
    # bottom plate on a VSS trunk of its own from the first channel
    vss_x = 221.0
    drawing.wire(5, [(vss_x, tracks["n1", "VSS"]), (vss_x, cs_y - CAP_HALF["cs"] + 1.0)], 0.6)
    drawing.stack(4, 5, vss_x, tracks["n1", "VSS"])
    reach("n1", "VSS", vss_x)

    lowsup_y = tracks["p2", "LOWSUP"]
    clow_x, clow_y = 186.0, lowsup_y + 1.5 + CAP_HALF["clow"]
    drawing.place("$clow", clow_x, clow_y)
    vdd_x = 175.0
    drawing.rect("metal6", vdd_x - 1.0, clow_y - 1.0, clow_x, clow_y + 1.0)
    drawing.stack(5, 6, vdd_x, clow_y)
    drawing.wire(5, [(vdd_x, clow_y), (vdd_x, tracks["p2", "VDD"])], 0.6)
    drawing.stack(4, 5, vdd_x, tracks["p2", "VDD"])
    reach("p2", "VDD", vdd_x)
    drawing.wire(5, [(clow_x, lowsup_y), (clow_x, clow_y - CAP_HALF["clow"] + 1.0)], 0.6)
    drawing.stack(4, 5, clow_x, lowsup_y)
    reach("p2", "LOWSUP", clow_x)

    # TRUNKS
    for net, x in TRUNKS.items():
        levels = [y for (row, name), y in tracks.items() if name == net]
        drawing.wire(5, [(x, min(levels)), (x, max(levels))], 0.4)
        for row in list(ROWS) + ["res"]:
            if (row, net) in tracks:
                drawing.stack(4, 5, x, tracks[row, net])
                reach(row, net, x)

    # PORTS
    # Signal pads on the left edge, supply pads on the right edge, on Metal4.
    # The tracks stop half a width short, so that the pads are the outline.
    right = max(rows[row][2] for row in ROWS)
    pg_y, shdn_y = tracks["res", "PG"], tracks["n2", "SHDN"]
    reach("res", "PG", 0.2)
    reach("n2", "SHDN", 0.2)
    drawing.rect("metal4", 0.0, pg_y - 1.0, 2.0, pg_y + 1.0)
    drawing.rect("metal4", 0.0, shdn_y - 1.0, 2.0, shdn_y + 1.0)
    vss_pad, vdd_pad = tracks["n1", "VSS"], tracks["p1", "VDD"]
    reach("n1", "VSS", right - 0.2)
    reach("p1", "VDD", right - 0.2)
    drawing.rect("metal4", right - 4.0, vss_pad - 2.0, right, vss_pad + 2.0)
    drawing.rect("metal4", right - 4.0, vdd_pad - 2.0, right, vdd_pad + 2.0)
    drawing.label("VDD", "metal4", right - 2.0, vdd_pad, port=1)
    drawing.label("VSS", "metal4", right - 2.0, vss_pad, port=2)
    drawing.label("PG", "metal4", 1.0, pg_y, port=3)
    drawing.label("SHDN", "metal4", 1.0, shdn_y, port=4)

    # TRACKS
    for (row, net), y in tracks.items():
        xs = spans.get((row, net))
        if not xs:
            raise SystemExit(f"track {net} over {row} has no pin")
        drawing.wire(4, [(min(xs), y), (max(xs), y)], 0.4)

    drawing.write(drc="--drc" in sys.argv)
    add_extblock(GDS, whole=True)
    print(f"wrote {GDS}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--png"]:
        picture(GDS, sys.argv[2], "layout/startup.py --png")
    else:
        main()
