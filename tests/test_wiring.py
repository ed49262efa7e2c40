import pathlib

import pytest

from sumtra import wiring

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "wiring"
VALUES = {"R4A_low": 300.0, "R4A_high": 100.0, "R4B": 400.0, "R1": 20.0, "ground": 2.5}


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line and not line.startswith(("*", ".", "+"))}


@pytest.fixture
def case():
    return (CASES / "core.spice").read_text()


def test_each_path_sits_in_series_at_its_place(case):
    wired = instances(wiring.insert(case, VALUES))
    assert wired["Rwire_r4a_low"] == ["xa_wire_r4a_low", "xa", "300"]
    assert wired["XR4AT[0]"][:2] == ["TAP16", "xa_wire_r4a_low"]
    assert wired["XR4AU[0]"][:2] == ["XA", "A"]
    assert wired["Rwire_r4a_high"][:2] == ["t_wire_r4a_high", "t"]
    assert wired["XR4AT[66]"][:2] == ["t_wire_r4a_high", "TAP16"]
    assert wired["Rwire_r4b"][:2] == ["t_wire_r4b", "t"]
    assert wired["XR4BT[66]"][:2] == ["t_wire_r4b", "XB"]
    assert wired["Rwire_r1"][:2] == ["e2_wire_r1", "e2"]
    assert wired["XR1[1]"][:2] == ["e2_wire_r1", "R1_MID"]
    assert wired["XQ2[0]"][2] == "E2"
    assert wired["Rwire_ground"] == ["vss_wire_ground", "vss", "2.5"]
    for name in ("XQ1[0]", "XQ1[1]"):
        assert wired[name] == ["A", "A", "vss_wire_ground", "VSS", "npn13G2", "Nx=1", "selft=0"]
    assert wired["XR1[0]"][:3] == ["R1_MID", "vss_wire_ground", "VSS"]


def test_places_are_found_by_nets_not_by_names(case):
    # Magic's extraction renames every device and lowers inner net names.
    renamed = case
    for number, name in enumerate(["XR4AU[0]", "XR4AT[66]", "XR4AT[0]", "XR4BU[0]", "XR4BT[66]", "XR1[1]", "XR1[0]"]):
        renamed = renamed.replace(name + " ", f"X{number} ")
    renamed = renamed.replace("XA", "xa").replace("E2", "e2")
    wired = instances(wiring.insert(renamed, VALUES))
    assert wired["X2"][:2] == ["TAP16", "xa_wire_r4a_low"]
    assert wired["X1"][0] == "t_wire_r4a_high"
    assert wired["X4"][0] == "t_wire_r4b"
    assert wired["X5"][0] == "e2_wire_r1"
    assert wired["X6"][1] == "vss_wire_ground"


def test_resistors_stay_inside_the_subcircuit(case):
    text = wiring.insert(case, VALUES).splitlines()
    ends = text.index(".ends")
    assert [line.split()[0] for line in text[ends - 5:ends]] == [f"Rwire_{path.lower()}" for path in VALUES]


def test_a_missing_node_fails(case):
    with pytest.raises(wiring.WiringError, match="E2"):
        wiring.insert(case.replace("XR1[1] E2 R1_MID", "XR1[1] E3 R1_MID"), VALUES)


def test_a_string_that_reaches_no_tap_fails(case):
    broken = "\n".join(line for line in case.splitlines() if not line.startswith("XMS0"))
    with pytest.raises(wiring.WiringError, match="strings from T"):
        wiring.insert(broken, {"R4A_high": 100.0})


def test_an_unknown_path_or_cell_fails(case):
    with pytest.raises(wiring.WiringError):
        wiring.insert(case, {"R9": 1.0})
    with pytest.raises(wiring.WiringError):
        wiring.insert(case, VALUES, cell="buffer")


DIVIDER = {"RF": 40.0, "RG": 200.0, "FB_tap": 30.0}


@pytest.fixture
def buffer_case():
    return (CASES / "buffer.spice").read_text()


def test_the_divider_paths_sit_in_series_at_their_ends(buffer_case):
    wired = instances(wiring.insert(buffer_case, DIVIDER, cell="buffer"))
    assert wired["Rwire_rf"] == ["vref_wire_rf", "vref", "40"]
    assert wired["XRF0"][:2] == ["vref_wire_rf", "RF_1"]
    assert wired["XMSINK[0]"][0] == "VREF"
    assert wired["Rwire_fb_tap"] == ["fb_wire_fb_tap", "fb", "30"]
    assert wired["XRF1"][:2] == ["RF_1", "fb_wire_fb_tap"]
    assert wired["XRG0"][:2] == ["fb_wire_fb_tap", "RG_1"]
    assert wired["Rwire_rg"] == ["vss_wire_rg", "vss", "200"]
    assert wired["XRG2"][:3] == ["RG_2", "vss_wire_rg", "VSS"]
    assert wired["XRLOADO0"][:2] == ["SLOADO", "VSS"]


def test_the_divider_is_found_in_an_extraction_order(buffer_case):
    # Magic names units X0, X1, ... in its own order and lowers inner nets.
    lines = buffer_case.splitlines()
    body = [line for line in lines[2:-1] if line.startswith("XR")][::-1]
    renamed = [line.replace(line.split()[0], f"X{number}", 1) for number, line in enumerate(body)]
    text = "\n".join(lines[:2] + renamed + [".ends"]).replace("RF_1", "rf_1").replace("RG_", "rg_")
    wired = instances(wiring.insert(text, DIVIDER, cell="buffer"))
    assert wired["X5"][:2] == ["vref_wire_rf", "rf_1"]
    assert wired["X4"][:2] == ["rf_1", "fb_wire_fb_tap"]
    assert wired["X3"][:2] == ["fb_wire_fb_tap", "rg_1"]
    assert wired["X1"][:2] == ["rg_2", "vss_wire_rg"]
    assert wired["X0"][:2] == ["SLOADO", "VSS"]


def test_a_divider_that_does_not_reach_vref_fails(buffer_case):
    with pytest.raises(wiring.WiringError, match="follow node vout"):
        wiring.insert(buffer_case.replace("XRF0 VREF", "XRF0 VOUT"), DIVIDER, cell="buffer")
