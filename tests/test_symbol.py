import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "symbol"
SUBCKT = ROOT / "spice" / "sumtra.spice"
DIRECTIONS = {"supply": "inout", "output": "out", "input": "in"}


def joined_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def subckt_ports(name="sumtra"):
    for line in joined_lines(SUBCKT.read_text()):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{SUBCKT}: no .subckt {name}")


def call_problems(netlist, ports):
    """Where the call of sumtra in a netlist misses the subcircuit's ports."""
    if not netlist.is_file():
        return [f"{netlist}: missing"]
    calls = [line.split() for line in joined_lines(netlist.read_text())
             if line[:1] in ("x", "X") and line.split()[-1] == "sumtra"]
    if len(calls) != 1:
        return [f"{netlist}: expected one call of sumtra, found {len(calls)}"]

    nodes = calls[0][1:-1]
    if len(nodes) != len(ports):
        return [f"{netlist}: {len(nodes)} nodes for {len(ports)} ports"]

    # The testbench names every net after the pin it meets, bit k of a bus as NAME[k]
    return [f"{netlist}: port {port} gets net {node}"
            for port, node in zip(ports, nodes) if re.sub(r"\[(\d+)\]$", r"\1", node) != port]


def netlist_testbench(folder):
    """Netlist sch/sumtra_tb.sch as the Makefile's build/xschem rule does."""
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    (pathlib.Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", "set top_is_subckt 0; set undo_type memory", "-o", str(folder), "sumtra_tb.sch"],
                   cwd=ROOT / "sch", env={**os.environ, "PDK": "ihp-sg13g2"},
                   check=True, capture_output=True, text=True)
    return folder / "sumtra_tb.spice"


def test_testbench_calls_sumtra_port_by_port(tmp_path):
    netlist = netlist_testbench(tmp_path)
    assert call_problems(netlist, subckt_ports()) == []
    assert f".include {SUBCKT}" in netlist.read_text().splitlines()


def test_symbol_pins_follow_the_ports_table():
    table = (ROOT / "README.md").read_text().split("## Ports", 1)[1].split("\n## ", 1)[0]
    expected = {}
    rows = [line for line in table.splitlines() if line.startswith("|")][2:]
    for row in rows:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        direction = DIRECTIONS[cells[1].split(",")[0]]
        for pin in cells[0].split(", "):
            bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", pin)
            if bus:
                name, high, low = bus[1], int(bus[2]), int(bus[3])
                pin = ",".join(f"{name}{bit}" for bit in range(high, low - 1, -1))
            expected[pin] = direction

    symbol = (ROOT / "sym" / "sumtra.sym").read_text()
    pins = dict(re.findall(r"^B 5 .*\{name=(\S+) dir=(\w+)\}$", symbol, re.MULTILINE))
    assert len(expected) == 8
    assert pins == expected
    assert sorted(",".join(pins).split(",")) == sorted(subckt_ports())


def test_bus_in_xschem_order_fails():
    assert "port TRIM0 gets net TRIM[4]" in call_problems(CASES / "msb_first.spice", subckt_ports())[0]


def test_truncated_call_fails():
    assert "11 nodes for 16 ports" in call_problems(CASES / "truncated.spice", subckt_ports())[0]


def test_missing_or_empty_netlist_fails(tmp_path):
    assert call_problems(tmp_path / "sumtra_tb.spice", subckt_ports()) == [f"{tmp_path / 'sumtra_tb.spice'}: missing"]
    (tmp_path / "empty.spice").write_text("")
    assert "found 0" in call_problems(tmp_path / "empty.spice", subckt_ports())[0]
