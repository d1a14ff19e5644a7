import math
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .cells import CELLS
from .netlist import check_port_order
from .printed import number

RAMPS_US = (10.0, 1000.0)
# the current counts from this many ramp times after the ramp, up to twice as many
SETTLED_RAMPS = 10
START_US = 1.0
POINTS_PER_RAMP = 200
LOAD_PF = 10.0
SUPPLIES = ("iovdd", "vdd")
# Y must end within this share of IOVDD of the level that the cell holds it at with VDD off
SETTLED = 0.1


class OffStateError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One copy of the cell: IOVDD ramping up with VDD at 0 V, or VDD falling from a held state with IOVDD on.
    levels gives each input and POC a share of its rail; an input on VDD falls with it, and POC is either held
    or, as the board drives it while the core supply is not good, rises as VDD falls."""
    name: str
    ramp: str
    levels: dict


def latched(cell):
    """Whether the cell holds a DCVS latch on IOVDD, whose state these cases prove."""
    record = CELLS.get(cell)
    if record is None:
        raise OffStateError(f"{cell} is not a cell of the library")
    return record.family == "shifter" and record.pad_pin == "Y"


def cases(cell, held):
    """The IOVDD ramp and one VDD fall from each held state, given as {name: {port: volts or share}} with the
    supplies in it; an input share is of VDD and POC's of IOVDD."""
    if not latched(cell):
        raise OffStateError(f"{cell} has no latch on IOVDD")
    record = CELLS[cell]
    if not held:
        raise OffStateError(f"no held state of {cell} to let VDD fall from")
    inputs = list(record.inputs) + (["POC"] if record.poc else [])
    found = [Case("iovdd_ramp", "iovdd", {pin: "rises" if pin == "POC" else 0 for pin in inputs})]
    for name, levels in held.items():
        missing = [pin for pin in inputs if pin not in levels]
        if missing:
            raise OffStateError(f"held state {name} gives no level to {', '.join(missing)}")
        vdd, vddio = levels.get("VDD"), levels.get("IOVDD")
        if not vdd or not vddio:
            raise OffStateError(f"held state {name} has a supply off")
        shares = {}
        for pin in inputs:
            rail = vddio if pin == "POC" else vdd
            share = levels[pin] / rail
            if min(abs(share), abs(share - 1.0)) > 1e-6:
                raise OffStateError(f"held state {name} holds {pin} at {levels[pin]:g} V, not at 0 or its rail")
            shares[pin] = round(share)
        if record.poc and not shares["POC"]:
            shares["POC"] = "rises"
        found.append(Case(f"vdd_fall_{name}", "vdd", shares))
    return found


def window(ramp_us):
    """The span, in us, in which the settled current is read."""
    ramp_end = START_US + ramp_us
    return ramp_end + SETTLED_RAMPS * ramp_us, ramp_end + 2 * SETTLED_RAMPS * ramp_us


def _pwl(points):
    return "pwl(" + " ".join(f"{time:g}u {volts:.6g}" for time, volts in points) + ")"


def _rise(ramp_us, level):
    return _pwl(((0.0, 0.0), (START_US, 0.0), (START_US + ramp_us, level)))


def _fall(ramp_us, level):
    return _pwl(((0.0, level), (START_US, level), (START_US + ramp_us, 0.0)))


def check_ports(cell, netlist):
    record = CELLS[cell]
    check_port_order(netlist, cell, record.ports, OffStateError)
    return record


def names(found):
    return [f"{case.name}_{supply}_{kind}" for case in found for supply in SUPPLIES for kind in ("max", "min")] + \
        [f"{case.name}_y_end" for case in found]


