import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import erramp  # noqa: E402

GDS = erramp.BUILD / "erramp.gds"
CUTS = {"via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0)}
METAL3 = (30, 0)
MATCHED_NETS = [("FOLDP", "FOLDM"), ("INP", "INM"), ("SSINKP", "SSINKM"), ("SMIRP", "SMIRM"), ("CMIRP", "CMIRM")]


@pytest.fixture(scope="module")
def router():
    if not (erramp.CELLS / "cmim.mag").exists() or not erramp.NETLIST.exists():
        pytest.fail("the error amplifier's cells or netlist are not built: run make netlist layout")
    cells = {path.stem: erramp.read_cell(path) for path in erramp.CELLS.glob("*.mag")}
    return erramp.plan(cells, erramp.segments())[2]


@pytest.fixture(scope="module")
def layout():
    try:
        import klayout.db as db
    except ImportError:
        pytest.fail("the klayout module is missing: the drawn cuts cannot be counted")
    if not GDS.exists():
        pytest.fail(f"{GDS} is not built: run make layout")
    gds = db.Layout()
    gds.read(str(GDS))
    top = gds.top_cell()
    regions = {}
    for name, (layer, datatype) in list(CUTS.items()) + [("metal3", METAL3)]:
        regions[name] = db.Region(top.begin_shapes_rec(gds.layer(layer, datatype)))
    # the regions read their shapes lazily, so the layout must outlive them
    yield db, regions
    del regions, top, gds


def pins_of(router, instance):
    return {terminal: (x, y, net, region) for region, x, y, net, name, terminal, _ in router.pins
            if name == instance}


def cuts_on(db, regions, x, pin_y, track_y):
    """Via1 at the pin, and Via2 and Via3 along its stub to the track."""
    low, high = sorted((pin_y, track_y))
    line = db.Box(round(x * 1000) - 1, round(low * 1000) - 100, round(x * 1000) + 1, round(high * 1000) + 100)
    point = db.Box(round(x * 1000) - 1, round(pin_y * 1000) - 1, round(x * 1000) + 1, round(pin_y * 1000) + 1)
    return (regions["via1"].interacting(db.Region(point)).count(),
            regions["via2"].interacting(db.Region(line)).count(),
            regions["via3"].interacting(db.Region(line)).count())


def compared(pins, terminal):
    """Terminals on one net or on a matched pair of nets; the cascodes' drains are neither."""
    nets = (pins[0][terminal][2], pins[1][terminal][2])
    return nets[0] == nets[1] or nets in MATCHED_NETS or nets[::-1] in MATCHED_NETS


# PLANNED PATHS
def test_every_matched_device_is_placed(router):
    placed = {name for *_, name, _, _ in router.pins}
    missing = {name for pair in erramp.MATCHED for name in pair} - placed
    assert not missing


def test_matched_pins_take_the_same_layers_and_cuts(router):
    paths = router.paths()
    for first, second in erramp.MATCHED:
        pins = [pins_of(router, name) for name in (first, second)]
        assert set(pins[0]) == set(pins[1])
        for terminal in [terminal for terminal in pins[0] if compared(pins, terminal)]:
            assert paths[first, terminal] == paths[second, terminal], (first, second, terminal)


def test_matched_nets_cross_the_same_rows(router):
    for first, second in MATCHED_NETS:
        rows = [sorted(region for region, net in router.tracks if net == name) for name in (first, second)]
        assert rows[0] == rows[1], (first, second)
        assert (first in router.trunk_x) == (second in router.trunk_x)


def test_router_refuses_a_row_without_a_free_track():
    drawing = erramp.draw.Drawing("erramp")
    router = erramp.Router()
    router.regions = {"row": [1.0]}
    router.pin("row", 0.0, 0.0, "A", "M1", "D", ["via2"])
    router.pin("row", 5.0, 0.0, "A", "M1", "S", ["via2"])
    router.pin("row", 2.5, 0.0, "B", "M1", "G", ["via2"])
    with pytest.raises(SystemExit, match="no free track"):
        router.route(drawing, 10.0, {})


# DRAWN PATHS
def test_matched_pins_have_the_same_cuts_in_the_gds(router, layout):
    db, regions = layout
    for first, second in erramp.MATCHED:
        pins = [pins_of(router, name) for name in (first, second)]
        for terminal in [terminal for terminal in pins[0] if compared(pins, terminal)]:
            found = []
            for x, y, net, region in (pins[0][terminal], pins[1][terminal]):
                found.append(cuts_on(db, regions, x, y, router.tracks[region, net][0]))
            assert found[0] == found[1], (first, second, terminal, found)
            assert found[0][1:] == (1, 1), (first, terminal, found[0])


def test_matched_stubs_are_drawn_on_metal3(router, layout):
    db, regions = layout
    for pair in erramp.MATCHED:
        for name in pair:
            for terminal, (x, y, net, region) in pins_of(router, name).items():
                track_y = router.tracks[region, net][0]
                stub = db.Region(db.Box(round(x * 1000) - 100, round(min(y, track_y) * 1000),
                                        round(x * 1000) + 100, round(max(y, track_y) * 1000)))
                assert (stub - regions["metal3"]).is_empty(), (name, terminal)


def test_matched_nets_have_as_many_trunk_cuts(router, layout):
    db, regions = layout
    height = 1000 * 1000
    for pair in MATCHED_NETS:
        counts = []
        for net in pair:
            x = round(router.trunk_x[net] * 1000)
            column = db.Region(db.Box(x - 1, 0, x + 1, height))
            counts.append(regions["via4"].interacting(column).count())
        assert counts[0] == counts[1] > 0, (pair, counts)
