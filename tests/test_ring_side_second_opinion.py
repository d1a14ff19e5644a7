from pathlib import Path

import pytest

from padring.side import io_lines, run_off_points
from talshift import spice
from talshift.cells import CELLS
from talshift.operating import run

ROOT = Path(__file__).resolve().parents[1]
SIDE = ROOT / "build/extracted/ring_side.spice"
LSUP = ["lsup_en_x1", "lsup_x4", "lsup_x1"]
VDDIO = 3.3


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("\n".join(spice.model_lines("mos_tt", temp=25, vdd=1.2, vddio=VDDIO,
                                                others=("res_typ", "cap_typ", "dio_tt"))) + "\n")
    return path


def pad_load(tmp_path, header_path, volts, name):
    """The current that a node at volts delivers into one sg13g2_IOPadAnalog's pad pin, with VDD off."""
    deck = "\n".join([f"* pad pin held at {volts:g} V", header_path.read_text(), *io_lines(), "vvdd vdd 0 0",
                      f"vring ring 0 {VDDIO:g}", f"vpad pad 0 {volts:.6g}", "xpad 0 vdd 0 ring pad padres "
                      "sg13g2_IOPadAnalog", "rpadres padres 0 1T", ".control", "set num_threads=1", "op",
                      "let delivered = -i(vpad)", "print delivered", ".endc", ".end", ""])
    return spice.run(deck, ["delivered"], name, folder=tmp_path / name).values["delivered"]


def slices_alone(tmp_path, header_path, start):
    """Each lsup slice on its own extracted netlist in the side's off state, its latch held at the start given:
    the IOVDD current of the slice plus that of its pad where Y drives the pad high, then the iovdd_core pad;
    and Y of lsup_en_x1."""
    held = {"LATCH": VDDIO, "Y_N": 0.0} if start == "high" else {"LATCH": 0.0, "Y_N": VDDIO}
    total, held_out = 0.0, None
    for name in LSUP:
        record = CELLS[name]
        state = {pin: None for pin in record.signals} | {"VDD": 0.0, "IOVDD": VDDIO}
        state |= {"POC": VDDIO} if record.poc else {}
        _, voltages = run(header_path, ROOT / f"build/extracted/{name}.spice", name, {"off": state},
                          tmp_path / f"{name}_{start}", held=held)
        y = voltages["off"]["Y"]
        total += abs(voltages["off"]["I_IOVDD"]) + max(pad_load(tmp_path, header_path, y, f"pad_{name}_{start}"), 0.0)
        if name == "lsup_en_x1":
            held_out = y
    return total + pad_load(tmp_path, header_path, VDDIO, f"pad_iovdd_core_{start}"), held_out


@pytest.mark.parametrize("start", ["high", "low"])
def test_off_state_against_the_slices_alone(tmp_path, start):
    # the side's off current is the lsup slices' leakage and the pads' junctions that they or the iovdd_core
    # bond feed; summed slice by slice it must agree within 10%, and held_out must be low in both
    if not SIDE.is_file():
        pytest.fail(f"{SIDE} does not exist: run make")
    header_path = header(tmp_path)
    values, _ = run_off_points(header_path.read_text(), SIDE, VDDIO, tmp_path / "side")
    side_current = abs(values[f"{start}_iovdd_core"])
    alone_current, alone_held = slices_alone(tmp_path, header_path, start)
    assert side_current == pytest.approx(alone_current, rel=0.1)
    assert abs(values[f"{start}_held_out"]) < 0.01 * VDDIO and abs(alone_held) < 0.01 * VDDIO
