import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from crowbar import (STAGES, CrowbarError, currents, deck, device_lines, least, main, measure,  # noqa: E402
                     stage_subckt)

from talshift.characterise import read_corners  # noqa: E402

SCHEMATIC = ROOT / "cells/lsup_en_x1.spice"
TYPICAL = next(corner for corner in read_corners(ROOT / "signoff/talshift.limits.toml")
               if corner.name == "typ_1p2V_3p3V_25C")
GOOD = "output_ua = 2.175e+02\nnand_ua = 6.886\nnand_a_ua = 9.907\nnand_en_ua = 10.23\ninverter_ua = 9.695\n"


def stage(name):
    return next(stage for stage in STAGES if stage.name == name)


# result reader

def test_read_currents():
    assert currents(GOOD, STAGES, "crowbar deck") == {"output": 217.5, "nand": 6.886, "nand_a": 9.907,
                                                      "nand_en": 10.23, "inverter": 9.695}


@pytest.mark.parametrize("text, problem", [
    (GOOD.replace("inverter_ua = 9.695\n", ""), "no value for inverter_ua"),
    (GOOD.replace("6.886", "nan"), "not a number"),
    (GOOD.replace("6.886", "6.8.86"), "not a number"),
    (GOOD + "nand_ua = 7.0\n", "printed twice"),
    (GOOD.replace("2.175e+02", "-2.175e+02"), "IOVDD supply of the output inverter stage sources -217.5 uA"),
    (GOOD.replace("9.695", "0"), "not a positive current"),
    ("", "no value for output_ua"),
])
def test_missing_garbled_repeated_or_sinking_currents_fail(text, problem):
    with pytest.raises(CrowbarError, match=problem):
        currents(text, STAGES, "crowbar deck")


# least figure

def table(first, second):
    row = {"output": 200.0, "nand": 7.0, "nand_a": 9.0, "nand_en": 10.0, "inverter": 9.0}
    return {"typ": row | first, "slow": row | second}


@pytest.mark.parametrize("first, second, expected", [
    ({"output": 126.3}, {"output": 126.4}, (126.3, "output", "typ")),
    ({"output": 126.4}, {"output": 126.3}, (126.3, "output", "slow")),
])
def test_least_iovdd_current_in_both_orders(first, second, expected):
    assert least(table(first, second), STAGES, "IOVDD") == expected


@pytest.mark.parametrize("first, second, expected", [
    ({"nand": 2.97}, {"inverter": 2.98}, (2.97, "nand", "typ")),
    ({"nand": 2.98}, {"inverter": 2.97}, (2.97, "inverter", "slow")),
])
def test_least_vdd_current_in_both_orders(first, second, expected):
    assert least(table(first, second), STAGES, "VDD") == expected


def test_least_without_a_stage_fails():
    found = table({}, {})
    del found["slow"]["nand_en"]
    with pytest.raises(CrowbarError, match="no current for stage 'nand_en'"):
        least(found, STAGES, "VDD")


def test_least_of_a_supply_without_stages_fails():
    with pytest.raises(CrowbarError, match="no stage draws from VDDIO"):
        least(table({}, {}), STAGES, "VDDIO")


# stages from the schematic

def test_output_stage_as_the_schematic_sizes_it():
    lines = stage_subckt(stage("output"), device_lines(SCHEMATIC.read_text()))
    assert lines == [".subckt crowbar_output Y Y_N IOVDD VSS",
                     "xoutput_p Y Y_N IOVDD IOVDD sg13_hv_pmos w=6u l=0.5u ng=3 m=1",
                     "xoutput_n Y Y_N VSS VSS sg13_hv_nmos w=3u l=0.6u ng=2 m=1", ".ends"]


def test_stage_without_its_device_fails():
    devices = device_lines(SCHEMATIC.read_text().replace("xinverter_p", "xinverter_q"))
    with pytest.raises(CrowbarError, match="inverter: the schematic has no device xinverter_p"):
        stage_subckt(stage("inverter"), devices)


def test_device_on_a_net_outside_its_stage_fails():
    devices = device_lines(SCHEMATIC.read_text().replace("+ Y Y_N VSS VSS", "+ Y Y_N LATCH VSS"))
    with pytest.raises(CrowbarError, match="xoutput_n reaches LATCH"):
        stage_subckt(stage("output"), devices)


