import argparse
import math
import os
import re
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from talshift.characterise import CharacteriseError, read_corners
from talshift.kit import kit_file
from talshift.liberty import _row, _timing
from talshift.spice import SpiceError, model_lines, run

from .ring import ANALOG, PORTS
from .top import SLICE_NETS

NETLIST = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
IO_LIBERTY = "libs.ref/sg13g2_io/lib/sg13g2_io_{corner}.lib"
PROTECTION = "sg13g2_SecondaryProtection"
SOURCE = "padring/analog_pad.py"
AREA = 14400.0

# the pad pin's slew is the board driver's into the pad node at an input (sg13g2_buf_4 in the SDC gives about
# 0.5 ns at slow), and an lsup slice's into the board's 10 pF at an output (34.8 ns from lsup_x1 at slow); the
# loads reach 1 pF because the POC net also carries the POC track along the whole side, which no pin
# capacitance counts
SLEWS_NS = [0.01, 0.05, 0.2, 0.6, 1.5, 4.0, 15.0, 50.0]
LOADS_PF = [0.002, 0.01, 0.03, 0.1, 0.3, 1.0]
LOAD_MARGIN = 10.0
REPORT_SLEW_NS = 0.6
REPORT_LOAD_PF = 0.01

SECTIONS = ("res_typ", "dio_tt", "cap_typ")
BIASES = ("0v", "mid", "iovdd")
FREQUENCY = 1e6

# rppd of 2 um by 1 um and its load, as a first guess that only sets the settling time of each edge
SETTLE_OHMS = 600.0
SETTLE_TAUS = 12.0
STEP_NS = 0.001


class AnalogPadError(Exception):
    pass


def netlist_path():
    path = kit_file(NETLIST, AnalogPadError)
    if not path.is_file():
        raise AnalogPadError(f"{path} does not exist")
    return path


def corner_named(name, limits="signoff/talshift.limits.toml"):
    found = [corner for corner in read_corners(limits) if corner.name == name]
    if not found:
        raise AnalogPadError(f"{limits} has no corner {name}")
    return found[0]


def kit_lines(corner, netlist):
    """The models of a corner and the kit's pad netlist, with sub! made one node."""
    return [*model_lines(f"mos_{corner.process}", temp=corner.temp, vdd=corner.vdd, vddio=corner.vddio,
                         others=SECTIONS, error=AnalogPadError),
            f'.include "{netlist}"',
            # the kit netlist does not declare sub! global, so each subcircuit would keep a floating one
            ".global sub!", "vsub sub! 0 0"]


def ramp_ns(slew_ns):
    return slew_ns / 0.6


def window_ns(slew_ns, loads_pf):
    return ramp_ns(slew_ns) + SETTLE_TAUS * SETTLE_OHMS * max(loads_pf) * 1e-3 + 0.2


