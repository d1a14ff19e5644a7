from pathlib import Path

import klayout.db as db
import pytest

from talshift.layers import Layers
from talshift.cells import CELLS
from talshift.draw import draw
from talshift.render import Region, RenderError, Slice, left_edge
from talshift.rules import Rules
from talshift.stick import Device, build, columns
from talshift.template import Span, derive, read_io_lef

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def template():
    return derive(Rules(), read_io_lef())


def region(devices, trails):
    return {"devices": devices, "trails": trails, "columns": columns(trails, devices)}


NAND = [Device("a", "sg13_lv_nmos", "Y", "A", "S", "VSS", 0.8, 0.13, 1),
        Device("b", "sg13_lv_nmos", "S", "B", "VSS", "VSS", 0.8, 0.13, 1)]
NAND_TRAILS = [[(("a", 0), "Y", "S"), (("b", 0), "S", "VSS")]]
HV = [Device("m", "sg13_hv_nmos", "D", "G", "VSS", "VSS", 3.0, 0.45, 2)]
HV_TRAILS = [[(("m", 0), "VSS", "D"), (("m", 1), "D", "VSS")]]


def test_column_positions(template):
    cell = Slice("test", template)
    placed = Region(cell, region(NAND, NAND_TRAILS), 2.0, template.spans["row_core_n"], "high",
                    template.spans["gate_core"])
    # Cnt.c, then Cont, Cnt.f, gate, Cnt.f, Cont ... at 0.16 + 2 x 0.11 + 0.13 = 0.51 um a pitch
    assert [(kind, round(left, 3)) for kind, _, left, _ in placed.positions] == [
        ("diffusion", 2.07), ("gate", 2.34), ("diffusion", 2.58), ("gate", 2.85), ("diffusion", 3.09)]
    assert placed.x1 == pytest.approx(3.32)


def test_break_keeps_act_b(template):
    cell = Slice("test", template)
    trails = [[(("a", 0), "Y", "S")], [(("b", 0), "S", "VSS")]]
    placed = Region(cell, region(NAND, trails), 2.0, template.spans["row_core_n"], "high",
                    template.spans["gate_core"])
    first_end = placed.positions[2][3] + 0.07
    second_start = placed.positions[3][2] - 0.07
    assert second_start - first_end == pytest.approx(0.21)


def test_unknown_device_refused(template):
    cell = Slice("test", template)
    bad = {"devices": NAND, "columns": [("diffusion", "Y"), ("gate", "A", "z", 0), ("diffusion", "S")]}
    with pytest.raises(RenderError, match="no device"):
        Region(cell, bad, 2.0, template.spans["row_core_n"], "high", template.spans["gate_core"])


def test_garbled_column_refused(template):
    cell = Slice("test", template)
    bad = {"devices": NAND, "columns": [("diffusion", "Y"), ("via", "A")]}
    with pytest.raises(RenderError, match="unknown column"):
        Region(cell, bad, 2.0, template.spans["row_core_n"], "high", template.spans["gate_core"])


def test_thick_oxide_island(template):
    cell = Slice("test", template)
    placed = Region(cell, region(HV, HV_TRAILS), 5.0, template.spans["row_pad_n"], "low",
                    template.spans["gate_pad_n"])
    placed.draw()
    left, bottom, right, top = placed.bbox()
    assert (top - bottom) == pytest.approx(1.5)
    assert placed.thick_oxide() == pytest.approx((left - 0.27, bottom - 0.34, right + 0.27, top + 0.34))


def test_thick_oxide_needs_a_drawn_hv_region(template):
    cell = Slice("test", template)
    lv = Region(cell, region(NAND, NAND_TRAILS), 2.0, template.spans["row_core_n"], "high",
                template.spans["gate_core"])
    lv.draw()
    with pytest.raises(RenderError, match="hv devices only"):
        lv.thick_oxide()
    hv = Region(cell, region(HV, HV_TRAILS), 5.0, template.spans["row_pad_n"], "low", template.spans["gate_pad_n"])
    with pytest.raises(RenderError, match="no diffusion"):
        hv.thick_oxide()


@pytest.mark.parametrize("intervals, expected", [
    ([("long", 1.0, 9.0), ("short", 2.0, 3.0), ("late", 9.5, 12.0)], [0, 1, 1]),
    ([("late", 9.5, 12.0), ("short", 2.0, 3.0), ("long", 1.0, 9.0)], [1, 1, 0]),
])
def test_left_edge_unequal_intervals_both_orders(intervals, expected):
    assert left_edge(intervals, 2, gap=0.6) == expected


