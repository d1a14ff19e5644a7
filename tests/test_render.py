import copy

import klayout.db as db
import pytest

from talshift.cells import CELLS
from talshift.layers import LayerError, Layers, read_layers
from talshift.render import RenderError, Slice, render_filler, render_passive
from talshift.rules import Rules
from talshift.template import derive, read_io_lef


@pytest.fixture(scope="module")
def template():
    return derive(Rules(), read_io_lef())


@pytest.fixture(scope="module")
def filler(template):
    return render_filler(template)


def region(cell, name):
    layers = Layers()
    index = cell.layout.find_layer(*layers[name])
    assert index is not None, name
    return db.Region(cell.top.begin_shapes_rec(index)).merged()


def test_kit_layer_numbers():
    layers = Layers()
    assert layers["Metal1.drawing"] == (8, 0)
    assert layers["Metal4.pin"] == (50, 2)
    assert layers["NWell.drawing"] == (31, 0)


def test_missing_layer_named():
    with pytest.raises(LayerError, match="Metal9.drawing"):
        Layers()["Metal9.drawing"]


def test_missing_layer_file(tmp_path):
    with pytest.raises(LayerError, match="not found"):
        read_layers(tmp_path / "none.lyp")


def test_garbled_layer_file(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text("<layer-properties><properties><name>Metal1.drawing</name></properties>")
    with pytest.raises(LayerError, match="names no layer"):
        read_layers(path)


def test_filler_layers(filler):
    used = {filler.layout.get_info(index).to_s() for index in filler.layout.layer_indexes()
            if not filler.top.shapes(index).is_empty()}
    layers = Layers()
    expected = ["NWell.drawing", "pSD.drawing", "Activ.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing",
                "Metal2.drawing", "Via2.drawing", "Metal3.drawing", "Via3.drawing", "Metal4.drawing",
                "Metal4.pin", "prBoundary.boundary"]
    assert {"%d/%d" % layers[name] for name in expected} == used


def test_filler_labels_in_top_cell(filler):
    layers = Layers()
    labels = {}
    assert filler.layout.find_layer(*layers["Metal3.pin"]) is None
    for name in ("Metal4.pin",):
        index = filler.layout.find_layer(*layers[name])
        for shape in filler.top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = name
    assert labels == {"IOVDD": "Metal4.pin", "VDD": "Metal4.pin", "VSS": "Metal4.pin"}
    assert filler.top.child_cells() == 0


def test_poc_track_is_a_pin_only_of_the_poc_feed(template):
    for name, pins in (("poc_feed", {"POC"}), ("iovdd_feed", set())):
        cell = render_passive(template, name, CELLS[name].frame)
        index = cell.layout.find_layer(*Layers()["Metal3.pin"])
        shapes = [] if index is None else list(cell.top.shapes(index).each())
        assert {shape.text.string for shape in shapes if shape.is_text()} == pins, name


def test_filler_wells_at_template_edges(filler, template):
    wells = [box.bbox() for box in region(filler, "NWell.drawing").each()]
    spans = template.spans
    dbu = filler.layout.dbu
    assert sorted((box.bottom * dbu, box.top * dbu) for box in wells) == [
        (spans["nwell_iovdd"].low, spans["nwell_iovdd"].high), (spans["nwell_vdd"].low, spans["nwell_vdd"].high)]
    assert all(box.left == 0 and box.right * dbu == pytest.approx(template.width) for box in wells)


def test_filler_tracks_continuous(filler, template):
    dbu = filler.layout.dbu
    for layer, count in (("Metal4.drawing", 3), ("Metal3.drawing", 1), ("Metal1.drawing", 3)):
        full = [box for box in region(filler, layer).each()
                if box.bbox().left == 0 and box.bbox().right * dbu == pytest.approx(template.width)]
        assert len(full) == count, layer


def test_filler_has_all_ties(filler, template):
    activ = region(filler, "Activ.drawing")
    assert activ.count() == 3
    contacts = region(filler, "Cont.drawing")
    assert contacts.count() > 3 * 50
    assert (contacts - activ).is_empty()


def test_metal_kept_off_pad_edge(filler):
    dbu = filler.layout.dbu
    for layer in ("Metal2.drawing", "Metal3.drawing"):
        lowest = min(box.bbox().bottom for box in region(filler, layer).each())
        assert lowest * dbu >= 0.5 - 1e-9, layer


def test_empty_box_refused(template):
    cell = Slice("empty", template)
    with pytest.raises(RenderError, match="empty box"):
        cell.box("Metal1.drawing", 1.0, 1.0, 1.0, 2.0)


def test_tap_slice_ties_the_device_bands(template):
    cell = render_passive(template, "tap_slice", "taps")
    ties = db.Region(cell.top.shapes(cell.layer("Activ.drawing")))
    for band in ("band_pad_n", "band_core_n"):
        span = template.spans[band]
        inside = ties & db.Region(db.DBox(0, span.low, template.width, span.high).to_itype(cell.layout.dbu))
        assert inside.bbox().width() * cell.layout.dbu > 0.9 * template.width


def test_spacer_is_one_site_wide(template):
    cell = render_passive(template, "spacer", "site")
    assert cell.top.dbbox().width() == pytest.approx(template.site_width)


def test_unknown_passive_frame_refused(template):
    with pytest.raises(RenderError, match="no passive frame"):
        render_passive(template, "slice", "stripes")


# feeds

def moved_poc(template, low):
    """The template with the POC track moved to start at low, its width kept."""
    moved = copy.deepcopy(template)
    width = template.spans["poc_m3"].high - template.spans["poc_m3"].low
    moved.spans["poc_m3"] = type(template.spans["poc_m3"])(low, round(low + width, 3))
    return moved


def in_window(cell, name, x1, x2):
    window = db.Region(db.DBox(x1, 0, x2, cell.template.height).to_itype(cell.layout.dbu))
    return region(cell, name) & window


def test_iovdd_feed_vias_and_islands(template):
    cell = render_passive(template, "iovdd_feed", "iovdd_feed")
    x1, x2 = template.pins["pad"]
    for via in ("Via2.drawing", "Via3.drawing"):
        assert in_window(cell, via, x1, x2).count() == 120, via
    islands = in_window(cell, "Metal3.drawing", x1, x2) - db.Region(
        db.DBox(0, template.spans["poc_m3"].low, template.width, template.spans["poc_m3"].high).to_itype(0.001))
    poc, space = template.spans["poc_m3"], Rules()["Mn_e"]
    edges = sorted((box.bbox().bottom * 0.001, box.bbox().top * 0.001) for box in islands.merged().each())
    assert edges[0] == pytest.approx((0.0, poc.low - space)) and edges[1][0] == pytest.approx(poc.high + space)


def test_feeds_keep_metal_off_the_pad_edge_outside_the_pad_pin(template):
    for name, pin in (("iovdd_feed", "pad"), ("poc_feed", "padres")):
        cell = render_passive(template, name, name)
        x1, x2 = template.pins[pin]
        for layer in ("Metal2.drawing", "Metal3.drawing"):
            low = region(cell, layer) & db.Region(db.DBox(0, 0, template.width, 0.5).to_itype(0.001))
            assert low.is_empty() or low.bbox().to_dtype(0.001).left >= x1 - 1e-9, (name, layer)
            assert low.is_empty() or low.bbox().to_dtype(0.001).right <= x2 + 1e-9, (name, layer)


def test_poc_feed_vias(template):
    cell = render_passive(template, "poc_feed", "poc_feed")
    x1, x2 = template.pins["padres"]
    assert in_window(cell, "Via2.drawing", x1, x2).count() == 2
    assert in_window(cell, "Via3.drawing", x1, x2).is_empty()


@pytest.mark.parametrize("low, fits", [(1.11, True), (1.105, False), (1.57, True), (1.575, False)])
def test_iovdd_feed_islands_just_fit(template, low, fits):
    moved = moved_poc(template, low)
    if fits:
        render_passive(moved, "iovdd_feed", "iovdd_feed")
    else:
        with pytest.raises(RenderError, match="Metal3 island"):
            render_passive(moved, "iovdd_feed", "iovdd_feed")


@pytest.mark.parametrize("low, fits", [(0.855, True), (0.85, False)])
def test_poc_feed_tab_stays_off_the_pad_edge(template, low, fits):
    moved = moved_poc(template, low)
    if fits:
        render_passive(moved, "poc_feed", "poc_feed")
    else:
        with pytest.raises(RenderError, match="pad-edge keep-out"):
            render_passive(moved, "poc_feed", "poc_feed")


@pytest.mark.parametrize("right, fits", [(57.75, True), (57.745, False)])
def test_poc_feed_needs_a_via_wide_pin(template, right, fits):
    narrow = copy.deepcopy(template)
    narrow.pins["padres"] = (57.46, right)
    if fits:
        render_passive(narrow, "poc_feed", "poc_feed")
    else:
        with pytest.raises(RenderError, match="narrower than a Via2"):
            render_passive(narrow, "poc_feed", "poc_feed")
