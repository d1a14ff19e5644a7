from pathlib import Path

import pytest

from talshift.array import ArrayError, array_netlist, every_pair, render_array, slots
from talshift.layers import Layers
from talshift.cells import CELLS
from talshift.draw import draw
from talshift.render import render_filler, render_passive, render_spacer
from talshift.rules import Rules
from talshift.stick import build
from talshift.template import derive, read_io_lef

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("count", [1, 2, 3, 4, 5])
def test_every_ordered_pair_once(count):
    sequence = every_pair(count)
    pairs = list(zip(sequence, sequence[1:]))
    assert len(pairs) == count * count
    assert len(set(pairs)) == count * count


def test_no_symbols_refused():
    with pytest.raises(ArrayError):
        every_pair(0)


def test_slots_of_two_cells():
    order = slots(["lsup_x1", "pitch_filler"])
    assert len(order) == 17
    assert len(set(zip(order, order[1:]))) == 16


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    template = derive(Rules(), read_io_lef())
    path = tmp_path_factory.mktemp("array")
    render_filler(template).write(path / "pitch_filler.gds")
    stick = build(ROOT / "cells/lsup_x1.spice", "lsup_x1")
    cell, _ = draw("lsup_x1", template, stick, CELLS["lsup_x1"].floorplan, CELLS["lsup_x1"])
    cell.write(path / "lsup_x1.gds")
    return path, template


def test_array_labels_and_netlist(folder):
    path, template = folder
    layout, top, order, ports = render_array("abut_test", ["lsup_x1", "pitch_filler"], path)
    assert top.child_cells() == 0
    texts = []
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        index = layout.find_layer(*Layers()[f"{metal}.pin"])
        if index is not None:
            texts += [shape.text.string for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(texts) == sorted(ports) == sorted(["IOVDD", "VDD", "VSS"])
    lsups = sum(1 for name, _ in order if name == "lsup_x1")
    text = array_netlist("abut_test", order, ports, "test")
    assert text.count(" lsup_x1\n") == lsups and text.count(" pitch_filler\n") == len(order) - lsups
    assert ".subckt abut_test IOVDD VDD VSS\n" in text
    first = order.index(("lsup_x1", "R0"))
    assert f"x{first} A_{first} Y_{first} IOVDD VDD VSS lsup_x1\n" in text
    assert top.dbbox().width() == pytest.approx(len(order) * template.width)


def test_array_needs_each_layout(folder, tmp_path):
    _, template = folder
    with pytest.raises(ArrayError, match="not found"):
        render_array("abut_test", ["lsup_x1"], tmp_path)


def test_slices_of_two_widths_abut(tmp_path):
    template = derive(Rules(), read_io_lef())
    render_filler(template).write(tmp_path / "pitch_filler.gds")
    render_spacer(template).write(tmp_path / "spacer.gds")
    layout, top, order, _ = render_array("abut_test", ["pitch_filler", "spacer"], tmp_path)
    widths = {"pitch_filler": template.width, "spacer": template.site_width}
    assert top.dbbox().width() == pytest.approx(sum(widths[name] for name, _ in order))


def test_slice_without_a_boundary_refused(tmp_path):
    template = derive(Rules(), read_io_lef())
    cell = render_filler(template)
    cell.top.shapes(cell.layer("prBoundary.boundary")).clear()
    cell.write(tmp_path / "pitch_filler.gds")
    with pytest.raises(ArrayError, match="has no prBoundary"):
        render_array("abut_test", ["pitch_filler"], tmp_path)


@pytest.mark.parametrize("names", [["iovdd_feed", "poc_feed", "pitch_filler"], ["pitch_filler", "poc_feed", "iovdd_feed"]])
def test_track_labels_beside_feed_stubs(tmp_path, names):
    template = derive(Rules(), read_io_lef())
    for name in names:
        render_passive(template, name, CELLS[name].frame).write(tmp_path / f"{name}.gds")
    layout, top, order, ports = render_array("abut_test", names, tmp_path)
    assert ports == ["IOVDD", "VDD", "VSS"]
    labels = {}
    for metal in ("Metal2", "Metal3", "Metal4"):
        index = layout.find_layer(*Layers()[f"{metal}.pin"])
        if index is not None:
            labels.update({shape.text.string: (metal, shape.dtext.trans.disp.y) for shape in top.shapes(index).each()
                           if shape.is_text()})
    spans = template.spans
    assert labels["IOVDD"] == ("Metal4", pytest.approx(spans["iovdd_m4"].center))
    assert "POC" not in labels
    text = array_netlist("abut_test", order, ports, "test")
    joined = [line for line in text.splitlines() if line.startswith("x")]
    assert [line.endswith("VSS POC poc_feed") for line in joined] == [name == "poc_feed" for name, _ in order]
