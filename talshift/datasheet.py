import argparse
import json
import math
import os
import sys
from pathlib import Path

from liberty.parser import parse_liberty

CELL = "lsup_x1"
KIT = "sg13g2_LevelUp"
PAD = "sg13g2_IOPadOut4mA"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_io/lib"

LOAD_PF = 0.01
SLEW_NS = 0.05
PAD_LOAD_PF = 10.0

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
SCALE = {"ns": 1e9, "uA": 1e6, "pA": 1e12}


class DatasheetError(Exception):
    pass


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


def characterised_figures(path):
    data = read_json(path)
    where = str(path)
    slews, loads = grid(data, "slews_ns", where), grid(data, "loads_pf", where)
    shape = (len(slews), len(loads))
    slew, load = grid_index(slews, SLEW_NS, "input slew (ns)"), grid_index(loads, LOAD_PF, "load (pF)")
    fastest = slews.index(min(slews))
    heaviest = loads.index(max(loads))
    run = "talshift.characterise in make, on build/extracted/lsup_x1.spice"

    corners = {}
    for name, corner in field(data, "corners", where).items():
        at = f"{where}: {name}"
        vdd = number(field(corner, "vdd", at), f"{at}: vdd")
        vddio = number(field(corner, "vddio", at), f"{at}: vddio")
        values = {"vdd": vdd, "vddio": vddio, "temp": number(field(corner, "temp", at), f"{at}: temp")}
        for edge in EDGES:
            delay = field(corner, f"delay_{edge}", at)
            values[f"delay_{edge}"] = table_point(delay, slew, load, f"{at}: delay_{edge}", shape)
            values[f"pad_delay_{edge}"] = table_point(delay, fastest, heaviest, f"{at}: delay_{edge}", shape)
            energy = field(corner, f"energy_iovdd_{edge}", at)
            values[f"energy_iovdd_{edge}"] = table_point(energy, slew, load, f"{at}: energy_iovdd_{edge}", shape)
        leakage = field(corner, "leakage", at)
        for state, label in STATES.items():
            powers = field(leakage, state, f"{at}: leakage")
            for supply, volts in zip(SUPPLIES, (vdd, vddio)):
                power = number(field(powers, supply, f"{at}: leakage {state}"), f"{at}: leakage {state} {supply}")
                values[f"standby_{supply.lower()}_{label}"] = abs(power) / volts
        corners[name] = values
    if not corners:
        raise DatasheetError(f"{where} has no corner")
    grid_points = {"load_pf": loads[load], "slew_ns": slews[slew], "pad_load_pf": loads[heaviest],
                   "pad_slew_ns": slews[fastest]}
    return corners, grid_points, run


COMPARED = (["tplh", "tphl", "dcd"]
            + [f"{kind}_{edge}" for edge in EDGES for kind in ("window", "iovdd_avg", "iovdd_peak")]
            + [f"standby_{supply}_{state}" for state in STATES.values() for supply in ("vdd", "iovdd")])


def compared_figures(path):
    data = read_json(path)
    where = str(path)
    for key, wanted in (("load_pf", LOAD_PF), ("slew_ns", SLEW_NS)):
        value = number(field(data, key, where), f"{where}: {key}")
        if not math.isclose(value, wanted, rel_tol=1e-6):
            raise DatasheetError(f"{where}: {key} is {value:g}, the datasheet is written at {wanted:g}")
    run = "benches/compare.py in make, on the same netlist and the kit's sg13g2_io netlist"
    corners = {}
    for corner, values in field(data, "corners", where).items():
        at = f"{where}: corners: {corner}"
        corners[corner] = {key: number(field(values, key, at), f"{at}: {key}") for key in ("vdd", "vddio", "temp")}
        corners[corner]["process"] = str(field(values, "process", at))
    cells = {}
    for cell in (CELL, KIT):
        cells[cell] = {}
        for corner, values in field(field(data, "cells", where), cell, where).items():
            at = f"{where}: {cell} at {corner}"
            cells[cell][corner] = {key: number(field(values, key, at), f"{at}: {key}") for key in COMPARED}
    return cells, run, corners


def kit_pad_delays(path, cell=PAD, load_pf=PAD_LOAD_PF):
    """cell_rise and cell_fall of pad from c2p at one load and the smallest input transition, in seconds."""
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
        column = grid_index(loads, load_pf, f"{where}: load (pF)")
        delays[edge] = number(float(values[row][column]), where) * 1e-9
        delays[f"transition_{edge}_ns"] = transitions[row]
    return delays


