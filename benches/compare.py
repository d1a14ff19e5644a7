import argparse
import json
import os
import sys
import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor
from datetime import date
from pathlib import Path

from talshift.cells import CELLS, CellError, bench_instance, family, owner
from talshift.netlist import NetlistError, subckt_ports
from talshift.spice import model_lines, run as run_deck

KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
STDCELL_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LOAD_F = 10e-15
SLEW_NS = 0.05
RISE_NS = 1.0
EDGE_NS = 20.0
STEP_PS = 2.0
WINDOW_LEAD_NS = 0.5

# the kit library that holds the kit cell of each family
KIT_NETLISTS = {"shifter": KIT_NETLIST, "gate": STDCELL_NETLIST}

EDGES = ("rise", "fall")
STATES = ("a0", "a1")
SUPPLIES = ("vdd", "iovdd")
STANDBY = [f"{supply}_{state}" for state in STATES for supply in SUPPLIES]
MEASURED = (["tplh", "tphl"]
            + [f"{name}_{edge}" for edge in EDGES for name in ("start", "end", "avg", "max", "min")]
            + STANDBY)
MEASURED_DOWN = ["tplh", "tphl", "threshold"] + STANDBY


GATE_STATES = {"a0_iso0": (0, 0), "a0_iso1": (0, 1), "a1_iso0": (1, 0), "a1_iso1": (1, 1)}
PINS = ("a", "iso")
MEASURED_GATE = ([f"{delay}_{pin}" for pin in PINS for delay in ("tplh", "tphl")]
                 + [f"q_{pin}_{edge}" for pin in PINS for edge in EDGES]
                 + [f"{kind}_{state}" for state in GATE_STATES for kind in ("vdd", "y")])

# logic levels in the standby states may sit this far, as a share of VDD, from their rail
LEVEL_MARGIN = 0.1


def gate(cell):
    """An isolation cell or the kit gate beside one."""
    return CELLS[owner(cell)].family == "gate"


def shifts_down(cell):
    """A cell whose A swings to IOVDD and Y to VDD."""
    return "A" in CELLS[owner(cell)].iovdd_pins


def measured(cell):
    if gate(cell):
        return MEASURED_GATE
    return MEASURED_DOWN if shifts_down(cell) else MEASURED


class BenchError(Exception):
    pass


def read_corners(path):
    data = tomllib.loads(Path(path).read_text())
    corners = []
    for corner in data.get("corner", []):
        try:
            corners.append({"name": corner["name"], "process": corner["process"], "vdd": float(corner["vdd"]),
                            "vddio": float(corner["params"]["vddio"]), "temp": float(corner["temp"])})
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{path}: corner {corner.get('name')} is incomplete ({error})") from None
    if not corners:
        raise BenchError(f"{path} has no corner")
    return corners


def setting(cell, netlist, ports, corner):
    """Models of the corner, the cell under test and its supplies."""
    return [*model_lines(f"mos_{corner['process']}", temp=corner["temp"], error=BenchError),
            f'.include "{netlist}"',
            "",
            bench_instance(cell, ports, VSS="0", **CELLS[owner(cell)].poc_low),
            f"vvdd vdd 0 {corner['vdd']:g}",
            f"viovdd iovdd 0 {corner['vddio']:g}"]


