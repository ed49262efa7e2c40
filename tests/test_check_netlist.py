import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def check(*paths):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "check_netlist.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_clean_netlist_passes():
    assert check(CASES / "netlists" / "startup.spice").returncode == 0


@pytest.mark.parametrize("case, words", [
    ("netlists_bad", "unlabelled net net3"),
    ("netlists_noarea", "has no as ad ps pd"),
    ("netlists_ports", "ports are"),
])
def test_faulty_netlist_fails(case, words):
    result = check(CASES / case / "startup.spice")
    assert result.returncode == 1
    assert words in result.stderr


def test_missing_netlist_fails(tmp_path):
    assert check(tmp_path / "core.spice").returncode == 1
    assert check().returncode == 2