def figures(characterised, compared):
    """Per corner, each figure of each cell as (value in SI units, name of its run)."""
    ours = characterised[0]
    theirs, _, conditions = compared
    characterised_run, compared_run = "characterisation", "comparison"
    result = {}
    for corner, values in ours.items():
        for cell in (CELL, KIT):
            if corner not in theirs[cell]:
                raise DatasheetError(f"the comparison run has no {cell} at {corner}")
        if corner not in conditions or any(not math.isclose(conditions[corner][key], values[key], abs_tol=1e-9)
                                           for key in ("vdd", "vddio", "temp")):
            raise DatasheetError(f"the two runs disagree on the conditions of {corner}")
        bench, kit = theirs[CELL][corner], theirs[KIT][corner]
        rows = {"tplh": {CELL: (values["delay_rise"], characterised_run)},
                "tphl": {CELL: (values["delay_fall"], characterised_run)}}
        for key in ("dcd", "iovdd_avg_rise", "iovdd_peak_rise", "iovdd_avg_fall", "iovdd_peak_fall"):
            rows[key] = {CELL: (bench[key], compared_run)}
        for key in ("standby_vdd_a0", "standby_vdd_a1", "standby_iovdd_a0", "standby_iovdd_a1"):
            rows[key] = {CELL: (values[key], characterised_run)}
        for key, row in rows.items():
            value = abs(kit[key]) if key.startswith("standby") else kit[key]
            row[KIT] = (value, compared_run)
        result[corner] = rows
    return result


def window_share(characterised, compared, corner):
    """Share of each edge's IOVDD charge that flows inside the contention window, lsup_x1 only."""
    values, points = characterised[0][corner], characterised[1]
    bench = compared[0][CELL][corner]
    vddio = values["vddio"]
    shares = {}
    for edge in EDGES:
        charge = values[f"energy_iovdd_{edge}"] / vddio
        if edge == "rise":
            charge += points["load_pf"] * 1e-12 * vddio
        shares[edge] = bench[f"iovdd_avg_{edge}"] * bench[f"window_{edge}"] / charge
    return shares


def show(value, unit):
    value *= SCALE[unit]
    if unit == "ns":
        return f"{value:.3f}"
    if unit == "uA":
        return f"{value:.0f}"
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


