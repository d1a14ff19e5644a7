import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

NETLIST = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
FREQUENCY = 1e6
BIASES = {"pad_node_pf_0v": 0.0, "pad_node_pf_mid": 1.65, "pad_node_pf_iovdd": 3.3}
TIMEOUT_S = 120


class PadNodeError(Exception):
    pass


def deck(root):
    lines = [
        "* sg13g2_IOPadAnalog pad node",
        f".lib {root}/{MODELS}/cornerMOShv.lib mos_tt",
        f".lib {root}/{MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {root}/{MODELS}/cornerRES.lib res_typ",
        f".lib {root}/{MODELS}/cornerDIO.lib dio_tt",
        f".lib {root}/{MODELS}/cornerCAP.lib cap_typ",
        f'.include "{root}/{NETLIST}"',
        ".temp 25",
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


def check_log(text):
    # a floating node only warns, and ngspice still prints a result after gmin stepping
    for line in text.splitlines():
        if re.search(r"\b(error|fatal)\b|singular matrix", line, re.I):
            raise PadNodeError(f"ngspice reported: {line.strip()}")


def read_values(text):
    found = {}
    for name in BIASES:
        matches = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not matches:
            raise PadNodeError(f"ngspice printed no value for {name}")
        if len(matches) > 1:
            raise PadNodeError(f"ngspice printed {name} {len(matches)} times")
        try:
            value = float(matches[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise PadNodeError(f"ngspice printed {name} = {matches[0]}")
        found[name] = value
    return found


def largest(values):
    name = max(values, key=values.get)
    return name, values[name]


def measure(root, folder):
    Path(folder, "pad_node.sp").write_text(deck(root))
    for part in (NETLIST, SPICEINIT):
        if not Path(root, part).is_file():
            raise PadNodeError(f"{Path(root, part)} does not exist")
    shutil.copy(Path(root, SPICEINIT), folder)
    try:
        done = subprocess.run(["ngspice", "-b", "pad_node.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PadNodeError(f"ngspice ran past {TIMEOUT_S} s") from None
    except FileNotFoundError:
        raise PadNodeError("ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    if done.returncode:
        raise PadNodeError(f"ngspice exited with {done.returncode}: {log[-400:]}")
    check_log(log)
    return read_values(done.stdout)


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
