import klayout.db as db
import pytest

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
                "Metal3.pin", "Metal4.pin", "prBoundary.boundary"]
    assert {"%d/%d" % layers[name] for name in expected} == used


def test_filler_labels_in_top_cell(filler):
    layers = Layers()
    labels = {}
    for name in ("Metal3.pin", "Metal4.pin"):
        index = filler.layout.find_layer(*layers[name])
        for shape in filler.top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = name
    assert labels == {"IOVDD": "Metal4.pin", "VDD": "Metal4.pin", "VSS": "Metal4.pin", "POC": "Metal3.pin"}
    assert filler.top.child_cells() == 0


def test_filler_wells_at_template_edges(filler, template):
    wells = [box.bbox() for box in region(filler, "NWell.drawing").each()]
    spans = template.spans
    dbu = filler.layout.dbu
    assert sorted((box.bottom * dbu, box.top * dbu) for box in wells) == [
        (spans["nwell_iovdd"].low, spans["nwell_iovdd"].high), (spans["nwell_vdd"].low, spans["nwell_vdd"].high)]
    assert all(box.left == 0 and box.right * dbu == pytest.approx(template.width) for box in wells)


def test_filler_tracks_continuous(filler, template):
    dbu = filler.layout.dbu
    for layer, count in (("Metal4.drawing", 3), ("Metal3.pin", 1), ("Metal1.drawing", 3)):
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
