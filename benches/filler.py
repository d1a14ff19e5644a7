import json
import os
import sys
import tomllib
from pathlib import Path

from talshift.cells import CELLS
from talshift.characterise import CharacteriseError, corner_arguments, corner_header, read_corners
from talshift.netlist import NetlistError, inner_nets, subckt_ports
from talshift.spice import SpiceError
from talshift.spice import run as run_deck

CELL = "pitch_filler"
SUPPLIES = ("iovdd", "vdd", "poc")
STATES = ("high", "low")
NAMES = [f"{supply}_{state}" for state in STATES for supply in SUPPLIES]


class BenchError(Exception):
    pass


def check_cell(cell):
    if cell not in CELLS or CELLS[cell].family != "passive":
        raise BenchError(f"{cell} is not a passive cell of the library")


def check_ports(netlist, cell=CELL):
    """The deck writes the slice in the record's port order, so its netlist must keep that order."""
    try:
        ports = subckt_ports(netlist, cell)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    if ports != CELLS[cell].ports:
        raise BenchError(f"{netlist} gives {cell} the ports {' '.join(ports)}, not {' '.join(CELLS[cell].ports)}")


def poc_node(netlist, cell=CELL):
    """The deck's node of the POC track: the pin where the slice has one, else the one net of the extracted slice
    that is no port, by the name that ngspice gives it inside the instance."""
    if CELLS[cell].poc:
        return "poc"
    try:
        nets = inner_nets(netlist, cell)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    if len(nets) != 1:
        raise BenchError(f"{netlist}: {cell} has no POC pin, so its track must be its one inner net, but it has "
                         f"{len(nets)} ({' '.join(nets) or 'none'})")
    return f"xfiller.{nets[0].lower()}"


def deck_text(header, netlist, cell=CELL):
    lines = [f"* {cell} supply and poc leakage", f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += [CELLS[cell].instance("filler", CELLS[cell].nodes(VSS="0"), cell)]
    lines += ["viovdd iovdd 0 {vddio}", "vvdd vdd 0 {vdd}", f"vpoc {poc_node(netlist, cell)} 0 {{vddio}}", "",
              ".control", "set num_threads=1"]
    for state in STATES:
        if state == "low":
            lines += ["alter vpoc dc = 0"]
        lines += ["op"]
        lines += [f"let {supply}_{state} = i(v{supply})" for supply in SUPPLIES]
        lines += [f"print {' '.join(f'{supply}_{state}' for supply in SUPPLIES)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def worst(values):
    return {supply: max(abs(values[f"{supply}_{state}"]) for state in STATES) for supply in SUPPLIES}


def run(folder, header, netlist, cell=CELL):
    check_cell(cell)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} not found")

    check_ports(netlist, cell)
    text = deck_text(Path(header).resolve(), Path(netlist).resolve(), cell)
    log = Path(folder, "filler.log")
    return worst(run_deck(text, NAMES, f"log {log}", BenchError, folder, "filler.sp").values)


def library_corners(argv):
    """The sign-off deck at each library corner, written to one results file for the datasheet."""
    cell, netlist, limits, out = corner_arguments("filler.py", argv)

    results = {}
    try:
        check_cell(cell)
        if not netlist.is_file():
            raise BenchError(f"{netlist} not found")
        for corner in read_corners(limits):
            folder = out.parent / cell / corner.name
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(corner_header(corner, BenchError) + "\n")
            currents = run(folder, header, netlist, cell)
            results[corner.name] = {"process": corner.process, "vdd": corner.vdd, "vddio": corner.vddio,
                                    "temp": corner.temp}
            results[corner.name].update({f"{supply}_current_na": currents[supply] * 1e9 for supply in SUPPLIES})
            print(f"{cell} at {corner.name}: " + ", ".join(f"{supply.upper()} {currents[supply] * 1e9:.4g} nA"
                                                          for supply in SUPPLIES))
    except (BenchError, CharacteriseError, SpiceError, tomllib.TOMLDecodeError, OSError) as error:
        sys.exit(f"filler bench of {cell}: {error}")

    record = {"tool": "benches/filler.py", "cell": cell, "netlist": str(netlist), "corners": results}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")


def main(argv):
    if argv[:1] and argv[0].startswith("-"):
        library_corners(argv)
        return
    if len(argv) > 1:
        sys.exit("usage: filler.py [CELL]")
    cell = argv[0] if argv else CELL
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = folder / "filler.sp"
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
        currents = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cell)
    except (BenchError, OSError) as error:
        sys.exit(f"filler bench, deck {deck}: {error}")

    for supply in SUPPLIES:
        print(f"{supply}_current_na = {currents[supply] * 1e9:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
