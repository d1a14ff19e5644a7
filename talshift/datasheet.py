import argparse
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from talshift.cells import CELLS, family
from talshift.characterise import input_states

CELL = "lsup_x1"
KIT = CELLS[CELL].kit
DOWN = "lsdn_x1"
DOWN_KIT = "sg13g2_LevelDown"
STDCELL_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
PAD = "sg13g2_IOPadOut4mA"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_io/lib"

LOAD_PF = 0.01
SLEW_NS = 0.05
PAD_LOAD_PF = 10.0
LIMITS = "signoff/talshift.limits.toml"

EDGES = ("rise", "fall")
STATES = {"0": "a0", "1": "a1"}
SUPPLIES = ("VDD", "IOVDD")

ROWS = [
    ("tplh", "tpLH", "ns"),
    ("tphl", "tpHL", "ns"),
    ("dcd", "duty-cycle distortion", "ns"),
    ("iovdd_avg_rise", "IOVDD current, rising edge, average", "uA"),
    ("iovdd_peak_rise", "IOVDD current, rising edge, peak", "uA"),
    ("iovdd_avg_fall", "IOVDD current, falling edge, average", "uA"),
    ("iovdd_peak_fall", "IOVDD current, falling edge, peak", "uA"),
    ("standby_vdd_a0", "VDD standby current, A low", "pA"),
    ("standby_vdd_a1", "VDD standby current, A high", "pA"),
    ("standby_iovdd_a0", "IOVDD standby current, A low", "pA"),
    ("standby_iovdd_a1", "IOVDD standby current, A high", "pA"),
]
DOWN_ROWS = [
    ("tplh", "tpLH", "ns"),
    ("tphl", "tpHL", "ns"),
    ("dcd", "duty-cycle distortion", "ns"),
    ("threshold", "input threshold", "V"),
    ("energy_vdd_rise", "VDD internal energy, rising edge", "fJ"),
    ("energy_vdd_fall", "VDD internal energy, falling edge", "fJ"),
    ("energy_iovdd_rise", "IOVDD internal energy, rising edge", "fJ"),
    ("energy_iovdd_fall", "IOVDD internal energy, falling edge", "fJ"),
    ("standby_vdd_a0", "VDD standby current, A low", "pA"),
    ("standby_vdd_a1", "VDD standby current, A high", "pA"),
    ("standby_iovdd_a0", "IOVDD standby current, A low", "pA"),
    ("standby_iovdd_a1", "IOVDD standby current, A high", "pA"),
]
SCALE = {"ns": 1e9, "uA": 1e6, "pA": 1e12, "fJ": 1e15, "V": 1.0}


class DatasheetError(Exception):
    pass


def kind(cell):
    """The kind of datasheet that the record of a cell asks for: up (A at VDD to Y on the pad), enabled (an up
    shifter with an arc from each input), down (A from the pad to Y at VDD), isolation or passive."""
    if cell not in CELLS:
        raise DatasheetError(f"talshift.cells has no record of {cell}")
    record = CELLS[cell]
    if record.family == "gate":
        return "isolation"
    if record.family == "passive":
        return "passive"
    if record.family == "shifter" and record.pad_pin == "Y" and len(record.arcs) > 1:
        return "enabled"
    if record.family == "shifter" and record.pad_pin in ("Y", "A"):
        return "up" if record.pad_pin == "Y" else "down"
    raise DatasheetError(f"{cell} is a {record.family} cell with the pad pin {record.pad_pin}, a kind that no "
                         "datasheet describes")


def read_json(path):
    """A results file; a repeated key or a value that is not a number fails instead of being dropped."""
    def unique(pairs):
        keys = [key for key, _ in pairs]
        repeated = sorted({key for key in keys if keys.count(key) > 1})
        if repeated:
            raise DatasheetError(f"{path}: {', '.join(repeated)} is given twice")
        return dict(pairs)

    def constant(name):
        raise DatasheetError(f"{path}: {name} is not a number")

    try:
        return json.loads(Path(path).read_text(), object_pairs_hook=unique, parse_constant=constant)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON ({error})") from None