def deck(cell, netlist, ports, corner):
    vdd, vddio = corner["vdd"], corner["vddio"]
    ramp = SLEW_NS / 0.6
    rise, fall = RISE_NS, RISE_NS + EDGE_NS
    down = shifts_down(cell)
    swing = vddio if down else vdd
    half_in, half_out = swing / 2, (vdd if down else vddio) / 2
    lines = [
        f"* {cell} edges, {'input threshold' if down else 'contention'} and standby at {corner['name']}",
        *setting(cell, netlist, ports, corner),
        f"va a 0 dc 0 pwl(0 0 {rise:g}n 0 {rise + ramp:.6g}n {swing:g} {fall:g}n {swing:g} {fall + ramp:.6g}n 0)",
        *CELLS[owner(cell)].holding("A", vdd),
        f"cload y 0 {LOAD_F:g}",
        "",
        ".control",
        "set num_threads=1",
    ]

    # standby
    for state, level in zip(STATES, (0.0, swing)):
        lines += [f"alter va dc={level:g}", "op"]
        lines += [f"let {supply}_{state} = -i(v{supply})" for supply in SUPPLIES]
        lines += [f"print {' '.join(f'{supply}_{state}' for supply in SUPPLIES)}"]

    # input threshold
    if down:
        lines += [f"dc va 0 {swing:g} 1m", f"meas dc threshold when v(y)={half_out:g} rise=1"]

    # edges
    lines += ["alter va dc=0", f"tran {STEP_PS:g}p {fall + EDGE_NS:g}n"] + ([] if down else ["let drawn = -i(viovdd)"])
    lines += [f"meas tran tplh trig v(a) val={half_in:g} rise=1 targ v(y) val={half_out:g} rise=1",
             f"meas tran tphl trig v(a) val={half_in:g} fall=1 targ v(y) val={half_out:g} fall=1"]
    if down:
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    # contention
    for edge, end in zip(EDGES, (0.9 * vddio, 0.1 * vddio)):
        window = f"from=$&start_{edge} to=$&end_{edge}"
        lines += [f"meas tran start_{edge} when v(a)={half_in:g} {edge}=1",
                  f"meas tran end_{edge} when v(y)={end:.6g} {edge}=1",
                  f"meas tran avg_{edge} avg drawn {window}",
                  f"meas tran max_{edge} max drawn {window}",
                  f"meas tran min_{edge} min drawn {window}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def gate_times(function):
    """Input edges of the isolation bench in ns: the A arc first, then the ISO arc with A held."""
    held = dict(next(arc for arc in CELLS[function].arcs if arc.pin == "ISO").held)
    held_high = held["A"] > 0
    return {"a_rise": RISE_NS, "a_fall": RISE_NS + EDGE_NS, "held": RISE_NS + 2 * EDGE_NS if held_high else None,
            "iso_rise": RISE_NS + 3 * EDGE_NS, "iso_fall": RISE_NS + 4 * EDGE_NS, "stop": RISE_NS + 5 * EDGE_NS}


def gate_deck(cell, netlist, ports, corner):
    function = owner(cell)
    vdd = corner["vdd"]
    ramp = SLEW_NS / 0.6
    half = vdd / 2
    times = gate_times(function)
    senses = {arc.pin.lower(): arc.polarity for arc in CELLS[function].arcs}

    a_wave = [(0, 0), (times["a_rise"], 0), (times["a_rise"] + ramp, vdd), (times["a_fall"], vdd),
              (times["a_fall"] + ramp, 0)]
    if times["held"] is not None:
        a_wave += [(times["held"], 0), (times["held"] + ramp, vdd)]
    iso_wave = [(0, 0), (times["iso_rise"], 0), (times["iso_rise"] + ramp, vdd), (times["iso_fall"], vdd),
                (times["iso_fall"] + ramp, 0)]

    def pwl(wave):
        return " ".join(f"{time:.6g}n {level:g}" for time, level in wave)

    lines = [
        f"* {cell} as {function}, both arcs, energy and standby at {corner['name']}",
        *setting(cell, netlist, ports, corner),
        f"va a 0 dc 0 pwl({pwl(a_wave)})",
        f"viso iso 0 dc 0 pwl({pwl(iso_wave)})",
        f"cload y 0 {LOAD_F:g}",
        "",
        ".control",
        "set num_threads=1",
    ]

    # standby, with the level of Y in each state
    for state, (a, iso) in GATE_STATES.items():
        lines += [f"alter va dc={a * vdd:g}", f"alter viso dc={iso * vdd:g}", "op",
                  f"let vdd_{state} = -i(vvdd)", f"let y_{state} = v(y)", f"print vdd_{state} y_{state}"]

    # edges; the ISO arc is measured after the A arc has settled
    lines += ["alter va dc=0", "alter viso dc=0", f"tran {STEP_PS:g}p {times['stop']:g}n"]
    after = {"a": "", "iso": f" td={times['iso_rise'] - EDGE_NS / 2:g}n"}
    for pin in PINS:
        rising, falling = ("rise", "fall") if senses[pin] == "positive" else ("fall", "rise")
        lines += [f"meas tran tplh_{pin} trig v({pin}) val={half:g} {rising}=1{after[pin]} "
                  f"targ v(y) val={half:g} rise=1{after[pin]}",
                  f"meas tran tphl_{pin} trig v({pin}) val={half:g} {falling}=1{after[pin]} "
                  f"targ v(y) val={half:g} fall=1{after[pin]}"]

    # charge of each input edge, from just before it to just before the next
    for pin in PINS:
        for edge in EDGES:
            start = times[f"{pin}_{edge}"] - WINDOW_LEAD_NS
            lines.append(f"meas tran q_{pin}_{edge} integ i(vvdd) from={start:g}n to={start + EDGE_NS:g}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def largest(first, second):
    """Whichever of the two has the larger magnitude, with its sign."""
    return first if abs(first) >= abs(second) else second


def figures(values, down=False):
    result = {"tplh": values["tplh"], "tphl": values["tphl"], "dcd": values["tphl"] - values["tplh"]}
    if down:
        result["threshold"] = values["threshold"]
    else:
        for edge in EDGES:
            window = values[f"end_{edge}"] - values[f"start_{edge}"]
            if window <= 0:
                raise BenchError(f"the {edge} edge ends before it starts ({window:.3g} s)")
            result[f"window_{edge}"] = window
            result[f"iovdd_avg_{edge}"] = values[f"avg_{edge}"]
            result[f"iovdd_peak_{edge}"] = largest(values[f"max_{edge}"], values[f"min_{edge}"])
    for state in STATES:
        for supply in SUPPLIES:
            result[f"standby_{supply}_{state}"] = values[f"{supply}_{state}"]
    return result


def gate_figures(values, function, corner):
    """Delays, distortion, internal VDD energy and standby of an isolation cell or its kit gate, in SI units."""
    vdd = corner["vdd"]
    for state, (a, iso) in GATE_STATES.items():
        expected = vdd if CELLS[function].evaluate({"A": a, "ISO": iso}) else 0.0
        level = values[f"y_{state}"]
        if abs(level - expected) > LEVEL_MARGIN * vdd:
            raise BenchError(f"Y is {level:.3g} V with A {'high' if a else 'low'} and ISO {'high' if iso else 'low'}, "
                             f"not {expected:g} V as {function} gives")
    result = {}
    for pin in PINS:
        result[f"tplh_{pin}"] = values[f"tplh_{pin}"]
        result[f"tphl_{pin}"] = values[f"tphl_{pin}"]
    result["dcd_a"] = values["tphl_a"] - values["tplh_a"]

    # leakage over the window and, on a rising Y, the load's charge are not internal energy
    average = sum(values[f"vdd_{state}"] for state in GATE_STATES) / len(GATE_STATES)
    senses = {arc.pin.lower(): arc.polarity for arc in CELLS[function].arcs}
    for pin in PINS:
        for edge in EDGES:
            rising = (edge == "rise") == (senses[pin] == "positive")
            energy = (values[f"q_{pin}_{edge}"] * -vdd - average * vdd * EDGE_NS * 1e-9
                      - (LOAD_F * vdd * vdd if rising else 0.0))
            result[f"energy_vdd_{'rise' if rising else 'fall'}_{pin}"] = energy
    for state in GATE_STATES:
        result[f"standby_vdd_{state}"] = values[f"vdd_{state}"]
    return result


def run(job):
    cell, netlist, corner, failed = job
    where = f"deck {cell} at {corner['name']}"
    try:
        ports = subckt_ports(netlist, cell)
        bench_instance(cell, ports)
    except NetlistError as error:
        raise BenchError(f"{where}: {error}") from None
    except CellError as error:
        raise BenchError(f"{where}: {netlist} gives {cell} the ports {' '.join(ports)} ({error})") from None

    if gate(cell):
        text = gate_deck(cell, Path(netlist).resolve(), ports, corner)
    else:
        text = deck(cell, Path(netlist).resolve(), ports, corner)
    with tempfile.TemporaryDirectory(prefix="compare_") as folder:
        log = Path(folder, "compare.log")
        try:
            done = run_deck(text, measured(cell), where, BenchError, folder, "compare.sp")
            if gate(cell):
                result = gate_figures(done.values, owner(cell), corner)
            else:
                result = figures(done.values, shifts_down(cell))
        except BenchError as error:
            kept = Path(failed) / f"{cell}_{corner['name']}"
            kept.parent.mkdir(parents=True, exist_ok=True)
            kept.with_suffix(".sp").write_text(text)
            kept.with_suffix(".log").write_text(log.read_text() if log.is_file() else "")
            raise BenchError(f"{error}, deck and log kept as {kept}.sp and .log") from None
    return cell, corner["name"], result, done.seconds


UNITS = {"tplh": ("ns", 1e9), "tphl": ("ns", 1e9), "dcd": ("ns", 1e9), "window": ("ns", 1e9),
         "iovdd": ("ua", 1e6), "standby": ("pa", 1e12), "threshold": ("v", 1.0), "energy": ("fj", 1e15)}


def printed(cell, corner, result):
    lines = []
    for name, value in result.items():
        unit, scale = UNITS[name.split("_")[0]]
        lines.append(f"{cell}.{corner}.{name}_{unit} = {value * scale:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="compare.py")
    parser.add_argument("--cell", choices=sorted(family("shifter", "gate")), default="lsup_x1")
    parser.add_argument("--netlist", help="extracted netlist, build/extracted/CELL.spice unless given")
    parser.add_argument("--schematic", help="schematic netlist of the cell, simulated beside the extracted one "
                        "when given")
    parser.add_argument("--limits", default="signoff/talshift.limits.toml")
    parser.add_argument("--out", help="results, build/compare/CELL.json unless given")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    args.netlist = args.netlist or f"build/extracted/{args.cell}.spice"
    args.out = args.out or f"build/compare/{args.cell}.json"

    try:
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set")
        corners = read_corners(args.limits)
        netlists = {args.cell: args.netlist}
        record = CELLS[args.cell]
        if record.kit:
            netlists[record.kit] = Path(os.environ["PDK_ROOT"], KIT_NETLISTS[record.family])
        failed = Path(args.out).parent / "failed"
        jobs = [(cell, netlist, corner, failed) for corner in corners for cell, netlist in netlists.items()]
        # the schematic defines the same subcircuit, so it takes decks of its own
        schematics = [(args.cell, args.schematic, corner, failed / "schematic") for corner in corners
                      if args.schematic]
        with ProcessPoolExecutor(min(args.jobs, len(jobs) + len(schematics))) as pool:
            results = list(pool.map(run, jobs + schematics))
    except (BenchError, OSError) as error:
        sys.exit(f"compare bench: {error}")

    record = {"date": date.today().isoformat(), "tool": "benches/compare.py",
              "core_minutes": sum(seconds for *_, seconds in results) / 60,
              "load_pf": LOAD_F * 1e12, "slew_ns": SLEW_NS,
              "netlists": {cell: str(path) for cell, path in netlists.items()},
              "corners": {corner["name"]: {key: value for key, value in corner.items() if key != "name"}
                          for corner in corners},
              "cells": {}}
    if args.schematic:
        record["schematic"] = {"netlist": args.schematic, "corners": {}}
    for cell, corner, result, _ in results[:len(jobs)]:
        record["cells"].setdefault(cell, {})[corner] = result
        print("\n".join(printed(cell, corner, result)))
    for cell, corner, result, _ in results[len(jobs):]:
        record["schematic"]["corners"][corner] = result
        print("\n".join(printed(f"{cell}.schematic", corner, result)))
    print(f"core_minutes = {record['core_minutes']:.3g}")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
