import pathlib

import pytest

from sumtra import noise

CASES = pathlib.Path(__file__).parent / "cases" / "noise"


def test_generators_group_by_block_part_and_kind():
    groups = noise.group(noise.read_raw((CASES / "noise2.txt").read_text()))
    assert groups[("xerramp", "mos", "flicker")] == pytest.approx(16e-12)
    assert groups[("xerramp", "mos", "white")] == pytest.approx(9e-12)
    assert groups[("xcore", "resistor", "flicker")] == pytest.approx(144e-12)
    assert groups[("xcore", "npn", "white")] == 0.0
    assert sum(groups.values()) == pytest.approx(169e-12)


def test_generators_that_miss_the_total_fail():
    text = (CASES / "noise2.txt").read_text().replace(" 0\t1.3e-05", " 0\t2.6e-05")
    with pytest.raises(ValueError):
        noise.group(noise.read_raw(text))


def test_a_cut_raw_file_fails():
    text = (CASES / "noise2.txt").read_text()
    with pytest.raises(ValueError):
        noise.read_raw(text.rsplit("\n", 3)[0])
    with pytest.raises(ValueError):
        noise.read_raw(text.replace("Values:", "Numbers:"))


def test_a_garbled_value_fails():
    text = (CASES / "noise2.txt").read_text().replace("1.2e-05", "nan", 1)
    with pytest.raises(ValueError):
        noise.read_raw(text)


def test_npn_flicker_names_count_as_flicker():
    assert noise.kind("onoise_total_q.xdut.xopen.xcore.x4.qnpn13g2_1overfbe") == ("npn", "flicker")
    assert noise.kind("onoise_total_r.xdut.xopen.xcore.x4.rsub_1overf") == ("npn", "flicker")
    assert noise.kind("onoise_total_n.xdut.xopen.xbuffer.x3.nsg13_hv_nmos_flicker") == ("mos", "flicker")
