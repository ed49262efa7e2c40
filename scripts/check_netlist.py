#!/usr/bin/env python3
import pathlib
import re
import sys

PORTS = {
    "startup": "VDD VSS PG SHDN",
    "core": "VDD VSS PG PC T A B VTAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4",
    "erramp": "VDD VSS INP INM PG PC",
    "buffer": "VDD VSS VTAP VREF FB FBIN PG PC SHDN",
    "ptrt": "VDD VSS PG T IPTAT IPTRT SENSE SENSEIN ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 SHDN",
}

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION_KEYS = ("as", "ad", "ps", "pd")


def problems(path):
    cell = path.stem
    text = path.read_text()
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    found = []

    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        return [f"{path}: expected one .subckt line, found {len(header)}"]
    ports = " ".join(header[0].split()[2:])
    if header[0].split()[1] != cell:
        found.append(f"{path}: subcircuit is {header[0].split()[1]}, not {cell}")
    if cell in PORTS and ports != PORTS[cell]:
        found.append(f"{path}: ports are '{ports}', expected '{PORTS[cell]}'")

    for line in lines:
        words = line.split()
        # xschem names an unlabelled net netN, which is nearly always a pin that missed its label
        for word in words[1:]:
            if re.fullmatch(r"net\d+", word):
                found.append(f"{path}: unlabelled net {word} in: {line}")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if any(model in words for model in MOS_MODELS):
            missing = [key for key in JUNCTION_KEYS if key not in params]
            if missing:
                found.append(f"{path}: {words[0]} has no {' '.join(missing)}")
        if "npn13G2" in words and "m" in params:
            found.append(f"{path}: {words[0]} carries m=, which shares one mismatch draw")
    return found


def main(paths):
    if not paths:
        print("check_netlist: no netlist given", file=sys.stderr)
        return 2
    found = []
    for name in paths:
        path = pathlib.Path(name)
        if not path.is_file():
            found.append(f"{path}: missing")
            continue
        found.extend(problems(path))
    for line in found:
        print(line, file=sys.stderr)
    if found:
        return 1
    print(f"check_netlist: {len(paths)} netlists clean")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
