import sys
from pathlib import Path

from pad import PadError, pad_node
from pad_node import PadNodeError
from padring.side import OFF_CASES, ORDERS, STARTS, SideError, run_off, run_sequence
from talshift.off_state import RAMPS_US
from talshift.operating import OperatingError, bench_environment

USAGE = f"usage: ring_side.py off | {' | '.join(ORDERS)} [--full-pads]"


def main(argv):
    full = "--full-pads" in argv
    argv = [word for word in argv if word != "--full-pads"]
    if len(argv) != 1 or argv[0] not in ("off", *ORDERS) or (full and argv[0] == "off"):
        sys.exit(USAGE)
    mode = argv[0]
    try:
        bench = bench_environment()
        header = Path(bench.header).read_text()
        if mode == "off":
            capacitance = pad_node()
            found, values, seconds = run_off(header, bench.netlist, bench.vdd, bench.vddio, capacitance, bench.folder)
            for start in STARTS:
                held, core = values[f"{start}_held_out"], abs(values[f"{start}_iovdd_core"])
                vdd, poc = abs(values[f"{start}_vdd"]), abs(values[f"{start}_poc"])
                print(f"ring_side off, the lsup latches starting {start}: held_out {held:.4g} V, iovdd_core draws "
                      f"{core * 1e6:.4g} uA, VDD {vdd * 1e9:.4g} nA, the poc pad {poc * 1e9:.4g} nA", file=sys.stderr)
            for ramp in RAMPS_US:
                for case in OFF_CASES:
                    label = f"{case}_{ramp:g}us"
                    print(f"ring_side {case.replace('_', ' ')} in {ramp:g} us, {capacitance:.4g} pF on each pad node: "
                          f"held_out at most {values[f'{label}_held_out']:.4g} V and iovdd_core "
                          f"{values[f'{label}_iovdd_core'] * 1e6:.4g} uA once settled", file=sys.stderr)
        else:
            capacitance = pad_node()
            found, values, seconds = run_sequence(mode, header, bench.netlist, bench.vdd, bench.vddio, capacitance,
                                                  bench.folder, full)
            pads = "the kit's sg13g2_IOPadAnalog" if full else f"the pad bench's {capacitance:.4g} pF"
            print(f"ring_side {mode} with {pads} on each pad node: held_out at most {values['held_max']:.4g} V "
                  f"while held low, {values['held_end']:.4g} V at the end", file=sys.stderr)
    except (SideError, OperatingError, PadError, PadNodeError, OSError, ValueError) as error:
        sys.exit(f"ring side bench {mode}: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"core_minutes = {seconds / 60:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
