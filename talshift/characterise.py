import argparse
import itertools
import math
import os
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .cells import CELLS
from .spice import model_lines, run

LIMIT_CORE_MINUTES = 25.0

# table grids: input slews (20% to 80%) and loads, in ns and pF; an lsup cell's output meets a bond pad, so
# its loads run past the pad load, while every other output stays on chip
SLEWS_NS = [0.01, 0.05, 0.2, 0.6, 1.5]
LOADS_PF = [0.002, 0.01, 0.05, 0.25, 1.0, 4.0, 12.0]
CHIP_LOADS_PF = [0.002, 0.01, 0.03, 0.08, 0.2]


def loads(cell):
    return LOADS_PF if CELLS[cell].pad_pin == "Y" else CHIP_LOADS_PF
# the latch takes a few ns to release the output on a falling edge; the output stage resistance is a first
# guess that only sets each load's window and time step
OUTPUT_OHMS = 4000.0
POINTS_PER_WINDOW = 2500


class CharacteriseError(Exception):
    pass


def check_core_minutes(total):
    """Fail a characterisation whose decks took more core time than LIMIT_CORE_MINUTES, or whose time is unknown."""
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total):
        raise CharacteriseError(f"characterisation time {total!r} is not a number of core-minutes")
    if total > LIMIT_CORE_MINUTES:
        raise CharacteriseError(f"characterisation took {total:.2f} core-minutes, past the limit of "
                                f"{LIMIT_CORE_MINUTES:g}")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddio: float


def corner_arguments(prog, argv):
    """Cell, netlist, corners file and results file of a bench's run at the library corners.

    A results file of an earlier run is removed first, so a failed run leaves none behind.
    """
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="build/extracted/CELL.spice unless given")
    parser.add_argument("--limits", default="signoff/talshift.limits.toml", help="the library corners")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.unlink(missing_ok=True)
    return args.cell, Path(args.netlist or f"build/extracted/{args.cell}.spice"), args.limits, out


def corner_header(corner, error):
    """The model lines of one library corner, as sign-off's header of a command bench gives them."""
    return "\n".join([f"* {corner.name}", *model_lines(f"mos_{corner.process}", temp=corner.temp, vdd=corner.vdd,
                                                       vddio=corner.vddio, error=error)])


