import re
from dataclasses import dataclass
from pathlib import Path

from .cells import CELLS
from .euler import breaks, common_order, cover, covers

MODELS = {
    "sg13_lv_nmos": ("n", "lv"),
    "sg13_lv_pmos": ("p", "lv"),
    "sg13_hv_nmos": ("n", "hv"),
    "sg13_hv_pmos": ("p", "hv"),
}
# least gate length, in um, of an hv device whose gate sees IOVDD
IOVDD_GATE_L = {"n": 0.6, "p": 0.5}
# the N and P regions whose shared gates line up on one poly line
PAIRS = [("pad_n", "pad_p"), ("buffer_n", "buffer_p"), ("core_n", "core_p")]


class StickError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    fingers: int

    @property
    def polarity(self):
        return MODELS[self.model][0]

    @property
    def oxide(self):
        return MODELS[self.model][1]


def _value(text, name, where):
    try:
        match = re.fullmatch(r"([-+0-9.eE]+)(u)?", text)
        value = float(match.group(1))
        return value if match.group(2) else value * 1e6
    except (AttributeError, ValueError):
        raise StickError(f"{where}: {name}={text} is not a length") from None


def read_netlist(path, name):
    """Devices of subcircuit name, from a SPICE file with '+' continuation lines."""
    path = Path(path)
    if not path.is_file():
        raise StickError(f"netlist not found: {path}")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.startswith("*"):
            lines.append((number, line))

    devices, inside, ports = [], False, None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
        elif keyword == ".ends" and inside:
            break
        elif inside:
            where = f"{path}:{number}"
            if not keyword.startswith("x"):
                raise StickError(f"{where}: cannot read '{line.strip()}'")
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(plain) != 5:
                raise StickError(f"{where}: {words[0]} needs four nets and a model")
            d, g, s, b, model = plain
            if model not in MODELS:
                raise StickError(f"{where}: {words[0]} uses unknown device {model}")
            for key in ("w", "l"):
                if key not in params:
                    raise StickError(f"{where}: {words[0]} has no {key}=")
            fingers = params.get("ng", "1")
            if not re.fullmatch(r"[1-9][0-9]*", fingers):
                raise StickError(f"{where}: {words[0]} has ng={fingers}")
            if params.get("m", "1") != "1":
                raise StickError(f"{where}: {words[0]} has m={params['m']}; use fingers or repeat the instance")
            devices.append(Device(words[0][1:], model, d, g, s, b, _value(params["w"], "w", where),
                                  _value(params["l"], "l", where), int(fingers)))
    if ports is None:
        raise StickError(f"{path} has no .subckt {name}")
    if not devices:
        raise StickError(f"{path}: {name} has no devices")
    return ports, devices


def iovdd_nets(devices, cell):
    """Nets that swing to IOVDD: IOVDD-level pins and the diffusion nets of PMOS on IOVDD."""
    nets = {"IOVDD"} | set(cell.iovdd_pins)
    for device in devices:
        if device.polarity == "p" and device.b == "IOVDD":
            nets |= {device.d, device.s}
    return nets


def buffers(devices, cell):
    """Inverters on IOVDD between the latch and the output: an N and a P with one gate and one drain."""
    found = set()
    for n in devices:
        for p in devices:
            if n.polarity == "n" and p.polarity == "p" and n.s == n.b == "VSS" and p.s == p.b == "IOVDD" and \
                    n.g == p.g and n.d == p.d and n.d != cell.pad_pin:
                found |= {n.name, p.name}
    return found


def stack_nets(devices):
    """For each NMOS, the diffusion nets other than VSS of every NMOS joined to it through them: a series
    stack and whatever shares its nets."""
    groups = []
    for device in devices:
        if device.polarity != "n":
            continue
        group = ({device.name}, {device.d, device.s} - {"VSS"})
        for other in [other for other in groups if other[1] & group[1]]:
            groups.remove(other)
            group = (group[0] | other[0], group[1] | other[1])
        groups.append(group)
    return {name: nets for names, nets in groups for name in names}


def region_of(device, cell, high_nets, buffered=(), joined=None):
    if cell.pad_pin and cell.pad_pin in (device.d, device.s):
        return f"output_{device.polarity}"
    if device.name in buffered:
        return f"buffer_{device.polarity}"
    band = _band(device, high_nets, joined)
    if device.name in cell.detector:
        if not band.startswith("pad_"):
            raise StickError(f"{device.name}: the detector stands in the pad-side bands, but the device belongs in "
                             f"{band}")
        return f"detector_{device.polarity}"
    return band


def _band(device, high_nets, joined):
    if device.polarity == "p":
        if device.b == "IOVDD":
            return "pad_p"
        if device.b == "VDD":
            return "core_p"
        raise StickError(f"{device.name}: PMOS bulk {device.b} has no well band (IOVDD or VDD)")
    if device.b != "VSS":
        raise StickError(f"{device.name}: NMOS bulk {device.b} is not VSS")
    # a stack stays in one row, on the pad side when any of its nets swings to IOVDD
    nets = (joined or {}).get(device.name, {device.d, device.s})
    return "pad_n" if nets & (high_nets - {"IOVDD"}) else "core_n"


