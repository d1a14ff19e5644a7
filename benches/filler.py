import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from talshift.netlist import NetlistError, subckt_ports

CELL = "pitch_filler"
NODES = {"IOVDD": "iovdd", "VDD": "vdd", "VSS": "0", "POC": "poc"}
SUPPLIES = ("iovdd", "vdd", "poc")
STATES = ("high", "low")


class BenchError(Exception):
    pass


def read_ports(netlist):
    try:
        ports = subckt_ports(netlist, CELL)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    if sorted(ports) != sorted(NODES):
        raise BenchError(f"{netlist} gives {CELL} the ports {' '.join(ports)}, not {' '.join(NODES)}")
    return ports


def write_deck(deck, header, netlist, ports):
    lines = [f"* {CELL} supply and poc leakage", f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += [f"xfiller {' '.join(NODES[port] for port in ports)} {CELL}"]
    lines += ["viovdd iovdd 0 {vddio}", "vvdd vdd 0 {vdd}", "vpoc poc 0 {vddio}", "", ".control", "set num_threads=1"]
    for state in STATES:
        if state == "low":
            lines += ["alter vpoc dc = 0"]
        lines += ["op"]
        lines += [f"let {supply}_{state} = i(v{supply})" for supply in SUPPLIES]
        lines += [f"print {' '.join(f'{supply}_{state}' for supply in SUPPLIES)}"]
    lines += [".endc", ".end"]
    Path(deck).write_text("\n".join(lines) + "\n")


def parse(text):
    names = [f"{supply}_{state}" for state in STATES for supply in SUPPLIES]
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)", line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            value = float(match[2].strip())
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number: {match[2].strip()}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def worst(values):
    return {supply: max(abs(values[f"{supply}_{state}"]) for state in STATES) for supply in SUPPLIES}


def run(folder, header, netlist):
    folder = Path(folder)
    deck, log = folder / "filler.sp", folder / "filler.log"
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} not found")

    write_deck(deck, Path(header).resolve(), Path(netlist).resolve(), read_ports(netlist))
    # signoff points SPICE_USERINIT_DIR at its own init file, which a local .spiceinit would override
    if not os.environ.get("SPICE_USERINIT_DIR"):
        shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)

    # ngspice exits 0 even when an osdi library or an include fails to load, so its log is searched as well
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=os.environ | {"PDK": "ihp-sg13g2"},
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    errors = [line.strip() for line in done.stdout.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if done.returncode or errors:
        raise BenchError(f"ngspice failed (exit {done.returncode}){': ' + errors[0] if errors else ''}, see {log}")
    return worst(parse(done.stdout))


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
