import os
import re
import shutil
import struct
import subprocess
import sys
import zlib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MAGICRC = os.path.join(KIT, "libs.tech", "magic", "ihp-sg13g2.magicrc")
PRIMITIVES = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# Magic's names: metal6 is TopMetal1, metal7 TopMetal2, via5 TopVia1, via6 TopVia2
# A via is drawn as Magic's contact, the cut and its lower metal's enclosure.
CUT_SIZE = {1: 0.2, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.62, 6: 1.9}
CUT_PITCH = {1: 0.5, 2: 0.5, 3: 0.5, 4: 0.5, 5: 1.1, 6: 2.2}
ABOVE = {1: 0.1, 2: 0.1, 3: 0.1, 4: 0.1, 5: 0.64, 6: 0.0}  # metal past a cut group, the metal above
BELOW = {1: 0.1, 2: 0.1, 3: 0.1, 4: 0.1, 5: 0.0, 6: 0.0}  # and the metal below


def grid(value):
    return f"{round(value * 200) / 200:.3f}"


class Drawing:
    """A Magic Tcl script for one cell, built up in microns and run by write()."""

    def __init__(self, name):
        self.name = name
        self.tcl = []

    def rect(self, layer, x1, y1, x2, y2):
        self.tcl.append(f"box {grid(min(x1, x2))}um {grid(min(y1, y2))}um {grid(max(x1, x2))}um {grid(max(y1, y2))}um")
        self.tcl.append(f"paint {layer}")

    def stack(self, low, high, x, y, columns=1, rows=1, cut=None, pad=0.4, end_pads=False):
        """Vias from metal `low` to metal `high` at one point, a grid of cuts at each level.

        Pads are painted on the metals between; end_pads paints them on the two end metals too."""
        sizes = {}
        for level in range(low, high):
            size = cut if cut is not None else CUT_SIZE[level]
            pitch = max(CUT_PITCH[level], size + 0.3)
            sizes[level] = ((columns - 1) * pitch + size, (rows - 1) * pitch + size)
            for column in range(columns):
                for row in range(rows):
                    cx = x + (column - (columns - 1) / 2) * pitch
                    cy = y + (row - (rows - 1) / 2) * pitch
                    if end_pads:
                        half = size / 2 + (pad - size) / 2
                        self.rect(f"metal{level}", cx - half, cy - half, cx + half, cy + half)
                        self.rect(f"metal{level + 1}", cx - half, cy - half, cx + half, cy + half)
                    self.rect(f"via{level}", cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        for level in range(low + 1, high):
            width = max(pad, sizes[level - 1][0] + ABOVE[level - 1], sizes[level][0] + BELOW[level])
            height = max(pad, sizes[level - 1][1] + ABOVE[level - 1], sizes[level][1] + BELOW[level])
            self.rect(f"metal{level}", x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def wire(self, level, points, width=0.4):
        """Manhattan path through `points`, each end held half a width past its point."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(f"metal{level}", min(x1, x2) - half, min(y1, y2) - half,
                      max(x1, x2) + half, max(y1, y2) + half)

    def read_gds(self, path):
        """Kit cells and PCells read as they are; Magic would redraw their layers otherwise."""
        self.tcl += ["gds readonly true", f"gds read {path}"]

    def device(self, key, generator, parameters, name=None):
        """A kit device made once by Magic's generator; its def name is kept in a Tcl variable.

        The generator names a cell by a hash of its parameters, and two sizes can hash alike,
        so a block with many sizes gives each cell a `name` of its own."""
        self.tcl.append("box 0 0 0 0")
        self.tcl.append(f"magic::gencell sg13g2::{generator} {key} {parameters}")
        self.tcl.append(f"set def({key}) [instance list celldef {key}]")
        # the generator also places the device in the cell being edited
        self.tcl += [f"select cell {key}", "delete"]
        if name is not None:
            self.tcl.append(f"cellname rename $def({key}) {name}")
            self.tcl.append(f"set def({key}) {name}")

    def edit(self, cell):
        self.tcl.append(f"load {cell}")

    def place(self, cell, x, y, child="0 0", turn=0):
        """A kit cell, a cell read from GDS, or a device() key with a leading $, its `child` point at
        x, y, turned clockwise by `turn` degrees."""
        name = f"$def({cell[1:]})" if cell.startswith("$") else cell
        self.tcl.append(f"getcell {name} child {child} parent {grid(x)} {grid(y)}" + (f" {turn}" if turn else ""))

    def label(self, name, layer, x, y, port=None, size=0.0):
        half = size / 2
        self.tcl.append(f"box {grid(x - half)}um {grid(y - half)}um {grid(x + half)}um {grid(y + half)}um")
        self.tcl.append(f"label {name} c {layer}")
        if port is not None:
            self.tcl.append(f"port make {port}")

    def write(self, drc=False):
        """Run Magic in a folder of this cell's own and write build/layout/NAME.gds.

        Returns Magic's output; with drc, Magic's own DRC count is printed too."""
        folder = os.path.join(BUILD, self.name)
        shutil.rmtree(folder, ignore_errors=True)
        lines = list(self.tcl) + [f"cd {folder}", "select top cell", f"save {self.name}"]
        if drc:
            lines += ["drc catchup", 'puts "DRC_COUNT [drc list count total]"']
        lines += [f"gds write {self.name}"]
        output = run(lines, folder, self.name)
        gds = os.path.join(folder, f"{self.name}.gds")
        if not os.path.exists(gds):
            raise SystemExit(f"magic wrote no {gds}")
        if drc:
            match = re.search(r"DRC_COUNT (\S+)", output)
            print(f"{self.name}: magic drc count {match.group(1) if match else 'not reported'}")
        shutil.copy(gds, os.path.join(BUILD, f"{self.name}.gds"))
        return output


def run(lines, folder, name):
    """Magic in batch on the kit's rc file, in `folder`, its script and log kept there."""
    os.makedirs(folder, exist_ok=True)
    script = os.path.join(folder, f"{name}.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines + ["quit -noprompt"]) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"magic failed on {script}, see {name}.log beside it")
    return result.stdout


# WIRING RESISTANCE
# Sheet and cut resistances of the kit's Magic extraction file, typical and
# high end. Level 0 is the poly contact (Cont), cut 5 TopVia1
# and cut 6 TopVia2, metal 6 TopMetal1 and metal 7 TopMetal2.
SHEET = {
    "typical": {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018, 7: 0.011},
    "high": {1: 0.135, 2: 0.103, 3: 0.103, 4: 0.103, 5: 0.103, 6: 0.021, 7: 0.015},
}
CUT = {
    "typical": {0: 15.0, 1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1},
    "high": {0: 20.0, 1: 20.0, 2: 20.0, 3: 20.0, 4: 20.0, 5: 4.0, 6: 2.2},
}


class Path:
    """Series elements of one precision path: metal squares, cut groups and sub-paths."""

    def __init__(self):
        self.items = []

    def metal(self, level, length, width):
        self.items.append(("metal", level, length / width))

    def cuts(self, level, count):
        self.items.append(("cuts", level, count))

    def add(self, other, factor=1.0):
        self.items.append(("path", factor, other))

    def parallel(self, *others):
        self.items.append(("parallel", others))

    def ohms(self, corner):
        total = 0.0
        for item in self.items:
            if item[0] == "metal":
                total += SHEET[corner][item[1]] * item[2]
            elif item[0] == "cuts":
                total += CUT[corner][item[1]] / item[2]
            elif item[0] == "path":
                total += item[1] * item[2].ohms(corner)
            else:
                total += 1.0 / sum(1.0 / branch.ohms(corner) for branch in item[1])
        return total


# GDS STEPS
def add_extblock(path, boxes=None, whole=False):
    """Magic writes rppd without EXTBlock (111/0): add it over each resistor, heads and body, grown 0.2 um.

    Segments that lie closer than the EXTBlock spacing rule take one box: with `whole`, the
    bounding box of each resistor cell, and with `boxes` (um, in the top cell) those given.
    Returns the count of resistor cells or boxes."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(path)
    if boxes is not None:
        top = layout.top_cell()
        for box in boxes:
            top.shapes(layout.layer(111, 0)).insert(db.DBox(*box))
        layout.write(path)
        return len(boxes)
    heads = layout.layer(5, 0)
    body = layout.layer(52, 0)
    block = layout.layer(111, 0)
    found = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            region = (db.Region(cell.shapes(heads)) + db.Region(cell.shapes(body))).merged().sized(200)
            cell.shapes(block).insert(region.bbox() if whole else region)
            found += 1
    layout.write(path)
    return found


def picture(gds, png, generator):
    """A PNG of a built layout, text hidden, with a tEXt chunk naming its generator."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(png, 900, 720, 0, 0, 0, db.DBox(), False)
    with open(png, "rb") as handle:
        data = handle.read()
    text = f"Comment\0Generated by {generator} from {os.path.relpath(gds, ROOT)}".encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    header_end = 8 + 8 + 13 + 4
    with open(png, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


if __name__ == "__main__":
    picture(*sys.argv[1:4])