def test_left_edge_gap_just_past():
    assert left_edge([("a", 0.0, 1.0), ("b", 1.61, 2.0)], 1, gap=0.6) == [0, 0]
    with pytest.raises(RenderError, match="more than 1 tracks"):
        left_edge([("a", 0.0, 1.0), ("b", 1.6, 2.0)], 1, gap=0.6)


def test_left_edge_garbled_interval():
    with pytest.raises(RenderError, match="ends before it starts"):
        left_edge([("a", 2.0, 1.0)], 2)


def drawn(template, name, stick=None):
    stick = stick or build(ROOT / f"cells/{name}.spice", name)
    return draw(name, template, stick, CELLS[name].floorplan, CELLS[name])


@pytest.fixture(scope="module")
def lsup(template):
    return drawn(template, "lsup_x1")


def pins(cell):
    layers = Layers()
    found = {}
    index = cell.layout.find_layer(*layers["Metal2.pin"])
    shapes = cell.top.shapes(index)
    boxes = [shape.box for shape in shapes.each() if shape.is_box()]
    for shape in shapes.each():
        if shape.is_text():
            point = shape.text.trans.disp
            found[shape.text.string] = [box for box in boxes if box.contains(point)][0]
    return found


def test_pin_positions(lsup, template):
    cell, _ = lsup
    found = pins(cell)
    dbu = cell.layout.dbu
    assert found["Y"].bottom == 0
    low, high = template.pins["pad"]
    assert low <= found["Y"].left * dbu and found["Y"].right * dbu <= high
    assert found["A"].top * dbu == pytest.approx(template.height)


def test_output_devices_inside_the_block(lsup, template):
    _, rows = lsup
    low, high = template.pins["pad"]
    for key in ("output_p", "output_n"):
        left, _, right, top = rows[key][0].bbox()
        assert low < left and right < high and top <= template.block["height"]


def test_latch_against_the_block(lsup, template):
    _, rows = lsup
    assert rows["latch_p"][0].x1 == pytest.approx(template.block["x"].low - 2.0, abs=0.005)
    assert rows["latch_n"][0].x1 <= rows["latch_p"][0].x0 - 1.0 + 1e-9


def test_stick_without_output_region_refused(template):
    stick = build(ROOT / "cells/lsup_x1.spice", "lsup_x1")
    del stick.regions[("output_n", "hv")]
    with pytest.raises(RenderError, match="output block takes hv devices of output_n"):
        drawn(template, "lsup_x1", stick)


def test_lsdn_pins_under_padres_and_at_the_core_edge(template):
    cell, rows = drawn(template, "lsdn_x1")
    found = pins(cell)
    dbu = cell.layout.dbu
    low, high = template.pins["padres"]
    assert found["A"].bottom == 0
    assert low <= found["A"].left * dbu and found["A"].right * dbu <= high
    assert found["Y"].top * dbu == pytest.approx(template.height)
    assert rows["thin_n"][0].bbox()[0] - rows["thick_n"][0].bbox()[2] >= 2 * 0.27


def test_lsdn_stick_without_a_row_refused(template):
    stick = build(ROOT / "cells/lsdn_x1.spice", "lsdn_x1")
    del stick.regions[("core_p", "lv")]
    with pytest.raises(RenderError, match="row thin_p takes band core_p lv"):
        drawn(template, "lsdn_x1", stick)


def test_wider_finger_keeps_clear_of_a_narrower_gate(template):
    devices = [Device("narrow", "sg13_hv_pmos", "M", "G", "IOVDD", "IOVDD", 0.5, 0.5, 1),
               Device("wide", "sg13_hv_pmos", "Z", "H", "IOVDD", "IOVDD", 1.0, 0.5, 1)]
    trails = [[(("narrow", 0), "M", "IOVDD"), (("wide", 0), "IOVDD", "Z")]]
    cell = Slice("test", template)
    placed = Region(cell, region(devices, trails), 5.0, template.spans["row_pad_p"], "high",
                    template.spans["gate_pad_p"])
    placed.draw()
    narrow_gate, shared, wide_gate = placed.positions[1], placed.positions[2], placed.positions[3]
    rules = Rules()
    activ = db.Region([db.DBox(*box).to_itype(cell.layout.dbu) for box in placed.activ])
    low_part = activ & db.Region(db.DBox(0, template.spans["row_pad_p"].low, 80, 1.5).to_itype(cell.layout.dbu))
    left = low_part.bbox().left * cell.layout.dbu
    assert left - narrow_gate[3] >= rules["Gat_d"] - 1e-9
    assert wide_gate[2] - left >= rules["Act_c"] - 1e-9
    assert shared[0] == "diffusion"
