import re
from dataclasses import dataclass, field

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# netlist sizes

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    def size(self, key, default=None):
        if key in self.params:
            return self.params[key]
        if default is None:
            raise KeyError(f"{self.name} has no {key}")
        return default


def parse_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parse_subckt(text, name):
    """Devices of one .subckt, by instance name, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if not inside:
            continue
        if head == ".ends":
            return devices
        if head.startswith("."):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise ValueError(f"garbled parameter {word!r} in {line!r}")
                params[key.lower()] = parse_number(value)
        if len(positional) < 2:
            raise ValueError(f"garbled device line {line!r}")
        devices[words[0]] = Device(words[0], positional[:-1], positional[-1], params)
    if inside:
        raise ValueError(f".subckt {name} has no .ends")
    raise ValueError(f"no .subckt {name}")


def kit_devices(devices):
    """Devices of the kit only, without the wire estimates."""
    return {key: device for key, device in devices.items() if device.model.startswith("sky130_fd_pr__")}


# generator units

# licon rows of a res_generic_po this far from its body (to their centre) rather than the generator's
# 1.985 um, because the poly in between is series resistance that neither the kit's model nor a
# capacitance-only extraction sees. 0.165 um is the least that keeps the licon's poly enclosure off
# the body; any less and the generator shortens the body.
POLY_HEAD = 0.165

HIGH_PO_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def mos_unit(device, units=1, contacts="both"):
    """Generator line of one unit of a MOSFET drawn as several equal units."""
    total = device.size("w")
    nf = int(device.size("nf", 1))
    if nf % units:
        raise ValueError(f"{device.name}: nf={nf} does not split into {units} units")
    fingers = nf // units
    width = round(total / nf, 3)
    kind = device.model.replace("sky130_fd_pr__", "")
    name = f"{kind}_w{tag(width)}_l{tag(device.size('l'))}_nf{fingers}_{contacts}"
    params = {"w": width, "l": device.size("l"), "nf": fingers,
              "topc": int(contacts != "bottom"), "botc": int(contacts != "top")}
    return name, device.model, params


def res_unit(device):
    width, length = device.size("w"), device.size("l")
    if device.model.endswith("res_high_po"):
        variant = HIGH_PO_WIDTHS.get(round(width, 2))
        if variant is None:
            raise ValueError(f"{device.name}: res_high_po comes in widths {sorted(HIGH_PO_WIDTHS)}, not {width}")
        return f"rhigh_w{tag(width)}_l{tag(length)}", f"{device.model}_{variant}", {"w": width, "l": length}
    return f"rpoly_w{tag(width)}_l{tag(length)}", device.model, {"w": width, "l": length, "res_to_endcont": POLY_HEAD}


def cap_unit(device):
    width, length = device.size("w"), device.size("l")
    return f"mim_w{tag(width)}_l{tag(length)}", device.model, {"w": width, "l": length}


def bank_units(segments):
    """Split the bank segments into one common unit, in series along l and side by side along w.

    Returns the count (series, parallel) and the unit's (w, l) for each bit; a segment that is no
    whole multiple of the common unit is drawn as a single device of its own size."""
    width = min(device.size("w") for device in segments.values())
    length = min(device.size("l") for device in segments.values())
    counts, cells = {}, {}
    for bit, device in segments.items():
        series, parallel = device.size("l") / length, device.size("w") / width
        if abs(series - round(series)) < 0.005 * series and abs(parallel - round(parallel)) < 0.005 * parallel:
            counts[bit], cells[bit] = (round(series), round(parallel)), (width, length)
        else:
            counts[bit], cells[bit] = (1, 1), (device.size("w"), device.size("l"))
    return counts, cells
