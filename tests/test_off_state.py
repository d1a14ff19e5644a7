import math
from pathlib import Path

import pytest

from talshift.cells import CELLS
from talshift.off_state import (POINTS_PER_RAMP, RAMPS_US, SETTLED_RAMPS, START_US, OffStateError, cases,
                                check_levels, currents, deck, held_level, largest, latched, names, run, window)

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "build/cells"
HELD = {"a0": {"A": 0.0, "VDD": 1.2, "IOVDD": 3.3}, "a1": {"A": 1.2, "VDD": 1.2, "IOVDD": 3.3}}
POC_HELD = {"a1_en1": {"A": 1.2, "EN": 1.2, "POC": 0.0, "VDD": 1.2, "IOVDD": 3.3},
            "poc_a0": {"A": 0.0, "EN": 1.2, "POC": 3.3, "VDD": 1.2, "IOVDD": 3.3}}


def measured(found, **amperes):
    """A full set of measurements, every current 1 pA unless given by name."""
    values = {name: 1e-12 for name in names(found) if not name.endswith("_y_end")}
    values.update({name: 0.0 for name in names(found) if name.endswith("_y_end")})
    values.update(amperes)
    return values


# cases

def test_cases_of_a_plain_shifter():
    found = cases("lsup_x1", HELD)
    assert [case.name for case in found] == ["iovdd_ramp", "vdd_fall_a0", "vdd_fall_a1"]
    assert found[0].levels == {"A": 0} and found[0].ramp == "iovdd"
    assert found[2].levels == {"A": 1} and found[2].ramp == "vdd"


def test_poc_rises_as_vdd_falls_unless_held_high():
    found = {case.name: case.levels for case in cases("lsup_en_x1", POC_HELD)}
    assert found["iovdd_ramp"] == {"A": 0, "EN": 0, "POC": "rises"}
    assert found["vdd_fall_a1_en1"] == {"A": 1, "EN": 1, "POC": "rises"}
    assert found["vdd_fall_poc_a0"] == {"A": 0, "EN": 1, "POC": 1}


def test_cell_without_a_latch_refused():
    assert not latched("lsdn_x1") and latched("lsup_x4")
    with pytest.raises(OffStateError, match="lsdn_x1 has no latch"):
        cases("lsdn_x1", HELD)


def test_unknown_cell_refused():
    with pytest.raises(OffStateError, match="nokit_x1 is not a cell"):
        latched("nokit_x1")


def test_input_between_rails_refused():
    with pytest.raises(OffStateError, match="holds A at 0.6 V"):
        cases("lsup_x1", {"mid": {"A": 0.6, "VDD": 1.2, "IOVDD": 3.3}})


def test_held_state_with_a_supply_off_refused():
    with pytest.raises(OffStateError, match="has a supply off"):
        cases("lsup_x1", {"a0": {"A": 0.0, "VDD": 0.0, "IOVDD": 3.3}})


def test_no_held_state_refused():
    with pytest.raises(OffStateError, match="no held state"):
        cases("lsup_x1", {})


# deck

def test_window_starts_ten_ramps_after_the_ramp():
    start, stop = window(10.0)
    assert start == pytest.approx(START_US + 10.0 + SETTLED_RAMPS * 10.0)
    assert stop - start == pytest.approx(SETTLED_RAMPS * 10.0)
    assert RAMPS_US == (10.0, 1000.0)


