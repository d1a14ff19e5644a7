import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from pad import BEYOND_PAD_PF, EDGE_NS, START_NS, STEP_PS, PadError, deck, figures  # noqa: E402
from pad_node import largest, measure  # noqa: E402

from talshift.characterise import Corner, header  # noqa: E402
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
    assert "xdut a y iovdd vdd 0 lsup_x1" in text.splitlines()
    assert "cpad y 0 10.3p" in text.splitlines()
    assert "set num_threads=1" in text


def test_cell_that_does_not_drive_the_pad_refused():
    with pytest.raises(PadError, match="does not take A from the core to Y on the pad"):
        deck("lsdn_x1", "* header", "cell.spice", 1.2, 3.3, 10.3)


def primary_pad(path):
    """sg13g2_IOPadAnalog from the kit netlist less its dantenna diodes, as subcircuit pad_primary."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        if line.startswith(".subckt sg13g2_IOPadAnalog "):
            inside = True
            lines.append(line.replace("sg13g2_IOPadAnalog", "pad_primary"))
        elif inside:
            if not line.split() or line.split()[0] not in ("Xsecondprot", "Xdcndiode"):
                lines.append(line)
            if line.startswith(".ends"):
                break
    if not inside:
        raise AssertionError(f"{path} has no sg13g2_IOPadAnalog")
    return lines


def test_pad_load_against_the_kit_pad(tmp_path):
    """The capacitor of the pad load against the kit pad's own clamps and DCP diode with the same 10 pF beyond.

    The dantenna diodes of the pad (its DCN diode and its secondary protection) stop ngspice's transient
    (timestep too small, or steps of 1e-23 s that never end), as the diode of sg13g2_LevelDown does, so they
    are left out. Both decks end 45 ns after the falling edge of A.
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


# the make mode

def make_mode(tmp_path, *arguments):
    return subprocess.run([sys.executable, "benches/pad.py", "--cell", "lsup_x1", "--out", str(tmp_path / "pad.json"),
                           *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": f"{ROOT}:{ROOT / 'benches'}"})


@pytest.mark.parametrize("arguments, problem", [
    (["--netlist", "absent.spice"], "absent.spice does not exist"),
    (["--limits", "absent.toml"], "absent.toml"),
    (["--cell", "lsup_x9"], "lsup_x9 is not a cell of the library"),
])
def test_make_mode_fails_and_leaves_no_results(tmp_path, arguments, problem):
    (tmp_path / "pad.json").write_text("{}")
    done = make_mode(tmp_path, *arguments)
    assert done.returncode != 0
    assert "pad bench of lsup_x" in done.stderr and problem in done.stderr
    assert not (tmp_path / "pad.json").exists()


@pytest.mark.parametrize("text, problem", [
    ("", "has no corner"),
    ('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n', "corner typ is incomplete"),
    ("[[corner]\n", "Expected"),
])
def test_make_mode_with_missing_or_garbled_corners_fails(tmp_path, text, problem):
    (tmp_path / "limits.toml").write_text(text)
    done = make_mode(tmp_path, "--limits", str(tmp_path / "limits.toml"))
    assert done.returncode != 0 and problem in done.stderr
    assert not (tmp_path / "pad.json").exists()


def test_make_mode_against_the_signoff_mode():
    # make writes one file for the datasheet; sign-off runs the same deck at each corner on its own
    path = ROOT / "build/pad/lsup_x1.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: benches/pad.py --cell lsup_x1 writes it in make")
    record = json.loads(path.read_text())
    corner = Corner("slow_1p08V_3p0V_125C", "ss", 1.08, 125.0, 3.0)
    found = record["corners"][corner.name]
    assert (found["vdd"], found["vddio"], found["temp"]) == (corner.vdd, corner.vddio, corner.temp)
    assert record["load_pf"] == pytest.approx(record["pad_node_pf"] + BEYOND_PAD_PF)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "header.spice").write_text(header(corner))
        environment = os.environ | {"SIGNOFF_HEADER": str(Path(folder, "header.spice")),
                                    "SIGNOFF_NETLIST": str(ROOT / record["netlist"]), "SIGNOFF_DIR": folder,
                                    "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_VDDIO": f"{corner.vddio:g}",
                                    "PYTHONPATH": f"{ROOT}:{ROOT / 'benches'}"}
        done = subprocess.run([sys.executable, "benches/pad.py", "lsup_x1"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-500:]
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    assert sorted(printed) == ["delay_ns", "distortion_ns"]
    assert printed["delay_ns"] == pytest.approx(found["delay_ns"], abs=1e-4)
    assert printed["distortion_ns"] == pytest.approx(found["distortion_ns"], abs=1e-4)
