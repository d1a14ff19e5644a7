import sys
from pathlib import Path

from talshift.cells import CELLS
from talshift.operating import OperatingError, bench_environment, run, sequence_current, stress


def poc_states(cell, vdd, vddio):
    """States of a cell that POC holds: A and EN at 0 and VDD with POC low, POC high with VDD on, and each
    supply off. POC is an IOVDD-level input, so it is low while IOVDD is off."""
    if sorted(CELLS[cell].inputs) != ["A", "EN"]:
        raise OperatingError(f"{cell} has the inputs {' '.join(CELLS[cell].inputs)}, not A and EN")
    powered = {"VDD": vdd, "IOVDD": vddio}
    found = {f"a{a}_en{en}": {"A": a * vdd, "EN": en * vdd, "POC": 0.0} | powered for a in (0, 1) for en in (0, 1)}
    for a in (0, 1):
        found[f"poc_a{a}"] = {"A": a * vdd, "EN": vdd, "POC": vddio} | powered
    for a in (0, 1):
        found[f"iovdd_off_a{a}"] = {"A": a * vdd, "EN": vdd, "POC": 0.0, "VDD": vdd, "IOVDD": 0.0}
    found["vdd_off_poc"] = {"A": None, "EN": None, "POC": vddio, "VDD": 0.0, "IOVDD": vddio}
    found["vdd_off_a0_en0"] = {"A": 0.0, "EN": 0.0, "POC": 0.0, "VDD": 0.0, "IOVDD": vddio}
    return found


def states(cell, vdd, vddio):
    """Held input states and supply sequences; A swings on its own rail and is 0 V while that rail is off."""
    if CELLS[cell].poc_holds is not None:
        return poc_states(cell, vdd, vddio)
    pad_side = "A" in CELLS[cell].iovdd_pins
    high = vddio if pad_side else vdd
    found = {
        "a0": {"A": 0.0, "VDD": vdd, "IOVDD": vddio},
        "a1": {"A": high, "VDD": vdd, "IOVDD": vddio},
        "vdd_off_a0": {"A": 0.0, "VDD": 0.0, "IOVDD": vddio},
        "iovdd_off_a0": {"A": 0.0, "VDD": vdd, "IOVDD": 0.0},
    }
    if pad_side:
        found["vdd_off_a1"] = {"A": high, "VDD": 0.0, "IOVDD": vddio}
    else:
        found["iovdd_off_a1"] = {"A": high, "VDD": vdd, "IOVDD": 0.0}
    return found


def held(cell, powered):
    """The inner nodes of the powered state with the same input, as a nodeset for a state with VDD off.

    With VDD off both pull-downs are off, so a latch has a balanced operating point as well as the held one;
    turning VDD off leaves it held, and the nodeset steers the operating point there.
    """
    ports = set(CELLS[cell].ports)
    return {net: volts for net, volts in powered.items() if net.upper() not in ports and not net.startswith("I_")}


def seed(name, levels):
    """The powered state whose inner nodes start a VDD-off state, or None where POC high holds the latch."""
    if not name.startswith("vdd_off_") or (levels.get("POC") or 0.0) > 0.0:
        return None
    return name.removeprefix("vdd_off_")


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: stress.py CELL")
    cell = argv[0]
    try:
        bench = bench_environment()
        vdd, vddio = bench.vdd, bench.vddio
        sequence = states(cell, vdd, vddio)
        devices, voltages = run(bench.header, bench.netlist, cell,
                                {name: levels for name, levels in sequence.items() if not name.startswith("vdd_off_")},
                                bench.folder)
        for name, levels in sequence.items():
            if name.startswith("vdd_off_"):
                powered = seed(name, levels)
                if powered is not None and powered not in voltages:
                    raise OperatingError(f"state {powered} was not simulated, so {name} has no starting point")
                start = held(cell, voltages[powered]) if powered is not None else None
                _, found = run(bench.header, bench.netlist, cell, {name: levels}, Path(bench.folder) / name,
                               held=start)
                if name not in found:
                    raise OperatingError(f"state {name} was not simulated")
                voltages[name] = found[name]
        current = sequence_current(voltages, list(sequence))
    except (OperatingError, OSError, ValueError) as error:
        sys.exit(f"stress bench of {cell}: {error}")
    lv_worst, hv_worst, over = stress(devices, voltages)
    for line in over:
        print(f"{cell} over its limit: {line}", file=sys.stderr)
    print(f"lv_worst_v = {lv_worst:.4f}")
    print(f"hv_gate_worst_v = {hv_worst:.4f}")
    print(f"sequence_current_ua = {current * 1e6:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
