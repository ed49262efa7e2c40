import collections
import math
import re

VARIABLE = re.compile(r"^\s*\d+\s+v\((.*)\)\s+\S+\s*$")
BLOCKS = ("xcore", "xerramp", "xbuffer", "xptrt", "xstartup")


def read_raw(text):
    """{name: value} of a one-point ASCII raw file, such as ngspice writes for noise2."""
    if "\nVariables:\n" not in text or "\nValues:\n" not in text:
        raise ValueError("not an ASCII raw file")
    head, values = text.split("\nValues:\n", 1)
    names = []
    for line in head.split("\nVariables:\n", 1)[1].strip("\n").split("\n"):
        match = VARIABLE.match(line)
        if not match:
            raise ValueError(f"unreadable variable line: {line!r}")
        names.append(match.group(1))
    numbers = values.split()
    if len(numbers) != len(names) + 1:
        raise ValueError(f"{len(names)} variables against {len(numbers) - 1} values")
    result = {}
    for name, number in zip(names, numbers[1:]):
        value = float(number)
        if not math.isfinite(value):
            raise ValueError(f"{name}: non-finite value")
        result[name] = value
    return result


def kind(name):
    """The part that a noise generator belongs to: npn, resistor or MOS, each flicker or white."""
    device = name.split(".")[-1].lower()
    if "npn" in device or device.split("_")[0] in ("rt", "rsub"):
        part = "npn"
    elif device.startswith("nr") or ".nr" in name.lower():
        part = "resistor"
    else:
        part = "mos"
    noise = "flicker" if any(mark in device for mark in ("flicker", "1/f", "1overf")) else "white"
    return part, noise


def group(values):
    """Integrated output noise power by block, part and kind, from the leaf
    generators of a noise2 plot. The leaves add up to onoise_total."""
    contributions = {name: value for name, value in values.items() if name.startswith("onoise_total_")}
    if "onoise_total" not in values:
        raise ValueError("no onoise_total in the noise plot")
    names = sorted(contributions)
    leaves = []
    for index, name in enumerate(names):
        following = names[index + 1] if index + 1 < len(names) else ""
        if not following.startswith(name + "_"):
            leaves.append(name)
    groups = collections.defaultdict(float)
    for name in leaves:
        parts = name.split(".")
        block = next((part for part in parts if part in BLOCKS), "loads")
        part, noise = kind(name)
        groups[(block, part, noise)] += contributions[name] ** 2
    total = values["onoise_total"] ** 2
    found = sum(groups.values())
    if abs(found - total) > 1e-3 * total:
        raise ValueError(f"generators add up to {math.sqrt(found):.4g} V against onoise_total {math.sqrt(total):.4g} V")
    return dict(groups)
