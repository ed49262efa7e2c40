import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "dead_op" / "pg_at_vdd.patch"

# Every bench that holds its figures back when VREF at its own operating point
# lies outside 1.1808 to 1.2192 V, with the figures it must then withhold.
WINDOWED = {
    "psrr": ["dc_db"],
    "noise": ["vn_uv"],
    "idd": ["total_ua"],
    "settle": ["t_us"],
    "shdn": ["idd_na"],
    "trim": ["drift_ppm", "error_pct", "code0_pct", "code31_pct"],
    "ptrt": ["temp_error_c"],
    "compliance": ["iptat_dev_pct"],
    "amp": ["sat_margin_mv", "gain_db"],
}


def dead_copy(folder):
    """The tracked project and its netlists, with PG held at VDD."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    shutil.copytree(ROOT / "build" / "xschem", folder / "build" / "xschem")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=folder, check=True)


def test_dead_operating_point_gives_no_figure(tmp_path):
    dead_copy(tmp_path)
    result = subprocess.run(["signoff", "sim", "signoff/sumtra.toml", *WINDOWED, "--corner", "tt", "--schematic",
                             "--samples", "0", "-j", "2", "--out", "build/dead"],
                            cwd=tmp_path, capture_output=True, text=True)
    runs = tmp_path / "build" / "dead" / "spec"
    for bench, figures in WINDOWED.items():
        folders = sorted((runs / bench).iterdir())
        assert folders, f"{bench}: no run\n{result.stdout}{result.stderr}"
        for folder in folders:
            logs = [folder / name for name in ("run.log", "command.log") if (folder / name).exists()]
            assert logs, f"{bench} {folder.name}: no log"
            text = "".join(log.read_text(errors="replace") for log in logs)
            assert "so no figure is printed" in text, f"{bench} {folder.name}: the window did not act"
            for figure in figures:
                assert f"{figure} =" not in text, f"{bench} {folder.name}: printed {figure}"
