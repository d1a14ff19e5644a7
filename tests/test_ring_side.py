import math
from pathlib import Path

import pytest

from padring.ring import POSITIONS, pad
from padring.ring_side import RingSideError, labels, order, ports, render
from padring import side
from padring.side import (BEYOND_PAD_PF, OFF_CASES, OUTPUTS, SETTLED, SideError, latch_nodes, off_deck, off_figures,
                          off_transient_deck, off_transient_figures, pads, plan, run_off, sequence_deck,
                          sequence_figures, side_line)
from talshift.off_state import RAMPS_US, window
from talshift.spice import check_solved
from talshift.array import ArrayError, array_netlist, render_array

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds"
HEADER = "* header of a test"
PORTS = ("IOVDD VDD VSS POC held_out shift_out slow_out shift_in_res wide_in_res lsup_en_x1_A lsup_en_x1_EN "
         "lsup_x4_A lsup_x1_A iso_lo_x1_A iso_lo_x1_ISO iso_lo_x1_Y lsdn_x1_Y lsdn_x4_Y iso_hi_x1_A iso_hi_x1_ISO "
         "iso_hi_x1_Y").split()


def netlist(tmp_path, names=PORTS):
    path = tmp_path / "ring_side.spice"
    path.write_text(f".subckt ring_side {' '.join(names)}\n.ends ring_side\n")
    return path


# the array

def test_ports_in_order():
    assert ports(labels()) == PORTS


def test_slices_in_ring_order():
    names = [name for name, _ in order()]
    assert names[:5] == ["spacer"] * 5 and names[-5:] == ["spacer"] * 5
    assert names[5:16] == ["tap_slice", "iovdd_feed", "poc_feed", "lsup_en_x1", "lsup_x4", "lsup_x1", "iso_lo_x1",
                           "lsdn_x1", "lsdn_x4", "iso_hi_x1", "pitch_filler"]
    assert {orientation for _, orientation in order()} == {"R0"}


def test_poc_labelled_at_the_feed_alone():
    found = labels()
    assert [key for key, port in found.items() if port == "POC"] == [(7, "POC")]


def test_two_poc_feeds_refused():
    doubled = POSITIONS[:4] + (pad("sg13g2_IOPadAnalog", "poc", "poc_feed"),) + POSITIONS[4:]
    with pytest.raises(RingSideError, match="2 feed slices of POC"):
        labels(doubled)


def test_no_poc_feed_refused():
    without = tuple(position for position in POSITIONS if position.slices != ("poc_feed",))
    with pytest.raises(RingSideError, match="0 feed slices of POC"):
        labels(without)


def test_broken_list_refused():
    with pytest.raises(RingSideError):
        order(POSITIONS[1:])


def test_schematic_joins_poc_and_names_inner_nets():
    text = array_netlist("ring_side", order(), ports(labels()), "a test", labels(), "the side")
    lines = text.splitlines()
    assert lines[1] == ".subckt ring_side " + " ".join(PORTS)
    assert "x7 IOVDD VDD VSS POC poc_feed" in lines
    assert "x8 lsup_en_x1_A lsup_en_x1_EN held_out IOVDD VDD VSS POC lsup_en_x1" in lines
    assert "x12 shift_in_res lsdn_x1_Y IOVDD VDD VSS lsdn_x1" in lines


def test_layout_labels_every_port(tmp_path):
    import klayout.db as db

    (tmp_path / "gds").mkdir()
    for name in {name for name, _ in order()}:
        if not (GDS / f"{name}.gds").is_file():
            pytest.fail(f"{GDS / name}.gds does not exist: run make")
        (tmp_path / "gds" / f"{name}.gds").write_bytes((GDS / f"{name}.gds").read_bytes())
    render(tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "ring_side.gds"))
    texts = [shape.text.string for index in layout.layer_indexes() for shape in layout.top_cell().shapes(index).each()
             if shape.is_text()]
    assert sorted(texts) == sorted(PORTS)


def test_label_beyond_the_array_refused():
    if not (GDS / "spacer.gds").is_file():
        pytest.fail("build/gds/spacer.gds does not exist: run make")
    with pytest.raises(ArrayError, match="beyond the 2"):
        render_array("two", [("spacer", "R0"), ("spacer", "R0")], GDS, labels={(5, "A"): "a"})


def test_label_of_a_missing_pin_refused():
    if not (GDS / "lsdn_x1.gds").is_file():
        pytest.fail("build/gds/lsdn_x1.gds does not exist: run make")
    with pytest.raises(ArrayError, match="no signal pin POC"):
        render_array("one", [("lsdn_x1", "R0")], GDS, labels={(0, "POC"): "POC"})