def read_corners(path="signoff/talshift.limits.toml"):
    data = tomllib.loads(Path(path).read_text())
    found = []
    for corner in data.get("corner", []):
        try:
            found.append(Corner(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                float(corner["params"]["vddio"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{path}: corner {corner.get('name')} is incomplete ({error})") from None
    if not found:
        raise CharacteriseError(f"{path} has no corner")
    return found


def header(corner):
    return "\n".join(model_lines(f"mos_{corner.process}", temp=corner.temp, vdd=corner.vdd, vddio=corner.vddio,
                                 error=CharacteriseError))


def rails(cell, corner, pin="A"):
    """The swing of an input pin and of Y: IOVDD for a pin that the cell lists at IOVDD level, else VDD."""
    levels = CELLS[cell].iovdd_pins
    return (corner.vddio if pin in levels else corner.vdd), (corner.vddio if "Y" in levels else corner.vdd)


def input_states(cell):
    """Every state of the inputs of a cell, each as its Liberty when and the level (0 or 1) of each input."""
    inputs = CELLS[cell].inputs
    states = {}
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        when = " & ".join(pin if level else f"!{pin}" for pin, level in zip(inputs, levels))
        states[when] = dict(zip(inputs, levels))
    return states


@dataclass
class Job:
    """One ngspice deck and the names of the values that it must print."""
    cell: str
    corner: str
    kind: str
    slew: float
    deck: str
    expected: list
    result: dict = field(default_factory=dict)
    seconds: float = 0.0


def _window(load_pf):
    return 10.0 + 8.0 * OUTPUT_OHMS * load_pf * 1e-3


def arc_deck(cell, corner, netlist, slew_ns, pin="A", held=None, sense="positive"):
    """Both edges of pin to Y at one input slew, stepped through every load with alterparam.

    held gives the level of each other input. delay_rise and slew_rise belong to Y rising, which a positive
    arc's rising input makes and a negative arc's falling input. The charges are taken over the window of
    the input's rising edge (rise) and of its falling edge (fall).
    """
    held = held or {}
    node = pin.lower()
    ramp = slew_ns / 0.6
    swing_in, swing_out = rails(cell, corner, pin)
    lines = [f"* {cell} {pin} to Y at {corner.name}, input slew {slew_ns} ns", header(corner),
             f'.include "{Path(netlist).resolve()}"',
             f".param cload={loads(cell)[0]}p rise={1.0}n fall={1.0 + _window(loads(cell)[0])}n ramp={ramp}n",
             CELLS[cell].instance("dut", CELLS[cell].nodes(VSS="0", **CELLS[cell].poc_low), cell),
             "vvdd vdd 0 {vdd}", "viovdd iovdd 0 {vddio}",
             f".param swing={swing_in:g}",
             f"v{node} {node} 0 " + "pwl(0 0 {rise - ramp/2} 0 {rise + ramp/2} {swing} {fall - ramp/2} {swing} "
             "{fall + ramp/2} 0)"]
    lines += [f"v{other.lower()} {other.lower()} 0 {level:.6g}" for other, level in held.items()]
    lines += ["cload y 0 {cload}", ".control", "set num_threads=1"]
    out_rise, out_fall = ("rise", "fall") if sense == "positive" else ("fall", "rise")
    expected = []
    for index, load in enumerate(loads(cell)):
        window = _window(load)
        rise, fall = 1.0 + ramp, 1.0 + ramp + window
        stop = fall + window
        step = window / POINTS_PER_WINDOW
        lines += [f"alterparam cload={load}p", f"alterparam rise={rise:.6g}n", f"alterparam fall={fall:.6g}n",
                  "reset", f"tran {step:.4g}n {stop:.6g}n"]
        half_in, half_out = swing_in / 2, swing_out / 2
        low, high = 0.2 * swing_out, 0.8 * swing_out
        quiet = f"from={rise - ramp - 0.5:.6g}n to={rise - ramp - 0.1:.6g}n"
        measures = {
            "delay_rise": f"trig v({node}) val={half_in:.6g} {out_rise}=1 targ v(y) val={half_out:.6g} rise=1",
            "delay_fall": f"trig v({node}) val={half_in:.6g} {out_fall}=1 targ v(y) val={half_out:.6g} fall=1",
            "slew_rise": f"trig v(y) val={low:.6g} rise=1 targ v(y) val={high:.6g} rise=1",
            "slew_fall": f"trig v(y) val={high:.6g} fall=1 targ v(y) val={low:.6g} fall=1",
            "q_iovdd_rise": f"integ i(viovdd) from={rise - ramp:.6g}n to={fall - ramp:.6g}n",
            "q_vdd_rise": f"integ i(vvdd) from={rise - ramp:.6g}n to={fall - ramp:.6g}n",
            "q_iovdd_fall": f"integ i(viovdd) from={fall - ramp:.6g}n to={stop:.6g}n",
            "q_vdd_fall": f"integ i(vvdd) from={fall - ramp:.6g}n to={stop:.6g}n",
            "q_a_rise": f"integ i(v{node}) from={rise - ramp:.6g}n to={rise + window / 2:.6g}n",
            "q_a_fall": f"integ i(v{node}) from={fall - ramp:.6g}n to={fall + window / 2:.6g}n",
            "i_iovdd_low": f"avg i(viovdd) {quiet}",
            "i_vdd_low": f"avg i(vvdd) {quiet}",
        }
        for name, text in measures.items():
            lines.append(f"meas tran {name}_{index} {text}")
            expected.append(f"{name}_{index}")
        lines.append(f"let window_{index} = {(stop - rise + ramp) * 1e-9 / 2:.6g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


# a POC pin's charge over a swing to IOVDD, for the cells that have one
POC_SWING = "vpoc poc 0 pwl(0 0 1n 0 1.2n {vddio})"
POC_CHARGE = "meas tran q_poc integ i(vpoc) from=0.9n to=3n"


def _poc_swing(cell):
    return [POC_SWING] if CELLS[cell].poc else []


def _pin_charges(cell, lines, expected):
    """The transient that gives q_poc where the cell has a POC pin."""
    if CELLS[cell].poc:
        lines += ["tran 1p 3n", POC_CHARGE]
        expected.append("q_poc")


def _poc_capacitance(cell, result, vddio):
    return {"POC": abs(result["q_poc"]) / vddio} if CELLS[cell].poc else {}


def static_deck(cell, corner, netlist):
    """Leakage of each supply in both input states, and the charge that POC draws over a swing where the cell
    has it."""
    lines = [f"* {cell} leakage and pin charge at {corner.name}", header(corner),
             f'.include "{Path(netlist).resolve()}"',
             CELLS[cell].instance("dut", CELLS[cell].nodes(VSS="0"), cell),
             "vvdd vdd 0 {vdd}", "viovdd iovdd 0 {vddio}", "va a 0 0", "cload y 0 10f", *_poc_swing(cell),
             ".control", "set num_threads=1"]
    expected = []
    # the pull-down that is on sets the latch, so each operating point is the held state
    for state, level in enumerate((0.0, rails(cell, corner)[0])):
        lines += [f"alter va dc={level:.6g}", "op", f"let i_vdd_a{state} = i(vvdd)",
                  f"let i_iovdd_a{state} = i(viovdd)", f"print i_vdd_a{state} i_iovdd_a{state}"]
        expected += [f"i_vdd_a{state}", f"i_iovdd_a{state}"]
    lines += ["alter va dc=0"]
    _pin_charges(cell, lines, expected)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def run_job(job):
    where = f"deck {job.kind} of {job.cell} at {job.corner}, slew {job.slew} ns"
    result = run(job.deck, job.expected, where, CharacteriseError, shown=5)
    job.result, job.seconds = result.values, result.seconds
    return job


def jobs_for(cell, corners, netlist):
    if CELLS[cell].family == "gate" or len(CELLS[cell].arcs) > 1:
        return arc_jobs(cell, corners, netlist)
    if CELLS[cell].family == "passive":
        if not CELLS[cell].poc:
            return []
        return [Job(cell, corner.name, "poc", 0.0, *poc_deck(cell, corner, netlist)) for corner in corners]
    jobs = []
    for corner in corners:
        for slew in SLEWS_NS:
            deck, expected = arc_deck(cell, corner, netlist, slew)
            jobs.append(Job(cell, corner.name, "arc", slew, deck, expected))
        deck, expected = static_deck(cell, corner, netlist)
        jobs.append(Job(cell, corner.name, "static", 0.0, deck, expected))
    return jobs


def characterise(cells, corners, netlists, executor=None):
    """Tables of each cell at each corner; any concurrent.futures.Executor runs the decks."""
    jobs = [job for cell in cells for job in jobs_for(cell, corners, netlists[cell])]
    own = executor is None
    executor = executor or ProcessPoolExecutor(os.cpu_count())
    started = time.time()
    try:
        finished = list(executor.map(run_job, jobs))
    finally:
        if own:
            executor.shutdown()
    return finished, time.time() - started


def poc_deck(cell, corner, netlist):
    """The charge that the POC track draws over a swing, for a cell with no other input."""
    lines = [f"* {cell} POC charge at {corner.name}", header(corner), f'.include "{Path(netlist).resolve()}"',
             CELLS[cell].instance("dut", CELLS[cell].nodes(VSS="0"), cell), "vvdd vdd 0 {vdd}",
             "viovdd iovdd 0 {vddio}", POC_SWING, ".control", "set num_threads=1", "tran 1p 3n", POC_CHARGE,
             ".endc", ".end", ""]
    return "\n".join(lines), ["q_poc"]


def passive_table(jobs, corner, cell):
    """The POC capacitance of a passive cell at one corner, in F; a cell without a POC pin has no deck and no
    capacitance."""
    found = [job for job in jobs if job.kind == "poc"]
    if len(found) != (1 if CELLS[cell].poc else 0):
        raise CharacteriseError(f"{cell} at {corner.name}: {len(found)} POC decks, not {int(CELLS[cell].poc)}")
    return {"capacitance": _poc_capacitance(cell, found[0].result, corner.vddio) if found else {}}


def shifter_table(jobs, corner, cell="lsup_x1"):
    """Liberty tables of one level shifter at one corner from its decks' values, in SI units. A shifter with an
    enable has an arc from each input and takes the tables of gate_table."""
    if len(CELLS[cell].arcs) > 1:
        return gate_table(jobs, corner, cell)
    static = next((job for job in jobs if job.kind == "static"), None)
    arcs = sorted((job for job in jobs if job.kind == "arc"), key=lambda job: job.slew)
    if static is None or [job.slew for job in arcs] != SLEWS_NS:
        raise CharacteriseError(f"{corner.name}: decks are missing")
    vdd, vddio = corner.vdd, corner.vddio
    swing_in, swing_out = rails(cell, corner)
    output_supply = "iovdd" if "Y" in CELLS[cell].iovdd_pins else "vdd"
    value = static.result
    # a leakage current this small can come out with either sign, so its size is taken
    leakage = {state: {"VDD": abs(value[f"i_vdd_a{state}"]) * vdd, "IOVDD": abs(value[f"i_iovdd_a{state}"]) * vddio}
               for state in (0, 1)}
    table = {key: [] for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_iovdd_rise",
                                 "energy_iovdd_fall", "energy_vdd_rise", "energy_vdd_fall")}
    for job in arcs:
        rows = {key: [] for key in table}
        for index, load in enumerate(loads(cell)):
            result = {name[: -len(f"_{index}")]: number for name, number in job.result.items()
                      if name.endswith(f"_{index}")}
            for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
                rows[key].append(result[key])
            window = (_window(load) + job.slew / 0.6) * 1e-9
            charge = load * 1e-12 * swing_out
            # supply energy of each edge, less leakage and the load's charge where the output supply charges it
            rows["energy_iovdd_rise"].append(-result["q_iovdd_rise"] * vddio - leakage[1]["IOVDD"] * window
                                             - (charge * vddio if output_supply == "iovdd" else 0.0))
            rows["energy_vdd_rise"].append(-result["q_vdd_rise"] * vdd - leakage[1]["VDD"] * window
                                           - (charge * vdd if output_supply == "vdd" else 0.0))
            rows["energy_iovdd_fall"].append(-result["q_iovdd_fall"] * vddio - leakage[0]["IOVDD"] * window)
            rows["energy_vdd_fall"].append(-result["q_vdd_fall"] * vdd - leakage[0]["VDD"] * window)
        for key in table:
            table[key].append(rows[key])
    smallest = arcs[0].result
    table["capacitance"] = {"A_rise": abs(smallest["q_a_rise_0"]) / swing_in,
                            "A_fall": abs(smallest["q_a_fall_0"]) / swing_in,
                            **_poc_capacitance(cell, value, vddio)}
    table["capacitance"]["A"] = (table["capacitance"]["A_rise"] + table["capacitance"]["A_fall"]) / 2
    table["leakage"] = leakage
    return table


def states_deck(cell, corner, netlist):
    """Leakage of each supply in every input state, and the charge of POC where the cell has it."""
    inputs = CELLS[cell].inputs
    lines = [f"* {cell} leakage and POC charge at {corner.name}", header(corner),
             f'.include "{Path(netlist).resolve()}"', CELLS[cell].instance("dut", CELLS[cell].nodes(VSS="0"), cell),
             "vvdd vdd 0 {vdd}", "viovdd iovdd 0 {vddio}", *(f"v{pin.lower()} {pin.lower()} 0 0" for pin in inputs),
             "cload y 0 10f", *_poc_swing(cell), ".control", "set num_threads=1"]
    expected = []
    for index, levels in enumerate(input_states(cell).values()):
        lines += [f"alter v{pin.lower()} dc={level * rails(cell, corner, pin)[0]:.6g}"
                  for pin, level in levels.items()]
        lines += ["op", f"let i_vdd_s{index} = i(vvdd)", f"let i_iovdd_s{index} = i(viovdd)",
                  f"print i_vdd_s{index} i_iovdd_s{index}"]
        expected += [f"i_vdd_s{index}", f"i_iovdd_s{index}"]
    lines += [f"alter v{pin.lower()} dc=0" for pin in inputs]
    _pin_charges(cell, lines, expected)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def arc_jobs(cell, corners, netlist):
    """The decks of a cell with an arc from each of several inputs: each arc at every slew, and the states."""
    jobs = []
    for corner in corners:
        for arc in CELLS[cell].arcs:
            levels = {other: level * corner.vdd for other, level in arc.held}
            for slew in SLEWS_NS:
                deck, expected = arc_deck(cell, corner, netlist, slew, arc.pin, levels, arc.polarity)
                jobs.append(Job(cell, corner.name, f"arc {arc.pin}", slew, deck, expected))
        deck, expected = states_deck(cell, corner, netlist)
        jobs.append(Job(cell, corner.name, "static", 0.0, deck, expected))
    return jobs


def gate_table(jobs, corner, cell):
    """Liberty tables at one corner of a cell with an arc from each of several inputs (an isolation cell, or a
    level shifter with an enable): one set of tables for each arc, with the other inputs held as the arc gives,
    and the leakage of each input state, in SI units."""
    static = next((job for job in jobs if job.kind == "static"), None)
    if static is None:
        raise CharacteriseError(f"{cell} at {corner.name}: the static deck is missing")
    vdd, vddio = corner.vdd, corner.vddio
    leakage = {label: {"VDD": abs(static.result[f"i_vdd_s{index}"]) * vdd,
                       "IOVDD": abs(static.result[f"i_iovdd_s{index}"]) * vddio}
               for index, label in enumerate(input_states(cell))}

    # IOVDD only passes over a cell whose signals all stay at VDD, so it has no energy table there
    record = CELLS[cell]
    shifts = any(pin in record.iovdd_pins for pin in record.signals)
    supplies = {"iovdd": vddio, "vdd": vdd} if shifts else {"vdd": vdd}
    output_supply = "iovdd" if "Y" in record.iovdd_pins else "vdd"
    average = {supply: sum(state[supply.upper()] for state in leakage.values()) / len(leakage) for supply in supplies}

    arcs, capacitance = {}, _poc_capacitance(cell, static.result, vddio)
    for arc in record.arcs:
        pin, sense = arc.pin, arc.polarity
        decks = sorted((job for job in jobs if job.kind == f"arc {pin}"), key=lambda job: job.slew)
        if [job.slew for job in decks] != SLEWS_NS:
            raise CharacteriseError(f"{cell} at {corner.name}: decks of {pin} are missing")
        swing_in, swing_out = rails(cell, corner, pin)
        table = {key: [] for key in ["delay_rise", "delay_fall", "slew_rise", "slew_fall"]
                 + [f"energy_{supply}_{edge}" for supply in supplies for edge in ("rise", "fall")]}
        # a negative arc's rising output follows the input's falling edge, whose window holds its charge
        windows = {"rise": "rise", "fall": "fall"} if sense == "positive" else {"rise": "fall", "fall": "rise"}
        for job in decks:
            rows = {key: [] for key in table}
            for index, load in enumerate(loads(cell)):
                result = {name[: -len(f"_{index}")]: number for name, number in job.result.items()
                          if name.endswith(f"_{index}")}
                for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
                    rows[key].append(result[key])
                window = (_window(load) + job.slew / 0.6) * 1e-9
                charge = load * 1e-12 * swing_out
                for supply, volts in supplies.items():
                    charged = charge * volts if supply == output_supply else 0.0
                    rows[f"energy_{supply}_rise"].append(-result[f"q_{supply}_{windows['rise']}"] * volts - charged
                                                         - average[supply] * window)
                    rows[f"energy_{supply}_fall"].append(-result[f"q_{supply}_{windows['fall']}"] * volts
                                                         - average[supply] * window)
            for key in table:
                table[key].append(rows[key])
        table["sense"] = sense
        arcs[pin] = table
        smallest = decks[0].result
        capacitance[pin] = (abs(smallest["q_a_rise_0"]) + abs(smallest["q_a_fall_0"])) / 2 / swing_in
    return {"arcs": arcs, "capacitance": capacitance, "leakage": leakage}
