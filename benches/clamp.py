import sys

from talshift.cells import CELLS, family
from talshift.operating import OperatingError, bench_environment, run


def clamp(cell):
    """The level that Y must hold while ISO is asserted, as a share of VDD, from the cell's function."""
    levels = {CELLS[cell].evaluate({"A": a, "ISO": True}) for a in (False, True)}
    if len(levels) != 1:
        raise OperatingError(f"Y = {CELLS[cell].function} follows A while ISO is asserted")
    return float(levels.pop())


CLAMPS = {cell: clamp(cell) for cell in family("gate")}


def states(vdd, vddio):
    """ISO asserted with A at 0, half of VDD and VDD: data from a domain that may be off or floating."""
    return {f"a{index}": {"A": share * vdd, "ISO": vdd, "VDD": vdd, "IOVDD": vddio}
            for index, share in enumerate((0.0, 0.5, 1.0))}


def figures(voltages, clamp, vdd):
    """Largest distance of Y from its clamp value as a share of VDD, and largest supply current in uA."""
    if not voltages:
        raise OperatingError("no clamp state was simulated")
    for state, values in voltages.items():
        missing = {"Y", "I_VDD", "I_IOVDD"} - set(values)
        if missing:
            raise OperatingError(f"state {state} has no {', '.join(sorted(missing))}")
    error = max(abs(values["Y"] - clamp * vdd) for values in voltages.values()) / vdd
    current = max(abs(values[supply]) for values in voltages.values() for supply in ("I_VDD", "I_IOVDD"))
    return error, current * 1e6


def main(argv):
    if len(argv) != 1 or argv[0] not in CLAMPS:
        sys.exit(f"usage: clamp.py {'|'.join(CLAMPS)}")
    cell = argv[0]
    try:
        bench = bench_environment()
        vdd, vddio = bench.vdd, bench.vddio
        _, voltages = run(bench.header, bench.netlist, cell, states(vdd, vddio), bench.folder)
    except (OperatingError, OSError, ValueError) as error:
        sys.exit(f"clamp bench of {cell}: {error}")
    for state, values in voltages.items():
        print(f"{cell} with ISO asserted, {state}: Y {values['Y']:.4f} V, VDD draws "
              f"{abs(values['I_VDD']) * 1e9:.4g} nA", file=sys.stderr)
    try:
        error, current = figures(voltages, CLAMPS[cell], vdd)
    except OperatingError as failure:
        sys.exit(f"clamp bench of {cell}: {failure}")
    print(f"y_error_frac = {error:.6g}")
    print(f"supply_current_ua = {current:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
