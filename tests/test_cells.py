import subprocess
import sys
from pathlib import Path

import pytest

from talshift.cells import CELLS, Arc, Cell, CellError, bench_instance, family, owner, parse_function
from talshift.flip import FlipError, instance

ROOT = Path(__file__).resolve().parents[1]
GATE = {"A": "INPUT", "ISO": "INPUT", "Y": "OUTPUT"}


# instance lines

def test_instance_follows_the_port_order():
    nodes = {"Y": "out", "A": "in", "IOVDD": "iovdd", "VDD": "vdd", "VSS": "0"}
    assert CELLS["lsup_x1"].instance("dut", nodes, "lsup_x1") == "xdut in out iovdd vdd 0 lsup_x1"
    nodes = {"Y": "out", "EN": "on", "A": "in", "IOVDD": "iovdd", "VDD": "vdd", "VSS": "0", "POC": "poc"}
    assert CELLS["lsup_en_x1"].instance("dut", nodes, "lsup_en_x1") == "xdut in on out iovdd vdd 0 poc lsup_en_x1"


def test_instance_without_a_node_fails():
    nodes = CELLS["iso_lo_x1"].nodes(VSS="0")
    del nodes["ISO"]
    with pytest.raises(CellError, match="no node for port ISO of iso_lo_x1"):
        CELLS["iso_lo_x1"].instance("dut", nodes, "iso_lo_x1")


def test_nodes_are_the_ports_in_lower_case_unless_tied():
    assert CELLS["iso_hi_x1"].nodes(VSS="0") == {"A": "a", "ISO": "iso", "Y": "y", "IOVDD": "iovdd",
                                                "VDD": "vdd", "VSS": "0"}
    with pytest.raises(CellError, match="GND is not a port"):
        CELLS["iso_hi_x1"].nodes(GND="0")
    with pytest.raises(CellError, match="POC is not a port"):
        CELLS["iso_hi_x1"].nodes(POC="0")


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_poc_is_a_pin_of_the_cells_that_read_or_feed_it_alone(cell):
    record = CELLS[cell]
    assert ("POC" in record.ports) == (cell in ("lsup_en_x1", "poc_feed")) == record.poc
    assert ("POC" in record.directions) == record.poc
    assert record.nodes(VSS="0", **record.poc_low).get("POC") == ("0" if record.poc else None)


def test_kit_cell_keeps_its_own_pin_order():
    assert (bench_instance("sg13g2_nor2b_1", ["Y", "A", "B_N", "VDD", "VSS"], VSS="0")
            == "xdut y iso a vdd 0 sg13g2_nor2b_1")
    assert (bench_instance("sg13g2_LevelUp", ["VDD", "IOVDD", "VSS", "I", "O"], VSS="0")
            == "xdut vdd iovdd 0 a y sg13g2_LevelUp")


def test_kit_cell_with_other_pins_fails():
    with pytest.raises(CellError, match="sg13g2_or2_1 has the pins X A C VDD VSS"):
        bench_instance("sg13g2_or2_1", ["X", "A", "C", "VDD", "VSS"])


def test_our_cell_in_another_order_fails():
    assert bench_instance("lsdn_x1", CELLS["lsdn_x1"].ports, VSS="0") == "xdut a y iovdd vdd 0 lsdn_x1"
    with pytest.raises(CellError, match="gives lsdn_x1 the ports Y A IOVDD VDD VSS"):
        bench_instance("lsdn_x1", ["Y", "A", "IOVDD", "VDD", "VSS"])
    with pytest.raises(CellError, match="gives lsdn_x1 the ports A Y IOVDD VDD VSS POC"):
        bench_instance("lsdn_x1", ["A", "Y", "IOVDD", "VDD", "VSS", "POC"])


def test_unknown_cell_fails():
    assert owner("sg13g2_or2_1") == "iso_hi_x1"
    with pytest.raises(CellError, match="sg13g2_LevelDown is neither"):
        bench_instance("sg13g2_LevelDown", ["VDD", "VSS", "IOVDD", "IOVSS", "PAD", "CORE"])


def test_flip_deck_reads_the_kit_order(tmp_path):
    netlist = tmp_path / "kit.spi"
    netlist.write_text(".subckt sg13g2_LevelUp vdd iovdd vss i o\n.ends\n")
    assert instance(netlist, "sg13g2_LevelUp") == "xdut vdd iovdd 0 a y sg13g2_LevelUp"
    netlist.write_text(".subckt sg13g2_LevelUp vdd iovdd vss in out\n.ends\n")
    with pytest.raises(FlipError, match="sg13g2_LevelUp has the pins"):
        instance(netlist, "sg13g2_LevelUp")
    with pytest.raises(FlipError, match="no .subckt lsup_x1"):
        instance(netlist, "lsup_x1")


