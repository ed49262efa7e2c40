import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SHEETS = ["startup", "core", "erramp", "buffer", "ptrt", "sumtra_tb"]


@pytest.mark.parametrize("sheet", SHEETS)
def test_committed_schematic_is_what_its_script_types(tmp_path, sheet):
    shutil.copytree(ROOT / "scripts" / "schematic", tmp_path / "scripts" / "schematic")
    (tmp_path / "sch").mkdir()
    subprocess.run([sys.executable, f"{sheet}.py"], cwd=tmp_path / "scripts" / "schematic", check=True)
    typed = (tmp_path / "sch" / f"{sheet}.sch").read_text()
    assert typed == (ROOT / "sch" / f"{sheet}.sch").read_text()