# the bench's decks

def test_pads_meet_the_side_on_their_pins():
    found = {item.port: item for item in pads()}
    assert found["held_out"].side == "held_out" and found["held_out"].padres == "held_out_res"
    assert found["shift_in"].board == "shift_in" and found["shift_in"].side == "shift_in_res"
    assert found["poc"].side == "POC" and found["poc"].board.lower() != "poc"
    assert found["iovdd_core"].board == "IOVDD"


def test_reordered_netlist_refused(tmp_path):
    swapped = PORTS[:4] + [PORTS[5], PORTS[4]] + PORTS[6:]
    with pytest.raises(SideError, match="the netlist gives ring_side the ports"):
        off_deck(HEADER, netlist(tmp_path, swapped), 3.3, "high")


def test_netlist_without_the_side_refused(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(SideError):
        off_deck(HEADER, path, 3.3, "high")


def test_upper_case_netlist_ports_accepted():
    side_line([port.upper() for port in PORTS])


def test_missing_kit_netlist_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SideError, match="sg13g2_io.spi does not exist"):
        off_deck(HEADER, netlist(tmp_path), 3.3, "high")


def test_off_deck_drives_poc_and_floats_the_core(tmp_path):
    text, expected = off_deck(HEADER, netlist(tmp_path), 3.0, "high")
    lines = text.splitlines()
    assert "vvdd vdd 0 0" in lines and "viovdd_core IOVDD 0 3" in lines and "vpoc poc_board 0 3" in lines
    for port in ("lsup_en_x1_A", "lsup_en_x1_EN", "lsup_x4_A", "iso_lo_x1_ISO", "lsdn_x1_Y"):
        assert f"rfloat_{port} {port} 0 1T" in lines
    assert [line for line in lines if line.startswith("cboard_")] == [
        f"cboard_{port} {port} 0 {BEYOND_PAD_PF:g}p" for port in OUTPUTS]
    assert sum(line.startswith("xpad_") for line in lines) == 7
    assert "vboard_shift_in shift_in 0 0" in lines and "vboard_wide_in wide_in 0 0" in lines
    assert (".nodeset v(xside.x8_latch)=3 v(xside.x8_y_n)=0 v(xside.x9_latch)=3 v(xside.x9_y_n)=0 "
            "v(xside.x10_latch)=3 v(xside.x10_y_n)=0 v(held_out)=3") in lines
    assert expected == ["high_held_out", "high_iovdd_core", "high_vdd", "high_poc"]


def test_off_transient_ramp_deck(tmp_path):
    text, expected = off_transient_deck("iovdd_ramp", 10.0, HEADER, netlist(tmp_path), 1.2, 3.3, 0.3)
    lines = text.splitlines()
    assert "vvdd vdd 0 0" in lines
    assert "viovdd_core IOVDD 0 pwl(0u 0 1u 0 11u 3.3)" in lines and "vpoc poc_board 0 pwl(0u 0 1u 0 11u 3.3)" in lines
    assert "vcore_lsup_x4_A lsup_x4_A 0 0" in lines and "rfloat_lsdn_x4_Y lsdn_x4_Y 0 1T" in lines
    assert "cpad_held_out held_out 0 0.3p" in lines and "vboard_wide_in wide_in_res 0 0" in lines
    assert not any(line.startswith("xpad_") for line in lines)
    control = text.split(".control\n")[1].splitlines()
    assert control[:2] == ["set num_threads=1", "tran 0.05u 211u 0 0.05u"]
    assert "meas tran iovdd_min min i(viovdd_core) from=111u to=211u" in lines
    assert expected == ["held_max", "iovdd_max", "iovdd_min"]


def test_off_transient_fall_decks(tmp_path):
    high, _ = off_transient_deck("vdd_fall_high", 1000.0, HEADER, netlist(tmp_path), 1.2, 3.3, 0.3)
    low, _ = off_transient_deck("vdd_fall_low", 1000.0, HEADER, netlist(tmp_path), 1.2, 3.3, 0.3)
    for text in (high, low):
        assert "vvdd vdd 0 pwl(0u 1.2 1u 1.2 1001u 0)" in text and "viovdd_core IOVDD 0 3.3" in text
        assert "vpoc poc_board 0 pwl(0u 0 1u 0 1001u 3.3)" in text
        assert "rcore_iso_lo_x1_ISO iso_lo_x1_ISO vdd 1m" in text and "vcore_iso_lo_x1_A iso_lo_x1_A 0 0" in text
    for port in ("lsup_en_x1_A", "lsup_en_x1_EN", "lsup_x4_A", "lsup_x1_A"):
        assert f"rcore_{port} {port} vdd 1m" in high and f"vcore_{port} {port} 0 0" in low
    assert window(1000.0) == (11001.0, 21001.0)


