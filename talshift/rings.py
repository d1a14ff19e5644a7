from pathlib import Path

import klayout.db as db

from .layers import Layers

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
TIE_NET = {"p": "IOVDD", "n": "VSS"}


class RingError(Exception):
    pass


class _Extraction:
    """Nets of a layout by the kit's layers: diffusion, ties, wells, contacts, Metal1 to Metal4 and pin labels."""

    def __init__(self, layout, cell, layers):
        self.layout, self.cell = layout, cell
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n

        def drawn(name):
            number, datatype = layers[name]
            return l2n.make_layer(layout.layer(number, datatype), name)

        nwell, activ, psd = drawn("NWell.drawing"), drawn("Activ.drawing"), drawn("pSD.drawing")
        poly, cont = drawn("GatPoly.drawing"), drawn("Cont.drawing")
        metals = [drawn(f"{metal}.drawing") for metal in METALS]
        vias = [drawn(f"Via{level}.drawing") for level in (1, 2, 3)]

        pactiv, nactiv = activ & psd, activ - psd
        gate = poly & activ
        self.ntap, self.ptap = nactiv & nwell, pactiv - nwell
        ndiff, pdiff = (nactiv - nwell) - gate, (pactiv & nwell) - gate
        ngate, pgate = (gate & nactiv) - nwell, gate & pactiv & nwell
        for region, name in ((self.ntap, "ntap"), (self.ptap, "ptap"), (ndiff, "ndiff"), (pdiff, "pdiff"),
                             (ngate, "ngate"), (pgate, "pgate")):
            l2n.register(region, name)

        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": ndiff, "G": ngate, "P": poly})
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": pdiff, "G": pgate, "P": poly})

        for layer in [ndiff, pdiff, self.ntap, self.ptap, poly, cont, nwell] + metals + vias:
            l2n.connect(layer)
        for diffusion in (ndiff, pdiff, self.ntap, self.ptap, poly):
            l2n.connect(diffusion, cont)
        l2n.connect(cont, metals[0])
        for lower, via, upper in zip(metals, vias, metals[1:]):
            l2n.connect(lower, via)
            l2n.connect(via, upper)
        l2n.connect(self.ntap, nwell)
        for metal, layer in zip(METALS, metals):
            number, datatype = layers[f"{metal}.pin"]
            text = l2n.make_text_layer(layout.layer(number, datatype), f"{metal}_label")
            l2n.connect(layer, text)
        l2n.extract_netlist()

        self.nwell, self.activ, self.gates = nwell, activ, {"n": ngate, "p": pgate}
        self.metals = metals
        self.labels = {}
        for metal in METALS:
            number, datatype = layers[f"{metal}.pin"]
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text.string, (metal, shape.text.trans.disp))

    def net_at(self, layer, point):
        net = self.l2n.probe_net(layer, point)
        return net.expanded_name() if net else None

    def net_of_label(self, name):
        if name not in self.labels:
            raise RingError(f"{self.cell.name} has no pin label {name}")
        metal, point = self.labels[name]
        return self.net_at(self.metals[METALS.index(metal)], point)

    def net_of_polygon(self, layer, polygon):
        """Net of a polygon, probed at the centre of its first box, which lies inside it."""
        for piece in db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            if piece.is_box():
                return self.net_at(layer, piece.bbox().center())
        raise RingError(f"no box inside the shape at {polygon.bbox()}")


def _hull(polygon):
    return db.Region(db.Polygon([point for point in polygon.each_point_hull()]))


def _encloses(polygon, region):
    """True when region lies in one of the polygon's holes."""
    if polygon.holes() == 0:
        return False
    inner = _hull(polygon) - db.Region(polygon)
    return (region - inner).is_empty()


