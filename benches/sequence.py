import sys
from pathlib import Path

from talshift.operating import OperatingError, bench_environment
from talshift.sequence import CASES, ORDERS, SUPPLIES, SequenceError, peak, printed, run


def main(argv):
    if len(argv) != 2 or argv[0] not in ORDERS:
        sys.exit(f"usage: sequence.py {'|'.join(ORDERS)} CELL")
    order, cell = argv
    try:
        bench = bench_environment()
        found, values = run(order, cell, Path(bench.header).read_text(), bench.netlist, bench.vdd, bench.vddio,
                            bench.folder)
    except (SequenceError, OperatingError, OSError, ValueError) as error:
        sys.exit(f"{order} sequence bench of {cell}: {error}")

    for case in CASES:
        held = values.get(f"{case}_y_max")
        print(f"{cell} {order} {case}: Y ends at {values[f'{case}_y_end']:.4f} V"
              + ("" if held is None else f", at most {held * 1e3:.4g} mV while held low"), file=sys.stderr)
        for ramp in SUPPLIES:
            peaks = ", ".join(f"{supply.upper()} {peak(values, case, ramp, supply) * 1e6:.4g} uA"
                              for supply in SUPPLIES)
            print(f"{cell} {order} {case}: the {ramp.upper()} ramp draws at most {peaks}", file=sys.stderr)
    print("\n".join(printed(found)))


if __name__ == "__main__":
    main(sys.argv[1:])