def arc_deck(corner, netlist, slew_ns, loads_pf=LOADS_PF, full=False):
    """Both edges from pad to padres at one input slew, stepped through the loads with alter.

    The pad is an ideal ramp from 0 to IOVDD, as the board's driver gives it. By default the deck holds the
    secondary protection alone, since the clamps and the primary diodes hang on the ideal source and cannot
    change padres; full=True puts the whole sg13g2_IOPadAnalog in its place.
    """
    ramp = ramp_ns(slew_ns)
    window = window_ns(slew_ns, loads_pf)
    rise = 0.1
    fall = rise + window
    stop = fall + window
    swing = corner.vddio
    dut = (f"xpad 0 vdd 0 iovdd pad padres {ANALOG}" if full else f"xprotection iovdd 0 pad padres {PROTECTION}")
    lines = [f"* {ANALOG} pad to padres at {corner.name}, input slew {slew_ns:g} ns", *kit_lines(corner, netlist),
             "vvdd vdd 0 {vdd}", "viovdd iovdd 0 {vddio}",
             f"vpad pad 0 pwl(0 0 {rise:.6g}n 0 {rise + ramp:.6g}n {swing:g} {fall:.6g}n {swing:g} "
             f"{fall + ramp:.6g}n 0)",
             dut, f"cload padres 0 {loads_pf[0]:g}p", ".control", "set num_threads=1",
             # the kit's dantenna has a transit time of 0.7 us over a breakdown current that steps at three
             # thermal voltages of reverse bias, so its diffusion charge jumps there and ngspice takes
             # femtosecond steps; with tt at 0 it runs in seconds, and alter keeps the change where reset would
             # read the kit's model again
             "altermod darea tt=0"]
    half, low, high = swing / 2, 0.2 * swing, 0.8 * swing
    step = min(STEP_NS, ramp / 20)
    expected = []
    for index, load in enumerate(loads_pf):
        if index:
            lines.append(f"alter cload {load:g}p")
        lines.append(f"tran {step:.4g}n {stop:.6g}n")
        measures = {
            "delay_rise": f"trig v(pad) val={half:.6g} rise=1 targ v(padres) val={half:.6g} rise=1",
            "delay_fall": f"trig v(pad) val={half:.6g} fall=1 targ v(padres) val={half:.6g} fall=1",
            "slew_rise": f"trig v(padres) val={low:.6g} rise=1 targ v(padres) val={high:.6g} rise=1",
            "slew_fall": f"trig v(padres) val={high:.6g} fall=1 targ v(padres) val={low:.6g} fall=1",
        }
        for name, text in measures.items():
            lines.append(f"meas tran {name}_{index} {text}")
            expected.append(f"{name}_{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def capacitance_deck(corner, netlist):
    """The pad node of the whole sg13g2_IOPadAnalog at 0 V, mid swing and IOVDD, from its AC current."""
    lines = [f"* {ANALOG} pad node at {corner.name}", *kit_lines(corner, netlist), "vvdd vdd 0 {vdd}",
             "viovdd iovdd 0 {vddio}", "vpad pad 0 dc 0 ac 1", f"xpad 0 vdd 0 iovdd pad padres {ANALOG}",
             ".control", "set num_threads=1"]
    expected = []
    for name, volts in zip(BIASES, (0.0, corner.vddio / 2, corner.vddio)):
        lines += [f"alter vpad dc={volts:g}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let pad_pf_{name} = -imag(i(vpad)) / (2 * pi * {FREQUENCY:g}) * 1e12", f"print pad_pf_{name}"]
        expected.append(f"pad_pf_{name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def largest(values):
    name = max(values, key=values.get)
    return name, values[name]


def check_positive(values, where):
    for name, value in values.items():
        if not value > 0:
            raise AnalogPadError(f"{where}: {name} = {value:g} is not positive")
    return values


def simulate(deck, expected, where):
    try:
        result = run(deck, expected, where, AnalogPadError, shown=4)
    except SpiceError as error:
        raise AnalogPadError(str(error)) from None
    return check_positive(result.values, where), result.seconds


def arc_rows(values, loads_pf=LOADS_PF):
    """One row of each table (delay and slew of each edge, in s) from one slew's printed values."""
    return {key: [values[f"{key}_{index}"] for index in range(len(loads_pf))]
            for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")}


def pad_capacitance(corner, netlist):
    """The largest pad node of the three biases, in pF, with each value and the CPU seconds."""
    deck, expected = capacitance_deck(corner, netlist)
    values, seconds = simulate(deck, expected, f"pad node deck at {corner.name}")
    return largest(values)[1], values, seconds


def arc_tables(corner, netlist, slews_ns=SLEWS_NS, loads_pf=LOADS_PF):
    tables = {key: [] for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")}
    seconds = 0.0
    for slew in slews_ns:
        deck, expected = arc_deck(corner, netlist, slew, loads_pf)
        values, spent = simulate(deck, expected, f"arc deck at {corner.name}, input slew {slew:g} ns")
        seconds += spent
        for key, row in arc_rows(values, loads_pf).items():
            tables[key].append(row)
    return tables, seconds


def padres_nets():
    """The slice pins on the padres net of each analog pad whose padres meets a slice."""
    nets = {}
    for port, (pin, _) in PORTS.items():
        if pin != "padres":
            continue
        net = f"{port}_res"
        nets[net] = sorted((cell, slice_pin) for cell, pins in SLICE_NETS.items()
                           for slice_pin, name in pins.items() if name == net)
    return nets


def pin_capacitances(corner_name, lib_dir="lib"):
    """Pin capacitance in pF of every slice pin on a padres net, from the committed Liberty of the corner."""
    path = Path(lib_dir, f"talshift_{corner_name}.lib")
    if not path.is_file():
        raise AnalogPadError(f"{path} does not exist")
    library = parse_liberty(path.read_text())
    found = {}
    for pins in padres_nets().values():
        for cell, pin in pins:
            try:
                found[cell, pin] = float(library.get_group("cell", cell).get_group("pin", pin)["capacitance"])
            except (AttributeError, KeyError, TypeError, ValueError):
                raise AnalogPadError(f"{path}: no capacitance of {cell} pin {pin}") from None
    return found


def net_loads(capacitances, nets=None):
    nets = padres_nets() if nets is None else nets
    return {net: sum(capacitances[pin] for pin in pins) for net, pins in nets.items()}


def check_loads(loads, grid_pf=LOADS_PF, margin=LOAD_MARGIN):
    """The heaviest padres net, which the load grid must cover with the margin."""
    net, load = largest(loads)
    if load * margin > max(grid_pf):
        raise AnalogPadError(f"{net} carries {load:g} pF of pins, so the load grid must reach {load * margin:g} pF "
                             f"and stops at {max(grid_pf):g} pF")
    return net, load


def library_text(corner, capacitance_pf, tables, slews_ns=SLEWS_NS, loads_pf=LOADS_PF):
    """The Liberty of the one-way analog pad at one corner; tables in s."""
    name = f"{ANALOG}_{corner.name}"
    template = f"delay_{len(slews_ns)}x{len(loads_pf)}_{loads_pf[-1]:g}"
    lines = [
        f"/* generated by {SOURCE} from ngspice runs on the kit's sg13g2_io netlist */",
        f"library ({name}) {{",
        f'  comment : "{ANALOG} with padres following pad through the secondary protection";',
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  voltage_map (vdd, {corner.vdd:g});",
        f"  voltage_map (iovdd, {corner.vddio:g});",
        "  voltage_map (iovss, 0);",
        "  voltage_map (vss, 0);",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        *(f"  {kind}_threshold_pct_{edge} : 50;" for kind in ("input", "output") for edge in ("rise", "fall")),
        *(f"  slew_{end}_threshold_pct_{edge} : {percent};" for end, percent in (("lower", 20), ("upper", 80))
          for edge in ("rise", "fall")),
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {max(slews_ns):g};",
        f"  lu_table_template ({template}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_row(slews_ns)}");',
        f'    index_2 ("{_row(loads_pf)}");',
        "  }",
        f"  cell ({ANALOG}) {{",
        f"    area : {AREA:g};",
        "    pad_cell : true;",
        "    dont_touch : true;",
        "    dont_use : true;",
    ]
    for pin, kind in (("vss", "primary_ground"), ("vdd", "primary_power"), ("iovss", "primary_ground"),
                      ("iovdd", "primary_power")):
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};", f'      voltage_name : "{pin}";', "    }"]
    lines += [
        "    pin (pad) {",
        "      direction : input;",
        "      is_pad : true;",
        f"      capacitance : {capacitance_pf:.6g};",
        f"      max_transition : {max(slews_ns):g};",
        "      related_power_pin : iovdd;",
        "      related_ground_pin : iovss;",
        "    }",
        "    pin (padres) {",
        "      direction : output;",
        '      function : "pad";',
        f"      max_capacitance : {max(loads_pf):g};",
        "      related_power_pin : iovdd;",
        "      related_ground_pin : iovss;",
    ]
    lines += _timing("pad", "positive_unate", tables, template, slews_ns, loads_pf)
    lines += ["    }", "  }", "}", ""]
    return "\n".join(lines)


@dataclass
class CornerResult:
    corner: object
    capacitance_pf: float
    biases: dict
    tables: dict
    net: str
    net_pf: float
    seconds: float


def characterise(corner, lib_dir="lib"):
    netlist = netlist_path()
    net, load = check_loads(net_loads(pin_capacitances(corner.name, lib_dir)))
    capacitance, biases, seconds = pad_capacitance(corner, netlist)
    tables, spent = arc_tables(corner, netlist)
    return CornerResult(corner, capacitance, biases, tables, net, load, seconds + spent)


def write_liberty(result, out):
    path = Path(out) / f"{ANALOG}_{result.corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(result.corner, result.capacitance_pf, result.tables))
    return path


# kit Liberty less the analog pad

CELL_HEAD = re.compile(r'\bcell\s*\(\s*"?(\w+)"?\s*\)\s*\{')


def group_end(text, start):
    """The index just past the brace that closes the group whose opening brace is at start."""
    depth, index = 0, start
    while index < len(text):
        if text.startswith("/*", index):
            close = text.find("*/", index + 2)
            if close < 0:
                break
            index = close + 2
            continue
        character = text[index]
        if character == '"':
            close = text.find('"', index + 1)
            if close < 0:
                break
            index = close + 1
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise AnalogPadError(f"the group that opens at character {start} is not closed")


def strip_cell(text, cell=ANALOG):
    """The Liberty text without the one cell group named cell; a library with none or two of it fails."""
    found = [match for match in CELL_HEAD.finditer(text) if match.group(1) == cell]
    if len(found) != 1:
        raise AnalogPadError(f"the library holds {len(found)} cells {cell}, not 1")
    start = text.rfind("\n", 0, found[0].start()) + 1
    end = group_end(text, found[0].end() - 1)
    if text.startswith("\n", end):
        end += 1
    return text[:start] + text[end:]


def cell_names(text, where):
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise AnalogPadError(f"{where} does not parse: {error}") from None
    return [str(group.args[0]).strip('"') for group in library.get_groups("cell")]


def write_kit_copy(corner_name, out):
    """A run-time copy of the kit's sg13g2_io Liberty of a corner without sg13g2_IOPadAnalog, read back."""
    source = kit_file(IO_LIBERTY.format(corner=corner_name), AnalogPadError)
    if not source.is_file():
        raise AnalogPadError(f"{source} does not exist")
    text = source.read_text()
    stripped = strip_cell(text)
    path = Path(out) / f"sg13g2_io_{corner_name}_less_analog.lib"
    before = cell_names(text, source)
    after = cell_names(stripped, path)
    if sorted(after) != sorted(name for name in before if name != ANALOG):
        raise AnalogPadError(f"{path}: the copy lost cells other than {ANALOG}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(stripped)
    return path


# second opinions

def kit_parameter(text, name, where):
    found = re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise AnalogPadError(f"{where} gives no {name}")
    return float(found[0])


def section_text(text, section, where):
    match = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}\s*$", text, re.M | re.S | re.I)
    if not match:
        raise AnalogPadError(f"{where} has no section {section}")
    return match.group(1)


def hand_resistance(corner):
    """rppd of 2 um by 1 um from the r3_cmc parameters of the kit's res_typ section at the corner's
    temperature, in ohm: the body with its depletion factor and TC, and two contacts with theirs."""
    models = kit_file("libs.tech/ngspice/models", AnalogPadError)
    corner_path, model_path = models / "cornerRES.lib", models / "resistors_mod.lib"
    for path in (corner_path, model_path):
        if not path.is_file():
            raise AnalogPadError(f"{path} does not exist")
    sheet = kit_parameter(section_text(corner_path.read_text(), SECTIONS[0], corner_path), "rsh_rppd", corner_path)
    model = re.search(r"^\.subckt rppd\b(.*?)^\.ends rppd", model_path.read_text(), re.M | re.S)
    if not model:
        raise AnalogPadError(f"{model_path} has no subcircuit rppd")
    body = model.group(1)
    value = {name: kit_parameter(body, name, model_path)
             for name in ("rzspec", "dfinf", "dp", "tc1", "tc2", "tc1rc")}
    length, width = 2.0, 1.0
    width_effective = width + 0.006
    delta = corner.temp - 27.0
    depletion = 1.0 - value["dfinf"] * math.sqrt(value["dp"])
    body_ohms = sheet * length / width_effective * depletion * (1.0 + delta * (value["tc1"] + delta * value["tc2"]))
    contact_ohms = value["rzspec"] / (width * 1e-6) * (1.0 + delta * value["tc1rc"])
    return body_ohms + 2 * contact_ohms


# area (um2) and perimeter (um) of the protection's diodes, from their l and w in the kit netlist
DIODES = {"dantenna": (3.1 * 0.64, 2 * (3.1 + 0.64)), "dpantenna": (0.64 * 4.98, 2 * (0.64 + 4.98))}
JUNCTIONS = {"dantenna": ("darea", "dperim"), "dpantenna": ("dparea", "dpperim")}


def junction(model):
    """CJ per unit (F per um2 or per um), VJ and M of one of the kit's diode models."""
    path = kit_file("libs.tech/ngspice/models/diodes.lib", AnalogPadError)
    if not path.is_file():
        raise AnalogPadError(f"{path} does not exist")
    line = re.search(rf"^\.MODEL\s+{model}\s+D\s*\((.*)\)", path.read_text(), re.M | re.I)
    if not line:
        raise AnalogPadError(f"{path} has no model {model}")
    found = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line.group(1)))
    try:
        return float(found.get("cj0", found.get("cj"))), float(found["vj"]), float(found["m"])
    except (KeyError, TypeError):
        raise AnalogPadError(f"{path}: model {model} lacks CJ, VJ or M") from None


