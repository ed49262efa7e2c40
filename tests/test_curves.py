import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "curves"

sys.path.insert(0, str(ROOT / "scripts"))
import curves  # noqa: E402


# KNOWN ANSWER
def test_first_order_lowpass():
    columns = curves.read_wrdata(CASES / "lowpass.txt", ["lowpass_db"])
    assert list(columns) == ["frequency", "lowpass_db"]
    assert columns["frequency"] == [10.0, 100.0, 1e3, 1e4, 1e5]
    corner = columns["lowpass_db"][columns["frequency"].index(1e3)]
    assert corner == pytest.approx(-3.0103, abs=1e-4)
    assert columns["lowpass_db"][-1] == pytest.approx(-40.0, abs=1e-3)


# FAULTY FILES
@pytest.mark.parametrize("case", ["garbled.txt", "unreadable.txt", "no_header.txt"])
def test_faulty_file_fails(case):
    with pytest.raises(curves.CurveError):
        curves.read_wrdata(CASES / case, ["vref_v"])


def test_missing_column_fails():
    with pytest.raises(curves.CurveError):
        curves.read_wrdata(CASES / "lowpass.txt", ["vref_v"])


def test_missing_or_short_file_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_wrdata(tmp_path / "settle.txt", ["vref_v"])
    (tmp_path / "settle.txt").write_text(" time vref_v\n 0.0 1.2\n")
    with pytest.raises(curves.CurveError):
        curves.read_wrdata(tmp_path / "settle.txt", ["vref_v"])
