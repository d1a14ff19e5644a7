import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from padring.analog_pad import (ANALOG, DIODES, JUNCTIONS, LOAD_MARGIN, LOADS_PF, SLEWS_NS, AnalogPadError,
                                arc_deck, arc_tables, capacitance_deck, characterise, check_loads, check_positive,
                                junction, kit_lines, largest, library_text, netlist_path, padres_nets,
                                pin_capacitances, second_opinion, strip_cell, write_kit_copy, write_liberty)
from talshift.characterise import read_corners
from talshift.spice import run

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/talshift.limits.toml"
CASES = ROOT / "tests/cases"
CORNERS = ["typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C", "fast_1p32V_3p6V_m40C"]
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
SLOW = "slow_1p08V_3p0V_125C"


def corner(name):
    return next(item for item in read_corners(LIMITS) if item.name == name)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    assert Path(root, "ihp-sg13g2").is_dir(), f"{root} holds no ihp-sg13g2 kit"
    return Path(root)


# decks

def test_arc_deck_holds_the_protection_alone_with_one_thread():
    deck, expected = arc_deck(corner(SLOW), "/kit/sg13g2_io.spi", 0.2, [0.002, 0.01])
    control = deck.split(".control\n", 1)[1].splitlines()
    assert control[0] == "set num_threads=1"
    assert control[1] == "altermod darea tt=0"
    assert "reset" not in control and "alterparam" not in deck
    assert "xprotection iovdd 0 pad padres sg13g2_SecondaryProtection" in deck
    assert ANALOG not in deck.split("\n", 1)[1]
    assert re.search(r"^\.global sub!\nvsub sub! 0 0$", deck, re.M)
    assert "alter cload 0.01p" in deck
    assert not re.search(r"\bm\s*=", deck)
    assert expected == [f"{name}_{index}" for index in range(2)
                        for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")]


def test_full_deck_and_capacitance_deck_hold_the_whole_pad():
    deck, _ = arc_deck(corner(SLOW), "/kit/sg13g2_io.spi", 0.2, [0.01], full=True)
    assert f"xpad 0 vdd 0 iovdd pad padres {ANALOG}" in deck
    deck, expected = capacitance_deck(corner(SLOW), "/kit/sg13g2_io.spi")
    assert f"xpad 0 vdd 0 iovdd pad padres {ANALOG}" in deck
    assert "alter vpad dc=1.5" in deck and "alter vpad dc=3" in deck
    assert expected == ["pad_pf_0v", "pad_pf_mid", "pad_pf_iovdd"]


def test_decks_take_the_corner_models():
    deck, _ = arc_deck(corner(SLOW), "/kit/sg13g2_io.spi", 0.2)
    assert "cornerMOShv.lib mos_ss" in deck and "cornerRES.lib res_typ" in deck and "cornerDIO.lib dio_tt" in deck
    assert ".temp 125" in deck and ".param vdd=1.08 vddio=3" in deck


# results read from ngspice

GOOD = """delay_rise_0        =  8.173620e-12 targ=  2.375e-09 trig=  2.350e-09
delay_fall_0        =  8.174430e-12 targ=  5.3e-09 trig=  5.3e-09
slew_rise_0         =  2.010e-10 targ=  2.4e-09 trig=  2.2e-09
slew_fall_0         =  2.011e-10 targ=  5.4e-09 trig=  5.2e-09
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on the PATH that prints the text given to it."""
    folder = tmp_path / "bin"
    folder.mkdir()
    output = tmp_path / "output.txt"
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{output}'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return output


def one_point(fake_ngspice, text):
    fake_ngspice.write_text(text)
    return arc_tables(corner(SLOW), "/kit/sg13g2_io.spi", [0.2], [0.01])[0]


def test_result_lines_fill_the_tables(fake_ngspice):
    tables = one_point(fake_ngspice, GOOD)
    assert tables["delay_rise"] == [[8.17362e-12]] and tables["slew_fall"] == [[2.011e-10]]


@pytest.mark.parametrize("text, problem", [
    (GOOD.replace("delay_fall_0        =  8.174430e-12 targ=  5.3e-09 trig=  5.3e-09\n", ""), "no value"),
    (GOOD.replace("8.174430e-12", "8.17.4430e-12"), "not a number"),
    (GOOD.replace("8.174430e-12", "failed"), "not a number"),
    (GOOD + "slew_fall_0 = 2.011e-10\n", "printed twice"),
    (GOOD.replace("8.174430e-12", "-8.174430e-12"), "not positive"),
    (GOOD.replace("8.174430e-12", "0"), "not positive"),
])
def test_missing_or_garbled_result_lines_fail(fake_ngspice, text, problem):
    with pytest.raises(AnalogPadError, match=problem):
        one_point(fake_ngspice, text)


def test_the_smallest_positive_value_passes():
    assert check_positive({"delay_rise_0": 1e-18}, "deck") == {"delay_rise_0": 1e-18}


# missing kit

def test_missing_kit_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(AnalogPadError, match="sg13g2_io.spi does not exist"):
        characterise(corner(SLOW), ROOT / "lib")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(AnalogPadError, match="PDK_ROOT is not set"):
        characterise(corner(SLOW), ROOT / "lib")


def test_missing_kit_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(AnalogPadError, match="does not exist"):
        write_kit_copy(SLOW, tmp_path)


def test_missing_talshift_liberty_fails(tmp_path):
    with pytest.raises(AnalogPadError, match="talshift_slow_1p08V_3p0V_125C.lib does not exist"):
        pin_capacitances(SLOW, tmp_path)


# largest values and the load grid

@pytest.mark.parametrize("values, expected", [
    ({"pad_pf_0v": 0.27, "pad_pf_mid": 0.25, "pad_pf_iovdd": 0.30}, ("pad_pf_iovdd", 0.30)),
    ({"pad_pf_0v": 0.30, "pad_pf_mid": 0.25, "pad_pf_iovdd": 0.27}, ("pad_pf_0v", 0.30)),
])
def test_largest_pad_node_in_either_order(values, expected):
    assert largest(values) == expected


@pytest.mark.parametrize("loads, expected", [
    ({"shift_in_res": 0.006, "poc_res": 0.030}, ("poc_res", 0.030)),
    ({"shift_in_res": 0.030, "poc_res": 0.006}, ("shift_in_res", 0.030)),
])
def test_heaviest_padres_net_in_either_order(loads, expected):
    assert check_loads(loads) == expected


def test_load_grid_limit():
    limit = max(LOADS_PF) / LOAD_MARGIN
    assert check_loads({"poc_res": limit * (1 - 1e-6)})[0] == "poc_res"
    with pytest.raises(AnalogPadError, match="poc_res carries"):
        check_loads({"poc_res": limit * (1 + 1e-6)})


def test_padres_nets_of_the_chip():
    assert padres_nets() == {"shift_in_res": [("lsdn_x1", "A")], "wide_in_res": [("lsdn_x4", "A")],
                             "poc_res": [("lsup_en_x1", "POC"), ("poc_feed", "POC")]}


@pytest.mark.parametrize("name", CORNERS)
def test_committed_pins_fit_the_load_grid(name):
    found = pin_capacitances(name, ROOT / "lib")
    assert set(found) == {("lsdn_x1", "A"), ("lsdn_x4", "A"), ("lsup_en_x1", "POC"), ("poc_feed", "POC")}
    assert all(0.001 < value < 0.05 for value in found.values())


# the kit Liberty less the analog pad

def test_strip_cell_on_a_small_library():
    text = (CASES / "io_analog_small.lib").read_text()
    stripped = strip_cell(text)
    library = parse_liberty(stripped)
    assert [str(cell.args[0]) for cell in library.get_groups("cell")] == ["sg13g2_IOPadVdd", "sg13g2_IOPadIn"]
    assert "padres" not in stripped and "p2c" in stripped


def test_strip_cell_refuses_a_library_without_or_with_two():
    text = (CASES / "io_analog_small.lib").read_text()
    with pytest.raises(AnalogPadError, match="0 cells"):
        strip_cell(strip_cell(text))
    twice = text.replace("cell (sg13g2_IOPadIn)", f"cell ({ANALOG})")
    with pytest.raises(AnalogPadError, match="2 cells"):
        strip_cell(twice)


def test_strip_cell_refuses_an_unclosed_group():
    text = (CASES / "io_analog_small.lib").read_text()
    cut = text[:text.index("    pin (padres)")]
    with pytest.raises(AnalogPadError, match="not closed"):
        strip_cell(cut)


@pytest.mark.parametrize("name", CORNERS)
def test_kit_copy_lacks_only_the_analog_pad(tmp_path, name):
    path = write_kit_copy(name, tmp_path)
    assert path.parent == tmp_path
    kit = parse_liberty((kit_root() / f"ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_{name}.lib").read_text())
    copy = parse_liberty(path.read_text())
    names = [str(cell.args[0]) for cell in kit.get_groups("cell")]
    assert ANALOG in names
    assert [str(cell.args[0]) for cell in copy.get_groups("cell")] == [cell for cell in names if cell != ANALOG]


# the whole generation, once

@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    kit_root()
    folder = tmp_path_factory.mktemp("analog_pad")
    results = {}
    for item in read_corners(LIMITS):
        result = characterise(item, ROOT / "lib")
        write_liberty(result, folder)
        results[item.name] = result
    return folder, results


@pytest.mark.parametrize("name", CORNERS)
def test_generated_liberty_matches_the_committed_one(generated, name):
    folder, _ = generated
    rebuilt = (folder / f"{ANALOG}_{name}.lib").read_text()
    committed = (ROOT / f"lib/{ANALOG}_{name}.lib").read_text()
    assert committed.splitlines()[0] == "/* generated by padring/analog_pad.py from ngspice runs on the kit's " \
                                        "sg13g2_io netlist */"
    numbers = re.compile(r"-?\d+\.?\d*(?:e-?\d+)?")
    assert numbers.sub("#", rebuilt) == numbers.sub("#", committed)
    for new, old in zip(numbers.findall(rebuilt), numbers.findall(committed)):
        assert float(new) == pytest.approx(float(old), rel=1e-3)


@pytest.mark.parametrize("name", CORNERS)
def test_committed_liberty_describes_the_one_way_pad(name):
    library = parse_liberty((ROOT / f"lib/{ANALOG}_{name}.lib").read_text())
    cell = library.get_group("cell", ANALOG)
    assert float(cell["area"]) == 14400
    assert str(cell["pad_cell"]) == "true" and str(cell["dont_use"]) == "true"
    assert [str(pin.args[0]) for pin in cell.get_groups("pg_pin")] == ["vss", "vdd", "iovss", "iovdd"]
    pad = cell.get_group("pin", "pad")
    assert str(pad["direction"]) == "input"
    assert 0.2 < float(pad["capacitance"]) < 0.4
    padres = cell.get_group("pin", "padres")
    assert str(padres["direction"]) == "output"
    assert str(padres["function"]).strip('"') == "pad"
    timing = padres.get_groups("timing")
    assert len(timing) == 1
    assert str(timing[0]["related_pin"]).strip('"') == "pad"
    assert str(timing[0]["timing_sense"]) == "positive_unate"
    for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        values = timing[0].get_group(group).get_array("values")
        assert values.shape == (len(SLEWS_NS), len(LOADS_PF))
        assert (values > 0).all()

        # an RC lags more behind a heavier load, while a slow ramp passes with its own slew
        if group.startswith("cell"):
            assert (values[:, 1:] > values[:, :-1]).all()
        else:
            assert (values[:, 1:] > values[:, :-1] - 1e-4).all()
            assert values[-1][0] == pytest.approx(SLEWS_NS[-1], rel=1e-3)


def test_pad_node_grows_from_fast_to_slow(generated):
    _, results = generated
    values = [results[name].capacitance_pf for name in ("fast_1p32V_3p6V_m40C", "typ_1p2V_3p3V_25C", SLOW)]
    assert values == sorted(values)


def test_library_text_round_trip():
    tables = {key: [[1e-11 * (row + 1) * (column + 1) for column in range(len(LOADS_PF))]
                    for row in range(len(SLEWS_NS))]
              for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")}
    text = library_text(corner(SLOW), 0.3, tables)
    timing = parse_liberty(text).get_group("cell", ANALOG).get_group("pin", "padres").get_groups("timing")[0]
    assert timing.get_group("cell_fall").get_array("values")[1][2] == pytest.approx(0.06)


# second opinions

def test_second_opinions():
    found = second_opinion(LIMITS)

    # rppd times the load and both diodes at mid swing is the lag of padres behind a long ramp
    for edge in ("rise", "fall"):
        assert found[f"delay_{edge}_ns"] == pytest.approx(found["hand_delay_ns"], rel=0.25)

    # the clamps and primary diodes hang on the ideal source, so the whole pad gives the same padres
    for edge in ("rise", "fall"):
        assert found[f"full_{edge}_ns"] == pytest.approx(found[f"delay_{edge}_ns"], rel=0.01)

    assert found["pad_pf"] == pytest.approx(found["pad_node_pf"], rel=0.05)


def dantenna_deck(item, transit):
    return "\n".join([
        "* dantenna of the secondary protection on a ramp to IOVDD",
        *kit_lines(item, netlist_path()),
        f"vcathode cathode 0 pwl(0 0 0.1n 0 1.1n {item.vddio:g})",
        "xdiode 0 cathode dantenna l=3.1u w=0.64u",
        ".control", "set num_threads=1", *([] if transit else ["altermod darea tt=0"]), "tran 1p 1.2n",
        "meas tran charge integ i(vcathode) from=0.1n to=1.1n", ".endc", ".end", ""])


def test_dantenna_charge_with_the_transit_time_at_zero(tmp_path):
    # the kit's transit time makes ngspice give the dantenna about three times its junction charge on this ramp,
    # in minutes; with it at 0, as the decks set it, the charge must match the junction's integrated charge
    item = corner(SLOW)
    charge = abs(run(dantenna_deck(item, False), ["charge"], folder=tmp_path, name="dantenna.sp").values["charge"])
    hand = 0.0
    for model, size in zip(JUNCTIONS["dantenna"], DIODES["dantenna"]):
        unit, built_in, grading = junction(model)
        hand += unit * size * built_in / (1 - grading) * ((1 + item.vddio / built_in) ** (1 - grading) - 1)
    assert charge == pytest.approx(hand, rel=0.25)


# a path through the pad in OpenSTA

def sta_script(copy):
    root = kit_root()
    return "\n".join([
        f"read_liberty {root / STDCELL}",
        f"read_liberty {ROOT / f'lib/talshift_{SLOW}.lib'}",
        f"read_liberty {copy}",
        f"read_liberty {ROOT / f'lib/{ANALOG}_{SLOW}.lib'}",
        f"read_verilog {CASES / 'analog_pad_path.v'}",
        "link_design analog_pad_path",
        "create_clock -name clk -period 40 [get_ports clk]",
        "set_input_delay 0 -clock clk [get_ports in]",
        "set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports in]",
        "report_checks -rise_from [get_ports in] -fields {slew cap input_pins} -digits 4",
        "report_checks -fall_from [get_ports in] -fields {slew cap input_pins} -digits 4",
        "",
    ])


def test_sta_finds_a_path_through_the_pad(tmp_path):
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    script = tmp_path / "path.tcl"
    script.write_text(sta_script(write_kit_copy(SLOW, tmp_path)))
    done = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    output = done.stdout + done.stderr
    assert "No paths found" not in output and "Warning" not in output and "Error" not in output, output
    row = r"^\s*(?:([\d.]+)\s+)?([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([v^]) {}$"
    ports = re.findall(row.format(r"in \(in\)"), output, re.M)
    arcs = re.findall(row.format(rf"pad_in/padres \({ANALOG}\)"), output, re.M)
    assert sorted(edge for *_, edge in arcs) == ["^", "v"], output
    capacitance = float(parse_liberty((ROOT / f"lib/{ANALOG}_{SLOW}.lib").read_text())
                        .get_group("cell", ANALOG).get_group("pin", "pad")["capacitance"])
    for cap, slew, _, _, _ in ports:
        assert float(cap) == pytest.approx(capacitance, abs=1e-4)
        assert SLEWS_NS[0] < float(slew) < SLEWS_NS[-1]
    for _, _, delay, _, _ in arcs:
        assert 0 < float(delay) < 0.05
    assert output.count("slack (MET)") == 2
    assert len(re.findall(r"^\s*[\d.]+\s+[\d.]+\s+[\d.]+\s+[v^] shifter/A \(lsdn_x1\)$", output, re.M)) == 2
