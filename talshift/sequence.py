import math
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .cells import CELLS, CellError
from .netlist import check_port_order
from .printed import number

ORDERS = ("iovdd_first", "vdd_first")
SUPPLIES = ("iovdd", "vdd")
RAMP_US = 10.0
SETTLE_US = 10.0
POINTS_PER_RAMP = 500
LOAD_PF = 10.0
# Y must end within this share of its rail of the level that its inputs give it
SETTLED = 0.1
# an input at 1 sits on the cell's VDD node, so it is 0 V while VDD is off, as behind a core driver
CASES = {"a0_en1": {"A": 0, "EN": 1}, "a1_en0": {"A": 1, "EN": 0}, "a1_en1": {"A": 1, "EN": 1}}


class SequenceError(Exception):
    pass


@dataclass
class Plan:
    """The times of one power-up order, in us."""
    order: str
    starts: dict
    poc: tuple
    poc_falls: float
    end: float

    def window(self, supply):
        """A supply's ramp and the settled interval after it, so that a current that lags the ramp still counts."""
        return self.starts[supply], self.starts[supply] + RAMP_US + SETTLE_US


def plan(order):
    if order not in ORDERS:
        raise SequenceError(f"the orders are {', '.join(ORDERS)}, not {order!r}")
    first, second = order.removesuffix("_first"), "vdd" if order == "iovdd_first" else "iovdd"
    starts = {first: SETTLE_US, second: 2 * SETTLE_US + RAMP_US}
    if order == "vdd_first":
        return Plan(order, starts, None, None, 3 * SETTLE_US + 2 * RAMP_US)

    # POC follows IOVDD up and falls once VDD has settled
    falls = 3 * SETTLE_US + 2 * RAMP_US
    poc = ((0.0, 0.0), (SETTLE_US, 0.0), (SETTLE_US + RAMP_US, 1.0), (falls, 1.0), (falls + RAMP_US, 0.0))
    return Plan(order, starts, poc, falls, falls + RAMP_US + SETTLE_US)


def expected_high(cell, case):
    """Whether Y must end high in an input case, from the cell's function."""
    try:
        return CELLS[cell].evaluate({pin: bool(level) for pin, level in CASES[case].items()})
    except (CellError, KeyError) as error:
        raise SequenceError(f"{cell} has no level for {case}: {error}") from None


def held_until(timeline, cell, case):
    """End of the span in which Y must be low, in us, or None: the whole run for an input case that gives
    Y low, and while POC is high for one that gives it high."""
    if not expected_high(cell, case):
        return timeline.end
    return timeline.poc_falls


def names(timeline, cell):
    """Every measurement that the deck prints."""
    found = []
    for case in CASES:
        if held_until(timeline, cell, case) is not None:
            found.append(f"{case}_y_max")
        found.append(f"{case}_y_end")
        for ramp in SUPPLIES:
            for supply in SUPPLIES:
                found += [f"{case}_{ramp}_ramp_{supply}_max", f"{case}_{ramp}_ramp_{supply}_min"]
    return found


def _pwl(points, level):
    return "pwl(" + " ".join(f"{time:g}u {share * level:.6g}" for time, share in points) + ")"


def _ramp(start, level):
    return _pwl(((0.0, 0.0), (start, 0.0), (start + RAMP_US, 1.0)), level)


def check_cell(cell, netlist):
    """The record of a cell whose Y POC holds low, once the netlist is found to keep its port order."""
    record = CELLS.get(cell)
    if record is None:
        raise SequenceError(f"{cell} is not a cell of the library")
    if record.poc_holds != 0.0:
        raise SequenceError(f"{cell} has POC hold {record.poc_holds}; this bench proves a hold of Y low")
    if sorted(record.inputs) != ["A", "EN"]:
        raise SequenceError(f"{cell} takes {', '.join(record.inputs)}, not A and EN")
    check_port_order(netlist, cell, record.ports, SequenceError)
    return record


