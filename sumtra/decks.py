import os
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent

WINDOW = (1.1808, 1.2192)    # VREF before trim, inside the trim range


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def run_folder():
    return pathlib.Path(environment("SIGNOFF_DIR"))


def corner_vdd():
    return float(environment("SIGNOFF_VDD"))


def reference_deck(title, body, control):
    """A deck around the whole reference, with the corner's models and the cells under test."""
    lines = [
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'spice' / 'sumtra.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def code_sweep(parameter, probe, label):
    """Control lines that step a 5-bit trim code over 0 to 31 at 27 C and echo one probe each."""
    return "\n".join([
        "let code = 0",
        "while code < 32",
        f"  alterparam {parameter} = $&code",
        "  reset",
        "  option temp=27",
        "  op",
        f"  let value = {probe}",
        f'  echo "{label} = $&value"',
        "  let code = code + 1",
        "end",
    ])


def in_window(vref):
    return WINDOW[0] < vref < WINDOW[1]