def field(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise DatasheetError(f"{where} has no {key}")
    return data[key]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is not a number: {value!r}")
    return float(value)


def grid(data, key, where):
    values = field(data, key, where)
    if not isinstance(values, list) or not values:
        raise DatasheetError(f"{where}: {key} is not a list of numbers")
    return [number(value, f"{where}: {key}") for value in values]


def grid_index(values, wanted, what):
    """Position of a grid point; the tables are read at grid points only, never interpolated."""
    found = [index for index, value in enumerate(values) if math.isclose(value, wanted, rel_tol=1e-6)]
    if len(found) != 1:
        raise DatasheetError(f"{what} {wanted:g} is {'not a grid point' if not found else 'in the grid twice'}")
    return found[0]


def table_point(table, slew, load, where, shape):
    if (not isinstance(table, list) or len(table) != shape[0]
            or any(not isinstance(row, list) or len(row) != shape[1] for row in table)):
        raise DatasheetError(f"{where} is not a table of {shape[0]} by {shape[1]}")
    return number(table[slew][load], f"{where} [{slew}][{load}]")


def characterised_figures(path, cell=CELL):
    data = read_json(path)
    where = str(path)
    slews, loads = grid(data, "slews_ns", where), grid(data, "loads_pf", where)
    shape = (len(slews), len(loads))
    slew, load = grid_index(slews, SLEW_NS, "input slew (ns)"), grid_index(loads, LOAD_PF, "load (pF)")
    run = f"talshift.characterise in make, on build/extracted/{cell}.spice"

    corners = {}
    for name, corner in field(data, "corners", where).items():
        at = f"{where}: {name}"
        vdd = number(field(corner, "vdd", at), f"{at}: vdd")
        vddio = number(field(corner, "vddio", at), f"{at}: vddio")
        values = {"vdd": vdd, "vddio": vddio, "temp": number(field(corner, "temp", at), f"{at}: temp")}
        for edge in EDGES:
            delay = field(corner, f"delay_{edge}", at)
            values[f"delay_{edge}"] = table_point(delay, slew, load, f"{at}: delay_{edge}", shape)
            for supply in ("iovdd", "vdd"):
                key = f"energy_{supply}_{edge}"
                values[key] = table_point(field(corner, key, at), slew, load, f"{at}: {key}", shape)
        rise, fall = (field(corner, f"delay_{edge}", at) for edge in EDGES)
        values["slew_delays"] = [(slews[row], table_point(rise, row, load, f"{at}: delay_rise", shape),
                                  table_point(fall, row, load, f"{at}: delay_fall", shape))
                                 for row in range(len(slews))]
        leakage = field(corner, "leakage", at)
        for state, label in STATES.items():
            powers = field(leakage, state, f"{at}: leakage")
            for supply, volts in zip(SUPPLIES, (vdd, vddio)):
                power = number(field(powers, supply, f"{at}: leakage {state}"), f"{at}: leakage {state} {supply}")
                values[f"standby_{supply.lower()}_{label}"] = abs(power) / volts
        corners[name] = values
    if not corners:
        raise DatasheetError(f"{where} has no corner")
    return corners, {"load_pf": loads[load], "slew_ns": slews[slew]}, run


STANDBY = [f"standby_{supply}_{state}" for state in STATES.values() for supply in ("vdd", "iovdd")]
COMPARED = (["tplh", "tphl", "dcd"]
            + [f"{kind}_{edge}" for edge in EDGES for kind in ("window", "iovdd_avg", "iovdd_peak")]
            + STANDBY)
DOWN_COMPARED = ["tplh", "tphl", "dcd", "threshold"] + STANDBY


def compared_figures(path, cell=CELL):
    data = read_json(path)
    where = str(path)
    for key, wanted in (("load_pf", LOAD_PF), ("slew_ns", SLEW_NS)):
        value = number(field(data, key, where), f"{where}: {key}")
        if not math.isclose(value, wanted, rel_tol=1e-6):
            raise DatasheetError(f"{where}: {key} is {value:g}, the datasheet is written at {wanted:g}")
    kit = CELLS[cell].kit
    run = f"benches/compare.py --cell {cell} in make, on the same netlist"
    corners = {}
    for corner, values in field(data, "corners", where).items():
        at = f"{where}: corners: {corner}"
        corners[corner] = {key: number(field(values, key, at), f"{at}: {key}") for key in ("vdd", "vddio", "temp")}
        corners[corner]["process"] = str(field(values, "process", at))
    cells = {}
    keys = {"up": COMPARED, "enabled": COMPARED, "down": DOWN_COMPARED}.get(kind(cell))
    if keys is None:
        raise DatasheetError(f"{cell} is not a level shifter")
    for name in (cell, kit) if kit else (cell,):
        cells[name] = {}
        for corner, values in field(field(data, "cells", where), name, where).items():
            at = f"{where}: {name} at {corner}"
            cells[name][corner] = {key: number(field(values, key, at), f"{at}: {key}") for key in keys}

    # beside the kit netlist, which has no wiring
    if kit:
        schematic = field(data, "schematic", where)
        netlist = field(schematic, "netlist", f"{where}: schematic")
        if not isinstance(netlist, str) or not netlist:
            raise DatasheetError(f"{where}: schematic netlist is not a file name: {netlist!r}")
        run = (f"benches/compare.py in make, on the same netlist, the schematic netlist {netlist} and the kit's "
               "sg13g2_io netlist")
        cells[f"{cell} schematic"] = {}
        for corner, values in field(schematic, "corners", f"{where}: schematic").items():
            at = f"{where}: schematic at {corner}"
            cells[f"{cell} schematic"][corner] = {key: number(field(values, key, at), f"{at}: {key}") for key in keys}
    return cells, run, corners


def load_point(values, loads, wanted, where):
    """A table row at one load: its grid point, or else the straight line between the grid points either side.
    Returns the value and the loads that it came from."""
    if len(set(loads)) != len(loads):
        raise DatasheetError(f"{where}: a load is in the grid twice")
    found = [index for index, load in enumerate(loads) if math.isclose(load, wanted, rel_tol=1e-6)]
    if found:
        return number(float(values[found[0]]), where), (loads[found[0]],)
    below = [index for index, load in enumerate(loads) if load < wanted]
    above = [index for index, load in enumerate(loads) if load > wanted]
    if not below or not above:
        raise DatasheetError(f"{where}: load (pF) {wanted:g} lies outside the grid "
                             f"{', '.join(f'{load:g}' for load in loads)}")
    low, high = max(below, key=loads.__getitem__), min(above, key=loads.__getitem__)
    ends = [number(float(values[index]), where) for index in (low, high)]
    share = (wanted - loads[low]) / (loads[high] - loads[low])
    return ends[0] + share * (ends[1] - ends[0]), (loads[low], loads[high])


def kit_pad_delays(path, cell=PAD, load_pf=PAD_LOAD_PF):
    """cell_rise and cell_fall of pad from c2p at one load and the smallest input transition, in seconds, with
    the transition and the loads that each was read at."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise DatasheetError(f"{path} cannot be read as Liberty ({str(error)[:80]})") from None
    units = (str(library.get("time_unit", "")).strip('"'), library.get("capacitive_load_unit"))
    if units != ("1ns", [1, "pf"]):
        raise DatasheetError(f"{path} gives times and loads in {units}, not in ns and pF")

    def one(groups, what):
        if len(groups) != 1:
            raise DatasheetError(f"{path}: {len(groups)} groups for {what}, not one")
        return groups[0]

    pin = one(one(library.get_groups("cell", cell), f"cell {cell}").get_groups("pin", "pad"), f"pin pad of {cell}")
    timing = one([group for group in pin.get_groups("timing")
                  if str(group.get("related_pin", "")).strip('"') == "c2p"], f"the c2p arc of {cell}")
    delays = {}
    for edge in EDGES:
        where = f"{path}: cell_{edge} of {cell}"
        table = one(timing.get_groups(f"cell_{edge}"), f"cell_{edge} of {cell}")
        try:
            transitions = [float(value) for value in table.get_array("index_1").ravel()]
            loads = [float(value) for value in table.get_array("index_2").ravel()]
            values = table.get_array("values")
        except Exception as error:
            raise DatasheetError(f"{where}: table cannot be read ({str(error)[:80]})") from None
        if values.shape != (len(transitions), len(loads)):
            raise DatasheetError(f"{where}: values are {values.shape}, the indices {len(transitions)} by {len(loads)}")
        row = transitions.index(min(transitions))
        delay, delays[f"loads_{edge}_pf"] = load_point(values[row], loads, load_pf, where)
        delays[edge] = delay * 1e-9
        delays[f"transition_{edge}_ns"] = transitions[row]
    return delays


PAD_FIGURES = ("tplh_ns", "tphl_ns", "delay_ns", "distortion_ns")


def pad_figures(path, cell=CELL):
    """The cell into the pad load at each corner from the pad run, in ns, with the load and input ramp."""
    data = read_json(path)
    where = str(path)
    if field(data, "cell", where) != cell:
        raise DatasheetError(f"{where} is the pad run of {data['cell']}, not of {cell}")
    points = {key: number(field(data, key, where), f"{where}: {key}")
              for key in ("pad_node_pf", "beyond_pad_pf", "load_pf", "ramp_ns")}
    if not math.isclose(points["beyond_pad_pf"], PAD_LOAD_PF, rel_tol=1e-6):
        raise DatasheetError(f"{where}: beyond_pad_pf is {points['beyond_pad_pf']:g}, the datasheet sets the kit "
                             f"pad at {PAD_LOAD_PF:g} pF beside it")
    if not (points["pad_node_pf"] > 0 and math.isclose(points["load_pf"], points["pad_node_pf"]
                                                       + points["beyond_pad_pf"], rel_tol=1e-6)):
        raise DatasheetError(f"{where}: load_pf {points['load_pf']:g} is not the pad node "
                             f"{points['pad_node_pf']:g} plus {points['beyond_pad_pf']:g} pF")
    corners = {}
    for corner, values in field(data, "corners", where).items():
        at = f"{where}: {corner}"
        found = {key: number(field(values, key, at), f"{at}: {key}")
                 for key in ("vdd", "vddio", "temp") + PAD_FIGURES}
        rising, falling = found["tplh_ns"], found["tphl_ns"]
        if not (math.isclose(found["delay_ns"], max(rising, falling), abs_tol=1e-9)
                and math.isclose(found["distortion_ns"], abs(falling - rising), abs_tol=1e-9)):
            raise DatasheetError(f"{at}: delay_ns and distortion_ns do not follow from tplh_ns and tphl_ns")
        corners[corner] = found
    if not corners:
        raise DatasheetError(f"{where} has no corner")
    return corners, points, f"benches/pad.py --cell {cell} in make, on the same netlist"


def same_corner(corner, values, compared, cells):
    theirs, _, conditions = compared
    for cell in cells:
        if corner not in theirs[cell]:
            raise DatasheetError(f"the comparison run has no {cell} at {corner}")
    if corner not in conditions or any(not math.isclose(conditions[corner][key], values[key], abs_tol=1e-9)
                                       for key in ("vdd", "vddio", "temp")):
        raise DatasheetError(f"the two runs disagree on the conditions of {corner}")


def show(value, unit):
    value *= SCALE[unit]
    if value == 0:
        return "0"
    if unit in ("ns", "V"):
        return f"{value:.3f}"
    if unit == "uA":
        return f"{value:.0f}"
    if unit == "fJ":
        return f"{value:.2f}"
    digits = next((places for places, floor in ((0, 100), (1, 10), (2, 1)) if abs(value) >= floor), 3)
    return f"{value:.{digits}f}"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule, ""])


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def generated(sources):
    return (f".. generated by talshift.datasheet from {', '.join(sources[:-1])} and {sources[-1]}; "
            "edits are overwritten")


def short_names(corners):
    """typ, slow and fast for the corners, from the first word of each name."""
    names = {corner: corner.split("_")[0] for corner in corners}
    if len(set(names.values())) != len(names):
        raise DatasheetError(f"the corners {', '.join(corners)} do not differ in the first word of their names")
    return names


def typical_corner(corners):
    return next((name for name in corners if name.startswith("typ")), corners[0])


def conditions_table(ours, conditions):
    names = short_names(list(ours))
    return rst_table(["corner", "library corner", "process", "VDD (V)", "IOVDD (V)", "temperature (C)"],
                     [[names[name], name, conditions[name]["process"], f"{values['vdd']:.2f}",
                       f"{values['vddio']:.2f}", f"{values['temp']:g}"] for name, values in ours.items()])


# ports

SUPPLY_USES = {"IOVDD": "supply track, Metal4", "VDD": "supply track, Metal4", "VSS": "strap track, Metal4"}
PASSED_ON = {"IOVDD": "supply track, Metal4 (passed on)"}
ISOLATION_USES = {"A": "data from the domain that may be off", "ISO": "isolation enable, active high",
                  "Y": "to the core", **PASSED_ON}
PORT_USES = {
    "up": {"A": "data from the core, pin at the core edge", "Y": "to the pad, pin at the pad edge"},
    "down": {"A": "from the pad, pin at the pad edge", "Y": "to the core, pin at the core edge", **PASSED_ON},
    "isolation": ISOLATION_USES,
    "enabled": {"A": "data from the core, pin at the core edge",
                "EN": "enable from the core, active high, pin at the core edge",
                "Y": "to the pad, pin at the pad edge", "POC": "power-on control, holds Y low while high"},
    "passive": {},
}
# the feeds take their track's net from the pad
FEED_USES = {
    "iovdd_feed": {"IOVDD": "supply track, Metal4, fed from the pad pin at the pad edge"},
    "poc_feed": {"POC": "from the padres pin at the pad edge onto the POC track"},
}


def port_table(cell, typical):
    """Ports in port order, with directions and levels from the cell record."""
    uses = dict(SUPPLY_USES, **PORT_USES[kind(cell)])
    uses.update(FEED_USES.get(cell, {}))
    record = CELLS[cell]
    unknown = sorted(set(uses) - set(record.ports))
    missing = [port for port in record.ports if port not in uses]
    if unknown or missing:
        raise DatasheetError(f"the ports of {cell} in talshift.cells are {', '.join(record.ports)}, but the "
                             f"datasheet describes {', '.join(uses)}")
    supplies = {"IOVDD": f"{typical['vddio']:g} V", "VDD": f"{typical['vdd']:g} V", "VSS": "0 V"}
    rows = []
    for port in record.ports:
        if port in record.iovdd_pins:
            level = "IOVDD"
        elif port in record.signals:
            level = "VDD"
        elif port in supplies:
            level = supplies[port]
        else:
            raise DatasheetError(f"{port} of {cell} is neither a signal nor a supply")
        rows.append([port, record.directions[port].lower(), level, uses[port]])
    return rst_table(["port", "direction", "level", "use"], rows)


# figure tables

GROUPS = [("tpl", "delays"), ("tph", "delays"), ("dcd", "duty-cycle distortion"), ("iovdd_", "IOVDD currents"),
          ("standby", "standby currents"), ("energy", "internal energies"), ("threshold", "input threshold")]
SINGULAR = {"duty-cycle distortion", "input threshold"}


def group(key):
    return next(noun for prefix, noun in GROUPS if key.startswith(prefix))


def joined(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def figure_table(table, corners, figure_rows, cells):
    """A row for each figure and cell and a column for each corner, with a note on the runs under it."""
    names = short_names(corners)
    beside = len(cells) > 1
    rows = []
    for key, label, unit in figure_rows:
        for cell in cells:
            values = [show(table[corner][key][cell][0], unit) for corner in corners]
            rows.append([label] + ([cell] if beside else []) + values + [unit])
    header = ["figure"] + (["cell"] if beside else []) + [names[corner] for corner in corners] + ["unit"]

    used = {table[corner][key][cell][1] for corner in corners for key, _, _ in figure_rows for cell in cells}
    if beside and len(used) == 1:
        return [rst_table(header, rows), f"Every figure is from the {used.pop()} run.", ""]
    sentences = []
    for cell in cells:
        runs = {}
        for key, _, _ in figure_rows:
            for corner in corners:
                nouns = runs.setdefault(table[corner][key][cell][1], [])
                if group(key) not in nouns:
                    nouns.append(group(key))
        if len({noun for nouns in runs.values() for noun in nouns}) < sum(map(len, runs.values())):
            raise DatasheetError(f"the figures of {cell} of one kind come from more than one run")
        of = f" of {cell}" if beside else ""
        if len(runs) == 1:
            sentences.append(f"Every figure{of} is from the {next(iter(runs))} run.")
            continue
        *fewer, most = sorted(runs, key=lambda run: len(runs[run]))
        named = []
        for run in fewer:
            nouns = runs[run]
            if not named:
                verb = "is" if len(nouns) == 1 and nouns[0] in SINGULAR else "are"
                named.append(f"The {joined(nouns)}{of} {verb} from the {run} run")
            else:
                named.append(f"the {joined(nouns)} from the {run} run")
        sentences.append(f"{', '.join(named)}, and {'its' if beside else 'the'} other figures from the {most} run.")
    return [rst_table(header, rows), " ".join(sentences), ""]


# sign-off limits

def read_limits(path):
    """Rows of the sign-off specification by name, with the file they came from."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML ({error})") from None
    rows = {}
    specs = data.get("spec")
    if not isinstance(specs, list):
        raise DatasheetError(f"{path} has no spec rows")
    for row in specs:
        name = field(row, "name", f"{path}: a spec row")
        if name in rows:
            raise DatasheetError(f"{path}: row {name} is given twice")
        rows[name] = row
    return path, rows


