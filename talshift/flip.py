from pathlib import Path

from . import spice
from .cells import CELLS, CellError, bench_instance, owner
from .netlist import NetlistError, subckt_ports

# the two points of the flip bench: nominal, and the weakest pull-down against the strongest load
POINTS = {
    "tt_tt_27C": {"lv": "mos_tt", "hv": "mos_tt", "temp": 27, "vdd": 1.2, "vddio": 3.3},
    "ss_sf_m40C": {"lv": "mos_ss", "hv": "mos_sf", "temp": -40, "vdd": 1.08, "vddio": 3.6},
}
CONTENTION = POINTS["ss_sf_m40C"]
EDGE_NS = 20
RAMP_NS = 0.1
LOAD_F = 10e-15
QUIET_NS = 2
QUIESCENT_A = 1e-6
BISECTION_STEPS = 8
VDD_FLOOR = 0.5
LEVELS = ("y_start", "y_high", "y_low", "i_high", "i_low")
# the mean of Y over the first EDGE_MEAN_NS after each edge follows the delay, and unlike a crossing time it
# is defined at a miss as well
EDGE_MEAN_NS = 5
EDGE_LEVELS = ("y_rising", "y_falling")


class FlipError(Exception):
    pass


def instance(netlist, cell):
    """The deck's line of our cell, or of the kit's level shifter, in the port order of the netlist's .subckt."""
    try:
        return bench_instance(cell, subckt_ports(netlist, cell), VSS="0", **CELLS[owner(cell)].poc_low)
    except (CellError, NetlistError) as error:
        raise FlipError(str(error)) from None


def held(cell, vdd):
    """Sources for the inputs that the A arc holds (EN of an enabled shifter)."""
    try:
        return CELLS[owner(cell)].holding("A", vdd)
    except CellError as error:
        raise FlipError(f"{cell}: {error}") from None


def deck(netlist, point, vdd, cell="lsup_x1", step_ps=10, seed=None):
    """One rising and one falling edge of A, each given EDGE_NS, with the point's lv and hv sections apart.

    A seed fixes the draws of the kit's mismatch sections; ngspice reads .option seed before it expands the
    devices, so the same seed gives the same circuit.
    """
    rise, fall = 2.0, 2.0 + EDGE_NS
    end = fall + EDGE_NS
    return "\n".join([
        f"* {cell} flip at lv {point['lv']}, hv {point['hv']}, {point['temp']} C"
        + (f", seed {seed}" if seed is not None else ""),
        *spice.model_lines(point["lv"], point["hv"], temp=point["temp"], error=FlipError),
        f'.include "{Path(netlist).resolve()}"',
        f"vdd vdd 0 {vdd}",
        f"viovdd iovdd 0 {point['vddio']}",
        f"va a 0 pwl(0 0 {rise}n 0 {rise + RAMP_NS}n {vdd} {fall}n {vdd} {fall + RAMP_NS}n 0)",
        *held(cell, vdd),
        instance(netlist, cell),
        f"cload y 0 {LOAD_F}",
        *([f".option seed={seed}"] if seed is not None else []),
        ".control",
        "set num_threads=1",
        f"tran {step_ps}p {end + 1}n",
        "let y_start = y[0]",
        f"meas tran y_high find v(y) at={fall}n",
        f"meas tran y_low find v(y) at={end}n",
        f"meas tran i_high avg i(viovdd) from={fall - QUIET_NS}n to={fall}n",
        f"meas tran i_low avg i(viovdd) from={end - QUIET_NS}n to={end}n",
        f"meas tran y_rising avg v(y) from={rise}n to={rise + EDGE_MEAN_NS}n",
        f"meas tran y_falling avg v(y) from={fall}n to={fall + EDGE_MEAN_NS}n",
        "print y_start",
        ".endc",
        ".end",
    ]) + "\n"


def started_low(levels, vddio):
    return levels["y_start"] <= 0.1 * vddio


def classify(levels, vddio, vdd):
    """Which criteria a run misses: Y within 10% of each rail after each edge, IOVDD quiet after each."""
    if not started_low(levels, vddio):
        raise FlipError(f"the latch did not start low at vdd {vdd}: {levels}")
    misses = []
    if levels["y_high"] <= 0.9 * vddio:
        misses.append(f"Y reached {levels['y_high']:.3f} V after the rising edge")
    if levels["y_low"] >= 0.1 * vddio:
        misses.append(f"Y stayed at {levels['y_low']:.3f} V after the falling edge")
    for name in ("i_high", "i_low"):
        if abs(levels[name]) >= QUIESCENT_A:
            misses.append(f"IOVDD drew {abs(levels[name]) * 1e6:.2f} uA after the {'rising' if name == 'i_high' else 'falling'} edge")
    return misses


def measure(netlist, point, vdd, cell="lsup_x1", step_ps=10, seed=None, folder=None, expected=LEVELS):
    """The spice.Result of one flip deck: the levels named in expected and ngspice's CPU seconds."""
    text = deck(netlist, point, vdd, cell, step_ps, seed)
    return spice.run(text, expected, f"{cell} flip deck at vdd {vdd}", FlipError, folder=folder, name="flip.sp")


def run(netlist, point, vdd, cell="lsup_x1", step_ps=10):
    levels = measure(netlist, point, vdd, cell, step_ps).values
    return classify(levels, point["vddio"], vdd)


def flips(netlist, point, vdd, cell="lsup_x1", step_ps=10):
    return not run(netlist, point, vdd, cell, step_ps)


def bisect(flips_at, top):
    """Lowest VDD for which flips_at(vdd) holds, by BISECTION_STEPS halvings between VDD_FLOOR and top; None
    when top itself fails."""
    if not flips_at(top):
        return None
    low, high = VDD_FLOOR, top
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if flips_at(middle):
            high = middle
        else:
            low = middle
    return high


def lowest_vdd(netlist, point, cell="lsup_x1"):
    """Lowest VDD that flips, by a bisection of a fixed count of steps; None when the point itself fails."""
    return bisect(lambda vdd: flips(netlist, point, vdd, cell), point["vdd"])