def deck(order, cell, header, netlist, vdd, vddio):
    """Both supplies ramped in the order given, one copy of the cell for each input case, each on supplies of
    its own so that its currents can be read apart."""
    record = check_cell(cell, netlist)
    timeline = plan(order)
    step = RAMP_US / POINTS_PER_RAMP
    lines = [f"* {cell} power-up, {order.replace('_', ' ')}", header, f'.include "{Path(netlist).resolve()}"',
             f"vpoc poc 0 {_pwl(timeline.poc, vddio) if timeline.poc else 0}"]
    for case, levels in CASES.items():
        supply = {"iovdd": f"iovdd_{case}", "vdd": f"vdd_{case}"}
        tied = {pin: supply["vdd"] if level else "0" for pin, level in levels.items()}
        nodes = record.nodes(**tied, Y=f"y_{case}", IOVDD=supply["iovdd"], VDD=supply["vdd"], VSS="0", POC="poc")
        lines += [
            record.instance(f"dut_{case}", nodes, cell),
            f"viovdd_{case} {supply['iovdd']} 0 {_ramp(timeline.starts['iovdd'], vddio)}",
            f"vvdd_{case} {supply['vdd']} 0 {_ramp(timeline.starts['vdd'], vdd)}",
            f"cpad_{case} y_{case} 0 {LOAD_PF:g}p",
        ]

    lines += [".control", "set num_threads=1", f"tran {step:g}u {timeline.end:g}u 0 {step:g}u"]
    for case in CASES:
        until = held_until(timeline, cell, case)
        if until is not None:
            lines.append(f"meas tran {case}_y_max max v(y_{case}) from=0 to={until:g}u")
        lines.append(f"meas tran {case}_y_end find v(y_{case}) at={timeline.end:g}u")
        for ramp in SUPPLIES:
            start, stop = timeline.window(ramp)
            for supply in SUPPLIES:
                for kind in ("max", "min"):
                    lines.append(f"meas tran {case}_{ramp}_ramp_{supply}_{kind} {kind} i(v{supply}_{case}) "
                                 f"from={start:g}u to={stop:g}u")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names(timeline, cell)


def _number(values, name):
    return number(values, name, SequenceError)


def peak(values, case, ramp, supply):
    """Largest size of a supply's current in one ramp window of one input case, in A; ngspice gives a
    source's current with either sign."""
    return max(abs(_number(values, f"{case}_{ramp}_ramp_{supply}_{kind}")) for kind in ("max", "min"))


def figures(values, order, cell, vddio):
    """Largest Y while it must be low as a share of IOVDD, and the largest size of each supply's current in
    each ramp and over both, in uA. An input case whose Y does not end at its level fails."""
    timeline = plan(order)
    if not (isinstance(vddio, (int, float)) and math.isfinite(vddio) and vddio > 0):
        raise SequenceError(f"IOVDD of {vddio!r} is no supply")

    # final levels
    for case in CASES:
        final = _number(values, f"{case}_y_end")
        target = vddio if expected_high(cell, case) else 0.0
        if abs(final - target) > SETTLED * vddio:
            raise SequenceError(f"Y of {case} ends at {final:.3f} V, not within {SETTLED:.0%} of {target:g} V")

    # glitch
    held = [case for case in CASES if held_until(timeline, cell, case) is not None]
    if not held:
        raise SequenceError(f"no input case holds Y low in {order}")
    glitch = max(_number(values, f"{case}_y_max") for case in held) / vddio

    # peak currents
    found = {"y_glitch_frac": glitch}
    for ramp in SUPPLIES:
        for supply in SUPPLIES:
            found[f"{ramp}_ramp_{supply}_peak_ua"] = max(peak(values, case, ramp, supply) for case in CASES) * 1e6
    for supply in SUPPLIES:
        found[f"{supply}_peak_ua"] = max(found[f"{ramp}_ramp_{supply}_peak_ua"] for ramp in SUPPLIES)
    return found


def printed(found):
    """The figures as the bench prints them, the summary first."""
    order = ["y_glitch_frac", *(f"{supply}_peak_ua" for supply in SUPPLIES)]
    order += [name for name in found if name not in order]
    return [f"{name} = {found[name]:.6g}" for name in order]


def run(order, cell, header, netlist, vdd, vddio, folder=None):
    """The figures of one power-up order, with the measurements that they come from."""
    text, expected = deck(order, cell, header, netlist, vdd, vddio)
    values = spice.run(text, expected, f"{order} sequence deck of {cell}", SequenceError, folder,
                       f"sequence_{order}.sp", shown=4).values
    return figures(values, order, cell, vddio), values
