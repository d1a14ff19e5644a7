import sys
from pathlib import Path

from talshift.cells import CELLS
from talshift.operating import OperatingError, bench_environment, run, sequence_current, stress


def states(cell, vdd, vddio):
    """Held input states and supply sequences; A swings on its own rail and is 0 V while that rail is off."""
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
                _, found = run(bench.header, bench.netlist, cell, {name: levels}, Path(bench.folder) / name,
                               held=held(cell, voltages[name.removeprefix("vdd_off_")]))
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
