import math
import pathlib
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def parse_figures(text, names):
    """Values of the named 'name = number' lines; each must appear and be a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable figure line: {line.strip()}") from None
            if not math.isfinite(value):
                raise SimulationError(f"non-finite figure: {line.strip()}")
            found.setdefault(match.group(1), []).append(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"figures missing from the run: {' '.join(missing)}")
    return found


def run(deck, folder, name, names):
    """Writes deck into folder, runs it, and returns {name: [values in print order]}.

    No wall-clock limit here: signoff sim bounds the whole command, and a
    limit in seconds would pass or fail with the machine's speed.
    """
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise SimulationError(f"{name}: {line.strip()}")
    return parse_figures(result.stdout, names)
