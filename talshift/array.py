from pathlib import Path

import klayout.db as db

from .abutment import ORIENTATIONS, held
from .cells import CELLS, RAILS
from .layers import Layers


class ArrayError(Exception):
    pass


def render_array(name, order, gds_folder, layers=None, labels=None):
    """One flat cell of slices side by side, labelled anew; order gives (cell, orientation) for each slice, left
    to right, as talshift.abutment lists them.

    Each slice is as wide as its prBoundary, so slices of a pad pitch and of one io site mix. labels maps
    (slice index, pin) to the port that the pin becomes; every other signal stays an inner net.
    """
    labels = labels or {}
    if not order:
        raise ArrayError(f"{name} has no slices")
    unknown = sorted({orientation for _, orientation in order} - set(ORIENTATIONS))
    if unknown:
        raise ArrayError(f"{name}: orientations {', '.join(unknown)} are none of {', '.join(ORIENTATIONS)}")
    layers = layers or Layers()
    layout = db.Layout()
    layout.dbu = 0.001
    sources, widths = {}, {}
    for cell_name in held(order):
        path = Path(gds_folder) / f"{cell_name}.gds"
        if not path.is_file():
            raise ArrayError(f"layout not found: {path}")
        source = db.Layout()
        source.read(str(path))
        if source.cell(cell_name) is None:
            raise ArrayError(f"{path} has no cell {cell_name}")
        boundary = source.find_layer(*layers["prBoundary.boundary"])
        if boundary is None or source.cell(cell_name).bbox_per_layer(boundary).empty():
            raise ArrayError(f"{path}: {cell_name} has no prBoundary")
        widths[cell_name] = source.cell(cell_name).dbbox_per_layer(boundary).width()
        target = layout.create_cell(cell_name)
        target.copy_tree(source.cell(cell_name))
        sources[cell_name] = target

    top = layout.create_cell(name)
    starts = [0.0]
    for cell_name, _ in order:
        starts.append(round(starts[-1] + widths[cell_name], 3))
    for index, (cell_name, orientation) in enumerate(order):
        x = starts[index] + (widths[cell_name] if orientation == "MY" else 0.0)
        trans = db.DTrans(db.DTrans.M90 if orientation == "MY" else db.DTrans.R0, db.DVector(x, 0.0))
        top.insert(db.DCellInstArray(sources[cell_name].cell_index(), trans))
    # flattening prunes the slice cells, so the array is one cell
    top.flatten(True)

    # labels of the slices come out and each track gets one; every slice's signals stay inner nets, since the
    # array has no logic of its own and a port per signal only gives sign-off a netlist of hundreds of slices to
    # simulate
    pins = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        index = layout.find_layer(*layers[f"{metal}.pin"])
        if index is None:
            continue
        shapes = top.shapes(index)
        boxes = [shape.dbox for shape in shapes.each() if shape.is_box()]
        texts = [(shape.text.string, shape.dtext.trans.disp) for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        for text, point in texts:
            box = next((box for box in boxes if box.contains(point)), None)
            if box is None:
                raise ArrayError(f"label {text} on {metal}.pin lies on no pin shape")
            pins.setdefault(text, []).append((metal, box, point))

    ports, labelled = list(RAILS), set()
    for index, (cell_name, _) in enumerate(order):
        low, high = starts[index], starts[index + 1]
        for signal in CELLS[cell_name].signals:
            found = [pin for pin in pins.get(signal, []) if low <= pin[2].x <= high]
            if len(found) != 1:
                raise ArrayError(f"slice {index} ({cell_name}) has {len(found)} pins {signal}")
        for (label_index, pin), port in labels.items():
            if label_index != index:
                continue
            if pin not in CELLS[cell_name].ports or pin in RAILS:
                raise ArrayError(f"slice {index} ({cell_name}) has no signal pin {pin} to label {port}")
            found = [found for found in pins.get(pin, []) if low <= found[2].x <= high]
            if not found:
                raise ArrayError(f"slice {index} ({cell_name}) has no pin {pin}")
            # POC has its track and, on a feed, a stub at the pad edge; the port goes where the pad meets it
            metal, box, _ = min(found, key=lambda found: found[1].bottom)
            _label(layout, top, layers, metal, box, port)
            if port not in labelled:
                ports.append(port)
                labelled.add(port)
    unknown = sorted(index for index, _ in labels if not 0 <= index < len(order))
    if unknown:
        raise ArrayError(f"labels name slices {' '.join(map(str, unknown))} beyond the {len(order)} of {name}")
    for supply in RAILS:
        found = pins.get(supply, [])
        if not found:
            raise ArrayError(f"no slice carries a pin {supply}")
        # a feed's stub at the pad edge carries the label of its track too, so the widest pin is taken
        metal, box, _ = max(found, key=lambda pin: pin[1].width())
        track = db.DBox(0.0, box.bottom, starts[-1], box.top)
        _label(layout, top, layers, metal, track, supply)

    # the slices' own boundaries stay, so the track bench finds every slice edge
    return layout, top, order, ports


def _label(layout, top, layers, metal, box, text):
    index = layout.layer(*layers[f"{metal}.pin"])
    top.shapes(index).insert(box)
    top.shapes(index).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))


def array_netlist(name, order, ports, source, labels=None, kind="an abutment array"):
    """The array's schematic: its ports are the supplies and the labelled pins, and every other signal of a slice
    is an inner net. POC is one net, since the track runs the whole array, joined to every slice that has a POC
    pin."""
    labels = labels or {}
    lines = [f"* generated by {source} for {name}, {kind}; do not edit",
             f".subckt {name} {' '.join(ports)}"]
    for index, (cell_name, _) in enumerate(order):
        record = CELLS[cell_name]
        nets = [labels.get((index, signal), f"{signal}_{index}") for signal in record.signals]
        nets += [labels.get((index, pin), pin) for pin in record.ports[len(record.signals):]]
        lines.append(f"x{index} {' '.join(nets)} {cell_name}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)
