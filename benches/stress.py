import sys
from pathlib import Path

from talshift import off_state
from talshift.cells import CELLS
from talshift.off_state import OffStateError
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
    """The inner nodes of a powered state, as a nodeset for a state with VDD off."""
    ports = set(CELLS[cell].ports)
    return {net: volts for net, volts in powered.items() if net.upper() not in ports and not net.startswith("I_")}


def seeds(cell, name, levels, sequence):
    """The powered states whose inner nodes start a VDD-off state, one operating point each, or [None] where POC
    high holds the latch.

    With VDD off neither pull-down conducts, so VDD falling leaves a latch where it was, and every held state is
    a start of its own. A cell with POC is promised POC high whenever VDD is off, so its state with POC low is
    started from the powered state with the same inputs alone.
    """
    if not name.startswith("vdd_off_") or (levels.get("POC") or 0.0) > 0.0:
        return [None]
    if CELLS[cell].poc:
        found = [name.removeprefix("vdd_off_")]
    else:
        found = [other for other in sequence if "_off_" not in other]
    if not found or any(other not in sequence for other in found):
        raise OperatingError(f"no powered state starts {name}")
    return found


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
        solved = [name for name in sequence if not name.startswith("vdd_off_")]
        for name, levels in sequence.items():
            if not name.startswith("vdd_off_"):
                continue
            for powered in seeds(cell, name, levels, sequence):
                if powered is not None and powered not in voltages:
                    raise OperatingError(f"state {powered} was not simulated, so {name} has no starting point")
                start = held(cell, voltages[powered]) if powered is not None else None
                label = name if powered is None else f"{name}_from_{powered}"
                _, found = run(bench.header, bench.netlist, cell, {name: levels}, Path(bench.folder) / label,
                               held=start)
                if name not in found:
                    raise OperatingError(f"state {name} was not simulated")
                voltages[label] = found[name]
                solved.append(label)
        current = sequence_current(voltages, solved)

        # a latch settles with VDD off only as its leakages let it, so the transients after IOVDD rises and after
        # VDD falls count beside the operating points
        if off_state.latched(cell):
            powered = {name: levels for name, levels in sequence.items() if "_off_" not in name}
            results, seconds = off_state.run(cell, bench.header, bench.netlist, vdd, vddio,
                                             powered, Path(bench.folder) / "off_state")
            for name, (amperes, y_end) in results.items():
                print(f"{cell} {name}: {amperes * 1e6:.4g} uA once settled, Y ends at {y_end:.4g} V",
                      file=sys.stderr)
            current = max(current, off_state.largest(results))
            print(f"{cell} off-state transients: {seconds / 60:.3g} core-minutes", file=sys.stderr)
    except (OperatingError, OffStateError, OSError, ValueError) as error:
        sys.exit(f"stress bench of {cell}: {error}")
    lv_worst, hv_worst, over = stress(devices, voltages)
    for line in over:
        print(f"{cell} over its limit: {line}", file=sys.stderr)
    print(f"lv_worst_v = {lv_worst:.4f}")
    print(f"hv_gate_worst_v = {hv_worst:.4f}")
    print(f"sequence_current_ua = {current * 1e6:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
