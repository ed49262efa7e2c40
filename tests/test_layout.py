import os
import pathlib
import subprocess
import sys
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The kit's PCell library writes each module it loads to <temp>/<name>_pre.py
# and deletes it, so two core builds on one machine (signoff builds its fault
# copies side by side) must each load it through a temp folder of their own.
PROBE = """
import os, sys, tempfile
sys.path.insert(0, {layout!r})
shared = tempfile.mkdtemp()
tempfile.tempdir = shared
removed = []
remove = os.remove
def spy(path, *args, **kwargs):
    removed.append(os.path.abspath(path))
    remove(path, *args, **kwargs)
os.remove = spy
import core
core.npn8_pcell(os.path.join({out!r}, "npn13G2_8.gds"))
os.remove = remove
print("removed", len(removed))
print("in shared temp", sum(os.path.dirname(path) == shared for path in removed))
print("temp restored", tempfile.tempdir == shared)
"""


# KIT PCELLS
def test_npn8_pcell_loads_kit_modules_away_from_the_shared_temp(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set: the kit's PCell library cannot be loaded")
    probe = PROBE.format(layout=str(ROOT / "layout"), out=str(tmp_path))
    result = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    keys = ("removed", "in shared temp", "temp restored")
    lines = dict(line.rsplit(" ", 1) for line in result.stdout.splitlines() if line.startswith(keys))
    assert int(lines["removed"]) > 0, "the kit wrote no module file: the probe saw nothing"
    assert lines["in shared temp"] == "0"
    assert lines["temp restored"] == "True"
    assert (tmp_path / "npn13G2_8.gds").stat().st_size > 0


# WIRING ARITHMETIC
WIRING_PROBE = """
import sys
sys.path.insert(0, {layout!r})
import core
line = core.Path()
line.metal(2, 100.0, 1.0)
line.cuts(1, 2)
thin = core.Path()
thin.metal(3, 50.0, 0.5)
both = core.Path()
both.parallel(line, thin)
print("series", line.ohms("typical"), line.ohms("high"))
print("parallel", both.ohms("typical"))
print("single", core.collected([10.0], 0.0))
print("uniform", core.collected([float(index) for index in range(1, 1001)], 0.0))
"""


def test_path_resistance_and_distributed_collection():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set: the core script cannot be loaded")
    probe = WIRING_PROBE.format(layout=str(ROOT / "layout"))
    result = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {line.split()[0]: [float(value) for value in line.split()[1:]] for line in result.stdout.splitlines()}
    # 100 squares of Metal2 and two Via1 cuts in parallel
    assert figures["series"] == pytest.approx([100 * 0.088 + 9.0 / 2, 100 * 0.103 + 20.0 / 2])
    assert figures["parallel"][0] == pytest.approx(1 / (1 / 13.3 + 1 / 8.8))
    assert figures["single"][0] == pytest.approx(10.0)
    # equal sources along a line into one end: a third of its length
    assert figures["uniform"][0] == pytest.approx(1000 / 3, rel=0.01)
