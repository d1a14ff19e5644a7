import sys

from talshift.cells import CELLS
from talshift.operating import OperatingError, bench_environment, quiescent_current, run


def input_states(cell, vdd, vddio):
    """The input states, POC low: A on its own rail, and for a cell that POC holds A and EN at 0 and VDD."""
    powered = {"VDD": vdd, "IOVDD": vddio}
    if CELLS[cell].poc_holds is not None:
        if sorted(CELLS[cell].inputs) != ["A", "EN"]:
            raise OperatingError(f"{cell} has the inputs {' '.join(CELLS[cell].inputs)}, not A and EN")
        return {f"a{a}_en{en}": {"A": a * vdd, "EN": en * vdd} | powered for a in (0, 1) for en in (0, 1)}
    high = vddio if "A" in CELLS[cell].iovdd_pins else vdd
    return {"a0": {"A": 0.0} | powered, "a1": {"A": high} | powered}


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: iddq.py CELL")
    cell = argv[0]
    try:
        bench = bench_environment()
        states = input_states(cell, bench.vdd, bench.vddio)
        _, voltages = run(bench.header, bench.netlist, cell, states, bench.folder)
        current = quiescent_current(voltages, list(states))
    except (OperatingError, OSError, ValueError) as error:
        sys.exit(f"iddq bench of {cell}: {error}")
    for state, values in voltages.items():
        print(f"{cell} draws {abs(values['I_IOVDD']) * 1e9:.4g} nA from IOVDD with {state}", file=sys.stderr)
    print(f"iovdd_quiescent_ua = {current * 1e6:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