def limit(limits, name, stretch=False):
    """The maximum of a binding row, or of a stretch row that sign-off only prints, with its bench, figure, unit
    and corners."""
    path, rows = limits
    if name not in rows:
        raise DatasheetError(f"{path} has no row {name}")
    row, where = rows[name], f"{path}: row {name}"
    if bool(row.get("stretch")) != stretch:
        raise DatasheetError(f"{where} is {'not a stretch row' if stretch else 'a stretch row, not a limit'}")
    figure = str(field(row, "figure", where))
    bench, dot, measured = figure.partition(".")
    if not (bench and dot and measured):
        raise DatasheetError(f"{where}: figure {figure} does not name its bench")
    corners = row.get("corners")
    if corners is not None and (not isinstance(corners, list) or not corners):
        raise DatasheetError(f"{where}: corners is not a list of corners")
    return {"name": name, "max": number(field(row, "max", where), f"{where}: max"), "unit": row.get("unit"),
            "bench": bench, "figure": measured, "corners": corners}


def where_bound(rows):
    corners = {tuple(row["corners"]) for row in rows if row["corners"]}
    if not corners:
        return "at every corner"
    if len(corners) > 1 or any(not row["corners"] for row in rows):
        raise DatasheetError(f"rows {', '.join(row['name'] for row in rows)} bind at different corners")
    names = list(short_names(next(iter(corners))).values())
    return f"at the {joined(names)} corner{'s' if len(names) > 1 else ''}"


# level shifters

SCHEMATIC, EXTRACTED = f"{CELL} schematic", f"{CELL} extracted"


def columns(cell):
    """The columns of the table of characteristics, each with the results of the comparison run that it shows.
    Beside a kit cell, whose netlist has no wiring, the cell stands on its schematic as well."""
    kit = CELLS[cell].kit
    if not kit:
        return {cell: cell}
    return {f"{cell} schematic": f"{cell} schematic", f"{cell} extracted": cell, kit: kit}


def figures(characterised, compared, cell=CELL):
    """Per corner, each figure of each column of the comparison table as (value in SI units, name of its run)."""
    theirs = compared[0]
    shown = columns(cell)
    result = {}
    for corner, values in characterised[0].items():
        same_corner(corner, values, compared, tuple(shown.values()))
        rows = {}
        for key, _, _ in ROWS:
            rows[key] = {}
            for column, name in shown.items():
                value = theirs[name][corner][key]
                rows[key][column] = (abs(value) if key.startswith("standby") else value, "comparison")
        result[corner] = rows
    return result


def down_figures(characterised, compared, cell=DOWN):
    """Per corner, each figure of a down shifter as (value in SI units, name of its run)."""
    result = {}
    for corner, values in characterised[0].items():
        same_corner(corner, values, compared, (cell,))
        bench = compared[0][cell][corner]
        rows = {"tplh": (values["delay_rise"], "characterisation"), "tphl": (values["delay_fall"], "characterisation"),
                "dcd": (bench["dcd"], "comparison"), "threshold": (bench["threshold"], "comparison")}
        for key in ["energy_vdd_rise", "energy_vdd_fall", "energy_iovdd_rise", "energy_iovdd_fall"] + STANDBY:
            rows[key] = (values[key], "characterisation")
        result[corner] = rows
    return result


def window_share(characterised, compared, corner, cell=CELL):
    """Share of each edge's IOVDD charge that flows inside the contention window."""
    values, points = characterised[0][corner], characterised[1]
    bench = compared[0][cell][corner]
    vddio = values["vddio"]
    shares = {}
    for edge in EDGES:
        charge = values[f"energy_iovdd_{edge}"] / vddio
        if edge == "rise":
            charge += points["load_pf"] * 1e-12 * vddio
        shares[edge] = bench[f"iovdd_avg_{edge}"] * bench[f"window_{edge}"] / charge
    return shares


def bench_pair(limits, names, units, kind):
    """Two limit rows that one bench measures, each in its unit; a unit of None is a share of VDD."""
    first, second = (limit(limits, name) for name in names)
    for row, unit in ((first, units[0]), (second, units[1])):
        if row["unit"] != unit:
            wanted = "as a share of VDD" if unit is None else f"in {unit}"
            raise DatasheetError(f"row {row['name']} is given in {row['unit']}, not {wanted}")
    if first["bench"] != second["bench"]:
        raise DatasheetError(f"rows {first['name']} and {second['name']} name the benches {first['bench']} and "
                             f"{second['bench']}, not one {kind} bench")
    return first, second


def pad_limits(limits, cell):
    return bench_pair(limits, (f"{cell}_pad_delay", f"{cell}_pad_distortion"), ("ns", "ns"), "pad")


def pad_stretches(limits, names, bench, pad):
    """The stretch rows of the pad bench, each with the corners of the pad run that it names."""
    rows = []
    for name in names:
        row = limit(limits, name, stretch=True)
        if row["unit"] != "ns":
            raise DatasheetError(f"row {name} is given in {row['unit']}, not in ns")
        if row["bench"] != bench:
            raise DatasheetError(f"row {name} names the bench {row['bench']}, not the pad bench {bench}")
        if row["figure"] not in ("delay_ns", "distortion_ns"):
            raise DatasheetError(f"row {name} holds {row['figure']}, which the pad run does not give")
        missing = [corner for corner in row["corners"] or () if corner not in pad]
        if missing:
            raise DatasheetError(f"row {name} names {', '.join(missing)}, which the pad run does not have")
        rows.append(dict(row, bound=row["corners"] or list(pad)))
    return rows


def stretch_verdict(cell, rows, pad):
    """Where the pad run meets each stretch row and where it misses it, as a sentence."""
    def at(corners):
        return f"at the {joined(corners)} corner{'s' if len(corners) > 1 else ''}"

    clauses = []
    for row in rows:
        names = short_names(row["bound"])
        met = [names[corner] for corner in row["bound"] if pad[corner][row["figure"]] <= row["max"]]
        missed = [names[corner] for corner in row["bound"] if pad[corner][row["figure"]] > row["max"]]
        if met and missed:
            clauses.append(f"meets {row['name']} {at(met)} and misses it {at(missed)}")
        else:
            clauses.append(f"{'meets' if met else 'misses'} {row['name']} {at(met or missed)}")
    return f"By the pad run, {cell} {', and '.join(clauses)}."


def pad_table(ours, pad, kit_pads, corners, cell=CELL):
    """tpLH, tpHL, delay and distortion into the pad load of the cell and of each kit pad, in ns."""
    names = short_names(corners)
    kits = {}
    for name, found in kit_pads.items():
        kits[name] = {}
        for corner in corners:
            rising, falling = found[corner]["rise"] * 1e9, found[corner]["fall"] * 1e9
            kits[name][corner] = {"tplh_ns": rising, "tphl_ns": falling, "delay_ns": max(rising, falling),
                                  "distortion_ns": abs(falling - rising)}
    for corner in corners:
        if corner not in pad:
            raise DatasheetError(f"the pad run has no {cell} at {corner}")
        if any(not math.isclose(pad[corner][key], ours[corner][key], abs_tol=1e-9) for key in ("vdd", "vddio", "temp")):
            raise DatasheetError(f"the characterisation and pad runs disagree on the conditions of {corner}")
    rows = []
    for key, label in zip(PAD_FIGURES, ("tpLH", "tpHL", "delay", "distortion")):
        for name, values in ((cell, pad), *kits.items()):
            rows.append([label, name] + [f"{values[corner][key]:.3f}" for corner in corners] + ["ns"])
    return rst_table(["figure", "cell"] + [names[corner] for corner in corners] + ["unit"], rows)


@dataclass(frozen=True)
class Driver:
    """What the datasheet of an lsup cell says beyond its record and its runs: its circuit, the cause of its
    distortion, how its output stage meets the pad, the kit pads and stretch rows beside it in the pad load, and
    whether it gives the cell's area."""
    circuit: str
    edges: str
    sizing: str
    pads: tuple
    stretches: tuple = ()
    area: bool = False


