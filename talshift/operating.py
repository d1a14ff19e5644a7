import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import spice

LV_LIMIT = 1.65
HV_GATE_LIMIT = 3.3
# a supply rail sits exactly at a limit in some states; the solver's last microvolt is no stress
RESOLUTION = 1e-6


class OperatingError(Exception):
    pass


@dataclass
class Bench:
    header: str
    netlist: str
    folder: str
    vdd: float
    vddio: float


def bench_environment():
    """What sign-off hands a command bench: its model header, netlist, run folder and the corner's supplies."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDIO")
    for name in names:
        if not os.environ.get(name):
            raise OperatingError(f"{name} is not set")
    header, netlist, folder, vdd, vddio = (os.environ[name] for name in names)
    return Bench(header, netlist, folder, float(vdd), float(vddio))


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str

    @property
    def oxide(self):
        return "hv" if "_hv_" in self.model else "lv"


def read_devices(netlist, cell):
    """Ports and MOS devices of the cell's subcircuit in an extracted or schematic netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise OperatingError(f"netlist not found: {path}")
    text = re.sub(r"\n[ \t]*\+", " ", path.read_text())
    inside, ports, devices = False, None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif inside and keyword == ".ends":
            break
        elif inside and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) == 5 and re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", plain[4]):
                devices.append(Device(words[0], *plain))
            else:
                raise OperatingError(f"{path}: cannot read device {words[0]}")
    if ports is None:
        raise OperatingError(f"{path} has no .subckt {cell}")
    if not devices:
        raise OperatingError(f"{path}: {cell} has no MOS device")
    return ports, devices


def _node(net, ports):
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def _name(net):
    return "v_" + re.sub(r"\W", "_", net.lower())


def _floating(levels):
    return sorted(port for port, level in levels.items() if level is None)


def deck(header_lines, netlist, cell, ports, devices, states, held=None):
    """Operating points of the cell in each state: {state: {port: volts}}, every state naming the same ports and
    floating the same ones (a level of None). VSS is at 0, and so is POC, where the cell has it, unless the states
    name it."""
    nets = sorted({net for device in devices for net in (device.d, device.g, device.s, device.b)})
    first = next(iter(states.values()))
    named = list(first)
    floating = _floating(first)
    for state, levels in states.items():
        if sorted(levels) != sorted(named):
            raise OperatingError(f"state {state} drives {' '.join(sorted(levels))}, not {' '.join(sorted(named))}")
        if _floating(levels) != floating:
            raise OperatingError(f"state {state} floats {' '.join(_floating(levels)) or 'no port'}, not "
                                 f"{' '.join(floating) or 'none'}")
    for supply in ("VDD", "IOVDD"):
        if supply in floating:
            raise OperatingError(f"{supply} cannot float, since its current is measured")
    driven = [port for port in named if port not in floating]

    lines = [f"* {cell} operating points", header_lines, f'.include "{Path(netlist).resolve()}"',
             f"xdut {' '.join(port.lower() for port in ports)} {cell}", "vvss vss 0 0"]
    if "POC" in ports and "POC" not in named:
        lines.append("vpoc poc 0 0")
    lines.append("cload y 0 10f")
    for port in driven:
        lines.append(f"v{port.lower()} {port.lower()} 0 {first[port]:.6g}")

    if floating:
        lines.append("* a floating port has no source, only 1 TOhm to ground to define its dc level")
    for port in floating:
        lines.append(f"rfloat_{port.lower()} {port.lower()} 0 1T")
    if held:
        lines.append(".nodeset " + " ".join(f"v({_node(net, ports)})={volts:.6g}" for net, volts in held.items()))
    # from a nodeset far from the solution the default reltol leaves Newton half a millivolt short of it, which
    # the stress check would read as stress; at 1e-5 Newton needs more than the default 100 iterations there
    lines.append(".option reltol=1e-5 itl1=1000")
    lines += [".control", "set num_threads=1"]
    expected = []
    for state, levels in states.items():
        for port in driven:
            lines.append(f"alter v{port.lower()} dc={levels[port]:.6g}")
        lines.append("op")
        for net in nets:
            lines.append(f"let {state}_{_name(net)} = v({_node(net, ports)})")
            expected.append(f"{state}_{_name(net)}")
        for supply in ("vdd", "iovdd"):
            lines.append(f"let {state}_i_{supply} = i(v{supply})")
            expected.append(f"{state}_i_{supply}")
        lines.append("print " + " ".join(name for name in expected if name.startswith(f"{state}_")))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected, nets


def run(header_path, netlist, cell, states, folder, held=None):
    header_path = Path(header_path)
    if not header_path.is_file():
        raise OperatingError(f"header not found: {header_path}")
    ports, devices = read_devices(netlist, cell)
    text, expected, nets = deck(header_path.read_text(), netlist, cell, ports, devices, states, held)
    result = spice.run(text, expected, error=OperatingError, folder=folder or None, name="operating.sp", shown=4)
    spice.check_solved(result.output, cell, OperatingError)
    values = result.values
    return devices, {state: {net: values[f"{state}_{_name(net)}"] for net in nets}
                     | {"I_VDD": values[f"{state}_i_vdd"], "I_IOVDD": values[f"{state}_i_iovdd"]}
                     for state in states}


PAIRS = [("g", "s"), ("g", "d"), ("d", "s"), ("g", "b"), ("d", "b"), ("s", "b")]


def stress(devices, voltages):
    """Largest lv terminal-pair voltage and hv gate voltage, with every pair above its limit."""
    lv_worst, hv_worst, over = 0.0, 0.0, []
    for state, nets in voltages.items():
        for device in devices:
            for first, second in PAIRS:
                volts = abs(nets[getattr(device, first)] - nets[getattr(device, second)])
                if device.oxide == "lv":
                    if volts > lv_worst:
                        lv_worst = volts
                    if volts > LV_LIMIT + RESOLUTION:
                        over.append(f"{device.name} (lv) {first}{second} {volts:.3f} V in {state}")
                elif first == "g" and second in ("s", "d"):
                    if volts > hv_worst:
                        hv_worst = volts
                    if volts > HV_GATE_LIMIT + RESOLUTION:
                        over.append(f"{device.name} (hv) {first}{second} {volts:.3f} V in {state}")
    return lv_worst, hv_worst, over


def _current(voltages, state, supply):
    if state not in voltages:
        raise OperatingError(f"state {state} was not simulated")
    values = voltages[state]
    value = values.get(supply) if isinstance(values, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OperatingError(f"{supply} of state {state} is {value!r}, not a number")
    return abs(value)


def largest_current(voltages, states, supplies):
    """Largest size of the supplies' currents over the named states, in A; a leakage can come out with either
    sign."""
    if not states:
        raise OperatingError("no state to take a current from")
    return max(_current(voltages, state, supply) for state in states for supply in supplies)


def sequence_current(voltages, states):
    """Largest current drawn from VDD or IOVDD in the supply-off states among those named, every one of which
    must have been simulated."""
    for state in states:
        if state not in voltages:
            raise OperatingError(f"state {state} was not simulated")
    off = [state for state in states if "_off_" in state]
    if not off:
        raise OperatingError(f"none of the states {' '.join(states)} has a supply off")
    return largest_current(voltages, off, ("I_VDD", "I_IOVDD"))


def quiescent_current(voltages, states):
    """Largest IOVDD current over the named input states."""
    return largest_current(voltages, states, ("I_IOVDD",))
