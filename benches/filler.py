import os
import sys
from pathlib import Path

from talshift.cells import CELLS
from talshift.netlist import NetlistError, subckt_ports
from talshift.spice import run as run_deck

CELL = "pitch_filler"
SUPPLIES = ("iovdd", "vdd", "poc")
STATES = ("high", "low")
NAMES = [f"{supply}_{state}" for state in STATES for supply in SUPPLIES]


class BenchError(Exception):
    pass


def check_ports(netlist):
    """The deck writes the filler in the record's port order, so its netlist must keep that order."""
    try:
        ports = subckt_ports(netlist, CELL)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    if ports != CELLS[CELL].ports:
        raise BenchError(f"{netlist} gives {CELL} the ports {' '.join(ports)}, not {' '.join(CELLS[CELL].ports)}")


def deck_text(header, netlist):
    lines = [f"* {CELL} supply and poc leakage", f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += [CELLS[CELL].instance("filler", CELLS[CELL].nodes(VSS="0"), CELL)]
    lines += ["viovdd iovdd 0 {vddio}", "vvdd vdd 0 {vdd}", "vpoc poc 0 {vddio}", "", ".control", "set num_threads=1"]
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


def run(folder, header, netlist):
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} not found")

    check_ports(netlist)
    text = deck_text(Path(header).resolve(), Path(netlist).resolve())
    log = Path(folder, "filler.log")
    return worst(run_deck(text, NAMES, f"log {log}", BenchError, folder, "filler.sp").values)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = folder / "filler.sp"
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
        currents = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (BenchError, OSError) as error:
        sys.exit(f"filler bench, deck {deck}: {error}")

    for supply in SUPPLIES:
        print(f"{supply}_current_na = {currents[supply] * 1e9:.6g}")


if __name__ == "__main__":
    main()
