import klayout.db as db

from .layers import Layers
from .rules import Rules

DBU = 0.001


class RenderError(Exception):
    pass


class Slice:
    """One slice as a klayout layout, drawn in um on the kit's named layers."""

    def __init__(self, name, template, rules=None, layers=None):
        self.name = name
        self.template = template
        self.rules = rules or Rules()
        self.layers = layers or Layers()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = self.layers[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise RenderError(f"empty box on {layer}: {x1} {y1} {x2} {y2}")
        self.top.shapes(self.layer(layer)).insert(db.DBox(x1, y1, x2, y2))

    def strip(self, layer, span, x1=0.0, x2=None):
        self.box(layer, x1, span.low, self.template.width if x2 is None else x2, span.high)

    def pin(self, net, metal, x1, y1, x2, y2):
        self.box(f"{metal}.drawing", x1, y1, x2, y2)
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        text = db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self.layer(f"{metal}.pin")).insert(text)

    def contacts(self, span, x1, x2):
        """One row of Cont between x1 and x2, centred, at twice the least pitch."""
        r = self.rules
        size = r["Cnt_a"]
        pitch = round(size + r["Cnt_b"], 3) * 2
        count = int((x2 - x1 - size) // pitch) + 1
        if count < 1:
            raise RenderError(f"no room for a contact between x {x1} and {x2}")
        used = (count - 1) * pitch + size
        start = round(x1 + (x2 - x1 - used) / 2, 3)
        y = span.center
        for index in range(count):
            x = round(start + index * pitch, 3)
            self.box("Cont.drawing", x, round(y - size / 2, 3), round(x + size, 3), round(y + size / 2, 3))

    def via_stack(self, span, x1, top_metal, count=2):
        """Vias from Metal1 up to top_metal over span, with Metal2 and Metal3 pads between."""
        r = self.rules
        size, space, end = r["Vn_a"], r["Vn_b"], r["Vn_c1"]
        width = count * size + (count - 1) * space
        for level in range(1, top_metal):
            for index in range(count):
                x = round(x1 + end + index * (size + space), 3)
                self.box(f"Via{level}.drawing", x, span.low, round(x + size, 3), span.high)
            if level >= 2:
                self.box(f"Metal{level}.drawing", x1, round(span.low - end, 3),
                         round(x1 + width + 2 * end, 3), round(span.high + end, 3))
        return round(width + 2 * end, 3)

    def boundary(self):
        self.box("prBoundary.boundary", 0.0, 0.0, self.template.width, self.template.height)

    def write(self, path):
        self.layout.write(str(path))


def draw_frame(cell):
    """Wells, implants, ties, supply straps and tracks, POC track and pins common to every slice."""
    t = cell.template
    s = t.spans
    width = t.width

    # wells and implants
    cell.strip("NWell.drawing", s["nwell_iovdd"])
    cell.strip("NWell.drawing", s["nwell_vdd"])
    cell.strip("pSD.drawing", s["psd_pad"])
    cell.strip("pSD.drawing", s["psd_rail"])
    cell.strip("pSD.drawing", s["psd_core"])

    # ties and their straps
    inset = t.tie_inset
    for tie in ("ntap_iovdd", "ptap_vss", "ntap_vdd"):
        cell.strip("Activ.drawing", s[tie], inset, width - inset)
        cell.contacts(s[tie], inset + cell.rules["Cnt_c"], width - inset - cell.rules["Cnt_c"])
    cell.strip("Metal1.drawing", s["iovdd_m1"])
    cell.strip("Metal1.drawing", s["vss_m1"])
    cell.strip("Metal1.drawing", s["vdd_m1"])

    # via stacks at both slice ends
    inset = cell.rules["Mn_b"] + 0.1
    for via in ("via_iovdd", "via_vss", "via_vdd"):
        pad = cell.via_stack(s[via], inset, 4)
        cell.via_stack(s[via], round(width - inset - pad, 3), 4)

    # tracks and pins
    cell.pin("IOVDD", "Metal4", 0.0, s["iovdd_m4"].low, width, s["iovdd_m4"].high)
    cell.pin("VSS", "Metal4", 0.0, s["vss_m4"].low, width, s["vss_m4"].high)
    cell.pin("VDD", "Metal4", 0.0, s["vdd_m4"].low, width, s["vdd_m4"].high)
    cell.pin("POC", "Metal3", 0.0, s["poc_m3"].low, width, s["poc_m3"].high)
    cell.boundary()


def render_filler(template, name="pitch_filler"):
    cell = Slice(name, template)
    draw_frame(cell)
    return cell
