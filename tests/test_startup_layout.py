import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "startup.gds"

METAL4, METAL4_TEXT = (50, 0), (50, 25)
METAL5, TOP_METAL1, TOP_METAL2 = (67, 0), (126, 0), (134, 0)
SIGNALS, SUPPLIES = ("PG", "SHDN"), ("VDD", "VSS")


@pytest.fixture(scope="module")
def block():
    try:
        import klayout.db as db
    except ImportError:
        pytest.fail("the klayout module is missing: the start-up's edges cannot be read")
    if not GDS.exists():
        pytest.fail(f"{GDS} is not built: run make layout")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    labels = {}
    for shape in top.shapes(layout.layer(*METAL4_TEXT)).each():
        if shape.is_text():
            labels[shape.text_string] = (shape.text_pos.x, shape.text_pos.y)
    yield db, top.bbox(), labels, region
    del top, layout


def um(value):
    return round(value * 1000)


def test_outline_fits_the_column(block):
    _, outline, _, _ = block
    assert outline.width() <= um(250)
    assert outline.height() <= um(90)


def test_signal_pads_on_the_left_edge(block):
    db, outline, labels, region = block
    metal4 = region(METAL4)
    heights = []
    for name in SIGNALS:
        assert name in labels, f"{name} is not labelled on Metal4"
        _, y = labels[name]
        pad = db.Region(db.Box(outline.left, y - um(1), outline.left + um(1), y + um(1)))
        assert (pad - metal4).is_empty(), f"{name} has no 1 by 2 um Metal4 pad on the left outline"
        heights.append(y)
    assert abs(heights[0] - heights[1]) >= um(3)


def test_supply_pads_on_the_right_edge(block):
    db, outline, labels, region = block
    metal4 = region(METAL4)
    above = region(METAL5) + region(TOP_METAL1) + region(TOP_METAL2)
    for name in SUPPLIES:
        assert name in labels, f"{name} is not labelled on Metal4"
        _, y = labels[name]
        box = db.Box(outline.right - um(4), y - um(2), outline.right, y + um(2))
        assert (db.Region(box) - metal4).is_empty(), f"{name} has no 4 by 4 um Metal4 pad on the right outline"
        assert (above & db.Region(box.enlarged(um(1.5), um(1.5)))).is_empty(), f"metal above {name}'s pad"


def test_nothing_on_top_metal2_and_no_plate_by_the_right_edge(block):
    db, outline, _, region = block
    assert region(TOP_METAL2).is_empty()
    strip = db.Box(outline.right - um(3), outline.bottom, outline.right, outline.top)
    assert (region(TOP_METAL1) & db.Region(strip)).is_empty()