DRIVERS = {
    "lsup_x1": Driver(
        circuit="An lv inverter makes A_N, two hv NMOS pull-downs driven by A and A_N fight a cross-coupled pair of "
                "hv PMOS loads on IOVDD, and an hv inverter drives Y from the latch node Y_N.",
        edges="The rising edge of {cell} is fast because the pull-down driven by A takes Y_N low directly. On the "
              "falling edge the opposite pull-down first takes the other latch node low, and only then can Y_N rise "
              "through its weak load PMOS, which sets tpHL and therefore the duty-cycle distortion. The wiring of "
              "the layout adds most to tpHL, because that weak PMOS also charges the wiring on Y_N.",
        sizing="Into the pad load the output inverter takes most of each delay. Its NMOS is sized so that the "
               "falling edge, which leaves the latch later, makes up the difference on the way to the pad.",
        pads=(PAD,)),
    "lsup_x4": Driver(
        circuit="An lv inverter makes A_N, two hv NMOS pull-downs driven by A and A_N fight a cross-coupled pair of "
                "hv PMOS loads on IOVDD, two hv inverters on IOVDD taper up from the latch node Y_N, and a wide hv "
                "inverter drives Y.",
        edges="The input inverter and the latch of {cell} are those of lsup_x1. The pull-down driven by A takes Y_N "
              "low directly, but Y_N rises only through its weak load PMOS once the opposite pull-down has taken the "
              "other latch node low. Three inversions later that slow edge is the falling edge of Y, which sets tpHL "
              "and therefore the duty-cycle distortion.",
        sizing="Into the pad load the output inverter takes most of each delay. The taper and the output inverter "
               "are skewed so that the falling edge, which leaves the latch later, makes up the difference on the "
               "way to the pad. Their sizing is described in the {cell} chapter, section Sizing into the pad.",
        pads=(PAD, "sg13g2_IOPadOut16mA"),
        stretches=("lsup_x4_pad_delay_16ma", "lsup_x4_pad_distortion_4ma"),
        area=True),
}


def driver(cell):
    if cell not in DRIVERS:
        raise DatasheetError(f"talshift.datasheet does not describe the circuit of {cell}")
    return DRIVERS[cell]


def kit_pad_note(cell, kit_pads):
    """The sentence under the pad table on where the figures of the kit pads come from."""
    transitions = sorted({found[f"transition_{edge}_ns"] for corners in kit_pads.values()
                          for found in corners.values() for edge in EDGES})
    pads = list(kit_pads)
    theirs = f"the {pads[0]} figures" if len(pads) == 1 else "those of the kit pads"
    text = (f"The {cell} figures are from the pad run, and {theirs} from the kit Liberty at {PAD_LOAD_PF:g} pF and "
            f"{' or '.join(f'{value:g}' for value in transitions)} ns.")
    for pad, corners in kit_pads.items():
        spans = sorted({found[f"loads_{edge}_pf"] for found in corners.values() for edge in EDGES
                        if len(found[f"loads_{edge}_pf"]) == 2})
        if spans:
            text += (f" The figures of {pad} are interpolated linearly between "
                     f"{' or '.join(f'{low:g} and {high:g}' for low, high in spans)} pF, because its tables have no "
                     f"{PAD_LOAD_PF:g} pF point.")
    return text


def pad_driver_limits(limits, cell):
    """The quiescent-current and output-ring rows of a cell whose Y meets a bond pad."""
    quiescent, rings = limit(limits, f"{cell}_iddq"), limit(limits, f"{cell}_rings")
    if quiescent["unit"] != "uA":
        raise DatasheetError(f"row {quiescent['name']} is given in {quiescent['unit']}, not in uA")
    return quiescent, rings


def quiescent_text(quiescent):
    return (f"The quiescent IOVDD current is bounded at {quiescent['max']:g} uA in each input state "
            f"{where_bound([quiescent])} by the sign-off bench {quiescent['bench']} (specification row "
            f"{quiescent['name']}).")


def rings_section(rings):
    return [
        heading("Output rings", "-"),
        "Because Y meets a bond pad, the devices that drive it carry the guard rings and isolators of the SG13G2 "
        "Layout Rules, section 7.2.1 (Latch-up Protection on Output Buffers). The kit's DRC does not check these "
        f"rings, so the project's ring check does. The sign-off bench {rings['bench']} finds every device whose "
        "drain is on Y and counts those whose ring or isolator is missing, broken or tied to the wrong net, and "
        f"specification row {rings['name']} " + (f"allows at most {rings['max']:g} of them." if rings["max"]
                                                  else "requires that count to be 0."),
        "",
    ]


def corner_study_section(cell):
    """The corner study's flip map and report, which ``make sweep`` writes and the datasheet takes as they are."""
    return [
        heading("Corner study", "-"),
        f"The corner study runs the flip criterion of the flip testbench on the extracted netlist of {cell} at "
        "every pairing of the kit's lv and hv MOS sections, at -40, 27 and 125 C and at two supply settings, with "
        "points beyond the rating and a mismatch run at the contention point (Characterisation chapter, section "
        "Corner study). The flip map and the report below come from the sweep run that the report's first line "
        "names.",
        "",
        f".. figure:: {cell}_flip_map.png",
        "",
        f"   Points of {cell} that flip, lv section by hv section, one panel per temperature (corner study run).",
        "",
        f".. include:: ../reports/sweep_{cell}.txt",
        "   :literal:",
        "",
    ]


def render(characterised, compared, pad, kit_pads, limits, sources, cell=CELL, size=None):
    ours, points, characterised_run = characterised
    _, compared_run, conditions = compared
    pad_corners, pad_points, pad_run = pad
    record, described = CELLS[cell], driver(cell)
    kit = record.kit
    table = figures(characterised, compared, cell)
    corners = list(ours)
    names = short_names(corners)
    typical = typical_corner(corners)
    share = window_share(characterised, compared, typical, cell)
    load_ff = points["load_pf"] * 1e3
    quiescent, rings = pad_driver_limits(limits, cell)
    delay, distortion = pad_limits(limits, cell)
    stretches = pad_stretches(limits, described.stretches, delay["bench"], pad_corners)
    if described.area and size is None:
        raise DatasheetError(f"the datasheet of {cell} gives its area, but no layout abstract was read")
    pads = list(kit_pads)

    if kit:
        beside = [
            f"Every figure of {cell} is simulated on its extracted netlist unless a table names its schematic. The "
            f"kit's level shifter {kit} stands beside it at {load_ff:g} fF, read in place from the kit's sg13g2_io "
            "netlist and simulated by the same testbench. The kit's netlist has no wiring capacitance, which is why "
            f"the table of characteristics also gives {cell} simulated on its schematic netlist in the same run.",
        ]
        introduction = [
            f"The table sets {cell} on its schematic and on its extracted netlist beside {kit}. The schematic column "
            "is the one that compares with the kit's netlist, and the extracted column adds the wiring of the layout.",
            "",
        ]
    else:
        beside = [
            f"Every figure of {cell} is simulated on its extracted netlist. No kit cell stands beside it at "
            f"{load_ff:g} fF. In the pad load it stands beside the kit's output pads (section Pad load).",
        ]
        introduction = []
    runs = [["characterisation", characterised_run], ["comparison", compared_run], ["pad", pad_run]]
    if described.area:
        runs.append(["layout", f"the layout abstract build/lef/{cell}.lef, from talshift layout"])
    runs.append(["kit Liberty", "the kit's sg13g2_io Liberty library of the same corner"])
    if len(pads) == 1:
        kit_pad = (f"Beside {cell} stands the kit's output pad {pads[0]}, which contains its own level shifter and "
                   "output driver. Its cell_rise and cell_fall from c2p to pad are read from the kit's sg13g2_io "
                   "Liberty library of the same corner name at the smallest input transition of its tables, and its "
                   "delay and distortion are formed from them in the same way.")
    else:
        kit_pad = (f"Beside {cell} stand the kit's output pads {joined(pads)}, each of which contains its own level "
                   "shifter and output driver. Their cell_rise and cell_fall from c2p to pad are read from the kit's "
                   "sg13g2_io Liberty library of the same corner name at the smallest input transition of their "
                   "tables, and their delay and distortion are formed from them in the same way.")

    parts = [
        generated(sources),
        "",
        heading(f"{cell} datasheet", "="),
        f"{cell} is a DCVS level shifter with Y = {record.function}. It takes A from the core supply VDD (1.2 V) to "
        f"Y on the pad supply IOVDD (3.3 V). {described.circuit} The circuit and its device sizes are described in "
        f"the {cell} chapter, section Circuit.",
        "",
        *beside,
        "",
        heading("Ports", "-"),
        port_table(cell, ours[typical]),
        heading("Conditions", "-"),
        conditions_table(ours, conditions),
        "Delays run from 50% of VDD at A to 50% of IOVDD at Y. The input is a straight ramp whose slew is "
        f"given from 20% to 80%. Unless stated otherwise, Y carries {load_ff:g} fF and the input slew is "
        f"{points['slew_ns']:g} ns, which is a point of the characterisation grid, so no figure is interpolated.",
        "",
        "The duty-cycle distortion is tpHL minus tpLH, so it is positive when the falling edge is the slower one. "
        "The contention current is the current drawn from IOVDD from the moment A crosses 50% of VDD until Y has "
        "completed 90% of its swing (0.9 IOVDD on a rising edge, 0.1 IOVDD on a falling one). The average is the "
        "charge drawn in that window divided by its length, and the peak is the largest magnitude inside it. "
        "Standby currents are DC operating points with A held at 0 V or at VDD, and their magnitude is given.",
        "",
        heading("Runs", "-"),
        "The figures come from the runs below, and the note under each table names the runs of its figures.",
        "",
        rst_table(["run", "source"], runs),
        heading("Characteristics", "-"),
        *introduction,
        *figure_table(table, corners, ROWS, tuple(columns(cell))),
        heading("Edges and contention", "-"),
        described.edges.format(cell=cell),
        "",
        f"The contention window does not hold all of an edge's IOVDD charge. At the {names[typical]} corner, the "
        f"window holds {share['rise'] * 100:.0f}% of the charge of the rising edge and {share['fall'] * 100:.0f}% "
        "of the falling edge, against the charge of the whole edge from the characterisation run (its internal "
        "energy over IOVDD, plus the load's charge on the rising edge). The rest flows after Y has switched, while "
        "the latch completes its transition through the weak loads.",
        "",
        quiescent_text(quiescent),
        "",
        heading("Delay against load", "-"),
        f".. figure:: {cell}_delay.png",
        "",
        f"   Delay from A to Y against the load on Y at an input slew of {points['slew_ns']:g} ns, rising and "
        "falling, at each corner (characterisation run).",
        "",
        heading("Pad load", "-"),
        f"Y lies under the ``pad`` pin of ``sg13g2_IOPadAnalog``, so an abutted {cell} drives a bond pad. The pad "
        "load is the capacitance of the pad node plus 10 pF for package and board, and the value of the pad node "
        "is given in the Characterisation chapter, section Pad load. The pad run measures the pad node once and "
        f"drives the extracted netlist into the whole load of {pad_points['load_pf']:.1f} pF at each corner, with "
        f"A ramped from 0 V to VDD in {pad_points['ramp_ns']:g} ns. The delay is the larger of tpLH and tpHL, and "
        "the distortion is the magnitude of tpHL minus tpLH.",
        "",
        kit_pad,
        "",
        pad_table(ours, pad_corners, kit_pads, corners, cell),
        kit_pad_note(cell, kit_pads),
        "",
        described.sizing.format(cell=cell),
        "",
        f"The sign-off bench {delay['bench']} measures the same delay and distortion with the same testbench "
        f"{where_bound([delay, distortion])} and holds them to the limits below.",
        "",
        rst_table(["figure", "limit", "specification row"],
                  [["delay", f"{delay['max']:g} ns", delay["name"]],
                   ["distortion", f"{distortion['max']:g} ns", distortion["name"]]]),
    ]
    if stretches:
        parts += [
            "The specification also sets the stretch rows below, which sign-off prints but does not judge. "
            + stretch_verdict(cell, stretches, pad_corners),
            "",
            rst_table(["figure", "target", "corners", "specification row"],
                      [[row["figure"].removesuffix("_ns"), f"{row['max']:g} ns",
                        "all" if not row["corners"] else joined(list(short_names(row["corners"]).values())),
                        row["name"]] for row in stretches]),
        ]
    parts += [
        *rings_section(rings),
        *corner_study_section(cell),
    ]
    if described.area:
        width, height = size
        parts += [
            heading("Area", "-"),
            rst_table(["cell", "width (um)", "height (um)", "area (um2)"],
                      [[cell, f"{width:g}", f"{height:g}", f"{width * height:g}"]]),
            f"The size is from the layout run. {cell} is a slice of the pad ring, one pad pitch wide, and carries "
            "the IOVDD, VDD and VSS tracks across that whole width.",
            "",
        ]
    return "\n".join(parts)