def test_deck_sources_and_step():
    text, expected, found = deck("lsup_x1", "* no models", SCHEMATICS / "lsup_x1.spice", 1.2, 3.3, 10.0, HELD)
    assert "xdut_iovdd_ramp 0 y_iovdd_ramp iovdd_iovdd_ramp vdd_iovdd_ramp 0 lsup_x1" in text
    assert "viovdd_iovdd_ramp iovdd_iovdd_ramp 0 pwl(0u 0 1u 0 11u 3.3)" in text
    assert "vvdd_iovdd_ramp vdd_iovdd_ramp 0 0" in text
    assert "xdut_vdd_fall_a1 vdd_vdd_fall_a1 y_vdd_fall_a1 iovdd_vdd_fall_a1 vdd_vdd_fall_a1 0 lsup_x1" in text
    assert "vvdd_vdd_fall_a1 vdd_vdd_fall_a1 0 pwl(0u 1.2 1u 1.2 11u 0)" in text
    assert "cload_vdd_fall_a0 y_vdd_fall_a0 0 10p" in text
    control = text.split(".control\n")[1].splitlines()
    assert control[0] == "set num_threads=1"
    assert control[1] == f"tran {10.0 / POINTS_PER_RAMP:g}u 211u 0 {10.0 / POINTS_PER_RAMP:g}u"
    assert "meas tran vdd_fall_a0_iovdd_min min i(viovdd_vdd_fall_a0) from=111u to=211u" in text
    assert len(expected) == len(set(expected)) == 3 * 5


def test_deck_drives_poc_of_an_enabled_shifter():
    text, _, _ = deck("lsup_en_x1", "* no models", SCHEMATICS / "lsup_en_x1.spice", 1.2, 3.3, 1000.0, POC_HELD)
    assert "vpoc_vdd_fall_a1_en1 poc_vdd_fall_a1_en1 0 pwl(0u 0 1u 0 1001u 3.3)" in text
    assert "vpoc_vdd_fall_poc_a0 poc_vdd_fall_poc_a0 0 3.3" in text


def test_reordered_netlist_refused(tmp_path):
    path = tmp_path / "lsup_x1.spice"
    path.write_text(".subckt lsup_x1 Y A IOVDD VDD VSS\n.ends\n")
    with pytest.raises(OffStateError, match="the ports Y A IOVDD VDD VSS"):
        deck("lsup_x1", "* no models", path, 1.2, 3.3, 10.0, HELD)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OffStateError):
        deck("lsup_x1", "* no models", tmp_path / "none.spice", 1.2, 3.3, 10.0, HELD)


# figures

@pytest.mark.parametrize("first, second", [(2e-7, -6e-7), (-6e-7, 2e-7)])
def test_current_of_either_sign_and_supply(first, second):
    found = cases("lsup_x1", HELD)
    values = measured(found, iovdd_ramp_iovdd_max=first, iovdd_ramp_vdd_min=second)
    assert currents(values, found)["iovdd_ramp"] == pytest.approx(6e-7)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_of_unequal_cases_in_both_orders(order):
    results = {"a": (0.999e-6, 0.0), "b": (1.001e-6, 3.3)}
    assert largest({name: results[name] for name in order}) == pytest.approx(1.001e-6)


def test_missing_measurement_fails():
    found = cases("lsup_x1", HELD)
    values = measured(found)
    del values["vdd_fall_a1_vdd_max"]
    with pytest.raises(OffStateError, match="no value for vdd_fall_a1_vdd_max"):
        currents(values, found)


def test_garbled_measurement_fails():
    found = cases("lsup_x1", HELD)
    with pytest.raises(OffStateError, match="not a number"):
        currents(measured(found, iovdd_ramp_iovdd_min=math.nan), found)


def test_no_result_fails():
    with pytest.raises(OffStateError, match="no off-state case"):
        largest({})


def test_missing_header_fails(tmp_path):
    with pytest.raises(OffStateError, match="header not found"):
        run("lsup_x1", tmp_path / "none.spice", SCHEMATICS / "lsup_x1.spice", 1.2, 3.3, HELD, tmp_path)


@pytest.mark.parametrize("vddio", [0.0, math.nan, "3.3"])
def test_no_supply_fails(tmp_path, vddio):
    with pytest.raises(OffStateError, match="is no supply"):
        run("lsup_x1", tmp_path / "header.spice", SCHEMATICS / "lsup_x1.spice", 1.2, vddio, HELD, tmp_path)


