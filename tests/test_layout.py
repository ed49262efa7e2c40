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
