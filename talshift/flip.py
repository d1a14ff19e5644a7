import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# the two points of the flip bench: nominal, and the weakest pull-down against the strongest load
POINTS = {
    "tt_tt_27C": {"lv": "mos_tt", "hv": "mos_tt", "temp": 27, "vdd": 1.2, "vddio": 3.3},
    "ss_sf_m40C": {"lv": "mos_ss", "hv": "mos_sf", "temp": -40, "vdd": 1.08, "vddio": 3.6},
}
CONTENTION = POINTS["ss_sf_m40C"]
EDGE_NS = 20
RAMP_NS = 0.1
LOAD_F = 10e-15
QUIET_NS = 2
QUIESCENT_A = 1e-6
BISECTION_STEPS = 8
VDD_FLOOR = 0.5


class FlipError(Exception):
    pass


# how each cell is instantiated in the flip deck, by its ports
INSTANCES = {"sg13g2_LevelUp": "xdut vdd iovdd 0 a y sg13g2_LevelUp"}


def deck(netlist, point, vdd, cell="lsup_x1", step_ps=10):
    """One rising and one falling edge of A, each given EDGE_NS, with the point's lv and hv sections apart."""
    root = os.environ["PDK_ROOT"]
    rise, fall = 2.0, 2.0 + EDGE_NS
    end = fall + EDGE_NS
    return "\n".join([
        f"* {cell} flip at lv {point['lv']}, hv {point['hv']}, {point['temp']} C",
        f".lib {root}/{MODELS}/cornerMOSlv.lib {point['lv']}",
        f".lib {root}/{MODELS}/cornerMOShv.lib {point['hv']}",
        f".lib {root}/{MODELS}/cornerRES.lib res_typ",
        f".lib {root}/{MODELS}/cornerCAP.lib cap_typ",
        f".temp {point['temp']}",
        f'.include "{Path(netlist).resolve()}"',
        f"vdd vdd 0 {vdd}",
        f"viovdd iovdd 0 {point['vddio']}",
        f"va a 0 pwl(0 0 {rise}n 0 {rise + RAMP_NS}n {vdd} {fall}n {vdd} {fall + RAMP_NS}n 0)",
        INSTANCES.get(cell, f"xdut a y iovdd vdd 0 0 {cell}"),
        f"cload y 0 {LOAD_F}",
        ".control",
        "set num_threads=1",
        f"tran {step_ps}p {end + 1}n",
        "let y_start = y[0]",
        f"meas tran y_high find v(y) at={fall}n",
        f"meas tran y_low find v(y) at={end}n",
        f"meas tran i_high avg i(viovdd) from={fall - QUIET_NS}n to={fall}n",
        f"meas tran i_low avg i(viovdd) from={end - QUIET_NS}n to={end}n",
        "print y_start",
        ".endc",
        ".end",
    ]) + "\n"


def read_levels(text):
    found = {}
    for name in ("y_start", "y_high", "y_low", "i_high", "i_low"):
        matches = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(matches) != 1:
            raise FlipError(f"ngspice printed {len(matches)} values for {name}")
        try:
            found[name] = float(matches[0])
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise FlipError(f"ngspice printed {name} = {matches[0]}")
    return found


def classify(levels, vddio, vdd):
    """Which criteria a run misses: Y within 10% of each rail after each edge, IOVDD quiet after each."""
    if levels["y_start"] > 0.1 * vddio:
        raise FlipError(f"the latch did not start low at vdd {vdd}: {levels}")
    misses = []
    if levels["y_high"] <= 0.9 * vddio:
        misses.append(f"Y reached {levels['y_high']:.3f} V after the rising edge")
    if levels["y_low"] >= 0.1 * vddio:
        misses.append(f"Y stayed at {levels['y_low']:.3f} V after the falling edge")
    for name in ("i_high", "i_low"):
        if abs(levels[name]) >= QUIESCENT_A:
            misses.append(f"IOVDD drew {abs(levels[name]) * 1e6:.2f} uA after the {'rising' if name == 'i_high' else 'falling'} edge")
    return misses


def run(netlist, point, vdd, cell="lsup_x1", step_ps=10):
    with tempfile.TemporaryDirectory() as folder:
        # under signoff SPICE_USERINIT_DIR names its own init file, which a local .spiceinit would override
        if not os.environ.get("SPICE_USERINIT_DIR"):
            shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
        Path(folder, "flip.sp").write_text(deck(netlist, point, vdd, cell, step_ps))
        done = subprocess.run(["ngspice", "-b", "flip.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"PDK": "ihp-sg13g2"})
        output = done.stdout + done.stderr
        if done.returncode or re.search(r"^\s*(error|fatal)", output, re.I | re.M):
            raise FlipError(f"ngspice failed at vdd {vdd}: {output[-400:]}")
        return classify(read_levels(done.stdout), point["vddio"], vdd)


def flips(netlist, point, vdd, cell="lsup_x1", step_ps=10):
    return not run(netlist, point, vdd, cell, step_ps)


def lowest_vdd(netlist, point, cell="lsup_x1"):
    """Lowest VDD that flips, by a bisection of a fixed count of steps; None when the point itself fails."""
    if not flips(netlist, point, point["vdd"], cell):
        return None
    low, high = VDD_FLOOR, point["vdd"]
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if flips(netlist, point, middle, cell):
            high = middle
        else:
            low = middle
    return high
