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


# TAP ROUTES
TAP_PROBE = """
import sys
sys.path.insert(0, {layout!r})
import core
taps = [(10.0 * k, 0.0) for k in range(6)]
inputs = [1.25 + 7.5 * k for k in range(6)]
core.tap_routes(taps, inputs, {tracks!r}, 20.0)
for command, paint in zip(core.drawing.tcl, core.drawing.tcl[1:]):
    if command.startswith("box ") and paint in ("paint metal4", "paint metal5"):
        print(paint.split()[1], *[float(value[:-2]) for value in command.split()[1:]])
"""


def tap_probe(tracks):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set: the core script cannot be loaded")
    probe = TAP_PROBE.format(layout=str(ROOT / "layout"), tracks=tracks)
    return subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, timeout=300)


def test_tap_routes_keep_their_metal5_runs_apart_and_reach_every_input():
    result = tap_probe([5.0, 6.0, 7.0])
    assert result.returncode == 0, result.stdout + result.stderr
    boxes = {"metal4": [], "metal5": []}
    for line in result.stdout.splitlines():
        layer, *corners = line.split()
        boxes[layer].append([float(value) for value in corners])
    runs = boxes["metal5"]
    assert len(runs) == 6
    for index, (x1, y1, x2, y2) in enumerate(runs):
        for u1, v1, u2, v2 in runs[index + 1:]:
            apart = x2 + 0.21 <= u1 or u2 + 0.21 <= x1 or y2 + 0.21 <= v1 or v2 + 0.21 <= y1
            assert apart, f"Metal5 runs touch: {(x1, y1, x2, y2)} {(u1, v1, u2, v2)}"
    for x_in in (1.25 + 7.5 * k for k in range(6)):
        assert any(x1 < x_in < x2 and y2 >= 20.0 for x1, _, x2, y2 in boxes["metal4"]), f"input at {x_in} not reached"


def test_tap_routes_stop_when_the_tracks_run_out():
    result = tap_probe([5.0])
    assert result.returncode != 0
    assert "finds no free Metal5 track" in result.stderr
