from pathlib import Path

import klayout.db as db

from .cells import CELLS
from .layers import Layers
from .netlist import NetlistError, subckt_ports

# the IOVDD strap gives way to an output block, so it need only reach across each slice edge to the via
# stack that joins it to its Metal4 track
TRACKS = [
    ("IOVDD", "Metal4.drawing", "iovdd_m4", "full"),
    ("VSS", "Metal4.drawing", "vss_m4", "full"),
    ("VDD", "Metal4.drawing", "vdd_m4", "full"),
    ("POC", "Metal3.drawing", "poc_m3", "full"),
    ("IOVDD strap", "Metal1.drawing", "iovdd_m1", "edges"),
    ("VSS rail", "Metal1.drawing", "vss_m1", "full"),
    ("VDD strap", "Metal1.drawing", "vdd_m1", "full"),
]
EDGE_REACH = 1.0
# the conductors that may join a feed's stub to its track; pin labels take no part
JOINS = ["Metal2", "Via2", "Metal3", "Via3", "Metal4"]


class TrackError(Exception):
    pass


def broken_tracks(gds, name, template, layers=None, feed=None):
    """Every track of the template that the layout does not cover from x = 0 to the slice width.

    feed is (track net, pad pin) for a slice that joins a track to the pad pin above it, whose join is checked too.
    """
    gds = Path(gds)
    if not gds.is_file():
        raise TrackError(f"layout not found: {gds}")
    layers = layers or Layers()
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise TrackError(f"{gds} cannot be read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise TrackError(f"{gds} has no cell {name}")

    # a slice is as wide as its boundary, and an array keeps the boundary of each slice
    boundary = layout.find_layer(*layers["prBoundary.boundary"])
    if boundary is None or cell.shapes(boundary).is_empty():
        raise TrackError(f"{gds}: {name} has no prBoundary")
    width = cell.dbbox_per_layer(boundary).width()
    edges = sorted({round(x * layout.dbu, 3) for shape in cell.shapes(boundary).each()
                    for x in (shape.bbox().left, shape.bbox().right)})

    broken = []
    for net, layer, span_name, reach in TRACKS:
        span = template.spans[span_name]
        if reach == "full":
            band = db.Region(db.DBox(0.0, span.low, width, span.high).to_itype(layout.dbu))
        else:
            band = db.Region()
            for edge in edges:
                low, high = max(edge - EDGE_REACH, 0.0), min(edge + EDGE_REACH, width)
                band.insert(db.DBox(low, span.low, high, span.high).to_itype(layout.dbu))
        index = layout.find_layer(*layers[layer])
        drawn = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        gaps = band - drawn
        if not gaps.is_empty():
            where = ", ".join(f"x {box.left * layout.dbu:.3f} to {box.right * layout.dbu:.3f}"
                              for box in (polygon.bbox() for polygon in gaps.merged().each()))
            broken.append(f"{net} on {layer.split('.')[0]}, y {span.low:.3f} to {span.high:.3f}: gap at {where}")
    if feed is not None:
        broken += feed_breaks(layout, cell, template, *feed, layers)
    return broken


def _track(net):
    found = [(layer, span) for track, layer, span, _ in TRACKS if track == net]
    if not found:
        raise TrackError(f"{net} is not a track of the template")
    return found[0]


def feed_breaks(layout, cell, template, net, pad_pin, layers):
    """What keeps a feed from joining its track to the pad: a missing stub, a stub outside the pad pin, or a stub
    that the drawn metal and vias do not join to the track."""
    if pad_pin not in template.pins:
        raise TrackError(f"the analog pad has no pin {pad_pin}; its pins are {', '.join(template.pins)}")
    low, high = template.pins[pad_pin]
    layer, span_name = _track(net)
    span = template.spans[span_name]
    dbu = layout.dbu

    # stubs: pin shapes labelled with the net on Metal2 that start at the pad edge
    index = layout.find_layer(*layers["Metal2.pin"])
    shapes = [] if index is None else list(cell.shapes(index).each())
    labelled = {(shape.text.x, shape.text.y) for shape in shapes if shape.is_text() and shape.text.string == net}
    stubs = [shape.dbbox() for shape in shapes if not shape.is_text() and shape.bbox().bottom == 0
             and any(shape.polygon.inside(db.Point(*point)) for point in labelled)]
    if not stubs:
        return [f"{net} feed: no Metal2 pin {net} at the pad edge"]

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name in JOINS:
        found = layout.find_layer(*layers[f"{name}.drawing"])
        regions[name] = l2n.make_layer(name) if found is None else l2n.make_layer(found, name)
    for lower, upper in zip(JOINS, JOINS[1:]):
        l2n.connect(regions[lower])
        l2n.connect(regions[lower], regions[upper])
    l2n.connect(regions[JOINS[-1]])
    l2n.extract_netlist()

    broken = []
    for stub in stubs:
        where = f"x {stub.left:.3f} to {stub.right:.3f}"
        if stub.left < low - dbu / 2 or stub.right > high + dbu / 2:
            broken.append(f"{net} feed: stub at {where} is not inside the pad pin {pad_pin} (x {low:.3f} to "
                          f"{high:.3f})")
            continue
        middle = stub.center().x
        joined = l2n.probe_net(regions["Metal2"], db.DPoint(middle, stub.center().y))
        track = l2n.probe_net(regions[layer.split(".")[0]], db.DPoint(middle, span.center))
        if joined is None or track is None or joined.cluster_id != track.cluster_id:
            broken.append(f"{net} feed: stub at {where} is not joined to the {net} track by metal and vias")
    return broken


def unported_tracks(netlist, name):
    """Track nets that the cell must have as ports but its netlist lacks, so abutment would join nothing. The
    supplies are ports of every cell and array; POC only of a cell whose record has it, since every other slice
    carries its track as plain metal."""
    try:
        ports = subckt_ports(netlist, name)
    except NetlistError as error:
        raise TrackError(str(error)) from None
    nets = {track[0].split()[0] for track in TRACKS}
    if not (name in CELLS and CELLS[name].poc):
        nets.discard("POC")
    return sorted(nets - set(ports))