def hand_diode_capacitance(corner, volts):
    """Junction capacitance of both protection diodes in pF with padres at volts: CJ (1 + VR / VJ)^-M of the
    area and perimeter models, with the reference values at 27 C."""
    reverse = {"dantenna": volts, "dpantenna": corner.vddio - volts}
    total = 0.0
    for diode, sizes in DIODES.items():
        for model, size in zip(JUNCTIONS[diode], sizes):
            unit, built_in, grading = junction(model)
            total += unit * size / (1.0 + reverse[diode] / built_in) ** grading
    return total * 1e12


def hand_delay_ns(corner, load_pf):
    """The RC lag of padres behind a ramp much longer than RC: R of rppd times the load and the diodes at mid
    swing."""
    resistance = hand_resistance(corner)
    return resistance * (load_pf + hand_diode_capacitance(corner, corner.vddio / 2)) * 1e-3, resistance


def point_delays(corner, slew_ns, load_pf, full=False):
    """Both delays in ns at one table point, from the secondary protection or from the whole pad netlist."""
    deck, expected = arc_deck(corner, netlist_path(), slew_ns, [load_pf], full)
    values, seconds = simulate(deck, expected, f"{'pad' if full else 'arc'} deck at {corner.name}, {slew_ns:g} ns "
                                               f"and {load_pf:g} pF")
    return values["delay_rise_0"] * 1e9, values["delay_fall_0"] * 1e9, seconds