def test_unknown_off_case_refused(tmp_path):
    with pytest.raises(SideError, match="the off-state cases are"):
        off_transient_deck("vdd_wobble", 10.0, HEADER, netlist(tmp_path), 1.2, 3.3, 0.3)


@pytest.mark.parametrize("first, second", [(4e-7, -9e-7), (-9e-7, 4e-7)])
def test_off_transient_current_of_either_sign(first, second):
    assert off_transient_figures({"held_max": 0.1, "iovdd_max": first, "iovdd_min": second}) == (0.1, 9e-7)


def test_off_transient_garbled_value_fails():
    with pytest.raises(SideError, match="not a number"):
        off_transient_figures({"held_max": 0.0, "iovdd_max": math.nan, "iovdd_min": 0.0})


def stand_in_off(monkeypatch, transients):
    points = off_values(0.01, 0.0, current_high=-2e-9, current_low=-1e-9)
    monkeypatch.setattr(side, "run_off_points", lambda *arguments: (dict(points), 1.0))
    monkeypatch.setattr(side, "run_off_transients", lambda *arguments: (dict(transients), 2.0))


def transient_values(**given):
    found = {f"{case}_{ramp:g}us_{name}": 0.0 for ramp in RAMPS_US for case in OFF_CASES
             for name in ("held_out", "iovdd_core")}
    found.update(given)
    return found


@pytest.mark.parametrize("amperes, expected", [(0.999e-6, 0.999), (1.001e-6, 1.001), (1e-12, 0.002)])
def test_off_current_takes_the_worst_transient(monkeypatch, amperes, expected):
    stand_in_off(monkeypatch, transient_values(iovdd_ramp_1000us_iovdd_core=amperes))
    found, _, seconds = run_off(HEADER, "side.spice", 1.2, 3.3, 0.3)
    assert found["iovdd_current_ua"] == pytest.approx(expected) and seconds == 3.0


@pytest.mark.parametrize("held", [0.0, 0.33])
def test_off_held_out_takes_the_worst_transient(monkeypatch, held):
    stand_in_off(monkeypatch, transient_values(vdd_fall_high_10us_held_out=held))
    found, _, _ = run_off(HEADER, "side.spice", 1.2, 3.3, 0.3)
    assert found["held_out_frac"] == pytest.approx(max(held, 0.01) / 3.3)


def test_off_missing_transient_fails(monkeypatch):
    values = transient_values()
    del values["vdd_fall_low_1000us_iovdd_core"]
    stand_in_off(monkeypatch, values)
    with pytest.raises(SideError, match="no value for vdd_fall_low_1000us_iovdd_core"):
        run_off(HEADER, "side.spice", 1.2, 3.3, 0.3)


def test_unknown_start_refused(tmp_path):
    with pytest.raises(SideError, match="the starts are"):
        off_deck(HEADER, netlist(tmp_path), 3.3, "middle")


def test_latch_starts_of_both_states():
    high, low = latch_nodes(3.3, True), latch_nodes(3.3, False)
    assert [node for node in high if node.endswith("_latch")] == ["xside.x8_latch", "xside.x9_latch",
                                                                   "xside.x10_latch"]
    assert high["xside.x9_latch"] == 3.3 and high["xside.x9_y_n"] == 0.0 and high["held_out"] == 3.3
    assert low["xside.x10_latch"] == 0.0 and low["xside.x10_y_n"] == 3.3 and low["held_out"] == 0.0


def test_sequence_decks(tmp_path):
    text, _ = sequence_deck("iovdd_first", HEADER, netlist(tmp_path), 1.2, 3.3, 0.3)
    lines = text.splitlines()
    assert "rcore_lsup_en_x1_A lsup_en_x1_A vdd 1m" in lines and "vcore_lsup_x4_A lsup_x4_A 0 0" in lines
    assert "rcore_iso_hi_x1_ISO iso_hi_x1_ISO vdd 1m" in lines and "rfloat_lsdn_x4_Y lsdn_x4_Y 0 1T" in lines
    assert "cpad_held_out held_out 0 0.3p" in lines and "cpad_wide_in wide_in_res 0 0.3p" in lines
    assert "vboard_wide_in wide_in_res 0 0" in lines
    assert "rpoc poc_board POC 1m" in lines and "altermod darea tt=0" not in lines
    assert f"meas tran held_max max v(held_out) from=0 to={plan('iovdd_first').poc_falls:g}u" in lines
    text, _ = sequence_deck("vdd_first", HEADER, netlist(tmp_path), 1.2, 3.3, 0.3)
    lines = text.splitlines()
    assert "vcore_lsup_en_x1_EN lsup_en_x1_EN 0 0" in lines and "vpoc poc_board 0 0" in lines
    assert f"meas tran held_max max v(held_out) from=0 to={plan('vdd_first').end:g}u" in lines