def render(characterised, compared, kit_pads, sources):
    ours, points, characterised_run = characterised
    _, compared_run, conditions = compared
    table = figures(characterised, compared)
    corners = list(ours)
    typical = next((name for name in corners if name.startswith("typ")), corners[0])
    share = window_share(characterised, compared, typical)
    load_ff = points["load_pf"] * 1e3

    parts = [
        f".. generated by talshift.datasheet from {sources[0]} ({characterised_run}) and {sources[1]} "
        f"({compared_run}); edits are overwritten",
        "",
        heading(f"{CELL} datasheet", "="),
        f"{CELL} is a DCVS level shifter with Y = A. It takes A from the core supply VDD (1.2 V) to Y on the "
        "pad supply IOVDD (3.3 V). An lv inverter makes A_N, two hv NMOS pull-downs driven by A and A_N fight a "
        "cross-coupled pair of hv PMOS loads on IOVDD, and an hv inverter drives Y from the latch node Y_N. "
        "Ports, circuit and device sizes are described in doc/cells/lsup_x1.rst.",
        "",
        f"Every figure of {CELL} is simulated on its extracted netlist. The kit's own level shifter {KIT} "
        "stands beside it, read in place from the kit's netlist and simulated by the same testbench.",
        "",
        heading("Conditions", "-"),
        rst_table(["corner", "process", "VDD (V)", "IOVDD (V)", "temperature (C)"],
                  [[name, conditions[name]["process"], f"{ours[name]['vdd']:.2f}", f"{ours[name]['vddio']:.2f}",
                    f"{ours[name]['temp']:g}"] for name in corners]),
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
        "Each figure names the run that made it.",
        "",
        rst_table(["run", "source"], [["characterisation", characterised_run], ["comparison", compared_run],
                                      ["kit Liberty", "the kit's sg13g2_io Liberty library of the same corner"]]),
    ]

    for corner in corners:
        rows = []
        for key, label, unit in ROWS:
            value, run = table[corner][key][CELL]
            kit_value, kit_run = table[corner][key][KIT]
            rows.append([label, show(value, unit), run, show(kit_value, unit), kit_run, unit])
        parts += [heading(corner, "-"),
                  rst_table(["figure", CELL, "run", KIT, "run", "unit"], rows)]

    parts += [
        heading("Edges and contention", "-"),
        f"The rising edge of {CELL} is fast because the pull-down driven by A takes Y_N low directly. On the "
        "falling edge the opposite pull-down first takes the other latch node low, and only then can Y_N rise "
        "through its weak load PMOS, which sets tpHL and therefore the duty-cycle distortion.",
        "",
        f"The contention window does not hold all of an edge's IOVDD charge. At {typical}, the window holds "
        f"{share['rise'] * 100:.0f}% of the charge of the rising edge and {share['fall'] * 100:.0f}% of the "
        "falling edge, against the charge of the whole edge from the characterisation run (its internal energy "
        "over IOVDD, plus the load's charge on the rising edge). The rest flows after Y has switched, while the "
        "latch completes its transition through the weak loads.",
        "",
        "Sign-off bounds the quiescent IOVDD current at 1 uA in each input state at every corner.",
        "",
        heading("Delay against load", "-"),
        ".. figure:: lsup_x1_delay.png",
        "",
        f"   Delay from A to Y against the load on Y at an input slew of {points['slew_ns']:g} ns, rising and "
        "falling, at each corner (characterisation run).",
        "",
        heading("Pad load", "-"),
        f"Y lies under the ``pad`` pin of ``sg13g2_IOPadAnalog``, so an abutted {CELL} drives a bond pad. The pad "
        "load is the capacitance of the pad node plus 10 pF for package and board, and the value of the pad node "
        "is given in doc/characterisation.rst. The characterisation grid reaches past it to "
        f"{points['pad_load_pf']:g} pF, and the delays below are read there at the smallest input slew of the "
        f"grid ({points['pad_slew_ns']:g} ns), so they are an upper bound of the delay into the pad load.",
        "",
        f"Beside them stands the kit's output pad {PAD}, which contains its own level shifter and output driver. "
        f"Its cell_rise and cell_fall from c2p to pad are read at {PAD_LOAD_PF:g} pF and the smallest input "
        "transition of its tables from the kit's sg13g2_io Liberty library of the same corner name. "
        f"{CELL} is not sized for the pad, and lsup_x4 is the pad driver of the family.",
        "",
    ]
    rows = []
    for corner in corners:
        pad = kit_pads[corner]
        rows.append([corner, show(ours[corner]["pad_delay_rise"], "ns"), show(ours[corner]["pad_delay_fall"], "ns"),
                     show(pad["rise"], "ns"), show(pad["fall"], "ns")])
    transitions = sorted({pad[f"transition_{edge}_ns"] for pad in kit_pads.values() for edge in EDGES})
    parts += [
        rst_table(["corner", f"{CELL} tpLH (ns)", f"{CELL} tpHL (ns)", f"{PAD} rise (ns)", f"{PAD} fall (ns)"], rows),
        f"The {CELL} columns are from the characterisation run at {points['pad_load_pf']:g} pF and "
        f"{points['pad_slew_ns']:g} ns, and the {PAD} columns from the kit Liberty at {PAD_LOAD_PF:g} pF and "
        f"{' or '.join(f'{value:g}' for value in transitions)} ns.",
        "",
        heading("Output rings", "-"),
        "Because Y meets a bond pad, the devices that drive it carry the guard rings and isolators of the SG13G2 "
        "Layout Rules, section 7.2.1 (Latch-up Protection on Output Buffers). The kit's DRC does not check these "
        "rings, so the project's own ring check does. It finds every device whose drain is on Y and counts those "
        "whose ring or isolator is missing, broken or tied to the wrong net, and sign-off requires that count to "
        "be 0.",
        "",
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m talshift.datasheet")
    parser.add_argument("--characterised", default="build/characterise/lsup_x1.json")
    parser.add_argument("--compared", default="build/compare/lsup_x1.json")
    parser.add_argument("--kit-liberty", help="folder of the kit's sg13g2_io Liberty files")
    parser.add_argument("--out", default="build/doc/datasheets/lsup_x1.rst")
    args = parser.parse_args(argv)

    try:
        folder = args.kit_liberty
        if folder is None:
            if not os.environ.get("PDK_ROOT"):
                raise DatasheetError("PDK_ROOT is not set")
            folder = Path(os.environ["PDK_ROOT"], KIT_LIBERTY)
        characterised = characterised_figures(args.characterised)
        compared = compared_figures(args.compared)
        kit_pads = {corner: kit_pad_delays(Path(folder, f"sg13g2_io_{corner}.lib")) for corner in characterised[0]}
        text = render(characterised, compared, kit_pads, (args.characterised, args.compared))
    except DatasheetError as error:
        sys.exit(f"datasheet of {CELL}: {error}")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet of {CELL} written to {out}")


if __name__ == "__main__":
    main()