def render_down(characterised, compared, sources, cell=DOWN):
    ours, points, characterised_run = characterised
    _, compared_run, conditions = compared
    table = down_figures(characterised, compared, cell)
    corners = list(ours)
    names = short_names(corners)
    typical = typical_corner(corners)
    load_ff = points["load_pf"] * 1e3

    parts = [
        generated(sources),
        "",
        heading(f"{cell} datasheet", "="),
        f"{cell} is a level shifter with Y = A. It takes A from the pad supply IOVDD (3.3 V) down to Y on the "
        "core supply VDD (1.2 V). A thick-oxide inverter on VDD makes A_N, and an lv inverter on VDD drives Y. "
        "A has its pin under the ``padres`` pin of ``sg13g2_IOPadAnalog``, so the cell reads the pad through the "
        f"pad's series resistor. The circuit and its device sizes are described in the {cell} chapter, section "
        "Circuit.",
        "",
        f"Every figure of {cell} is simulated on its extracted netlist. The kit's down shifter {DOWN_KIT} is "
        "not shown beside it, because the dantenna diode of its secondary protection makes ngspice abort the "
        "transient of the same testbench at every corner (timestep too small).",
        "",
        heading("Ports", "-"),
        port_table(cell, ours[typical]),
        heading("Conditions", "-"),
        conditions_table(ours, conditions),
        "Delays run from 50% of IOVDD at A to 50% of VDD at Y. The input is a straight ramp from 0 V to IOVDD "
        f"whose slew is given from 20% to 80%. Unless stated otherwise, Y carries {load_ff:g} fF and the input "
        f"slew is {points['slew_ns']:g} ns, which is a point of the characterisation grid, so no figure is "
        "interpolated.",
        "",
        "The duty-cycle distortion is tpHL minus tpLH, so it is positive when the falling edge is the slower one. "
        "The input threshold is the voltage of A at which Y crosses 50% of VDD in a DC sweep. The internal energy "
        "of an edge is the energy drawn from a supply from just before that edge to just before the next, less "
        "the leakage over that time and, for VDD on a rising edge, less the energy that charges the load. "
        "Standby currents are DC operating points with A held at 0 V or at IOVDD, and their magnitude is given.",
        "",
        heading("Runs", "-"),
        "The figures come from the runs below, and the note under each table names the runs of its figures.",
        "",
        rst_table(["run", "source"], [["characterisation", characterised_run], ["comparison", compared_run]]),
        heading("Characteristics", "-"),
        *figure_table({corner: {key: {cell: pair} for key, pair in rows.items()} for corner, rows in table.items()},
                      corners, DOWN_ROWS, (cell,)),
    ]

    # threshold share of the distortion at the datasheet slew
    vddio = ours[typical]["vddio"]
    threshold, dcd = table[typical]["threshold"][0], table[typical]["dcd"][0]
    if not 0 < threshold < vddio / 2:
        raise DatasheetError(f"the input threshold at {typical} is {threshold:.3g} V, not between 0 V and 50% of "
                             "IOVDD")
    early = (vddio / 2 - threshold) / vddio * points["slew_ns"] * 1e-9 / 0.6
    parts += [
        heading("Duty-cycle distortion", "-"),
        "The input threshold lies near VDD/2, well below the 50% point of the IOVDD swing from which the delays "
        f"are measured, so a rising input reaches it early and a falling input late. At the {names[typical]} "
        f"corner the threshold is {threshold:.3f} V, and a {points['slew_ns']:g} ns input ramp crosses it "
        f"{show(early, 'ns')} ns before its 50% point on a rising edge and as long after it on a falling edge. "
        f"That accounts for {show(2 * early, 'ns')} ns of the {show(dcd, 'ns')} ns of duty-cycle distortion. The "
        "rest comes from the input inverter, whose hv NMOS pulls A_N low with the full IOVDD swing on its gate "
        "while its hv PMOS pulls A_N high with no more than VDD of gate drive.",
        "",
        "The threshold's share grows with the input slew. The table gives both delays and the distortion at "
        f"every input slew of the characterisation grid, with Y at {load_ff:g} fF.",
        "",
    ]
    rows, worst = [], None
    for corner in corners:
        for slew, rise, fall in sorted(ours[corner]["slew_delays"]):
            rows.append([names[corner], f"{slew:g}", show(rise, "ns"), show(fall, "ns"), show(fall - rise, "ns")])
            if worst is None or fall - rise > worst[0]:
                worst = (fall - rise, corner, slew)
    parts.append(rst_table(["corner", "input slew (ns)", "tpLH (ns)", "tpHL (ns)", "distortion (ns)"], rows))
    text = (f"Every figure is from the characterisation run. The largest distortion of the grid is "
            f"{show(worst[0], 'ns')} ns, at the {names[worst[1]]} corner with a {worst[2]:g} ns input.")
    if any(rise < 0 for corner in corners for _, rise, _ in ours[corner]["slew_delays"]):
        text += " A negative tpLH means that Y has risen before A reaches 50% of IOVDD."
    parts += [text, ""]

    energy = table[typical]["energy_vdd_rise"][0] + table[typical]["energy_vdd_fall"][0]
    parts += [
        heading("Supplies", "-"),
        f"IOVDD reaches no device of {cell} and passes over the cell as a supply track only. Its standby current "
        "is therefore zero, and its internal energy is the charge of the wiring capacitance between A and the "
        "IOVDD track, drawn on a falling edge of A and returned on a rising one. The VDD energy of a rising edge "
        "is negative for a similar reason, because A couples charge into VDD through the gate of the input PMOS "
        "and the wiring, and the falling edge draws it back. Only the sum of both edges, "
        f"{show(energy, 'fJ')} fJ from VDD at the {names[typical]} corner, is the internal energy of a full cycle.",
        "",
        heading("Delay against load", "-"),
        f".. figure:: {cell}_delay.png",
        "",
        f"   Delay from A to Y against the load on Y at an input slew of {points['slew_ns']:g} ns, rising and "
        "falling, at each corner (characterisation run).",
        "",
    ]
    return "\n".join(parts)

# isolation cells

PINS = {"A": "a", "ISO": "iso"}
GATE_LABELS = {"!A & !ISO": ("a0_iso0", "A low, ISO low"), "!A & ISO": ("a0_iso1", "A low, ISO high"),
               "A & !ISO": ("a1_iso0", "A high, ISO low"), "A & ISO": ("a1_iso1", "A high, ISO high")}
GATE_ROWS = ([(f"{delay}_{pin}", f"{name} to Y, {label}", "ns") for name, pin in PINS.items()
              for delay, label in (("tplh", "tpLH"), ("tphl", "tpHL"))]
             + [("dcd_a", "A to Y, duty-cycle distortion", "ns")]
             + [(f"energy_vdd_{edge}_{pin}", f"VDD internal energy, {name} to Y, Y {moving}", "fJ")
                for name, pin in PINS.items() for edge, moving in zip(EDGES, ("rising", "falling"))]
             + [(f"standby_vdd_{key}", f"VDD standby current, {label}", "pA") for key, label in GATE_LABELS.values()])
GATE_COMPARED = [key for key, _, _ in GATE_ROWS]
CHARACTERISED_ROWS = [key for key in GATE_COMPARED if key != "dcd_a"]

# IOVDD reaches no device of an isolation cell, so any standby current above this is a leak in the netlist
IOVDD_STANDBY_LIMIT = 1e-15

COMPARISONS = {
    "iso_lo_x1": "The A arc passes two stages in both cells. The ISO arc of {cell} passes three (the ISO inverter, "
                 "the NAND and the output inverter), while the A input of {kit} drives the NOR that makes Y "
                 "directly. The ISO arc of {cell} is therefore the slower one and draws the most energy per edge. "
                 "ISO is inverted first so that A and ISO_N form the series NMOS stack that opens while ISO is high.",
    "iso_hi_x1": "{cell} and {kit} have the same structure, a NOR2 followed by an output inverter, so their delays "
                 "and energies are close. {cell} places ISO at the VDD end of the series PMOS stack, so that the "
                 "stack opens while ISO is high.",
}
KIT_FUNCTIONS = {"sg13g2_nor2b_1": "!(A+!B_N)", "sg13g2_or2_1": "(A+B)"}


def state_labels(cell):
    """The key and the label of each input state of a cell, by its Liberty when (a0_iso1, "A low, ISO high")."""
    return {when: ("_".join(f"{pin.lower()}{level}" for pin, level in levels.items()),
                   ", ".join(f"{pin} {'high' if level else 'low'}" for pin, level in levels.items()))
            for when, levels in input_states(cell).items()}