def test_full_pads_deck(tmp_path):
    text, _ = sequence_deck("iovdd_first", HEADER, netlist(tmp_path), 1.2, 3.3, 0.3, full_pads=True)
    lines = text.splitlines()
    assert "altermod darea tt=0" in lines and sum(line.startswith("xpad_") for line in lines) == 7
    assert "vboard_wide_in wide_in 0 0" in lines
    assert not any(line.startswith("cpad_") for line in lines)


def test_unknown_order_refused():
    with pytest.raises(SideError, match="the orders are"):
        plan("both_at_once")


# figures

def off_values(high, low, current_high=-2e-7, current_low=-1e-7):
    return {"high_held_out": high, "low_held_out": low, "high_iovdd_core": current_high,
            "low_iovdd_core": current_low, "high_vdd": 0.0, "low_vdd": 0.0, "high_poc": 0.0, "low_poc": 0.0}


@pytest.mark.parametrize("high, low", [(0.33, 0.01), (0.01, 0.33)])
def test_off_takes_the_higher_start(high, low):
    assert off_figures(off_values(high, low), 3.3)["held_out_frac"] == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [(-3e-7, 1e-7), (1e-7, -3e-7)])
def test_off_takes_the_larger_current_of_either_sign(first, second):
    assert off_figures(off_values(0.0, 0.0, first, second), 3.3)["iovdd_current_ua"] == pytest.approx(0.3)


def test_off_missing_value_fails():
    values = off_values(0.0, 0.0)
    del values["low_held_out"]
    with pytest.raises(SideError, match="no value for low_held_out"):
        off_figures(values, 3.3)


def test_off_garbled_value_fails():
    with pytest.raises(SideError, match="not a number"):
        off_figures(off_values(math.nan, 0.0), 3.3)


def test_no_supply_fails():
    with pytest.raises(SideError, match="no supply"):
        off_figures(off_values(0.0, 0.0), 0.0)


def sequence_values(held_max=0.01, held_end=3.3, iovdd=(1e-6, -2e-6), vdd=(3e-7, -1e-7)):
    return {"held_max": held_max, "held_end": held_end, "iovdd_max": iovdd[0], "iovdd_min": iovdd[1],
            "vdd_max": vdd[0], "vdd_min": vdd[1]}


def test_sequence_figures():
    found = sequence_figures(sequence_values(held_max=0.33), "iovdd_first", 3.3)
    assert found == pytest.approx({"held_out_glitch_frac": 0.1, "iovdd_peak_ua": 2.0, "vdd_peak_ua": 0.3})


@pytest.mark.parametrize("iovdd, expected", [((5e-6, -2e-6), 5.0), ((2e-6, -5e-6), 5.0)])
def test_sequence_peak_of_either_sign(iovdd, expected):
    assert sequence_figures(sequence_values(iovdd=iovdd), "iovdd_first", 3.3)["iovdd_peak_ua"] == pytest.approx(
        expected)


def test_held_out_must_end_at_its_level():
    margin = SETTLED * 3.3
    sequence_figures(sequence_values(held_end=3.3 - margin + 1e-3), "iovdd_first", 3.3)
    with pytest.raises(SideError, match="ends at"):
        sequence_figures(sequence_values(held_end=3.3 - margin - 1e-3), "iovdd_first", 3.3)
    sequence_figures(sequence_values(held_end=margin - 1e-3), "vdd_first", 3.3)
    with pytest.raises(SideError, match="ends at"):
        sequence_figures(sequence_values(held_end=margin + 1e-3), "vdd_first", 3.3)


def test_sequence_missing_value_fails():
    values = sequence_values()
    del values["vdd_min"]
    with pytest.raises(SideError, match="no value for vdd_min"):
        sequence_figures(values, "iovdd_first", 3.3)


def test_transient_op_fallback_fails():
    check_solved("Note: Starting dynamic gmin stepping\nDoing analysis at TEMP = 25\n", "a deck", SideError)
    with pytest.raises(SideError, match="fell back to its transient op"):
        check_solved("Warning: source stepping failed\nNote: Transient op started\n", "a deck", SideError)
