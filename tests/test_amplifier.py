import math
import pathlib

import pytest

from sumtra import amplifier

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "amplifier"


def pair():
    return amplifier.read_devices((CASES / "pair.spice").read_text())


# NETLIST
def test_devices_in_netlist_order_with_continuations():
    devices = pair()
    assert [device.name for device in devices] == ["XMINP[1]", "XMSINK"]
    assert devices[0].nets == ("OUT", "INP", "TAIL", "TAIL")
    assert devices[0].model == "sg13_hv_pmos"
    assert devices[0].params.endswith("ps=40.68u pd=40.68u")
    assert devices[1].nets == ("OUT", "BIAS", "SSINK", "VSS")


@pytest.mark.parametrize("case", ["garbled.spice", "no_length.spice"])
def test_unreadable_device_fails(case):
    with pytest.raises(ValueError):
        amplifier.read_devices((CASES / case).read_text())


def test_netlist_without_mos_fails():
    with pytest.raises(ValueError):
        amplifier.read_devices(".subckt empty A B\nXR A B B rppd w=1u l=10u\n.ends\n")
    with pytest.raises(ValueError):
        amplifier.read_devices("+ w=1u\n")


# DEVICE DECK
VOLTAGES = {"OUT": 0.56, "INP": 0.59, "TAIL": 1.32, "BIAS": 1.06, "SSINK": 0.2, "VSS": 0.0}


def test_deck_holds_each_device_at_its_voltages():
    deck = amplifier.device_deck("header.spice", pair(), VOLTAGES).splitlines()
    assert ".include header.spice" in deck
    assert "vd0 d0 0 0.56" in deck and "vs0 s0 0 1.32" in deck and "vb0 b0 0 1.32" in deck
    assert "vg1 g1 0 1.06" in deck and "vs1 s1 0 0.2" in deck and "vb1 b1 0 0" in deck
    assert any(line.startswith("xdev1 d1 g1 s1 b1 sg13_hv_nmos w=16u l=16u") for line in deck)
    assert "let value = @n.xdev0.nsg13_hv_pmos[vdss]" in deck


def test_deck_refuses_a_missing_or_failed_net():
    partial = dict(VOLTAGES)
    del partial["SSINK"]
    with pytest.raises(ValueError):
        amplifier.device_deck("header.spice", pair(), partial)
    with pytest.raises(ValueError):
        amplifier.device_deck("header.spice", pair(), dict(VOLTAGES, TAIL=math.nan))


# MARGINS
def test_margins_known_answer():
    margins = amplifier.margins_mv(pair(), [0.826, 0.171], [0.100, 0.228])
    assert margins["XMINP[1]"] == pytest.approx(726.0)
    assert margins["XMSINK"] == pytest.approx(-57.0)


@pytest.mark.parametrize("vds, vdss", [([0.5], [0.2]), ([0.5, math.nan], [0.2, 0.2]),
                                       ([0.5, 0.4], [0.2, -0.1]), ([0.5, 0.4], [0.2])])
def test_margins_refuse_bad_values(vds, vdss):
    with pytest.raises(ValueError):
        amplifier.margins_mv(pair(), vds, vdss)


def test_worst_in_either_order():
    forward = {"XMSINKP": 90.7, "XMMIRP": 57.1, "XMINP[0]": 84.4}
    backward = dict(reversed(list(forward.items())))
    assert amplifier.worst(forward) == amplifier.worst(backward) == ("XMMIRP", 57.1)
    assert amplifier.worst({"A": -3.0, "B": 2.0}) == amplifier.worst({"B": 2.0, "A": -3.0}) == ("A", -3.0)


def test_worst_tie_and_refusals():
    assert amplifier.worst({"B": 50.0, "A": 50.0}) == ("A", 50.0)
    with pytest.raises(ValueError):
        amplifier.worst({})
    with pytest.raises(ValueError):
        amplifier.worst({"A": 50.0, "B": math.nan})


# GAIN
def test_gain_known_answer():
    assert amplifier.gain_db(1e5, 0.0) == pytest.approx(100.0)
    assert amplifier.gain_db(93622.7, -69.3) == pytest.approx(99.43, abs=0.01)
    assert amplifier.gain_db(-3162.3, 10.0, sign=-1) == pytest.approx(70.0, abs=0.01)


@pytest.mark.parametrize("real, imag", [(-3.165e6, -6.8e4), (1e5, 2e4), (math.nan, 0.0), (1e5, math.inf)])
def test_gain_refuses_wrong_sign_or_not_dc(real, imag):
    with pytest.raises(ValueError):
        amplifier.gain_db(real, imag)
