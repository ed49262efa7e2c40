#!/usr/bin/env python3
import pathlib
import re
import sys

from sumtra import decks, ngspice

# The drawn macro ties the divider tap FB to the buffer's input pair, so the
# loop is opened in a copy of the extracted netlist: the gates of the input
# pair's FB side move to a net of their own, and both nets become ports for
# the same two-run probe as the reference's loop benches. The divider, the
# route and the gates keep their own capacitance.
PAIR_WIDTH = 80e-6  # MINM[3:0], four 20 um devices, the only PMOS gates on FB
CLOAD = "10p"


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def opened(netlist):
    """The netlist with subcircuit sumtra_open_fb: sumtra's ports, then RETURN (FB) and BREAK."""
    lines = netlist.splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt sumtra "))
    header = [start]
    while lines[header[-1] + 1].startswith("+"):
        header.append(header[-1] + 1)
    ports = " ".join(lines[k].lstrip("+") for k in header).split()[2:]
    moved, width = [], 0.0
    for k in range(header[-1] + 1, len(lines)):
        if lines[k].lower().startswith(".ends"):
            break
        words = lines[k].split()
        if words and words[0].upper().startswith("X") and "sg13_hv_pmos" in words and words[2].upper() == "FB":
            words[2] = "FB_PAIR"
            lines[k] = " ".join(words)
            moved.append(words[0])
            width += si(next(word for word in words if word.startswith("w="))[2:])
    if abs(width - PAIR_WIDTH) > 1e-9:
        raise decks.BenchError(f"PMOS gates on FB add up to {width * 1e6:.1f} um in {moved}, not the input pair")
    lines[header[0]] = f".subckt sumtra_open_fb {' '.join(ports)} RETURN BREAK"
    for k in header[1:]:
        lines[k] = "*"
    body = "\n".join(lines)
    body = re.sub(r"\bFB_PAIR\b", "BREAK", re.sub(r"(?<![\w.])FB(?![\w.])", "RETURN", body, flags=re.IGNORECASE))
    return body, ports


def main():
    folder = decks.run_folder()
    netlist, ports = opened(pathlib.Path(decks.environment("SIGNOFF_NETLIST")).read_text())
    copy = folder / "sumtra_open_fb.spice"
    copy.write_text(netlist)
    loop = (decks.ROOT / "benches" / "loop.spice").read_text().replace(".include benches/",
                                                                       f".include {decks.ROOT}/benches/")
    deck = "\n".join([
        "SUMTRA macro, buffer loop gain with 10 pF on VREF, probed at the input pair's gates",
        f".include {decks.environment('SIGNOFF_HEADER')}",
        f".include {copy}",
        f".include {decks.ROOT / 'benches' / 'pins.spice'}",
        f".param cload={CLOAD}",
        f"xdut {' '.join(port if port != 'VSS' else '0' for port in ports)} RETURN BREAK sumtra_open_fb",
        f".include {decks.ROOT / 'benches' / 'loads.spice'}",
        loop,
        ".end",
        "",
    ])
    figures = ngspice.run(deck, folder, "macro_loop", ["vref_op_v", "pm_deg"])
    print(f"vref_op_v = {figures['vref_op_v'][0]:.6f}")
    print(f"pm_deg = {figures['pm_deg'][0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