@pytest.mark.parametrize("text, problem", [
    ("* empty\n", "no complete .subckt lsup_en_x1"),
    (".SUBCKT lsup_en_x1\n+ A EN Y IOVDD VDD VSS POC\nxinverter_n\n+ D D_N VSS VSS\n+ sg13_lv_nmos\n",
     "no complete .subckt lsup_en_x1"),
    (".SUBCKT lsup_en_x1 A\nxa D A VSS VSS sg13_lv_nmos\nxa D A VSS VSS sg13_lv_nmos\n.ENDS\n", "xa is written twice"),
])
def test_schematic_without_a_whole_cell_fails(text, problem):
    with pytest.raises(CrowbarError, match=problem):
        device_lines(text)


def test_deck_holds_each_input_at_its_share_of_its_own_supply():
    text = deck(STAGES, device_lines(SCHEMATIC.read_text()), TYPICAL)
    lines = text.splitlines()
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert "voutput_y_n output_y_n 0 1.65" in lines and "voutput_supply output_supply 0 3.3" in lines
    assert "xoutput output_y output_y_n output_supply 0 crowbar_output" in lines
    assert "vnand_a_a nand_a_a 0 0.6" in lines and "vnand_a_en nand_a_en 0 1.2" in lines
    assert "vinverter_d_n inverter_d_n 0 0.6" in lines and "vinverter_supply inverter_supply 0 1.2" in lines
    assert "print output_ua nand_ua nand_a_ua nand_en_ua inverter_ua" in lines


# runs

def test_report_names_its_command_and_title(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "crowbar.txt"
    main(["--out", str(out)])
    lines = out.read_text().splitlines()
    assert lines[0].startswith("generated by benches/crowbar.py, run from the project root as: ")
    assert lines[0].endswith(f"benches/crowbar.py --out {out}")
    assert lines[1] == "Crowbar currents of lsup_en_x1"
    assert lines[-2].startswith("least IOVDD current: ") and lines[-1].startswith("least VDD current: ")


def test_failed_run_leaves_no_report(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "crowbar.txt"
    out.write_text("an earlier report\n")
    with pytest.raises(SystemExit, match="crowbar bench of lsup_en_x1: .*missing.spice"):
        main(["--schematic", str(tmp_path / "missing.spice"), "--out", str(out)])
    assert not out.exists()


def test_run_without_the_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CrowbarError, match="PDK_ROOT is not set"):
        measure(SCHEMATIC, [TYPICAL])


# square law with the figures of the SG13G2 Process Specification, section 2 (Process Control Parameters):
# threshold, saturation current per um at VGS = VDS = 1.2 V (lv) or 3.3 V (hv), its channel length and DIBL
LV_N = {"vt": 0.50, "ion": 480.0, "length": 0.13, "dibl": 0.050, "rail": 1.2}
LV_P = {"vt": 0.47, "ion": 215.0, "length": 0.13, "dibl": 0.050, "rail": 1.2}
HV_N = {"vt": 0.70, "ion": 560.0, "length": 0.45, "dibl": 0.015, "rail": 3.3}
HV_P = {"vt": 0.65, "ion": 240.0, "length": 0.40, "dibl": 0.005, "rail": 3.3}


def square_law(kind, width, length, gate, drain):
    """Saturation current in uA at a gate and drain voltage (magnitudes), scaled from the saturation current."""
    rated = kind["vt"] - kind["dibl"] * kind["rail"]
    threshold = kind["vt"] - kind["dibl"] * drain
    return kind["ion"] * width * kind["length"] / length * ((gate - threshold) / (kind["rail"] - rated)) ** 2


def test_typical_currents_near_the_square_law():
    found = measure(SCHEMATIC, [TYPICAL])[TYPICAL.name]

    # in a series pair the weaker device stays saturated and sets the current; each drain takes half the rail
    half_io, half = TYPICAL.vddio / 2, TYPICAL.vdd / 2
    output = min(square_law(HV_P, 6.0, 0.5, half_io, half_io), square_law(HV_N, 3.0, 0.6, half_io, half_io))
    inverter = min(square_law(LV_P, 1.0, 0.13, half, half), square_law(LV_N, 0.5, 0.13, half, half))
    assert output == pytest.approx(164.7, abs=0.1) and inverter == pytest.approx(7.02, abs=0.01)

    # fitted at the saturation current, where velocity saturation holds the current down, the square law falls
    # short at mid-rail, so the simulated current lies above it; the window is narrower than 2x either way
    for name, hand in (("output", output), ("inverter", inverter)):
        assert 1.0 < found[name] / hand < 1.6, \
            f"{name}: {found[name]:.4g} uA against {hand:.4g} uA from the square law"
