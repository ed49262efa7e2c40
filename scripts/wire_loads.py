#!/usr/bin/env python3
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"

# Nets between blocks and the block ports that they join, as in spice/sumtra.spice
NETS = {
    "PG": {"startup": ["PG"], "core": ["PG"], "erramp": ["PG"], "buffer": ["PG"], "ptrt": ["PG"]},
    "PC": {"core": ["PC"], "erramp": ["PC"], "buffer": ["PC"]},
    "VTAP": {"core": ["VTAP"], "buffer": ["VTAP"]},
    "A": {"core": ["A"], "erramp": ["INM"]},
    "B": {"core": ["B"], "erramp": ["INP"]},
    "T": {"core": ["T"], "ptrt": ["T"]},
    "FB": {"buffer": ["FB", "FBIN"]},
    "SENSE": {"ptrt": ["SENSE", "SENSEIN"]},
}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def totals(path):
    """Every net's capacitance to anything, in fF, from an extracted netlist."""
    found = {}
    for line in path.read_text().splitlines():
        match = CAPACITOR.match(line)
        if match:
            first, second, value = match.groups()
            for net in {first.lower(), second.lower()}:
                found[net] = found.get(net, 0.0) + float(value) * 1e15
    return found


def main():
    macro = totals(EXTRACTED / "sumtra.spice")
    blocks = {name: totals(EXTRACTED / f"{name}.spice") for name in ("startup", "core", "erramp", "buffer", "ptrt")}
    print(f"{'net':6} {'macro fF':>9} {'blocks fF':>10} {'wiring fF':>10}")
    for net, ports in NETS.items():
        names = [name for name in (net.lower(), f"xopen_{net.lower()}") if name in macro]
        if len(names) != 1:
            raise SystemExit(f"{net}: found {names or 'nothing'} in the macro's netlist")
        inside = 0.0
        for block, block_ports in ports.items():
            for port in block_ports:
                if port.lower() not in blocks[block]:
                    raise SystemExit(f"{block} has no net {port} in its extracted netlist")
                inside += blocks[block][port.lower()]
        print(f"{net:6} {macro[names[0]]:9.1f} {inside:10.1f} {macro[names[0]] - inside:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
