import os
import sys

from talshift.cells import CELLS
from talshift.operating import OperatingError, run


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: iddq.py CELL")
    cell = argv[0]
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDIO"):
            if not os.environ.get(name):
                raise OperatingError(f"{name} is not set")
        vdd, vddio = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDIO"])
        high = vddio if "A" in CELLS[cell].iovdd_pins else vdd
        states = {"a0": {"A": 0.0, "VDD": vdd, "IOVDD": vddio}, "a1": {"A": high, "VDD": vdd, "IOVDD": vddio}}
        _, voltages = run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cell, states,
                          os.environ["SIGNOFF_DIR"])
    except (OperatingError, OSError, ValueError) as error:
        sys.exit(f"iddq bench of {cell}: {error}")
    for state, values in voltages.items():
        print(f"{cell} draws {abs(values['I_IOVDD']) * 1e9:.4g} nA from IOVDD with {state}", file=sys.stderr)
    print(f"iovdd_quiescent_ua = {max(abs(values['I_IOVDD']) for values in voltages.values()) * 1e6:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