# the level of Y

def test_held_levels():
    assert held_level("lsup_x1") == held_level("lsup_x4") == 0.0
    assert CELLS["lsup_en_x1"].vdd_off_holds is None and held_level("lsup_en_x1") == 0.0


@pytest.mark.parametrize("volts", [0.0, 0.329])
def test_y_low_within_a_tenth_of_iovdd_passes(volts):
    check_levels("lsup_x1", {"iovdd_ramp_10us": (1e-12, volts), "vdd_fall_a1_10us": (1e-12, 0.0)}, 3.3)


@pytest.mark.parametrize("order", [(0.331, 0.0), (0.0, 0.331)])
def test_y_just_past_a_tenth_of_iovdd_fails(order):
    results = {"vdd_fall_a0_10us": (1e-12, order[0]), "vdd_fall_a1_1000us": (1e-12, order[1])}
    with pytest.raises(OffStateError, match="ends at 0.331 V, not within 10% of IOVDD of 0 V"):
        check_levels("lsup_x1", results, 3.3)


def test_garbled_level_fails():
    with pytest.raises(OffStateError, match="not a number"):
        check_levels("lsup_x1", {"iovdd_ramp_10us": (1e-12, math.nan)}, 3.3)


def test_cell_that_sets_no_level_fails(monkeypatch):
    monkeypatch.setattr(CELLS["lsup_x4"], "vdd_off_holds", None)
    with pytest.raises(OffStateError, match="lsup_x4 sets no level of Y"):
        held_level("lsup_x4")


# the detector's threshold

@pytest.mark.parametrize("cell", ["lsup_x1", "lsup_x4"])
def test_detector_releases_latch_below_the_lowest_flip(cell, tmp_path):
    from talshift import spice

    netlist = ROOT / f"build/extracted/{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} does not exist: run make")
    deck = "\n".join([
        f"* {cell} VDD_OFF against VDD at the contention point",
        *spice.model_lines("mos_ss", "mos_sf", temp=-40, others=()),
        f'.include "{netlist}"',
        f"xdut 0 y iovdd vdd 0 {cell}",
        "viovdd iovdd 0 3.6",
        "vvdd vdd 0 0",
        "cy y 0 10f",
        ".control",
        "set num_threads=1",
        "alter vvdd dc=0.4",
        "op",
        "let low = v(xdut.vdd_off)",
        "print low",
        "alter vvdd dc=0.8",
        "op",
        "let high = v(xdut.vdd_off)",
        "print high",
        "alter vvdd dc=1.08",
        "op",
        "let rated = v(xdut.vdd_off)",
        "print rated",
        ".endc",
        ".end",
        "",
    ])
    values = spice.run(deck, ["low", "high", "rated"], folder=tmp_path, name="detector.sp").values
    assert values["low"] > 1.8, values
    assert values["high"] < 0.1 and values["rated"] < 0.1, values


@pytest.mark.parametrize("cell", ["lsup_x1", "lsup_x4", "lsup_en_x1"])
def test_off_state_leaves_y_low_on_the_extracted_netlist(cell, tmp_path):
    from benches.stress import states
    from talshift.characterise import Corner, header

    netlist = ROOT / f"build/extracted/{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} does not exist: run make")
    path = tmp_path / "header.spice"
    path.write_text(header(Corner("typ_1p2V_3p3V_25C", "tt", 1.2, 25.0, 3.3)))
    held = {name: levels for name, levels in states(cell, 1.2, 3.3).items() if "_off_" not in name}
    results, _ = run(cell, path, netlist, 1.2, 3.3, held, tmp_path)
    assert sorted(results) == sorted(f"{case}_{ramp:g}us" for ramp in RAMPS_US
                                     for case in ["iovdd_ramp", *(f"vdd_fall_{name}" for name in held)])
    check_levels(cell, results, 3.3)
    assert largest(results) < 1e-8