# families and the Makefile's lists

def test_families_in_the_order_named():
    assert family("gate") == ["iso_lo_x1", "iso_hi_x1"]
    assert family("shifter", "gate", "passive") == ["lsup_x1", "lsup_x4", "lsup_en_x1", "lsdn_x1", "lsdn_x4",
                                                     "iso_lo_x1", "iso_hi_x1", "pitch_filler", "tap_slice", "spacer",
                                                     "iovdd_feed", "poc_feed"]
    with pytest.raises(CellError, match="not gates"):
        family("shifter", "gates")
    with pytest.raises(CellError, match="not none"):
        family()


def listing(*families):
    # without site-packages, as make reads it before .venv exists
    return subprocess.run([sys.executable, "-S", "-m", "talshift.cells", *families], cwd=ROOT, capture_output=True,
                          text=True)


def test_listing_needs_only_the_standard_library():
    done = listing("passive", "shifter", "gate")
    assert done.returncode == 0, done.stderr
    assert done.stdout == ("pitch_filler tap_slice spacer iovdd_feed poc_feed lsup_x1 lsup_x4 lsup_en_x1 lsdn_x1 lsdn_x4 "
                           "iso_lo_x1 iso_hi_x1\n")


@pytest.mark.parametrize("families", [(), ("shifter", "gates")])
def test_listing_of_no_or_an_unknown_family_fails(families):
    done = listing(*families)
    assert done.returncode != 0
    assert done.stdout == ""


# functions

@pytest.mark.parametrize("cell, table", [
    ("lsup_x1", {(0,): False, (1,): True}),
    ("lsdn_x1", {(0,): False, (1,): True}),
    ("lsup_en_x1", {(0, 0): False, (0, 1): False, (1, 0): False, (1, 1): True}),
    ("iso_lo_x1", {(0, 0): False, (0, 1): False, (1, 0): True, (1, 1): False}),
    ("iso_hi_x1", {(0, 0): False, (0, 1): True, (1, 0): True, (1, 1): True}),
])
def test_function_at_both_levels_of_each_input(cell, table):
    record = CELLS[cell]
    for levels, expected in table.items():
        assert record.evaluate(dict(zip(record.inputs, levels))) is expected


def test_verilog_of_the_liberty_function():
    assert [CELLS[cell].verilog for cell in family("shifter", "gate")] == ["A", "A", "A & EN", "A", "A",
                                                                                    "A & ~ISO", "A | ISO"]
    record = Cell("gate", GATE, function="!(A | ISO) & (A | !ISO)")
    assert record.verilog == "~(A | ISO) & (A | ~ISO)"
    assert record.evaluate({"A": True, "ISO": False}) is False
    assert record.evaluate({"A": False, "ISO": False}) is True


@pytest.mark.parametrize("function, problem", [
    ("A &", "ends early"),
    ("A & (ISO", "ends early"),
    ("(A ISO)", "leaves a bracket open"),
    ("A + ISO", "goes on after its end at \\+"),
    ("A ISO", "goes on after its end at ISO"),
    ("A & B", "B in the function"),
    ("", "ends early"),
    (None, "ends early"),
])
def test_garbled_function_fails(function, problem):
    with pytest.raises(CellError, match=problem):
        Cell("gate", GATE, function=function).evaluate({"A": True, "ISO": False})
    with pytest.raises(CellError, match=problem):
        parse_function(function, ["A", "ISO"])


def test_levels_of_other_inputs_fail():
    with pytest.raises(CellError, match="takes A, ISO, not A"):
        CELLS["iso_lo_x1"].evaluate({"A": True})
    with pytest.raises(CellError, match="takes A, not A, ISO"):
        CELLS["lsup_x1"].evaluate({"A": True, "ISO": False})


def test_arc_polarity():
    assert [arc.polarity for arc in CELLS["iso_lo_x1"].arcs] == ["positive", "negative"]
    assert Arc("A", "positive_unate").polarity == "positive"


def test_holding_sources_of_an_arc():
    assert CELLS["lsup_en_x1"].holding("A", 1.2) == ["ven en 0 1.2"]
    assert CELLS["lsup_en_x1"].holding("EN", 1.08) == ["va a 0 1.08"]
    assert CELLS["lsup_x1"].holding("A", 1.2) == []
    assert CELLS["iso_lo_x1"].holding("A", 1.2) == ["viso iso 0 0"]
    with pytest.raises(CellError, match="no arc from B"):
        CELLS["lsup_x1"].holding("B", 1.2)
