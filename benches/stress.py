import os
import sys

from talshift.operating import OperatingError, run, stress


def states(vdd, vddio):
    return {
        "a0": {"A": 0.0, "VDD": vdd, "IOVDD": vddio},
        "a1": {"A": vdd, "VDD": vdd, "IOVDD": vddio},
        "vdd_off": {"A": 0.0, "VDD": 0.0, "IOVDD": vddio},
        "iovdd_off_a0": {"A": 0.0, "VDD": vdd, "IOVDD": 0.0},
        "iovdd_off_a1": {"A": vdd, "VDD": vdd, "IOVDD": 0.0},
    }


SEQUENCES = ("vdd_off", "iovdd_off_a0", "iovdd_off_a1")


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: stress.py CELL")
    cell = argv[0]
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDIO"):
            if not os.environ.get(name):
                raise OperatingError(f"{name} is not set")
        vdd, vddio = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDIO"])
        devices, voltages = run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cell,
                                states(vdd, vddio), os.environ["SIGNOFF_DIR"])
    except (OperatingError, OSError, ValueError) as error:
        sys.exit(f"stress bench of {cell}: {error}")
    lv_worst, hv_worst, over = stress(devices, voltages)
    for line in over:
        print(f"{cell} over its limit: {line}", file=sys.stderr)
    current = max(abs(voltages[state][supply]) for state in SEQUENCES for supply in ("I_VDD", "I_IOVDD"))
    print(f"lv_worst_v = {lv_worst:.4f}")
    print(f"hv_gate_worst_v = {hv_worst:.4f}")
    print(f"sequence_current_ua = {current * 1e6:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