def check_rings(gds, name, pad_pin, pad_edge_gap, layers=None):
    """Output devices on the pad net and what each lacks of the Layout Rules' section 7.2.1 rings.

    Returns a list of (description, problems). A device needs a closed tie ring (N+ on IOVDD around a
    PMOS, P+ on VSS around an NMOS), and both a P+ isolator on VSS and an N+ isolator well on IOVDD between
    it and every other device that is not an output device of its own polarity. The pad edge closes an
    isolator that reaches within pad_edge_gap of it.
    """
    gds = Path(gds)
    if not gds.is_file():
        raise RingError(f"layout not found: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RingError(f"{gds} cannot be read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise RingError(f"{gds} has no cell {name}")
    dbu = layout.dbu
    extraction = _Extraction(layout, cell, layers or Layers())
    pad_net = extraction.net_of_label(pad_pin)
    supplies = {"IOVDD": extraction.labels.get("IOVDD") and extraction.net_of_label("IOVDD"),
                "VSS": extraction.labels.get("VSS") and extraction.net_of_label("VSS")}

    # devices grouped by the diffusion that they share
    circuit = next(extraction.l2n.netlist().each_circuit_top_down())
    groups = []
    activ = extraction.activ.merged()
    for device in circuit.each_device():
        polarity = "p" if device.device_class().name == "PMOS" else "n"
        centre = device.trans.disp
        gate = db.Region(db.Box(db.Point(round(centre.x / dbu), round(centre.y / dbu)),
                                db.Point(round(centre.x / dbu), round(centre.y / dbu))).enlarged(1))
        part = activ.interacting(gate)
        terminals = {device.net_for_terminal(index).expanded_name() for index in (0, 2)}
        output = pad_net in terminals
        for group in groups:
            if group["polarity"] == polarity and not (group["activ"] & part).is_empty():
                group["output"] = group["output"] or output
                break
        else:
            groups.append({"polarity": polarity, "activ": part, "output": output})

    box = cell.bbox()
    space_box = db.Region(db.Box(box.left, int(round(pad_edge_gap / dbu)), box.right, box.top))
    ties = {"p": extraction.ntap.merged(), "n": extraction.ptap.merged()}
    results = []
    for group in groups:
        if not group["output"]:
            continue
        polarity, part = group["polarity"], group["activ"]
        where = part.bbox().center()
        label = f"{'PMOS' if polarity == 'p' else 'NMOS'} on {pad_pin} at x {where.x * dbu:.2f}, y {where.y * dbu:.2f}"
        problems = []

        # own tie ring
        own = None
        tie_name = "N+" if polarity == "p" else "P+"
        for polygon in ties[polarity].each():
            if _encloses(polygon, part):
                own = polygon
                break
        layer = extraction.ntap if polarity == "p" else extraction.ptap
        if own is None:
            problems.append(f"no closed {tie_name} tie ring")
        else:
            net = extraction.net_of_polygon(layer, own)
            if net != supplies[TIE_NET[polarity]]:
                problems.append(f"{tie_name} tie ring on {net}, not {TIE_NET[polarity]}")

        # isolators between this device and every device it must be kept from
        others = db.Region()
        for other in groups:
            if other is not group and not (other["output"] and other["polarity"] == polarity):
                others += other["activ"]
        p_barrier = db.Region()
        for polygon in extraction.ptap.merged().each():
            if own is not None and polygon == own:
                continue
            if extraction.net_of_polygon(extraction.ptap, polygon) == supplies["VSS"]:
                p_barrier.insert(polygon)
        n_barrier = db.Region()
        gates = extraction.gates["n"] + extraction.gates["p"]
        for polygon in extraction.nwell.merged().each():
            well = db.Region(polygon)
            if not (well & gates).is_empty():
                continue
            if extraction.net_of_polygon(extraction.nwell, polygon) == supplies["IOVDD"]:
                n_barrier += well
        for barrier, what in ((p_barrier, "P+ isolator on VSS"), (n_barrier, "N+ isolator well on IOVDD")):
            reach = (space_box - barrier).merged().interacting(part)
            exposed = others.interacting(reach)
            if not exposed.is_empty():
                other = exposed.bbox().center()
                problems.append(f"no {what} between it and the device at x {other.x * dbu:.2f}, "
                                f"y {other.y * dbu:.2f}")
        results.append((label, problems))
    return results
