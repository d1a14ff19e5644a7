import os
import sys

from talshift.flip import CONTENTION, POINTS, FlipError, lowest_vdd, run


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: flip.py CELL")
    cell = argv[0]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist:
            raise FlipError("SIGNOFF_NETLIST is not set")
        misses = {name: run(netlist, point, point["vdd"], cell) for name, point in POINTS.items()}
        lowest = lowest_vdd(netlist, CONTENTION, cell)
    except (FlipError, OSError) as error:
        sys.exit(f"flip bench of {cell}: {error}")
    for name, found in misses.items():
        for miss in found:
            print(f"{cell} misses at {name}: {miss}", file=sys.stderr)
    print(f"flip_fraction = {sum(1 for found in misses.values() if not found) / len(misses):g}")
    if lowest is None:
        print(f"{cell} does not flip at the contention point, so it has no lowest VDD", file=sys.stderr)
    else:
        print(f"vdd_min_v = {lowest:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