def gate_characterised_figures(path, cell):
    """The figures of a cell with an arc from each of several inputs from its characterisation: the delays and
    VDD energies of each arc at the datasheet's slew and load, and the standby currents of each input state."""
    data = read_json(path)
    where = str(path)
    slews, loads = grid(data, "slews_ns", where), grid(data, "loads_pf", where)
    shape = (len(slews), len(loads))
    slew, load = grid_index(slews, SLEW_NS, "input slew (ns)"), grid_index(loads, LOAD_PF, "load (pF)")
    run = f"talshift.characterise in make, on build/extracted/{cell}.spice"

    corners = {}
    for name, corner in field(data, "corners", where).items():
        at = f"{where}: {name}"
        values = {key: number(field(corner, key, at), f"{at}: {key}") for key in ("vdd", "vddio", "temp")}
        arcs = field(corner, "arcs", at)
        for timing in CELLS[cell].arcs:
            pin, sense = timing.pin, timing.polarity
            arc = field(arcs, pin, f"{at}: arcs")
            found = field(arc, "sense", f"{at}: arc {pin}")
            if found != sense:
                raise DatasheetError(f"{at}: arc {pin} is {found}, {cell} needs it {sense}")
            for key in ("delay_rise", "delay_fall", "energy_vdd_rise", "energy_vdd_fall"):
                value = table_point(field(arc, key, f"{at}: arc {pin}"), slew, load, f"{at}: arc {pin} {key}", shape)
                name_of = {"delay_rise": "tplh", "delay_fall": "tphl"}.get(key, key)
                values[f"{name_of}_{pin.lower()}"] = value
        leakage = field(corner, "leakage", at)
        for state, (key, _) in state_labels(cell).items():
            powers = field(leakage, state, f"{at}: leakage")
            for supply, volts in (("VDD", values["vdd"]), ("IOVDD", values["vddio"])):
                power = number(field(powers, supply, f"{at}: leakage {state}"), f"{at}: leakage {state} {supply}")
                values[f"standby_{supply.lower()}_{key}"] = abs(power) / volts
        corners[name] = values
    if not corners:
        raise DatasheetError(f"{where} has no corner")
    return corners, {"load_pf": loads[load], "slew_ns": slews[slew]}, run


def gate_compared_figures(path, cell):
    data = read_json(path)
    where = str(path)
    for key, wanted in (("load_pf", LOAD_PF), ("slew_ns", SLEW_NS)):
        value = number(field(data, key, where), f"{where}: {key}")
        if not math.isclose(value, wanted, rel_tol=1e-6):
            raise DatasheetError(f"{where}: {key} is {value:g}, the datasheet is written at {wanted:g}")
    run = f"benches/compare.py --cell {cell} in make, on the same netlist and the kit's sg13g2_stdcell netlist"
    corners = {}
    for corner, values in field(data, "corners", where).items():
        at = f"{where}: corners: {corner}"
        corners[corner] = {key: number(field(values, key, at), f"{at}: {key}") for key in ("vdd", "vddio", "temp")}
        corners[corner]["process"] = str(field(values, "process", at))
    cells = {}
    for name in (cell, CELLS[cell].kit):
        cells[name] = {}
        for corner, values in field(field(data, "cells", where), name, where).items():
            at = f"{where}: {name} at {corner}"
            cells[name][corner] = {key: number(field(values, key, at), f"{at}: {key}") for key in GATE_COMPARED}
    return cells, run, corners


def gate_figures(characterised, compared, cell):
    """Per corner, each figure of the cell and of its kit gate as (value in SI units, name of its run)."""
    kit = CELLS[cell].kit
    result = {}
    for corner, values in characterised[0].items():
        same_corner(corner, values, compared, (cell, kit))
        for state, (key, _) in GATE_LABELS.items():
            current = values[f"standby_iovdd_{key}"]
            if current > IOVDD_STANDBY_LIMIT:
                raise DatasheetError(f"{cell} draws {current:.3g} A from IOVDD with {state} at {corner}, "
                                     f"more than {IOVDD_STANDBY_LIMIT:g} A, but no device of it is on IOVDD")
        bench, theirs = compared[0][cell][corner], compared[0][kit][corner]
        rows = {}
        for key in GATE_COMPARED:
            ours = (bench[key], "comparison") if key == "dcd_a" else (values[key], "characterisation")
            value = abs(theirs[key]) if key.startswith("standby") else theirs[key]
            rows[key] = {cell: ours, kit: (value, "comparison")}
        result[corner] = rows
    return result


def liberty_area(path, cell):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise DatasheetError(f"{path} cannot be read as Liberty ({str(error)[:80]})") from None
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise DatasheetError(f"{path}: {len(groups)} groups for cell {cell}, not one")
    area = groups[0].get("area")
    if area is None:
        raise DatasheetError(f"{path}: cell {cell} has no area")
    try:
        return number(float(area), f"{path}: area of {cell}")
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: area of {cell} is not a number: {area!r}") from None


