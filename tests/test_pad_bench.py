import os
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from pad import BEYOND_PAD_PF, EDGE_NS, START_NS, STEP_PS, PadError, deck, figures  # noqa: E402
from pad_node import largest, measure  # noqa: E402

from talshift.spice import model_lines, run  # noqa: E402

VDDIO = 3.3


def values(rising, falling, high=3.3, low=0.0):
    return {"tplh": rising * 1e-9, "tphl": falling * 1e-9, "y_high": high, "y_low": low}


@pytest.mark.parametrize("rising, falling", [(16.0, 19.0), (19.0, 16.0)])
def test_larger_edge_and_distortion_in_both_orders(rising, falling):
    delay, distortion, _, _ = figures(values(rising, falling), VDDIO)
    assert delay == pytest.approx(19.0)
    assert distortion == pytest.approx(3.0)


def test_rising_edge_just_settled():
    figures(values(16.0, 19.0, high=0.9 * VDDIO + 0.001), VDDIO)


def test_rising_edge_just_short_fails():
    with pytest.raises(PadError, match="end of the rising edge"):
        figures(values(16.0, 19.0, high=0.9 * VDDIO - 0.001), VDDIO)


def test_falling_edge_just_short_fails():
    figures(values(16.0, 19.0, low=0.1 * VDDIO - 0.001), VDDIO)
    with pytest.raises(PadError, match="end of the falling edge"):
        figures(values(16.0, 19.0, low=0.1 * VDDIO + 0.001), VDDIO)


@pytest.mark.parametrize("rising, falling", [(-1.0, 19.0), (16.0, 0.0), (16.0, 151.0)])
def test_delay_outside_its_edge_fails(rising, falling):
    with pytest.raises(PadError, match="outside its edge"):
        figures(values(rising, falling), VDDIO)


def test_deck_instance_from_the_port_order():
    text = deck("lsup_x1", "* header", "cell.spice", 1.2, 3.3, 10.3)
    assert "xdut a y iovdd vdd 0 0 lsup_x1" in text.splitlines()
    assert "cpad y 0 10.3p" in text.splitlines()
    assert "set num_threads=1" in text


def test_cell_that_does_not_drive_the_pad_refused():
    with pytest.raises(PadError, match="does not take A from the core to Y on the pad"):
        deck("lsdn_x1", "* header", "cell.spice", 1.2, 3.3, 10.3)


def primary_pad(path):
    """sg13g2_IOPadAnalog from the kit netlist less its secondary protection, as subcircuit pad_primary."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        if line.startswith(".subckt sg13g2_IOPadAnalog "):
            inside = True
            lines.append(line.replace("sg13g2_IOPadAnalog", "pad_primary"))
        elif inside:
            if not line.split() or line.split()[0] != "Xsecondprot":
                lines.append(line)
            if line.startswith(".ends"):
                break
    if not inside:
        raise AssertionError(f"{path} has no sg13g2_IOPadAnalog")
    return lines


def test_pad_load_against_the_kit_pad(tmp_path):
    """The capacitor of the pad load against the kit pad's own clamps and diodes with the same 10 pF beyond.

    The pad's secondary protection stops ngspice's transient (timestep too small), as the dantenna diode
    of sg13g2_LevelDown does, so it is left out; it hangs off padres behind its resistor. The primary
    diodes stop it too once Y has rested low for some 30 ns, so both decks end 45 ns after the falling edge.
    """
    netlist = ROOT / "build/extracted/lsup_x1.spice"
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi")
    header = "\n".join(model_lines("mos_tt", temp=25, vdd=1.2, vddio=3.3, others=("res_typ", "cap_typ", "dio_tt")))
    with tempfile.TemporaryDirectory() as folder:
        pad_pf = largest(measure(os.environ["PDK_ROOT"], folder))[1]
    stop = START_NS + EDGE_NS + 45.0
    plain = "\n".join(line.replace(f"{EDGE_NS * 2 + START_NS:g}n", f"{stop:g}n") if line.startswith("tran ") else line
                      for line in deck("lsup_x1", header, netlist, 1.2, 3.3, pad_pf + BEYOND_PAD_PF).splitlines()
                      if not line.startswith("meas tran y_low"))
    assert f"tran {STEP_PS:g}p {stop:g}n" in plain.splitlines()
    lines = plain.splitlines()
    at = lines.index(next(line for line in lines if line.startswith("cpad ")))
    lines[at:at + 1] = [f'.include "{kit}"'] + primary_pad(kit) + [".global sub!", "vsub sub! 0 0", "xpad 0 vdd 0 iovdd y padres pad_primary",
                                           f"cboard y 0 {BEYOND_PAD_PF:g}p"]
    names = ["tplh", "tphl", "y_high"]
    with_capacitor = run(plain, names, folder=tmp_path / "capacitor", error=PadError).values
    with_pad = run("\n".join(lines), names, folder=tmp_path / "pad", error=PadError).values
    for edge in ("tplh", "tphl"):
        assert with_pad[edge] == pytest.approx(with_capacitor[edge], rel=0.03), edge