def deck(cell, header, netlist, vdd, vddio, ramp_us, held):
    """Every case of one ramp time, each copy of the cell on supplies of its own so that its currents read
    apart, with Y into the pad load."""
    record = check_ports(cell, netlist)
    found = cases(cell, held)
    step = ramp_us / POINTS_PER_RAMP
    start, stop = window(ramp_us)
    lines = [f"* {cell} with VDD at 0 V after ramps of {ramp_us:g} us", header,
             f'.include "{Path(netlist).resolve()}"']
    for case in found:
        tag = case.name
        iovdd, vdd_node = f"iovdd_{tag}", f"vdd_{tag}"
        tied = {}
        for pin, share in case.levels.items():
            if pin == "POC":
                tied[pin] = f"poc_{tag}"
            else:
                tied[pin] = vdd_node if share else "0"
        nodes = record.nodes(**tied, Y=f"y_{tag}", IOVDD=iovdd, VDD=vdd_node, VSS="0")
        lines.append(record.instance(f"dut_{tag}", nodes, cell))
        if case.ramp == "iovdd":
            lines += [f"v{iovdd} {iovdd} 0 {_rise(ramp_us, vddio)}", f"v{vdd_node} {vdd_node} 0 0"]
        else:
            lines += [f"v{iovdd} {iovdd} 0 {vddio:.6g}", f"v{vdd_node} {vdd_node} 0 {_fall(ramp_us, vdd)}"]
        poc = case.levels.get("POC")
        if poc is not None:
            source = _rise(ramp_us, vddio) if poc == "rises" else f"{poc * vddio:.6g}"
            lines.append(f"vpoc_{tag} poc_{tag} 0 {source}")
        lines.append(f"cload_{tag} y_{tag} 0 {LOAD_PF:g}p")

    lines += [".control", "set num_threads=1", f"tran {step:g}u {stop:g}u 0 {step:g}u"]
    for case in found:
        for supply in SUPPLIES:
            for kind in ("max", "min"):
                lines.append(f"meas tran {case.name}_{supply}_{kind} {kind} i(v{supply}_{case.name}) "
                             f"from={start:g}u to={stop:g}u")
        lines.append(f"meas tran {case.name}_y_end find v(y_{case.name}) at={stop:g}u")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names(found), found


def _number(values, name):
    return number(values, name, OffStateError)


def currents(values, found):
    """The largest size of either supply's current in the settled span of each case, in A; ngspice gives a
    source's current with either sign."""
    return {case.name: max(abs(_number(values, f"{case.name}_{supply}_{kind}"))
                           for supply in SUPPLIES for kind in ("max", "min")) for case in found}


def run(cell, header_path, netlist, vdd, vddio, held, folder=None):
    """Each ramp time's cases: {f"{case}_{ramp}us": (largest current in A, Y at the end in V)}."""
    for name, volts in (("VDD", vdd), ("IOVDD", vddio)):
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts) or volts <= 0:
            raise OffStateError(f"{name} of {volts!r} is no supply")
    if not Path(header_path).is_file():
        raise OffStateError(f"header not found: {header_path}")
    header = Path(header_path).read_text()
    results, seconds = {}, 0.0
    for ramp_us in RAMPS_US:
        text, expected, found = deck(cell, header, netlist, vdd, vddio, ramp_us, held)
        name = f"off_state_{ramp_us:g}us.sp"
        result = spice.run(text, expected, f"off-state deck of {cell} after {ramp_us:g} us ramps", OffStateError,
                           folder, name, shown=4)
        seconds += result.seconds
        for case, amperes in currents(result.values, found).items():
            results[f"{case}_{ramp_us:g}us"] = (amperes, _number(result.values, f"{case}_y_end"))
    return results, seconds


def held_level(cell):
    """The level of Y, as a share of IOVDD, at the end of every case: the cell's own with VDD off, or the one that
    POC holds, since POC is high at the end of every case of a cell that has it."""
    record = CELLS[cell]
    level = record.vdd_off_holds if record.vdd_off_holds is not None else record.poc_holds
    if level is None:
        raise OffStateError(f"{cell} sets no level of Y while VDD is at 0 V")
    return level


def check_levels(cell, results, vddio):
    """Every case must leave Y at the level that the cell holds it at. The stress bench leaves this to the unit
    tests, so that a cell that misses it still shows its current in the sequence row."""
    target = held_level(cell) * vddio
    for name, (_, y_end) in results.items():
        volts = _number({name: y_end}, name)
        if abs(volts - target) > SETTLED * vddio:
            raise OffStateError(f"Y of {cell} in {name} ends at {volts:.3f} V, not within {SETTLED:.0%} of "
                                f"IOVDD of {target:g} V")


def largest(results):
    """The largest settled current over every case, in A."""
    if not results:
        raise OffStateError("no off-state case was run")
    return max(_number({name: amperes}, name) for name, (amperes, _) in results.items())