def lef_size(path, cell):
    """Width and height of a macro in um, from its SIZE statement."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text()
    macro = re.search(rf"(?ms)^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text)
    if not macro:
        raise DatasheetError(f"{path} has no macro {cell}")
    sizes = re.findall(r"(?m)^\s*SIZE\b(.*)$", macro[1])
    if len(sizes) != 1:
        raise DatasheetError(f"{path}: macro {cell} has {len(sizes)} SIZE statements, not one")
    found = re.fullmatch(r"\s*(\S+)\s+BY\s+(\S+)\s*;\s*", sizes[0])
    try:
        width, height = float(found[1]), float(found[2])
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: SIZE of {cell} cannot be read: {sizes[0].strip()}") from None
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise DatasheetError(f"{path}: SIZE of {cell} is {width:g} by {height:g}")
    return width, height


def clamp_limits(limits, cell):
    return bench_pair(limits, (f"{cell}_clamp_level", f"{cell}_clamp_current"), (None, "uA"), "clamp")


def render_gate(cell, characterised, compared, areas, limits, sources):
    ours, points, characterised_run = characterised
    _, compared_run, conditions = compared
    record = CELLS[cell]
    kit = record.kit
    table = gate_figures(characterised, compared, cell)
    corners = list(ours)
    load_ff = points["load_pf"] * 1e3
    level, current = clamp_limits(limits, cell)
    sense = {arc.pin: arc.polarity for arc in record.arcs}["ISO"]
    function = f"Y = {record.function}"
    pins = sorted(((pin, port) for pin, port in record.kit_pins.items() if port in record.signals),
                  key=lambda pair: record.signals[pair[1]] != "INPUT")
    (width, height), kit_area = areas

    if cell == "iso_lo_x1":
        circuit = ("An inverter on ISO makes ISO_N, a NAND2 of A and ISO_N makes Y_N, and an output inverter drives "
                   "Y. While ISO is high the ISO_N device of the NAND's series NMOS stack is off, so Y_N is held at "
                   "VDD and Y low.")
    else:
        circuit = ("A NOR2 of A and ISO makes Y_N, and an output inverter drives Y. While ISO is high the ISO device "
                   "at the VDD end of the NOR's series PMOS stack is off, so Y_N is held at VSS and Y high.")
    if sense == "negative":
        iso_edges = ("The ISO arc is negative, so its tpLH is measured from the falling edge of ISO and its tpHL "
                     "from the rising edge, with A held at VDD.")
    else:
        iso_edges = ("The ISO arc is positive, so its tpLH is measured from the rising edge of ISO and its tpHL "
                     "from the falling edge, with A held at 0 V.")

    parts = [
        generated(sources),
        "",
        heading(f"{cell} datasheet", "="),
        f"{cell} is an isolation cell with {function}. It clamps a signal that enters the core from a "
        f"domain that may be off, and all its signal pins are at VDD level (1.2 V). {circuit} The circuit and its "
        f"device sizes are described in the {cell} chapter, section Circuit.",
        "",
        f"Every figure of {cell} is simulated on its extracted netlist. The kit's standard cell of the same "
        f"function, {kit}, stands beside it. It is read from the kit's sg13g2_stdcell netlist, which is a "
        "schematic netlist without wiring capacitance, and simulated by the same testbench with its pins "
        "connected as follows.",
        "",
        rst_table([f"{kit} pin", "testbench signal"], [[pin, port] for pin, port in pins]),
        f"Its Liberty function {KIT_FUNCTIONS[kit]} then gives {function}.",
        "",
        heading("Ports", "-"),
        port_table(cell, ours[typical_corner(corners)]),
        heading("Conditions", "-"),
        conditions_table(ours, conditions),
        "Delays run from 50% of VDD at the switching input to 50% of VDD at Y. The input is a straight ramp "
        f"whose slew is given from 20% to 80%. Y carries {load_ff:g} fF and the input slew is "
        f"{points['slew_ns']:g} ns, which is a point of the characterisation grid, so no figure is interpolated. "
        f"The A arc is measured with ISO held at 0 V. {iso_edges}",
        "",
        "The duty-cycle distortion of the A arc is tpHL minus tpLH, so it is positive when the falling edge is "
        "the slower one. The internal energy of an edge is the energy drawn from VDD from just before that edge "
        "to just before the next, less the leakage over that time and, on a rising Y, less the energy that "
        "charges the load. Standby currents are DC operating points in each of the four input states, and their "
        "magnitude is given.",
        "",
        heading("Runs", "-"),
        "The figures come from the runs below, and the note under each table names the runs of its figures.",
        "",
        rst_table(["run", "source"], [["characterisation", characterised_run], ["comparison", compared_run],
                                      ["layout", f"the layout abstract build/lef/{cell}.lef, from talshift layout"],
                                      ["kit Liberty", "the kit's sg13g2_stdcell Liberty library, typical corner"]]),
        heading("Characteristics", "-"),
        *figure_table(table, corners, GATE_ROWS, (cell, kit)),
        heading("Comparison with the kit cell", "-"),
        COMPARISONS[cell].format(cell=cell, kit=kit),
        "",
        heading("Isolation", "-"),
        f"While ISO is asserted, Y holds its clamp value ({'low' if sense == 'negative' else 'high'}) whatever A "
        "does, including a floating A anywhere between the rails. The delays above do not show how well it "
        f"holds, so the sign-off bench {level['bench']} measures it with ISO asserted and A at 0 V, VDD/2 and "
        f"VDD, {where_bound([level, current])}, against the limits below.",
        "",
        rst_table(["figure", "limit", "specification row"],
                  [["distance of Y from its clamp value", f"{level['max'] * 100:g}% of VDD", level["name"]],
                   ["current drawn from VDD or IOVDD", f"{current['max']:g} uA", current["name"]]]),
        f"IOVDD reaches no device of {cell} and passes over the cell as a supply track only. Its standby current "
        "is below 1 fA in every input state at every corner (characterisation run).",
        "",
        heading("Area", "-"),
        rst_table(["cell", "width (um)", "height (um)", "area (um2)"],
                  [[cell, f"{width:g}", f"{height:g}", f"{width * height:g}"], [kit, "", "", f"{kit_area:g}"]]),
        f"The size of {cell} is from the layout run, and the area of {kit} from the kit Liberty.",
        "",
        f"{cell} is a slice of the pad ring. It is one pad pitch wide and carries the IOVDD, VDD and VSS tracks "
        f"across that whole width, and its devices occupy a small part of it at the core edge. {kit} is placed in "
        "a core row and takes its supplies from the rails of the row, so its area is that of its devices and "
        f"their wiring only. That is why {cell} is {width * height / kit_area:.0f} times larger.",
        "",
        heading("Delay against load", "-"),
        f".. figure:: {cell}_delay.png",
        "",
        f"   Delay from A and from ISO to Y against the load on Y at an input slew of {points['slew_ns']:g} ns, "
        "rising and falling, at each corner (characterisation run).",
        "",
    ]
    return "\n".join(parts)


# level shifters with an enable

@dataclass(frozen=True)
class Enabled:
    """What the datasheet of an enabled shifter says beyond its record and its runs: its circuit, the cause of
    its distortion and how its power-on clamp holds Y."""
    circuit: str
    edges: str
    clamp: str


ENABLED = {
    "lsup_en_x1": Enabled(
        circuit="An lv NAND of A and EN makes D_N, and an lv inverter makes D from it. Two hv NMOS pull-downs "
                "driven by D and D_N fight a cross-coupled pair of hv PMOS loads on IOVDD, and an hv inverter drives "
                "Y from the latch node Y_N. The pull-down driven by D reaches Y_N through the opener, an hv NMOS "
                "whose gate is POC_N, which an hv inverter on IOVDD makes from POC.",
        edges="Both arcs pass the lv NAND and then the same latch, so they differ only in the NAND input that "
              "switches. The rising edge of Y is fast because the pull-down driven by D takes Y_N low directly "
              "through the opener. On the falling edge the pull-down driven by D_N first takes the other latch node "
              "LATCH low, and only then can Y_N rise through its weak load PMOS, which sets tpHL and therefore the "
              "duty-cycle distortion.",
        clamp="While POC is high, POC_N turns the opener off and the clamp, an hv NMOS on LATCH, holds LATCH low, "
              "so the load PMOS on Y_N is on and Y is held {level}. Neither device depends on the lv input stage, "
              "which is unpowered while VDD is at 0 V, so Y stays {level} with VDD at 0 V and A floating."),
}
CONTENTION = [row for row in ROWS if row[0].startswith("iovdd_")]


def enabled(cell):
    if cell not in ENABLED:
        raise DatasheetError(f"talshift.datasheet does not describe the circuit of {cell}")
    return ENABLED[cell]


def enabled_rows(cell):
    """Both delays of each arc, the distortion and contention current of the A arc, and the standby current of
    each supply in each input state."""
    rows = [(f"{delay}_{arc.pin.lower()}", f"{arc.pin} to Y, {label}", "ns") for arc in CELLS[cell].arcs
            for delay, label in (("tplh", "tpLH"), ("tphl", "tpHL"))]
    rows += [("dcd_a", "A to Y, duty-cycle distortion", "ns")] + CONTENTION
    rows += [(f"standby_{supply.lower()}_{key}", f"{supply} standby current, {label}", "pA") for supply in SUPPLIES
             for key, label in state_labels(cell).values()]
    return rows


def enabled_figures(characterised, compared, cell):
    """Per corner, each figure of an enabled shifter as (value in SI units, name of its run)."""
    result = {}
    for corner, values in characterised[0].items():
        same_corner(corner, values, compared, (cell,))
        bench = compared[0][cell][corner]
        rows = {}
        for key, _, _ in enabled_rows(cell):
            if key.startswith("iovdd_"):
                rows[key] = (bench[key], "comparison")
            elif key == "dcd_a":
                rows[key] = (values["tphl_a"] - values["tplh_a"], "characterisation")
            else:
                rows[key] = (values[key], "characterisation")
        result[corner] = {key: {cell: pair} for key, pair in rows.items()}
    return result


def held_text(arcs):
    """How each arc holds the other inputs, as a sentence."""
    def level(share):
        return {0.0: "0 V", 1.0: "VDD"}.get(share, f"{share:g} of VDD")

    held = [(arc.pin, joined([f"{pin} held at {level(share)}" for pin, share in arc.held])) for arc in arcs
            if arc.held]
    if not held:
        return ""
    (first, levels), *rest = held
    clauses = [f"The {first} arc is measured with {levels}"] + [f"the {pin} arc with {text}" for pin, text in rest]
    return joined(clauses) + "."


def poc_level(cell):
    holds = CELLS[cell].poc_holds
    if holds not in (0.0, 1.0):
        raise DatasheetError(f"talshift.cells gives {cell} no level that POC holds Y at (poc_holds {holds!r})")
    return "high" if holds else "low"


def render_enabled(cell, characterised, compared, limits, sources):
    ours, points, characterised_run = characterised
    _, compared_run, conditions = compared
    record, described = CELLS[cell], enabled(cell)
    if any(arc.polarity != "positive" for arc in record.arcs):
        raise DatasheetError(f"{cell} has a negative arc, which the datasheet of an enabled shifter does not describe")
    table = enabled_figures(characterised, compared, cell)
    corners = list(ours)
    load_ff = points["load_pf"] * 1e3
    level, current = clamp_limits(limits, cell)
    quiescent, rings = pad_driver_limits(limits, cell)
    holds = poc_level(cell)
    rail = "IOVDD" if "Y" in record.iovdd_pins else "VDD"
    pins = [arc.pin for arc in record.arcs]
    others = joined([pin for pin in pins if pin != "A"])

    parts = [
        generated(sources),
        "",
        heading(f"{cell} datasheet", "="),
        f"{cell} is a DCVS level shifter with Y = {record.function}. It takes A, gated by its enable {others}, from "
        f"the core supply VDD (1.2 V) to Y on the pad supply IOVDD (3.3 V), and holds Y {holds} while POC is high. "
        f"{described.circuit} The circuit and its device sizes are described in the {cell} chapter, section Circuit.",
        "",
        f"Every figure of {cell} is simulated on its extracted netlist. {cell} has no kit cell beside it, so the "
        "table of characteristics has no kit column.",
        "",
        heading("Ports", "-"),
        port_table(cell, ours[typical_corner(corners)]),
        heading("Conditions", "-"),
        conditions_table(ours, conditions),
        " ".join(sentence for sentence in (
            "Delays run from 50% of VDD at the switching input to 50% of IOVDD at Y. The input is a straight ramp "
            f"whose slew is given from 20% to 80%. Y carries {load_ff:g} fF and the input slew is "
            f"{points['slew_ns']:g} ns, which is a point of the characterisation grid, so no figure is interpolated.",
            held_text(record.arcs),
            "Every arc is positive, so its tpLH is measured from the rising edge of its input and its tpHL from the "
            "falling edge.") if sentence),
        "",
        "The duty-cycle distortion of the A arc is tpHL minus tpLH, so it is positive when the falling edge is the "
        "slower one. The contention current is the current drawn from IOVDD on each edge of A, from the moment A "
        "crosses 50% of VDD until Y has completed 90% of its swing (0.9 IOVDD on a rising edge, 0.1 IOVDD "
        "on a falling one). The average is the charge drawn in that window divided by its length, and the peak is "
        "the largest magnitude inside it. Standby currents are DC operating points in every input state with POC "
        "at 0 V, and their magnitude is given.",
        "",
        heading("Runs", "-"),
        "The figures come from the runs below, and the note under the table names the runs of its figures.",
        "",
        rst_table(["run", "source"], [["characterisation", characterised_run], ["comparison", compared_run]]),
        heading("Characteristics", "-"),
        *figure_table(table, corners, enabled_rows(cell), (cell,)),
        heading("Edges", "-"),
        described.edges,
        "",
        quiescent_text(quiescent),
        "",
        heading("Power-on clamp", "-"),
        described.clamp.format(level=holds),
        "",
        f"The delays above do not show how well Y holds, so the sign-off bench {level['bench']} measures it with "
        "POC high and VDD at 0 V (A floating), with POC high and A at 0 V and at VDD, and with EN low, "
        f"{where_bound([level, current])}, against the limits below.",
        "",
        rst_table(["figure", "limit", "specification row"],
                  [["distance of Y from its clamp value", f"{level['max'] * 100:g}% of {rail}", level["name"]],
                   ["current drawn from VDD or IOVDD", f"{current['max']:g} uA", current["name"]]]),
        heading("Delay against load", "-"),
        f".. figure:: {cell}_delay.png",
        "",
        f"   Delay {joined([f'from {pin}' for pin in pins])} to Y against the load on Y at an input slew of "
        f"{points['slew_ns']:g} ns, rising and falling, at each corner (characterisation run).",
        "",
        *rings_section(rings),
        *corner_study_section(cell),
    ]
    return "\n".join(parts)


# passive slices

SLICES = {
    "pitch_filler": "It is the frame alone and fills a pad pitch where no other slice stands.",
    "tap_slice": "It is the frame with a substrate tie along the middle of the two bands that hold the NMOS devices "
                 "of other slices, joined to the VSS rail by Metal1 bars at both ends and in the middle. Placed "
                 "between two slices with devices, it ties their bands across the abutment.",
    "spacer": "It is the frame one io site wide and fills the gaps of a ring that are not a pad pitch. Two via "
              "stacks do not fit in that width, and each supply has one via in the middle of the slice instead.",
    "iovdd_feed": "It stands under an sg13g2_IOPadAnalog whose pad is bonded to 3.3 V and joins the pad's pad pin "
                  "to the IOVDD track, which it feeds in both directions. The join is sized for 8 mA, the 4 mA "
                  "rating of the track in each direction.",
    "poc_feed": "It stands under an sg13g2_IOPadAnalog and joins the pad's padres pin to the POC track, so the pad "
                "drives POC for the slices on both sides.",
}
CURRENTS = [("iovdd", "IOVDD current"), ("vdd", "VDD current"), ("poc", "POC current")]


def slice_text(cell):
    if cell not in SLICES:
        raise DatasheetError(f"talshift.datasheet does not describe the slice {cell}")
    return SLICES[cell]


def corners_of(data, where):
    found = field(data, "corners", where)
    if not isinstance(found, dict) or not found:
        raise DatasheetError(f"{where} has no corner")
    return found


def passive_currents(path, cell):
    """The supply currents of a passive slice at each corner from the make run of its bench, in A."""
    data = read_json(path)
    where = str(path)
    if field(data, "cell", where) != cell:
        raise DatasheetError(f"{where} is the supply run of {data['cell']}, not of {cell}")
    netlist = field(data, "netlist", where)
    if not isinstance(netlist, str) or not netlist:
        raise DatasheetError(f"{where}: netlist is not a file name: {netlist!r}")
    corners = {}
    for name, values in corners_of(data, where).items():
        at = f"{where}: {name}"
        corners[name] = {key: number(field(values, key, at), f"{at}: {key}") for key in ("vdd", "vddio", "temp")}
        corners[name]["process"] = str(field(values, "process", at))
        for supply, _ in CURRENTS:
            key = f"{supply}_current_na"
            current = number(field(values, key, at), f"{at}: {key}")
            if current < 0:
                raise DatasheetError(f"{at}: {key} is {current:g}, not a magnitude")
            corners[name][f"{supply}_current"] = current * 1e-9
    return corners, f"benches/filler.py --cell {cell} in make, on {netlist}"


def passive_poc(path, cell, currents):
    """The POC pin capacitance of a passive slice at each corner of its supply run, in F; None for a slice whose
    POC track is no pin."""
    data = read_json(path)
    where = str(path)
    found = corners_of(data, where)
    if sorted(found) != sorted(currents):
        raise DatasheetError(f"{where} has the corners {', '.join(found)}, the supply run {', '.join(currents)}")
    capacitance = {}
    for name, values in currents.items():
        at = f"{where}: {name}"
        for key in ("vdd", "vddio", "temp"):
            if not math.isclose(number(field(found[name], key, at), f"{at}: {key}"), values[key], abs_tol=1e-9):
                raise DatasheetError(f"the supply and characterisation runs disagree on the conditions of {name}")
        pins = field(found[name], "capacitance", at)
        if not CELLS[cell].poc:
            if pins != {}:
                raise DatasheetError(f"{at}: {cell} has no POC pin, but the run gives capacitances {pins}")
            continue
        value = number(field(pins, "POC", f"{at}: capacitance"), f"{at}: capacitance POC")
        if value <= 0:
            raise DatasheetError(f"{at}: the POC capacitance is {value:g}")
        capacitance[name] = value
    return (capacitance if CELLS[cell].poc else None), f"talshift.characterise in make, on build/extracted/{cell}.spice"


def render_passive(cell, currents, poc, size, sources):
    ours, supply_run = currents
    capacitance, characterised_run = poc
    corners = list(ours)
    names = short_names(corners)
    width, height = size
    columns = ["figure"] + [names[corner] for corner in corners] + ["unit"]
    rows = [[label] + [show(ours[corner][f"{supply}_current"], "pA") for corner in corners] + ["pA"]
            for supply, label in CURRENTS]
    note = "Every figure is from the supply run."
    if all(ours[corner][f"{supply}_current"] == 0 for corner in corners for supply, _ in CURRENTS):
        note += (" The currents are zero at all corners, which means that the extracted netlist holds no DC path "
                 "between the tracks.")
    if CELLS[cell].signals:
        raise DatasheetError(f"{cell} is a passive cell with the signal pins {', '.join(CELLS[cell].signals)}")
    if CELLS[cell].poc:
        poc_text = ("The POC pin capacitance is the charge that POC draws over a swing from 0 V to IOVDD, divided by "
                    "IOVDD.")
        poc_part = [heading("POC pin", "-"),
                    rst_table(columns, [["POC capacitance"] + [f"{capacitance[corner] * 1e15:.2f}" for corner in corners]
                                        + ["fF"]]),
                    "Every figure is from the characterisation run, which also writes it into the Liberty library of "
                    "each corner as the capacitance of POC.", ""]
    else:
        poc_text = ("The slice has no POC pin, and its POC track is plain metal under the LEF's OBS. The supply run "
                    "drives the track through its one inner net in the extracted netlist, so the POC current is the "
                    "leakage that the extraction gives that net.")
        poc_part = []

    parts = [
        generated(sources),
        "",
        heading(f"{cell} datasheet", "="),
        f"{cell} is a slice of the pad ring with no devices and no signal pins. {slice_text(cell)} It carries the "
        "IOVDD, VDD and VSS tracks and the POC track across its whole width, and the slices on either side join "
        f"through them. The slice is described in the Slice template reference, section {cell}.",
        "",
        heading("Ports", "-"),
        port_table(cell, ours[typical_corner(corners)]),
        heading("Conditions", "-"),
        conditions_table(ours, ours),
        "Each supply current is a DC operating point with IOVDD and VDD at the values above, taken once with POC at "
        f"IOVDD and once at 0 V, and the larger magnitude of the two is given. {poc_text}",
        "",
        heading("Runs", "-"),
        "The figures come from the runs below, and the note under each table names the run of its figures.",
        "",
        rst_table(["run", "source"], [["supply", supply_run], ["characterisation", characterised_run],
                                      ["layout", f"the layout abstract {sources[2]}, from talshift build"]]),
        heading("Supply currents", "-"),
        rst_table(columns, rows),
        note,
        "",
        *poc_part,
        heading("Size", "-"),
        rst_table(["cell", "width (um)", "height (um)", "area (um2)"],
                  [[cell, f"{width:g}", f"{height:g}", f"{width * height:g}"]]),
        "The size is from the layout run.",
        "",
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m talshift.datasheet")
    parser.add_argument("--cell", choices=sorted(family("shifter", "gate", "passive")), default=CELL)
    parser.add_argument("--characterised", help="build/characterise/CELL.json unless given")
    parser.add_argument("--compared", help="build/compare/CELL.json unless given")
    parser.add_argument("--pad", help="build/pad/CELL.json unless given, for a cell that drives the pad")
    parser.add_argument("--supply", help="build/passive/CELL.json unless given, for a passive cell")
    parser.add_argument("--kit-liberty", help="folder of the kit's sg13g2_io Liberty files for a cell that drives "
                        "the pad, or the kit's typical sg13g2_stdcell Liberty file for an isolation cell")
    parser.add_argument("--lef", help="build/lef/CELL.lef unless given, for a cell whose datasheet gives its area")
    parser.add_argument("--limits", default=LIMITS, help=f"the sign-off specification, {LIMITS} unless given")
    parser.add_argument("--out", help="build/doc/datasheets/CELL.rst unless given")
    args = parser.parse_args(argv)
    cell = args.cell
    sources = [args.characterised or f"build/characterise/{cell}.json", args.compared or f"build/compare/{cell}.json"]

    def kit_path(default):
        # the view names $PDK_ROOT, not its value, so that it builds alike on every machine
        if args.kit_liberty is not None:
            return Path(args.kit_liberty), args.kit_liberty
        if not os.environ.get("PDK_ROOT"):
            raise DatasheetError("PDK_ROOT is not set")
        return Path(os.environ["PDK_ROOT"], default), f"$PDK_ROOT/{default}"

    try:
        sheet = kind(cell)
        if sheet == "passive":
            sources = [args.supply or f"build/passive/{cell}.json", sources[0], args.lef or f"build/lef/{cell}.lef"]
            currents = passive_currents(sources[0], cell)
            text = render_passive(cell, currents, passive_poc(sources[1], cell, currents[0]),
                                  lef_size(sources[2], cell), sources)
        elif sheet == "isolation":
            liberty, shown = kit_path(STDCELL_LIBERTY)
            lef = args.lef or f"build/lef/{cell}.lef"
            sources += [lef, shown, args.limits]
            areas = (lef_size(lef, cell), liberty_area(liberty, CELLS[cell].kit))
            text = render_gate(cell, gate_characterised_figures(sources[0], cell),
                               gate_compared_figures(sources[1], cell), areas, read_limits(args.limits), sources)
        elif sheet == "enabled":
            sources.append(args.limits)
            text = render_enabled(cell, gate_characterised_figures(sources[0], cell),
                                  compared_figures(sources[1], cell), read_limits(args.limits), sources)
        elif sheet == "down":
            text = render_down(characterised_figures(sources[0], cell), compared_figures(sources[1], cell), sources,
                               cell)
        else:
            described = driver(cell)
            characterised = characterised_figures(sources[0], cell)
            compared = compared_figures(sources[1], cell)
            pad = args.pad or f"build/pad/{cell}.json"
            lef = args.lef or f"build/lef/{cell}.lef"
            folder, shown = kit_path(KIT_LIBERTY)
            sources += [pad] + ([lef] if described.area else []) + [f"{shown}/sg13g2_io_CORNER.lib", args.limits]
            padded = pad_figures(pad, cell)
            size = lef_size(lef, cell) if described.area else None
            kit_pads = {name: {corner: kit_pad_delays(Path(folder, f"sg13g2_io_{corner}.lib"), name)
                               for corner in characterised[0]} for name in described.pads}
            text = render(characterised, compared, padded, kit_pads, read_limits(args.limits), sources, cell, size)
    except DatasheetError as error:
        sys.exit(f"datasheet of {cell}: {error}")

    out = Path(args.out or f"build/doc/datasheets/{cell}.rst")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet of {cell} written to {out}")


if __name__ == "__main__":
    main()