# the table point of the second opinions: a ramp long against RC, into lsdn_x4's A or so
CHECK_CORNER = "slow_1p08V_3p0V_125C"
CHECK_SLEW_NS = 1.5
CHECK_LOAD_PF = 0.01
CHECK_CAPACITANCE_CORNER = "typ_1p2V_3p3V_25C"


def second_opinion(limits="signoff/talshift.limits.toml"):
    """The delay at one table point from the secondary protection, from the whole pad netlist and from the RC formula, and
    the pad node of the typical corner from this generator and from the pad node bench."""
    from benches.pad_node import PadNodeError, measure

    corner = corner_named(CHECK_CORNER, limits)
    rise, fall, seconds = point_delays(corner, CHECK_SLEW_NS, CHECK_LOAD_PF)
    full_rise, full_fall, full_seconds = point_delays(corner, CHECK_SLEW_NS, CHECK_LOAD_PF, full=True)
    hand, resistance = hand_delay_ns(corner, CHECK_LOAD_PF)
    typical = corner_named(CHECK_CAPACITANCE_CORNER, limits)
    capacitance = pad_capacitance(typical, netlist_path())[0]
    with tempfile.TemporaryDirectory(prefix="analog_pad_") as folder:
        try:
            bench = max(measure(os.environ["PDK_ROOT"], folder).values())
        except PadNodeError as error:
            raise AnalogPadError(f"pad node bench: {error}") from None
    return {"delay_rise_ns": rise, "delay_fall_ns": fall, "full_rise_ns": full_rise, "full_fall_ns": full_fall,
            "hand_delay_ns": hand, "hand_ohms": resistance,
            "hand_diodes_pf": hand_diode_capacitance(corner, corner.vddio / 2), "pad_pf": capacitance,
            "pad_node_pf": bench, "seconds": seconds, "full_seconds": full_seconds}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padring.analog_pad",
                                     description=f"Liberty of {ANALOG} from ngspice runs on the kit's netlist.")
    parser.add_argument("--out", help=f"folder for {ANALOG}_CORNER.lib")
    parser.add_argument("--kit-copy", help=f"build folder for the kit's sg13g2_io Liberty less {ANALOG}")
    parser.add_argument("--corner", action="append", help="a corner of the limits file; all unless given")
    parser.add_argument("--limits", default="signoff/talshift.limits.toml")
    parser.add_argument("--lib", default="lib", help="folder of the committed talshift Liberty")
    parser.add_argument("--check", action="store_true", help="print the second opinions")
    args = parser.parse_args(argv)
    if not (args.out or args.kit_copy or args.check):
        parser.error("give --out, --kit-copy or --check")

    try:
        corners = read_corners(args.limits)
        if args.corner:
            corners = [corner_named(name, args.limits) for name in args.corner]
        for corner in corners:
            if args.kit_copy:
                print(f"wrote {write_kit_copy(corner.name, args.kit_copy)}")
        started, spent = time.time(), 0.0
        if args.out:
            for corner in corners:
                result = characterise(corner, args.lib)
                spent += result.seconds
                path = write_liberty(result, args.out)
                row, column = SLEWS_NS.index(REPORT_SLEW_NS), LOADS_PF.index(REPORT_LOAD_PF)
                rise, fall = (result.tables[key][row][column] * 1e9 for key in ("delay_rise", "delay_fall"))
                biases = ", ".join(f"{value:.4f}" for value in result.biases.values())
                print(f"wrote {path}: pad {result.capacitance_pf:.4f} pF (of {biases}), {result.net} "
                      f"{result.net_pf * 1e3:.1f} fF of pins, delay at {REPORT_SLEW_NS:g} ns and {REPORT_LOAD_PF:g} pF "
                      f"{rise * 1e3:.2f} ps rising, {fall * 1e3:.2f} ps falling, {result.seconds:.1f} s of CPU")
            print(f"generation took {time.time() - started:.1f} s, {spent / 60:.2f} core-minutes of ngspice")
        if args.check:
            for name, value in second_opinion(args.limits).items():
                print(f"{name} = {value:.6g}")
    except (AnalogPadError, CharacteriseError) as error:
        sys.exit(f"analog pad: {error}")


if __name__ == "__main__":
    main()
