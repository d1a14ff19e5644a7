from pathlib import Path

import pytest

from collections import Counter

from talshift.abutment import (FIRST, ORIENTATIONS, AbutmentError, arrays, every_pair, held, hub, hub_pairs, order,
                               row, slots)
from talshift.array import ArrayError, array_netlist, render_array
from talshift.layers import Layers
from talshift.cells import CELLS, family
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
    with pytest.raises(AbutmentError):
        every_pair(0)


def test_slots_of_two_cells():
    order = slots(["lsup_x1", "pitch_filler"])
    assert len(order) == 17
    assert len(set(zip(order, order[1:]))) == 16


def pairs_of(slices):
    return list(zip(slices, slices[1:]))


def test_arrays_together_hold_every_ordered_pair_once():
    drawn = family("shifter", "gate", "passive")
    every = {(left, right) for left in drawn for right in drawn}
    every = {((left, one), (right, other)) for left, right in every for one in ORIENTATIONS for other in ORIENTATIONS}
    counted = Counter(pair for slices in arrays().values() for pair in pairs_of(slices))
    assert len(every) == (2 * len(drawn)) ** 2
    assert set(counted) - every == set()
    assert sorted(every - set(counted)) == []
    assert [pair for pair, count in counted.items() if count > 1] == []
    assert sum(len(slices) - 1 for slices in arrays().values()) == len(every)


@pytest.mark.parametrize("name", list(arrays()))
def test_each_array_is_one_row_of_its_own_pairs(name):
    slices = arrays()[name]
    pairs = pairs_of(slices)
    # one row: every slice but the last abuts the next, each pair of the array once, so E pairs take E + 1 slices
    assert len(set(pairs)) == len(pairs) == len(slices) - 1
    if name == "abut_passive":
        assert set(held(slices)) == set(family("passive"))
        assert len(pairs) == (2 * len(family("passive"))) ** 2
    else:
        cells = order()
        centre = name.removeprefix("abut_")
        assert slices[0] == (centre, "R0") == slices[-1]
        assert set(pairs) == set(hub_pairs(cells[cells.index(centre):]))
        # every pair of the array touches its own cell
        assert all(centre in (left[0], right[0]) for left, right in pairs)


def test_arrays_named_by_what_they_hold_in_a_fixed_order():
    names = list(arrays())
    assert names[:len(FIRST)] == [f"abut_{cell}" for cell in FIRST]
    assert names[-1] == "abut_passive"
    assert set(names) == {f"abut_{cell}" for cell in family("shifter", "gate")} | {"abut_passive"}
    assert arrays() == arrays()


def test_first_fault_cell_stands_in_one_array_only():
    standing = {cell: [name for name, slices in arrays().items() if cell in held(slices)] for cell in FIRST}
    assert standing[FIRST[0]] == [f"abut_{FIRST[0]}"]
    # a later cell stands in its own array and in those of the cells before it
    for index, cell in enumerate(FIRST):
        assert standing[cell] == [f"abut_{other}" for other in FIRST[:index + 1]]


def test_hub_of_two_cells():
    slices = hub(["a", "b"])
    assert len(slices) == 13
    assert set(pairs_of(slices)) == set(hub_pairs(["a", "b"]))
    assert hub(["a"]) == [("a", "R0"), ("a", "R0"), ("a", "MY"), ("a", "MY"), ("a", "R0")]


def test_hub_names_a_cell_once():
    with pytest.raises(AbutmentError, match="twice"):
        hub_pairs(["a", "b", "a"])


def test_pairs_of_no_single_row_refused():
    with pytest.raises(AbutmentError, match="no single row"):
        row([(("a", "R0"), ("b", "R0")), (("c", "R0"), ("c", "R0"))], ("a", "R0"))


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
    layout, top, order, ports = render_array("abut_test", slots(["lsup_x1", "pitch_filler"]), path)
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


def test_hub_array_is_one_row_of_abutting_slices(folder):
    path, template = folder
    slices = hub(["pitch_filler", "lsup_x1"])
    layout, top, order, ports = render_array("abut_test", slices, path)
    assert order == slices and top.child_cells() == 0
    assert top.dbbox().width() == pytest.approx(len(slices) * template.width)
    boundary = layout.find_layer(*Layers()["prBoundary.boundary"])
    edges = sorted((box.left, box.right) for box in (shape.dbox for shape in top.shapes(boundary).each()))
    assert len(edges) == len(slices)
    assert all(right == pytest.approx(left) for (_, right), (left, _) in zip(edges, edges[1:]))


def test_array_of_no_slices_or_an_unknown_flip_refused(folder):
    path, _ = folder
    with pytest.raises(ArrayError, match="no slices"):
        render_array("abut_test", [], path)
    with pytest.raises(ArrayError, match="R90 are none of R0, MY"):
        render_array("abut_test", [("pitch_filler", "R0"), ("pitch_filler", "R90")], path)


def test_array_needs_each_layout(folder, tmp_path):
    _, template = folder
    with pytest.raises(ArrayError, match="not found"):
        render_array("abut_test", slots(["lsup_x1"]), tmp_path)


def test_slices_of_two_widths_abut(tmp_path):
    template = derive(Rules(), read_io_lef())
    render_filler(template).write(tmp_path / "pitch_filler.gds")
    render_spacer(template).write(tmp_path / "spacer.gds")
    layout, top, order, _ = render_array("abut_test", slots(["pitch_filler", "spacer"]), tmp_path)
    widths = {"pitch_filler": template.width, "spacer": template.site_width}
    assert top.dbbox().width() == pytest.approx(sum(widths[name] for name, _ in order))


def test_slice_without_a_boundary_refused(tmp_path):
    template = derive(Rules(), read_io_lef())
    cell = render_filler(template)
    cell.top.shapes(cell.layer("prBoundary.boundary")).clear()
    cell.write(tmp_path / "pitch_filler.gds")
    with pytest.raises(ArrayError, match="has no prBoundary"):
        render_array("abut_test", slots(["pitch_filler"]), tmp_path)


@pytest.mark.parametrize("names", [["iovdd_feed", "poc_feed", "pitch_filler"], ["pitch_filler", "poc_feed", "iovdd_feed"]])
def test_track_labels_beside_feed_stubs(tmp_path, names):
    template = derive(Rules(), read_io_lef())
    for name in names:
        render_passive(template, name, CELLS[name].frame).write(tmp_path / f"{name}.gds")
    layout, top, order, ports = render_array("abut_test", slots(names), tmp_path)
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


def test_signoff_lists_every_array_and_no_other():
    import tomllib
    config = tomllib.loads((ROOT / "signoff/talshift.toml").read_text())
    names = list(arrays())
    listed = [cell for cell in config["library"]["cells"] if cell.startswith("abut_")]
    assert listed == names
    entries = {cell["name"]: cell for cell in config["cell"] if cell["name"].startswith("abut_")}
    assert list(entries) == names
    for name in names:
        assert entries[name]["ports"] == "IOVDD VDD VSS" and entries[name]["bench"] == "tracks_array"
        assert f"{len(arrays()[name])} slices" in entries[name]["reason"]
    bench = next(bench for bench in config["bench"] if bench["name"] == "tracks_array")
    # the logic check asks that each array's stand-in bench instantiate it
    assert bench["cell"] == names and bench["command"].endswith("benches/tracks.py --arrays")
