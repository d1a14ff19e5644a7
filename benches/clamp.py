import math
import sys
from pathlib import Path

from talshift.cells import CELLS, family
from talshift.operating import OperatingError, bench_environment, run


def clamp(cell):
    """The level that Y must hold while ISO is asserted, as a share of VDD, from the cell's function."""
    levels = {CELLS[cell].evaluate({"A": a, "ISO": True}) for a in (False, True)}
    if len(levels) != 1:
        raise OperatingError(f"Y = {CELLS[cell].function} follows A while ISO is asserted")
    return float(levels.pop())


CLAMPS = {cell: clamp(cell) for cell in family("gate")}
HOLDS = {cell: record.poc_holds for cell, record in CELLS.items() if record.poc_holds is not None}


def rail(cell, vdd, vddio):
    """The supply that Y swings to."""
    return vddio if "Y" in CELLS[cell].iovdd_pins else vdd


def states(vdd, vddio):
    """ISO asserted with A at 0, half of VDD and VDD: data from a domain that may be off or floating."""
    return {f"a{index}": {"A": share * vdd, "ISO": vdd, "VDD": vdd, "IOVDD": vddio}
            for index, share in enumerate((0.0, 0.5, 1.0))}


def poc_states(vdd, vddio):
    """POC high with VDD at 0 V and A and EN floating, POC high with EN high, and EN low with POC low; A at 0
    and VDD while VDD is on."""
    powered = {"VDD": vdd, "IOVDD": vddio}
    found = {"vdd_off_poc": {"A": None, "EN": None, "POC": vddio, "VDD": 0.0, "IOVDD": vddio}}
    for a in (0, 1):
        found[f"poc_a{a}"] = {"A": a * vdd, "EN": vdd, "POC": vddio} | powered
    for a in (0, 1):
        found[f"a{a}_en0"] = {"A": a * vdd, "EN": 0.0, "POC": 0.0} | powered
    return found


def simulate(bench, cell, chosen):
    """Operating points of the chosen states, one run for each set of floating ports."""
    groups = {}
    for name, levels in chosen.items():
        floating = tuple(sorted(port for port, level in levels.items() if level is None))
        groups.setdefault(floating, {})[name] = levels
    voltages = {}
    for floating, group in groups.items():
        folder = Path(bench.folder) / ("floating_" + "_".join(floating).lower()) if floating else bench.folder
        _, found = run(bench.header, bench.netlist, cell, group, folder)
        voltages.update(found)
    missing = [name for name in chosen if name not in voltages]
    if missing:
        raise OperatingError(f"state {' '.join(missing)} was not simulated")
    return voltages


def figures(voltages, clamp, rail):
    """Largest distance of Y from its clamp value as a share of its rail, and largest supply current in uA."""
    if not voltages:
        raise OperatingError("no clamp state was simulated")
    for state, values in voltages.items():
        missing = {"Y", "I_VDD", "I_IOVDD"} - set(values)
        if missing:
            raise OperatingError(f"state {state} has no {', '.join(sorted(missing))}")
        for name in ("Y", "I_VDD", "I_IOVDD"):
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise OperatingError(f"{name} of state {state} is {value!r}, not a number")
    error = max(abs(values["Y"] - clamp * rail) for values in voltages.values()) / rail
    current = max(abs(values[supply]) for values in voltages.values() for supply in ("I_VDD", "I_IOVDD"))
    return error, current * 1e6


def main(argv):
    if len(argv) != 1 or argv[0] not in CLAMPS | HOLDS:
        sys.exit(f"usage: clamp.py {'|'.join(CLAMPS | HOLDS)}")
    cell = argv[0]
    try:
        bench = bench_environment()
        vdd, vddio = bench.vdd, bench.vddio
        chosen = states(vdd, vddio) if cell in CLAMPS else poc_states(vdd, vddio)
        voltages = simulate(bench, cell, chosen)
        level = CLAMPS[cell] if cell in CLAMPS else HOLDS[cell]
        error, current = figures(voltages, level, rail(cell, vdd, vddio))
    except (OperatingError, OSError, ValueError) as failure:
        sys.exit(f"clamp bench of {cell}: {failure}")
    for state, values in voltages.items():
        print(f"{cell} in {state}: Y {values['Y']:.4f} V, VDD draws {abs(values['I_VDD']) * 1e9:.4g} nA, "
              f"IOVDD {abs(values['I_IOVDD']) * 1e9:.4g} nA", file=sys.stderr)
    print(f"y_error_frac = {error:.6g}")
    print(f"supply_current_ua = {current:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