def check_gates(devices, high_nets):
    for device in devices:
        if device.g not in high_nets:
            continue
        if device.oxide == "lv":
            raise StickError(f"{device.name}: lv gate on {device.g}, which swings to IOVDD")
        least = IOVDD_GATE_L[device.polarity]
        if device.l < least - 1e-9:
            raise StickError(f"{device.name}: gate on {device.g} swings to IOVDD and needs L of {least} um "
                             f"or more, not {device.l}")


def edges_of(devices):
    """One edge per finger; fingers alternate source and drain, so a device gives parallel edges."""
    edges = []
    for device in devices:
        for finger in range(device.fingers):
            ends = (device.s, device.d) if finger % 2 == 0 else (device.d, device.s)
            edges.append(((device.name, finger), *ends))
    return edges


def gate_order(trails, gates):
    return [gates[key[0]] for trail in trails for key, _, _ in trail]


def columns(trails, devices):
    by_name = {device.name: device for device in devices}
    result = []
    for index, trail in enumerate(trails):
        if index:
            result.append(("break",))
        result.append(("diffusion", trail[0][1]))
        for (name, finger), _, to in trail:
            device = by_name[name]
            result.append(("gate", device.g, name, finger))
            result.append(("diffusion", to))
    return result


@dataclass
class Stick:
    cell: str
    regions: dict

    def breaks(self, region):
        return breaks(self.regions[region]["trails"])


def build(path, name):
    if name not in CELLS:
        raise StickError(f"{name} is not a cell of the library")
    cell = CELLS[name]
    ports, devices = read_netlist(path, name)
    if ports != cell.ports:
        raise StickError(f"{path}: {name} has ports {' '.join(ports)}, the LEF order is {' '.join(cell.ports)}")
    high_nets = iovdd_nets(devices, cell)
    check_gates(devices, high_nets)

    grouped = {}
    buffered = buffers(devices, cell)
    joined = stack_nets([device for device in devices if device.name not in buffered and
                         device.name not in cell.detector and cell.pad_pin not in (device.d, device.s)])
    for device in devices:
        grouped.setdefault((region_of(device, cell, high_nets, buffered, joined), device.oxide), []).append(device)

    regions = {}
    for (region, oxide), members in grouped.items():
        edges = edges_of(members)
        regions[(region, oxide)] = {"devices": members, "edges": edges, "trails": cover(edges)}

    # line up the gates that an N and a P region of one half share
    for lower, upper in PAIRS:
        for oxide in ("lv", "hv"):
            if (lower, oxide) not in regions or (upper, oxide) not in regions:
                continue
            bottom, top = regions[(lower, oxide)], regions[(upper, oxide)]
            gates = {device.name: device.g for device in bottom["devices"] + top["devices"]}
            best, choice = -1, None
            for first in covers(bottom["edges"]):
                for second in covers(top["edges"]):
                    score = common_order(gate_order(first, gates), gate_order(second, gates))
                    if score > best:
                        best, choice = score, (first, second)
            bottom["trails"], top["trails"] = choice
            bottom["aligned"] = top["aligned"] = best

    for region in regions.values():
        region["columns"] = columns(region["trails"], region["devices"])
    return Stick(name, regions)


ORDER = ["pad_p", "pad_n", "buffer_p", "buffer_n", "detector_p", "detector_n", "core_n", "core_p", "output_p",
         "output_n"]


def describe(stick):
    lines = [f"* stick description of {stick.cell}, generated by talshift.stick; do not edit"]
    for key in sorted(stick.regions, key=lambda key: (ORDER.index(key[0]), key[1])):
        region = stick.regions[key]
        count = breaks(region["trails"])
        aligned = f", {region['aligned']} shared gates in line" if "aligned" in region else ""
        lines.append(f"{key[0]} {key[1]}: {len(region['devices'])} devices, {count} breaks{aligned}")
        text = []
        for column in region["columns"]:
            if column[0] == "break":
                text.append("||")
            elif column[0] == "diffusion":
                text.append(column[1])
            else:
                text.append(f"[{column[1]}:{column[2]}.{column[3]}]")
        lines.append("  " + " ".join(text))
    return "\n".join(lines) + "\n"


# an lv device in a pad-side band keeps the band's row, outside the ThickGateOx island
ROWS = {
    ("pad_p", "hv"): "row_pad_p",
    ("pad_p", "lv"): "row_pad_p",
    ("pad_n", "hv"): "row_pad_n",
    ("pad_n", "lv"): "row_pad_n",
    ("buffer_p", "hv"): "row_pad_p",
    ("buffer_n", "hv"): "row_pad_n",
    ("detector_p", "hv"): "row_pad_p",
    ("detector_n", "hv"): "row_pad_n",
    ("core_n", "lv"): "row_core_n",
    ("core_n", "hv"): "row_core_n_hv",
    ("core_p", "lv"): "row_core_p",
    ("core_p", "hv"): "row_core_p_hv",
}


def check_fit(stick, template):
    """Every finger fits the height of its row, or of the output block's finger."""
    for key, region in stick.regions.items():
        if key[0].startswith("output"):
            height, row = template.block["finger"], "output block finger"
        elif key in ROWS:
            height, row = template.spans[ROWS[key]].width, ROWS[key]
        else:
            raise StickError(f"{stick.cell}: no row of the template takes {key[1]} devices in {key[0]}")
        for device in region["devices"]:
            finger = device.w / device.fingers
            if finger > height + 1e-9:
                raise StickError(f"{device.name}: finger of {finger:.3f} um is wider than {row} ({height:.3f} um)")
