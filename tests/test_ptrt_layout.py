import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "ptrt.gds"
NETLIST = ROOT / "build" / "xschem" / "ptrt.spice"

METAL4, METAL4_TEXT, METAL5, TOP1, TOP2, MIM = (50, 0), (50, 25), (67, 0), (126, 0), (134, 0), (36, 0)
UM = 1000


@pytest.fixture(scope="module")
def layout():
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing: run make layout")
    loaded = db.Layout()
    loaded.read(str(GDS))
    return loaded


def region(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def labels(layout):
    top = layout.top_cell()
    index = layout.find_layer(*METAL4_TEXT)
    assert index is not None, "no Metal4 labels"
    return {shape.text_string: shape.text_pos for shape in top.shapes(index).each() if shape.is_text()}


def covered(layout, box):
    """True where Metal4 covers the whole box."""
    wanted = db.Region(box)
    return (wanted - region(layout, METAL4)).is_empty()


def subcircuit_ports():
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith(".subckt ptrt"))
    return line.split()[2:]


def test_outline_within_the_column(layout):
    box = layout.top_cell().bbox()
    assert box.width() <= 250 * UM
    assert box.height() <= 150 * UM


def test_every_port_is_labelled(layout):
    assert set(labels(layout)) == set(subcircuit_ports())


def test_signal_pads_touch_the_left_edge_three_microns_apart(layout):
    outline = layout.top_cell().bbox()
    heights = []
    for name, point in labels(layout).items():
        if name in ("VDD", "VSS"):
            continue
        assert covered(layout, db.Box(outline.left, point.y - 1 * UM, outline.left + 2 * UM, point.y + 1 * UM)), name
        heights.append(point.y)
    heights.sort()
    assert len(heights) == len(subcircuit_ports()) - 2
    assert all(upper - lower >= 3 * UM for lower, upper in zip(heights, heights[1:]))


def test_supply_pads_on_the_right_edge_clear_of_upper_metal(layout):
    outline = layout.top_cell().bbox()
    upper = region(layout, METAL5) + region(layout, TOP1) + region(layout, TOP2)
    for name in ("VDD", "VSS"):
        point = labels(layout)[name]
        pad = db.Box(outline.right - 4 * UM, point.y - 2 * UM, outline.right, point.y + 2 * UM)
        assert covered(layout, pad), name
        assert (upper & db.Region(pad.enlarged(1500, 1500))).is_empty(), name


def test_nothing_on_topmetal2_and_no_plate_near_the_right_edge(layout):
    assert region(layout, TOP2).is_empty()
    outline = layout.top_cell().bbox()
    assert not region(layout, MIM).is_empty() and not region(layout, TOP1).is_empty()
    strip = db.Region(db.Box(outline.right - 3 * UM, outline.bottom, outline.right, outline.top))
    assert (region(layout, MIM) & strip).is_empty()
    assert (region(layout, TOP1) & strip).is_empty()
