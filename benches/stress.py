import sys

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


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: stress.py CELL")
    cell = argv[0]
    try:
        bench = bench_environment()
        vdd, vddio = bench.vdd, bench.vddio
        sequence = states(cell, vdd, vddio)
        devices, voltages = run(bench.header, bench.netlist, cell, sequence, bench.folder)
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
