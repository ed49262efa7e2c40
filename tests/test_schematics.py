import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["startup", "core", "erramp", "buffer", "ptrt"]


@pytest.mark.parametrize("block", BLOCKS)
def test_committed_schematic_is_what_its_script_types(tmp_path, block):
    shutil.copytree(ROOT / "scripts" / "schematic", tmp_path / "scripts" / "schematic")
    (tmp_path / "sch").mkdir()
    subprocess.run([sys.executable, f"{block}.py"], cwd=tmp_path / "scripts" / "schematic", check=True)
    typed = (tmp_path / "sch" / f"{block}.sch").read_text()
    assert typed == (ROOT / "sch" / f"{block}.sch").read_text()
