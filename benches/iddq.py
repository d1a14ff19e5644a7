import sys

from talshift.cells import CELLS
from talshift.operating import OperatingError, bench_environment, quiescent_current, run


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: iddq.py CELL")
    cell = argv[0]
    try:
        bench = bench_environment()
        vdd, vddio = bench.vdd, bench.vddio
        high = vddio if "A" in CELLS[cell].iovdd_pins else vdd
        states = {"a0": {"A": 0.0, "VDD": vdd, "IOVDD": vddio}, "a1": {"A": high, "VDD": vdd, "IOVDD": vddio}}
        _, voltages = run(bench.header, bench.netlist, cell, states, bench.folder)
        current = quiescent_current(voltages, list(states))
    except (OperatingError, OSError, ValueError) as error:
        sys.exit(f"iddq bench of {cell}: {error}")
    for state, values in voltages.items():
        print(f"{cell} draws {abs(values['I_IOVDD']) * 1e9:.4g} nA from IOVDD with {state}", file=sys.stderr)
    print(f"iovdd_quiescent_ua = {current * 1e6:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
