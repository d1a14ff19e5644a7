import klayout.db as db

from talshift.cells import CELLS
from talshift.render import render_passive

VARIANTS = ["intact", "no_vias", "no_via2", "stub_shifted", "no_stub"]


def _window(cell, feed):
    """The pad pin's column of the slice, full height."""
    low, high = cell.template.pins[CELLS[feed].feed[1]]
    return db.Region(db.DBox(low, 0.0, high, cell.template.height).to_itype(cell.layout.dbu))


def _remove(cell, layer, window):
    shapes = cell.top.shapes(cell.layer(layer))
    kept = db.Region(shapes) - window
    shapes.clear()
    shapes.insert(kept)


def _move_stub(cell, net, shift):
    """Moves the stub's pin shape and label by shift um in x, with Metal2 drawn under it at its new place."""
    shapes = cell.top.shapes(cell.layer("Metal2.pin"))
    stub = next(shape for shape in shapes.each() if not shape.is_text() and shape.dbbox().bottom == 0)
    label = next(shape for shape in shapes.each() if shape.is_text() and shape.text.string == net)
    box = stub.dbbox().moved(shift, 0.0)
    shapes.erase(label)
    shapes.erase(stub)
    cell.pin(net, "Metal2", box.left, box.bottom, box.right, box.top)


def write_case(path, template, feed, variant, shift=0.0):
    """The rendered feed, or the feed with its vias in the pad pin's column, its Via2 there, or its stub's pin
    taken away, or its stub moved by shift um."""
    if variant not in VARIANTS:
        raise ValueError(f"no feed case {variant}")
    cell = render_passive(template, feed, CELLS[feed].frame)
    window = _window(cell, feed)
    net = CELLS[feed].feed[0]
    if variant in ("no_vias", "no_via2"):
        for layer in ("Via2.drawing", "Via3.drawing")[:2 if variant == "no_vias" else 1]:
            _remove(cell, layer, window)
    elif variant == "stub_shifted":
        _move_stub(cell, net, shift)
    elif variant == "no_stub":
        shapes = cell.top.shapes(cell.layer("Metal2.pin"))
        for shape in [shape for shape in shapes.each() if shape.dbbox().bottom < cell.template.spans["iovdd_m4"].low]:
            shapes.erase(shape)
    cell.write(path)
    return path
