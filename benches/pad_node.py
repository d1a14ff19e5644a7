import os
import shutil
import sys
import tempfile
from pathlib import Path

from talshift.spice import model_lines, run

NETLIST = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
FREQUENCY = 1e6
BIASES = {"pad_node_pf_0v": 0.0, "pad_node_pf_mid": 1.65, "pad_node_pf_iovdd": 3.3}


class PadNodeError(Exception):
    pass


def deck(root):
    lines = [
        "* sg13g2_IOPadAnalog pad node",
        *model_lines("mos_tt", temp=25, others=("res_typ", "dio_tt", "cap_typ"), error=PadNodeError),
        f'.include "{root}/{NETLIST}"',
        # the kit netlist does not declare sub! global, so without this line
        # every subcircuit keeps a floating sub! of its own
        ".global sub!",
        "vsub sub! 0 0",
        "vvdd vdd 0 1.2",
        "viovdd iovdd 0 3.3",
        "vpad pad 0 dc 0 ac 1",
        "xpad 0 vdd 0 iovdd pad padres sg13g2_IOPadAnalog",
        ".control",
        "set num_threads=1",
    ]
    for name, volts in BIASES.items():
        lines += [
            f"alter vpad dc={volts}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let {name} = -imag(i(vpad)) / (2 * pi * {FREQUENCY:g}) * 1e12",
            f"print {name}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_positive(values):
    for name, value in values.items():
        if value <= 0:
            raise PadNodeError(f"ngspice printed {name} = {value}")
    return values


def largest(values):
    name = max(values, key=values.get)
    return name, values[name]


def measure(root, folder):
    if not Path(root, NETLIST).is_file():
        raise PadNodeError(f"{Path(root, NETLIST)} does not exist")
    log = Path(folder, "pad_node.log")
    return check_positive(run(deck(root), list(BIASES), f"log {log}", PadNodeError, folder, "pad_node.sp").values)


def main():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("pad node: PDK_ROOT is not set")

    # keep the run folder on failure so that the deck can be run again
    folder = Path(tempfile.mkdtemp(prefix="pad_node_"))
    try:
        values = measure(root, folder)
    except PadNodeError as error:
        sys.exit(f"pad node deck {folder / 'pad_node.sp'}: {error}")
    shutil.rmtree(folder)

    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    print(f"pad_node_pf = {largest(values)[1]:.4f}")


if __name__ == "__main__":
    main()
