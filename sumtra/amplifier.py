import collections
import math

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

Device = collections.namedtuple("Device", "name nets model params")


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_devices(text):
    """MOS instances of a netlist, in netlist order, as Device(name, (d, g, s, b), model, params)."""
    devices = []
    for line in logical_lines(text):
        words = line.split()
        models = [word for word in words if word in MOS_MODELS]
        if not models:
            continue
        if len(words) < 6 or words[5] not in MOS_MODELS or not words[0][0] in "xX":
            raise ValueError(f"unreadable MOS line: {line}")
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        for key in ("w", "l"):
            if key not in params:
                raise ValueError(f"{words[0]} has no {key}")
        devices.append(Device(words[0], tuple(words[1:5]), words[5], " ".join(words[6:])))
    if not devices:
        raise ValueError("no MOS instance in the netlist")
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise ValueError("two MOS instances share a name")
    return devices


def device_deck(header, devices, voltages):
    """A deck that holds each device alone at its terminal voltages and echoes vds and vdss.

    voltages maps a net name (any case) to volts. The devices are renamed
    xdev0, xdev1, ... so that bus names such as XMINP[3] need no escaping.
    """
    volts = {net.lower(): value for net, value in voltages.items()}
    lines = ["SUMTRA amplifier devices at their operating point", f".include {header}"]
    control = []
    for index, device in enumerate(devices):
        nodes = []
        for terminal, net in zip("dgsb", device.nets):
            if net.lower() not in volts:
                raise ValueError(f"no voltage for net {net} of {device.name}")
            value = volts[net.lower()]
            if not math.isfinite(value):
                raise ValueError(f"net {net} of {device.name} is at {value}")
            node = f"{terminal}{index}"
            lines.append(f"v{node} {node} 0 {value:.9g}")
            nodes.append(node)
        lines.append(f"xdev{index} {' '.join(nodes)} {device.model} {device.params}")
        probe = f"@n.xdev{index}.n{device.model}"
        control += [f"let value = {probe}[vds]", f'echo "vds_{index} = $&value"',
                    f"let value = {probe}[vdss]", f'echo "vdss_{index} = $&value"']
    lines += [".control", "set num_threads=1", "op"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def margins_mv(devices, vds, vdss):
    """vds - vdss of each device in mV, from the echoed lists in device order.

    PSP gives both in the device's own polarity, so a PMOS in saturation
    reads positive too.
    """
    if len(vds) != len(devices) or len(vdss) != len(devices):
        raise ValueError(f"{len(devices)} devices against {len(vds)} vds and {len(vdss)} vdss values")
    margins = {}
    for device, drain, saturation in zip(devices, vds, vdss):
        if not (math.isfinite(drain) and math.isfinite(saturation)):
            raise ValueError(f"{device.name}: vds {drain}, vdss {saturation}")
        if saturation <= 0:
            raise ValueError(f"{device.name}: vdss of {saturation} V is no saturation voltage")
        margins[device.name] = 1e3 * (drain - saturation)
    return margins


def worst(margins):
    """(name, value) of the smallest margin; a tie goes to the first name in sorted order."""
    if not margins:
        raise ValueError("no margin to judge")
    for name, value in margins.items():
        if not math.isfinite(value):
            raise ValueError(f"{name}: margin {value}")
    name = min(sorted(margins), key=lambda key: margins[key])
    return name, margins[name]


def gain_db(real, imag, sign=1):
    """Low-frequency gain in dB from the real and imaginary parts of output over input.

    The point must lie well below the dominant pole (phase within 6 degrees
    of DC) and carry the expected sign. A negative sign means a negative
    output conductance, which would latch the amplifier on its own.
    """
    if not (math.isfinite(real) and math.isfinite(imag)):
        raise ValueError(f"gain of {real} + j{imag}")
    if real * sign <= 0:
        raise ValueError(f"gain of {real:.4g} + j{imag:.4g} has the wrong sign")
    if abs(imag) > math.tan(math.radians(6)) * abs(real):
        raise ValueError(f"gain of {real:.4g} + j{imag:.4g} is not at DC yet")
    return 20 * math.log10(math.hypot(real, imag))
