import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_planted_patches_apply_to_the_current_tree():
    for patch in sorted((ROOT / "tests" / "faults").glob("*.patch")):
        result = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(ROOT), "-i", str(patch)],
                                capture_output=True, text=True)
        assert result.returncode == 0, f"{patch.name}: {result.stdout}{result.stderr}"
