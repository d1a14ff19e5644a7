import klayout.db as db

from talshift.layers import Layers

VARIANTS = ["complete", "ring_gap", "no_n_isolator", "n_isolator_on_vdd", "two_nmos_ringed_left",
            "two_nmos_ringed_right"]


class Case:
    def __init__(self):
        self.layers = Layers()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ringcase")

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*self.layers[name])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, text, metal, x, y):
        self.box(f"{metal}.pin", x - 0.05, y - 0.05, x + 0.05, y + 0.05)
        self.top.shapes(self.layout.layer(*self.layers[f"{metal}.pin"])).insert(db.DText(text, db.DTrans(x, y)))

    def tie(self, kind, x1, y1, x2, y2, net, labelled=True):
        self.box("Activ.drawing", x1, y1, x2, y2)
        self.box("Metal1.drawing", x1, y1, x2, y2)
        if kind == "p":
            self.box("pSD.drawing", x1 - 0.09, max(y1 - 0.09, 0.0), x2 + 0.09, y2 + 0.09)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        self.box("Cont.drawing", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        if labelled:
            self.label(net, "Metal1", cx, cy)

    def loop(self, kind, x1, y1, x2, y2, net, gap=None, bottom=True):
        """Tie stripes 0.3 um wide around a box, open at the bottom unless bottom; gap cuts the top at that x."""
        width = 0.3
        self.tie(kind, x1, y1, x1 + width, y2, net)
        self.tie(kind, x2 - width, y1, x2, y2, net)
        if bottom:
            self.tie(kind, x1, y1, x2, y1 + width, net)
        if gap is None:
            self.tie(kind, x1, y2 - width, x2, y2, net)
        else:
            self.tie(kind, x1, y2 - width, gap, y2, net)
            self.tie(kind, gap + 0.34, y2 - width, x2, y2, net, labelled=False)

    def mos(self, kind, x, y, drain_net, source_net):
        """A one-finger device at x, y, 1.5 um wide and 1 um high, its gate 0.5 um long."""
        self.box("Activ.drawing", x, y, x + 1.5, y + 1.0)
        if kind == "p":
            self.box("pSD.drawing", x - 0.18, y - 0.4, x + 1.68, y + 1.4)
        self.box("GatPoly.drawing", x + 0.5, y - 0.18, x + 1.0, y + 1.18)
        for left, net in ((x + 0.07, source_net), (x + 1.27, drain_net)):
            self.box("Cont.drawing", left, y + 0.42, left + 0.16, y + 0.58)
            self.box("Metal1.drawing", left - 0.05, y + 0.2, left + 0.21, y + 0.8)
            if net:
                self.label(net, "Metal1", left + 0.08, y + 0.5)

    def write(self, path):
        self.layout.write(str(path))
        return path


def n_isolator(case, x1, x2, top, net):
    """An N+ isolator: an NWell U from the pad edge with an ntap U inside it."""
    case.box("NWell.drawing", x1, 0.0, x1 + 0.78, top)
    case.box("NWell.drawing", x2 - 0.78, 0.0, x2, top)
    case.box("NWell.drawing", x1, top - 0.78, x2, top)
    case.loop("n", x1 + 0.24, 0.24, x2 - 0.24, top - 0.24, net, bottom=False)


def guarded_pmos(case, x, gap=None, n_net="IOVDD"):
    """An output PMOS with its N+ ring, a P+ isolator U and an N+ isolator U, both closed by the pad edge."""
    case.box("NWell.drawing", x, 0.0, x + 4.5, 4.5)
    case.loop("n", x + 0.24, 0.24, x + 4.26, 4.26, "IOVDD", gap=gap)
    case.mos("p", x + 1.5, 1.6, "Y", None)
    case.box("Metal1.drawing", x + 1.52, 0.24, x + 1.78, 2.4)
    case.loop("p", x - 0.54, 0.09, x + 5.04, 5.04, "VSS", bottom=False)
    if n_net:
        n_isolator(case, x - 1.56, x + 6.06, 6.06, n_net)


def guarded_nmos(case, x):
    """An output NMOS with its P+ ring, an N+ isolator U and a P+ isolator U."""
    case.loop("p", x + 0.24, 0.24, x + 4.26, 4.26, "VSS")
    case.mos("n", x + 1.5, 1.6, "Y", None)
    case.box("Metal1.drawing", x + 1.52, 0.24, x + 1.78, 2.4)
    n_isolator(case, x - 0.78, x + 5.28, 5.28, "IOVDD")
    case.loop("p", x - 1.32, 0.09, x + 5.82, 5.82, "VSS", bottom=False)


def write_case(path, variant):
    case = Case()
    if variant.startswith("two_nmos"):
        left_ringed = variant.endswith("left")
        ringed, bare = (2.0, 12.0) if left_ringed else (12.0, 2.0)
        guarded_nmos(case, ringed)
        case.mos("n", bare + 1.5, 1.6, "Y", "VSS")
        case.mos("n", 20.0, 2.0, "A_N", "VSS")
        return case.write(path)
    gap = 4.0 if variant == "ring_gap" else None
    n_net = {"no_n_isolator": None, "n_isolator_on_vdd": "VDD"}.get(variant, "IOVDD")
    guarded_pmos(case, 3.0, gap=gap, n_net=n_net)
    case.mos("n", 14.0, 2.0, "A_N", "VSS")
    return case.write(path)
