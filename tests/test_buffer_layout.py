import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "buffer.gds"
METAL4, METAL5, TOPMETAL1, TOPMETAL2 = (50, 0), (67, 0), (126, 0), (134, 0)
LEFT_PORTS = ["VREF", "FB", "FBIN", "PG", "PC", "SHDN"]


@pytest.fixture(scope="module")
def layout():
    try:
        import klayout.db as db
    except ImportError:
        pytest.fail("the klayout module is missing: the buffer's edges cannot be read")
    if not GDS.exists():
        pytest.fail(f"{GDS} is not built: run make layout")
    gds = db.Layout()
    gds.read(str(GDS))
    top = gds.top_cell()
    metal4 = db.Region(top.shapes(gds.layer(*METAL4))).merged()
    labels = {}
    for index in gds.layer_indexes():
        info = gds.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text() and info.layer == METAL4[0]:
                labels[shape.text_string] = (shape.text.x * gds.dbu, shape.text.y * gds.dbu)

    def region(layer):
        return db.Region(top.begin_shapes_rec(gds.layer(*layer))).merged()

    yield db, top.dbbox(), metal4, labels, region, gds.dbu


def pad(db, metal4, point, dbu):
    x, y = (round(value / dbu) for value in point)
    found = [polygon.bbox() for polygon in metal4.each() if polygon.bbox().contains(db.Point(x, y))]
    assert len(found) == 1
    return found[0].to_dtype(dbu)


def test_outline_fits_the_column(layout):
    _, outline, *_ = layout
    assert outline.width() <= 250 and outline.height() <= 100


def test_signal_pads_on_the_left_edge(layout):
    db, outline, metal4, labels, _, dbu = layout
    heights = {}
    for name in LEFT_PORTS:
        x, y = labels[name]
        box = db.DBox(outline.left, y - 1.0, outline.left + 1.0, y + 1.0)
        assert (db.Region(box.to_itype(dbu)) - metal4).is_empty()
        heights[name] = y
    ordered = sorted(heights.values())
    assert all(upper - lower >= 3.0 for lower, upper in zip(ordered, ordered[1:]))
    assert abs(heights["FB"] - heights["FBIN"]) == pytest.approx(3.0)
    assert heights["VREF"] > max(heights[name] for name in ("PG", "PC", "SHDN"))


def test_vtap_pad_on_the_bottom_edge(layout):
    db, outline, metal4, labels, _, dbu = layout
    box = pad(db, metal4, labels["VTAP"], dbu)
    assert box.bottom == pytest.approx(outline.bottom)
    assert box.center().x - outline.left == pytest.approx(129, abs=5)


def test_supply_pads_on_the_right_edge_clear_of_upper_metal(layout):
    db, outline, metal4, labels, region, dbu = layout
    upper = region(METAL5) + region(TOPMETAL1) + region(TOPMETAL2)
    for name in ("VDD", "VSS"):
        # a 4 um square at the right edge under the label, all Metal4
        x, y = labels[name]
        box = db.DBox(outline.right - 4.0, y - 2.0, outline.right, y + 2.0)
        assert x > box.left and (db.Region(box.to_itype(dbu)) - metal4).is_empty()
        keep_out = db.Region(box.to_itype(dbu)).sized(round(1.5 / dbu))
        assert (upper & keep_out).is_empty()
    assert region(TOPMETAL2).is_empty()
    right_strip = db.Region(db.DBox(outline.right - 3.0, outline.bottom, outline.right, outline.top).to_itype(dbu))
    assert (region(TOPMETAL1) & right_strip).is_empty()


def test_divider_links_alike():
    sys.path.insert(0, str(ROOT / "layout"))
    import buffer

    buffer.PATHS = {name: buffer.Path() for name in buffer.PATHS}
    buffer.divider()
    cuts = [(level, count) for path in (buffer.PATHS["RF"], buffer.PATHS["RG"])
            for kind, level, count in path.items if kind == "cuts" and level == 1]
    metals = {level for path in (buffer.PATHS["RF"], buffer.PATHS["RG"])
              for kind, level, _ in path.items if kind == "metal" and level != 3}
    assert set(cuts) == {(1, 2)} and metals == {2}
