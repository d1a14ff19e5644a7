from pathlib import Path

import klayout.db as db

from .layers import Layers
from .netlist import NetlistError, subckt_ports

TRACKS = [
    ("IOVDD", "Metal4.drawing", "iovdd_m4"),
    ("VSS", "Metal4.drawing", "vss_m4"),
    ("VDD", "Metal4.drawing", "vdd_m4"),
    ("POC", "Metal3.drawing", "poc_m3"),
    ("IOVDD strap", "Metal1.drawing", "iovdd_m1"),
    ("VSS rail", "Metal1.drawing", "vss_m1"),
    ("VDD strap", "Metal1.drawing", "vdd_m1"),
]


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

    broken = []
    for net, layer, span_name in TRACKS:
        span = template.spans[span_name]
        band = db.Region(db.DBox(0.0, span.low, template.width, span.high).to_itype(layout.dbu))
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
    return sorted({net.split()[0] for net, _, _ in TRACKS} - set(ports))
