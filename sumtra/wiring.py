# DRAWN WIRING IN A CORE OR BUFFER NETLIST
# Each precision path becomes one series resistor between a node of the block
# and a new node, which takes the node's place on the pins named below. Pins
# are found by nets and device kinds, not by instance names, so the same
# places are found in the schematic and in Magic's extraction of it. The core
# has R4A, R4B, R1 and the array's ground; the buffer has its divider (RF from
# VREF to FB, RG from FB to VSS, and the tap's own route to FB).

RESISTOR = "rppd"
NPN = "npn13g2"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


class WiringError(ValueError):
    pass


class Device:
    def __init__(self, number, tokens):
        self.number = number
        self.tokens = tokens
        model = max(index for index, token in enumerate(tokens) if "=" not in token)
        self.model = tokens[model].lower()
        self.nodes = [token.lower() for token in tokens[1:model]]

    def ends(self):
        return self.nodes[:2] if self.model == RESISTOR else self.nodes


def parse(lines, start, end):
    devices = []
    for number in range(start + 1, end):
        tokens = lines[number].split()
        if tokens and tokens[0][0] in "Xx":
            devices.append(Device(number, tokens))
    return devices


def chain(devices, first, node):
    """Walks a resistor string from `node` through `first` to the first node where anything else is attached."""
    current = first
    while True:
        node = [end for end in current.ends() if end != node][0] if len(set(current.ends())) == 2 else node
        attached = [device for device in devices if device is not current and node in device.ends()]
        resistors = [device for device in attached if device.model == RESISTOR]
        others = [device for device in attached if device.model != RESISTOR]
        if others or len(resistors) != 1:
            return current, node, others
        current = resistors[0]


def resistors_at(devices, node):
    return [device for device in devices if device.model == RESISTOR and node in device.ends()]


def string_from_t(devices, kind):
    """The resistor at T whose string ends on a node with a device of `kind` (MOS: R4A's taps, npn: B)."""
    found = []
    for device in resistors_at(devices, "t"):
        _, _, others = chain(devices, device, "t")
        if any(other.model in kind for other in others):
            found.append(device)
    if len(found) != 1:
        raise WiringError(f"{len(found)} strings from T end on a {kind[0]}")
    return found[0]


def divider_walk(devices, first, node):
    """Follows the divider from `node` through `first` to VREF, FB or VSS: its last unit and that node."""
    current = first
    while True:
        ends = current.ends()
        node = ends[1] if ends[0] == node else ends[0]
        if node in ("vref", "fb", "vss"):
            return current, node
        following = [device for device in resistors_at(devices, node) if device is not current]
        if len(following) != 1:
            raise WiringError(f"divider: {len(following)} resistors follow node {node}")
        current = following[0]


def divider_side(devices, end):
    """The divider's unit at FB whose string ends on `end`, and its unit there."""
    found = []
    for device in resistors_at(devices, "fb"):
        last, node = divider_walk(devices, device, "fb")
        if node == end:
            found.append((device, last))
    if len(found) != 1:
        raise WiringError(f"divider: {len(found)} strings from FB end on {end.upper()}")
    return found[0]


def pins(devices, path):
    """(device, node) pairs where `path` joins its node."""
    if path == "RF":
        return "vref", [divider_side(devices, "vref")[1]]
    if path == "RG":
        return "vss", [divider_side(devices, "vss")[1]]
    if path == "FB_tap":
        return "fb", [divider_side(devices, "vref")[0], divider_side(devices, "vss")[0]]
    if path == "R4A_low":
        trims = [device for device in resistors_at(devices, "xa")
                 if any(token.lower() == "w=4u" for token in device.tokens)]
        if len(trims) != 1:
            raise WiringError(f"R4A_low: {len(trims)} trim segments on XA")
        return "xa", [trims[0]]
    if path == "R4A_high":
        return "t", [string_from_t(devices, MOS)]
    if path == "R4B":
        return "t", [string_from_t(devices, (NPN,))]
    if path == "R1":
        found = resistors_at(devices, "e2")
        if len(found) != 1:
            raise WiringError(f"R1: {len(found)} resistors on E2")
        return "e2", found
    if path == "ground":
        emitters = [device for device in devices
                    if device.model == NPN and device.nodes[0] == "a" and device.nodes[2] == "vss"]
        if not emitters:
            raise WiringError("ground: no npn with collector A and emitter VSS")
        r1 = resistors_at(devices, "e2")
        if len(r1) != 1:
            raise WiringError(f"ground: {len(r1)} resistors on E2")
        last, node, _ = chain(devices, r1[0], "e2")
        if node != "vss":
            raise WiringError(f"ground: R1 ends on {node}, not VSS")
        return "vss", emitters + [last]
    raise WiringError(f"no place for path {path}")


def insert(netlist, resistances, cell="core"):
    """The netlist with each path's resistance in series at its place in subcircuit `cell`."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell), None)
    if start is None:
        raise WiringError(f"no subcircuit {cell}")
    end = next((index for index in range(start, len(lines)) if lines[index].strip().lower().startswith(".ends")), None)
    if end is None:
        raise WiringError(f"subcircuit {cell} has no .ends")

    devices = parse(lines, start, end)
    places = {path: pins(devices, path) for path in resistances}
    added = []
    for path, value in resistances.items():
        node, targets = places[path]
        new = f"{node}_wire_{path.lower()}"
        for device in targets:
            tokens = lines[device.number].split()
            if device.model == NPN:
                positions = [3] if tokens[3].lower() == node else []
            else:
                positions = [index for index, token in enumerate(tokens[1:len(device.ends()) + 1], 1)
                             if token.lower() == node]
            if len(positions) != 1:
                raise WiringError(f"{tokens[0]}: node {node} found {len(positions)} times")
            tokens[positions[0]] = new
            lines[device.number] = " ".join(tokens)
        added.append(f"Rwire_{path.lower()} {new} {node} {value:.6g}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"
