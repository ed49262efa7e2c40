import json
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PIN_TABLE = ["VDD", "VSS", "VREF", "IPTAT", "IPTRT", "SHDN", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
             "ITRIM4", "ITRIM3", "ITRIM2", "ITRIM1", "ITRIM0"]


@pytest.fixture(scope="module")
def report():
    path = BUILD / "sumtra.json"
    if not path.exists():
        pytest.fail(f"{path} is not built: run make layout")
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def lef():
    path = BUILD / "sumtra.lef"
    if not path.exists():
        pytest.fail(f"{path} is not built: run make layout")
    return path.read_text()


def test_area_is_within_a_fifth_of_the_blocks(report):
    assert report["area_ratio"] <= 1.20, report["area_ratio"]


def test_supply_drop_stays_under_a_millivolt(report):
    for net, drop in report["supply_drop_mv"].items():
        assert 0 < drop < 1.0, (net, drop)


def test_edge_pins_follow_the_pin_table(report):
    edge = report["edge_pins_um"]
    order = sorted(edge, key=lambda net: -edge[net])
    assert ["VDD", "VSS"] + order == PIN_TABLE


def test_lef_has_every_pin_on_its_metal_and_the_macro_size(report, lef):
    pins = dict(re.findall(r"PIN (\w+)\n(?:.*\n)*?\s+LAYER (\w+) ;", lef))
    assert sorted(pins) == sorted(PIN_TABLE)
    assert {pins["VDD"], pins["VSS"]} == {"TopMetal2"}
    assert {layer for net, layer in pins.items() if net not in ("VDD", "VSS")} == {"Metal5"}
    width, height = report["size_um"]
    assert f"SIZE {width:.3f} BY {height:.3f} ;" in lef
