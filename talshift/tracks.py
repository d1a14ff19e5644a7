from pathlib import Path

import klayout.db as db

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


class TrackError(Exception):
    pass


def broken_tracks(gds, name, template, layers=None):
    """Every track of the template that the layout does not cover from x = 0 to the slice width."""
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
    return broken


def unported_tracks(netlist, name):
    """Track nets that are not ports of the cell's netlist, so abutment would join nothing."""
    try:
        ports = subckt_ports(netlist, name)
    except NetlistError as error:
        raise TrackError(str(error)) from None
    return sorted({track[0].split()[0] for track in TRACKS} - set(ports))
