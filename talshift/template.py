import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .kit import kit_file


class TemplateError(Exception):
    pass


def io_lef_path():
    return kit_file("libs.ref/sg13g2_io/lef/sg13g2_io.lef", TemplateError)


@dataclass
class IoFrame:
    pad_width: float
    pad_height: float
    site_width: float
    pins: dict


def _blocks(text, keyword):
    pattern = re.compile(rf"^\s*{keyword}\s+(\S+)(.*?)^\s*END\s+\1\s*$", re.S | re.M)
    return {match.group(1): match.group(2) for match in pattern.finditer(text)}


def _size(body, where):
    match = re.search(r"^\s*SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;", body, re.M)
    if not match:
        raise TemplateError(f"{where} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def _metal2_at_edge(body, edge_y):
    rects = []
    for layer, coords in re.findall(r"LAYER\s+(\S+)\s*;\s*((?:RECT[^;]*;\s*)+)", body):
        if layer != "Metal2":
            continue
        for rect in re.findall(r"RECT\s+([-\d.\s]+);", coords):
            x1, y1, x2, y2 = (float(value) for value in rect.split())
            if abs(max(y1, y2) - edge_y) < 1e-6:
                rects.append((min(x1, x2), max(x1, x2)))
    return rects


def read_io_lef(path=None):
    path = Path(path) if path else io_lef_path()
    if not path.is_file():
        raise TemplateError(f"sg13g2_io LEF not found: {path}")
    text = path.read_text()

    macros = _blocks(text, "MACRO")
    pads = {name: _size(body, name) for name, body in macros.items() if name.startswith("sg13g2_IOPad")}
    if not pads:
        raise TemplateError(f"{path} has no sg13g2_IOPad* macro")
    sizes = sorted(set(pads.values()))
    if len(sizes) > 1:
        groups = {size: sorted(name for name, value in pads.items() if value == size) for size in sizes}
        listing = "; ".join(f"{w} x {h}: {', '.join(names)}" for (w, h), names in groups.items())
        raise TemplateError(f"sg13g2_IOPad macros differ in SIZE: {listing}")
    pad_width, pad_height = sizes[0]

    sites = _blocks(text, "SITE")
    if "sg13g2_ioSite" not in sites:
        raise TemplateError(f"{path} has no SITE sg13g2_ioSite")
    site_width, _ = _size(sites["sg13g2_ioSite"], "sg13g2_ioSite")

    analog = macros.get("sg13g2_IOPadAnalog")
    if analog is None:
        raise TemplateError(f"{path} has no sg13g2_IOPadAnalog")
    pins = {}
    for name, body in _blocks(analog, "PIN").items():
        if name in ("pad", "padres"):
            spans = _metal2_at_edge(body, pad_height)
            if not spans:
                raise TemplateError(f"sg13g2_IOPadAnalog pin {name} has no Metal2 at the core edge")
            pins[name] = spans[0]
    for name in ("pad", "padres"):
        if name not in pins:
            raise TemplateError(f"sg13g2_IOPadAnalog has no pin {name}")
    return IoFrame(pad_width, pad_height, site_width, pins)


GRID = 0.005

# project choices, in um; everything else follows from the kit's rules
CHOICES = {
    "row_pad_p": (1.00, "hv PMOS row of the pad-side P band"),
    "row_pad_n": (2.40, "hv NMOS row of the pad-side N band"),
    "row_core_n": (0.80, "lv NMOS row of the core-side N band"),
    "row_core_p": (1.20, "lv PMOS row of the core-side P band"),
    "block_finger": (2.10, "finger height of the output devices"),
    "tracks_pad": (2, "Metal1 tracks in the pad-side channel"),
    "tracks_core": (2, "Metal1 tracks in the core-side channel"),
    "vss_rail": (0.40, "Metal1 ground rail width"),
    "poc_width": (0.40, "Metal3 POC track width"),
    "supply_width": (2.00, "Metal4 IOVDD and VDD track width"),
    "vss_strap": (1.20, "Metal4 VSS strap width"),
    "edge_keepout": (0.50, "Metal2 and Metal3 kept out of the pad edge"),
    "height_limit": (12.0, "slice height limit"),
}


def snap(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 3)


@dataclass
class Span:
    low: float
    high: float

    def __post_init__(self):
        self.low = round(self.low, 4)
        self.high = round(self.high, 4)

    @property
    def width(self):
        return round(self.high - self.low, 3)

    @property
    def center(self):
        return round((self.low + self.high) / 2, 4)


@dataclass
class Template:
    width: float
    height: float
    site_width: float
    pins: dict
    spans: dict
    tracks: dict
    block: dict
    tie_inset: float
    rows: list = field(default_factory=list)

    def __getitem__(self, name):
        return self.spans[name]


class _Builder:
    def __init__(self, rules):
        self.rules = rules
        self.rows = []

    def rule(self, *names):
        return sum(self.rules[name] for name in names)

    def gap(self, quantity, *alternatives):
        """Largest of several sums of rules, snapped up to the grid, and logged."""
        best, best_names = -1.0, ()
        for names in alternatives:
            value = self.rule(*names)
            if value > best + 1e-9:
                best, best_names = value, names
        value = snap(best)
        self.rows.append((quantity, " + ".join(name.replace("_", ".") for name in best_names), value))
        return value

    def choice(self, name):
        value, about = CHOICES[name]
        self.rows.append((about, "choice", value))
        return value


def _tracks(low, count, width, space):
    return [Span(low + index * (width + space), low + index * (width + space) + width) for index in range(count)]


def derive(rules, frame, height_limit=None):
    b = _Builder(rules)
    spans = {}

    tie = b.gap("tie Activ height (one Cont)", ("Cnt_a", "Cnt_c", "Cnt_c"))
    tie_enclosure = b.gap("NWell enclosure of a tie", ("NW_e",))
    lv_tie_gap = b.gap("tie to lv P+ row", ("Act_b",), ("pSD_d1", "pSD_i"))
    hv_tie_gap = b.gap("tie to hv row, along the gates", ("TGO_c", "TGO_b"), ("pSD_d1", "pSD_i1"))
    hv_end_gap = b.gap("tie to hv diffusion end, across the gates", ("TGO_a", "TGO_b"), ("pSD_d1", "pSD_i1"))
    hv_well_p = b.gap("NWell enclosure of hv P+ row", ("NW_c1",))
    hv_well_n = b.gap("NWell space to hv N+ row", ("NW_d1",))
    lv_well_p = b.gap("NWell enclosure of lv P+ row", ("NW_c",))
    lv_well_n = b.gap("NWell space to lv N+ row", ("NW_d",))
    track = b.gap("Metal1 track width (Via1 landing)", ("M1_a",), ("V1_a", "V1_c", "V1_c"))
    track_space = b.gap("Metal1 track space", ("M1_b",))
    rail_space = b.gap("Metal1 track space to the ground rail", ("M1_e",))
    ptap_enclosure = b.gap("pSD enclosure of a ptap", ("pSD_c1",), ("Cnt_g2",))
    via_pad = b.gap("Metal(n) pad around one via", ("Vn_a", "Vn_c1", "Vn_c1"))
    well_to_ptap = b.gap("NWell space to a ptap", ("NW_f",))
    tie_inset = b.gap("tie end to the slice edge", ("NW_e",), ("pSD_c1",), ("Act_b",))

    # pad-side bands
    spans["nwell_iovdd"] = Span(0.0, 0.0)
    spans["ntap_iovdd"] = Span(tie_enclosure, tie_enclosure + tie)
    low = spans["ntap_iovdd"].high + hv_tie_gap
    spans["row_pad_p"] = Span(low, low + b.choice("row_pad_p"))
    spans["nwell_iovdd"] = Span(0.0, spans["row_pad_p"].high + hv_well_p)
    low = spans["nwell_iovdd"].high + hv_well_n
    spans["row_pad_n"] = Span(low, low + b.choice("row_pad_n"))
    psd_hv = b.gap("pSD enclosure of an hv PFET gate", ("pSD_i1",))
    spans["psd_pad"] = Span(spans["row_pad_p"].low - psd_hv, spans["row_pad_p"].high + psd_hv)

    # output block, stacked from the pad edge
    block = _block(b, frame, tie, tie_enclosure, hv_tie_gap, hv_end_gap, well_to_ptap)
    pad_top = max(spans["row_pad_n"].high, block["height"])
    spans["band_pad_p"] = Span(0.0, spans["nwell_iovdd"].high)
    spans["band_pad_n"] = Span(spans["nwell_iovdd"].high, pad_top)

    # channels and ground rail
    tracks = {}
    tracks_pad = int(b.choice("tracks_pad"))
    tracks_core = int(b.choice("tracks_core"))
    tracks["channel_pad"] = _tracks(pad_top + track_space, tracks_pad, track, track_space)
    rail_low = tracks["channel_pad"][-1].high + rail_space
    spans["vss_m1"] = Span(rail_low, rail_low + b.choice("vss_rail"))
    center = spans["vss_m1"].center
    spans["ptap_vss"] = Span(round(center - tie / 2, 3), round(center + tie / 2, 3))
    spans["psd_rail"] = Span(spans["ptap_vss"].low - ptap_enclosure, spans["ptap_vss"].high + ptap_enclosure)
    tracks["channel_core"] = _tracks(spans["vss_m1"].high + rail_space, tracks_core, track, track_space)
    spans["band_ground"] = Span(pad_top, tracks["channel_core"][-1].high + track_space)

    # core-side bands
    low = spans["band_ground"].high
    spans["row_core_n"] = Span(low, low + b.choice("row_core_n"))
    spans["row_core_n_hv"] = Span(low, spans["row_core_n"].high - (hv_well_n - lv_well_n))
    low = spans["row_core_n"].high + lv_well_n
    spans["nwell_vdd"] = Span(low, 0.0)
    spans["row_core_p"] = Span(low + lv_well_p, low + lv_well_p + b.choice("row_core_p"))
    spans["ntap_vdd"] = Span(spans["row_core_p"].high + lv_tie_gap, spans["row_core_p"].high + lv_tie_gap + tie)
    spans["row_core_p_hv"] = Span(low + hv_well_p, spans["ntap_vdd"].low - hv_tie_gap)
    height = round(spans["ntap_vdd"].high + tie_enclosure, 3)
    spans["nwell_vdd"] = Span(low, height)
    psd_lv = b.gap("pSD enclosure of an lv PFET gate", ("pSD_i",))
    spans["psd_core"] = Span(min(spans["row_core_p"].low - psd_lv, spans["row_core_p_hv"].low - psd_hv),
                             max(spans["row_core_p"].high + psd_lv, spans["row_core_p_hv"].high + psd_hv))
    spans["band_core_n"] = Span(spans["band_ground"].high, spans["nwell_vdd"].low)
    spans["band_core_p"] = Span(spans["nwell_vdd"].low, height)

    # gate contact lines between the P and N rows of each half
    spans["gate_pad_p"] = Span(spans["row_pad_p"].high + b.rule("Cnt_e"),
                               spans["row_pad_p"].high + b.rule("Cnt_e", "Cnt_a"))
    spans["gate_pad_n"] = Span(spans["row_pad_n"].low - b.rule("Cnt_e", "Cnt_a"),
                               spans["row_pad_n"].low - b.rule("Cnt_e"))
    middle = (spans["row_core_n"].high + spans["row_core_p"].low) / 2
    spans["gate_core"] = Span(round(middle - b.rule("Cnt_a") / 2, 3), round(middle + b.rule("Cnt_a") / 2, 3))

    # supply straps, via stacks and tracks
    keepout = b.choice("edge_keepout")
    via_low = keepout + (via_pad - b.rule("Vn_a")) / 2
    spans["via_iovdd"] = Span(round(via_low, 3), round(via_low + b.rule("Vn_a"), 3))
    spans["iovdd_m1"] = Span(spans["ntap_iovdd"].low, round(spans["via_iovdd"].high + b.rule("V1_c1"), 3))
    center = spans["ntap_vdd"].center
    spans["via_vdd"] = Span(round(center - b.rule("Vn_a") / 2, 3), round(center + b.rule("Vn_a") / 2, 3))
    spans["vdd_m1"] = Span(spans["ntap_vdd"].low, spans["ntap_vdd"].high)
    center = spans["vss_m1"].center
    spans["via_vss"] = Span(round(center - b.rule("Vn_a") / 2, 3), round(center + b.rule("Vn_a") / 2, 3))

    supply = b.choice("supply_width")
    spans["iovdd_m4"] = Span(keepout, keepout + supply)
    spans["vdd_m4"] = Span(round(spans["via_vdd"].high + b.rule("Vn_c1") - supply, 3),
                           round(spans["via_vdd"].high + b.rule("Vn_c1"), 3))
    strap = b.choice("vss_strap")
    spans["vss_m4"] = Span(round(spans["vss_m1"].center - strap / 2, 3), round(spans["vss_m1"].center + strap / 2, 3))
    poc_low = spans["via_iovdd"].high + b.rule("Vn_c1") + b.rule("Mn_b") + b.rule("Mn_e")
    spans["poc_m3"] = Span(snap(poc_low), snap(poc_low) + b.choice("poc_width"))

    limit = b.choice("height_limit") if height_limit is None else height_limit
    template = Template(frame.pad_width, height, frame.site_width, dict(frame.pins),
                        spans, tracks, block, tie_inset, b.rows)
    validate(template, rules)
    if height > limit + 1e-9:
        raise TemplateError(f"slice height {height} um exceeds the limit of {limit} um")
    return template


def _block(b, frame, tie, tie_enclosure, hv_tie_gap, hv_end_gap, well_to_ptap):
    isolator_well = round(2 * tie_enclosure + tie, 3)
    ptap_space = b.gap("ptap to ptap", ("Act_b",))
    finger = b.choice("block_finger")

    # from the pad edge: N+ ring, output finger, N+ ring, P+ isolator, N+ isolator
    y = {}
    y["ring_low"] = Span(tie_enclosure, tie_enclosure + tie)
    y["finger"] = Span(y["ring_low"].high + hv_tie_gap, y["ring_low"].high + hv_tie_gap + finger)
    y["ring_high"] = Span(y["finger"].high + hv_tie_gap, y["finger"].high + hv_tie_gap + tie)
    y["pmos_well"] = Span(0.0, y["ring_high"].high + tie_enclosure)
    y["p_isolator"] = Span(y["pmos_well"].high + well_to_ptap, y["pmos_well"].high + well_to_ptap + tie)
    y["n_isolator"] = Span(y["p_isolator"].high + well_to_ptap, y["p_isolator"].high + well_to_ptap + isolator_well)

    # left to right, widths in um; "pmos" and "nmos" take the room that is left
    stripes = [
        ("n_isolator", isolator_well), ("space", well_to_ptap), ("p_isolator", tie), ("space", well_to_ptap),
        ("pmos_well_edge", tie_enclosure), ("n_ring", tie), ("space", hv_end_gap), ("pmos", None),
        ("space", hv_end_gap), ("n_ring", tie), ("pmos_well_edge", tie_enclosure),
        ("space", well_to_ptap), ("p_isolator", tie), ("space", well_to_ptap), ("n_isolator", isolator_well),
        ("space", well_to_ptap), ("p_isolator", tie), ("space", ptap_space),
        ("p_ring", tie), ("space", hv_end_gap), ("nmos", None),
        ("space", hv_end_gap), ("p_ring", tie), ("space", ptap_space), ("p_isolator", tie),
        ("space", well_to_ptap), ("n_isolator", isolator_well),
    ]
    x = Span(*frame.pins["pad"])
    overhead = round(sum(width for _, width in stripes if width is not None), 3)
    room = round(x.width - overhead, 3)
    if room <= 0:
        raise TemplateError(f"output block rings ({overhead} um) do not fit under the pad pin ({x.width} um)")
    return {
        "x": x,
        "height": y["n_isolator"].high,
        "y": y,
        "stripes": stripes,
        "ring_overhead": overhead,
        "device_room": room,
        "finger": finger,
        "ring_width": tie,
        "isolator_well": isolator_well,
    }


def _need(condition, rule, what):
    if not condition:
        raise TemplateError(f"{what} breaks {rule}")


def validate(template, rules):
    """Check every template edge against the kit's rules, independently of derive()."""
    s = template.spans
    r = rules
    eps = 1e-6
    hv_gap = r["TGO_c"] + r["TGO_b"]

    def at_least(distance, rule_value, rule, what):
        _need(round(distance, 4) + eps >= rule_value, rule, f"{what} ({distance:.3f} um)")

    at_least(s["ntap_iovdd"].low - s["nwell_iovdd"].low, r["NW_e"], "NW.e", "IOVDD tie enclosure")
    at_least(s["ntap_iovdd"].width, r["Cnt_a"] + 2 * r["Cnt_c"], "Cnt.c", "IOVDD tie height")
    at_least(s["row_pad_p"].low - s["ntap_iovdd"].high, hv_gap, "TGO.c + TGO.b", "pad-side P row to its tie")
    at_least(s["nwell_iovdd"].high - s["row_pad_p"].high, r["NW_c1"], "NW.c1", "pad-side P band")
    at_least(s["row_pad_n"].low - s["nwell_iovdd"].high, r["NW_d1"], "NW.d1", "pad-side N band")
    at_least(s["psd_pad"].low - s["ntap_iovdd"].high, r["pSD_d1"], "pSD.d1", "pad-side pSD to the IOVDD tie")
    at_least(s["row_pad_p"].low - s["psd_pad"].low, r["pSD_i1"], "pSD.i1", "pad-side pSD enclosure")
    at_least(s["psd_pad"].high - s["row_pad_p"].high, r["pSD_i1"], "pSD.i1", "pad-side pSD enclosure")
    at_least(s["row_pad_n"].low - s["psd_pad"].high, r["pSD_j1"], "pSD.j1", "pad-side pSD to the N row")
    at_least(s["gate_pad_p"].low - s["row_pad_p"].high, r["Cnt_e"], "Cnt.e", "pad-side P gate contact")
    at_least(s["row_pad_n"].low - s["gate_pad_n"].high, r["Cnt_e"], "Cnt.e", "pad-side N gate contact")
    at_least(s["gate_pad_n"].low - s["gate_pad_p"].high, r["Cnt_b"], "Cnt.b", "pad-side gate contacts")

    block = template.block
    pad_top = s["band_pad_n"].high
    at_least(pad_top - s["row_pad_n"].high, 0.0, "band order", "pad-side N row inside its band")
    at_least(pad_top - block["height"], 0.0, "band order", "output block inside the pad-side half")
    for channel in template.tracks.values():
        for track in channel:
            at_least(track.width, r["V1_a"] + 2 * r["V1_c"], "V1.c", "channel track width")
        for lower, upper in zip(channel, channel[1:]):
            at_least(upper.low - lower.high, r["M1_b"], "M1.b", "channel track space")
    at_least(template.tracks["channel_pad"][0].low - pad_top, r["M1_b"], "M1.b", "pad-side channel")
    at_least(s["vss_m1"].low - template.tracks["channel_pad"][-1].high, r["M1_e"], "M1.e", "ground rail")
    at_least(template.tracks["channel_core"][0].low - s["vss_m1"].high, r["M1_e"], "M1.e", "ground rail")
    at_least(s["ptap_vss"].low - s["row_pad_n"].high, hv_gap, "TGO.c + TGO.b", "ground rail tie")
    at_least(s["ptap_vss"].low - block["height"], r["NW_f"], "NW.f", "ground rail tie to the output block")
    at_least(s["ptap_vss"].low - s["psd_rail"].low, r["pSD_c1"], "pSD.c1", "ground rail pSD")
    at_least(s["row_core_n"].low - s["psd_rail"].high, r["pSD_j1"], "pSD.j1", "core-side N row to the rail pSD")
    at_least(s["row_core_n"].low - s["ptap_vss"].high, hv_gap, "TGO.c + TGO.b", "core-side N row to the rail tie")
    at_least(s["row_core_n"].low - template.tracks["channel_core"][-1].high, r["M1_b"], "M1.b", "core-side channel")

    at_least(s["nwell_vdd"].low - s["row_core_n"].high, r["NW_d"], "NW.d", "core-side N band")
    at_least(s["nwell_vdd"].low - s["row_core_n_hv"].high, r["NW_d1"], "NW.d1", "core-side N band (hv)")
    at_least(s["row_core_p"].low - s["nwell_vdd"].low, r["NW_c"], "NW.c", "core-side P band")
    at_least(s["row_core_p_hv"].low - s["nwell_vdd"].low, r["NW_c1"], "NW.c1", "core-side P band (hv)")
    at_least(s["gate_core"].low - s["row_core_n"].high, r["Cnt_e"], "Cnt.e", "core-side gate contact")
    at_least(s["row_core_p"].low - s["gate_core"].high, r["Cnt_e"], "Cnt.e", "core-side gate contact")
    at_least(s["row_core_p"].low - s["psd_core"].low, r["pSD_i"], "pSD.i", "core-side pSD enclosure")
    at_least(s["row_core_p_hv"].low - s["psd_core"].low, r["pSD_i1"], "pSD.i1", "core-side pSD enclosure (hv)")
    at_least(s["psd_core"].low - s["row_core_n"].high, r["pSD_j"], "pSD.j", "core-side pSD to the N row")
    at_least(s["psd_core"].low - s["row_core_n_hv"].high, r["pSD_j1"], "pSD.j1", "core-side pSD to the hv N row")
    at_least(s["ntap_vdd"].low - s["psd_core"].high, r["pSD_d1"], "pSD.d1", "core-side pSD to the VDD tie")
    at_least(s["ntap_vdd"].low - s["row_core_p_hv"].high, hv_gap, "TGO.c + TGO.b", "core-side hv row to its tie")
    at_least(s["ntap_vdd"].low - s["row_core_p"].high, r["pSD_d1"] + r["pSD_i"], "pSD.d1 + pSD.i",
             "core-side P row to its tie")
    at_least(s["nwell_vdd"].high - s["ntap_vdd"].high, r["NW_e"], "NW.e", "VDD tie enclosure")
    at_least(template.height - s["nwell_vdd"].high, 0.0, "band order", "VDD NWell inside the slice")
    at_least(s["nwell_vdd"].low - s["nwell_iovdd"].high, r["NW_b1"], "NW.b1", "IOVDD to VDD well")
    at_least(template.tie_inset, r["NW_e"], "NW.e", "tie end to the slice edge")
    at_least(template.tie_inset, r["pSD_c1"], "pSD.c1", "tie end to the slice edge")
    at_least(2 * template.tie_inset, r["Act_b"], "Act.b", "ties of abutted slices")

    keepout = CHOICES["edge_keepout"][0]
    at_least(s["via_iovdd"].low - r["Vn_c1"], keepout, "pad-edge keep-out", "IOVDD via stack")
    at_least(s["iovdd_m1"].high - s["via_iovdd"].high, r["V1_c1"], "V1.c1", "IOVDD strap over its via")
    at_least(s["row_pad_p"].low + r["Cnt_c"] - r["M1_c1"] - s["iovdd_m1"].high, r["M1_b"], "M1.b",
             "IOVDD strap to the pad-side P row")
    at_least(s["poc_m3"].low - (s["via_iovdd"].high + r["Vn_c1"]), r["Mn_b"], "Mn.b", "POC track to the via stack")
    at_least(s["band_pad_n"].high - s["poc_m3"].high, 0.0, "band order", "POC track inside the pad-side half")
    at_least(s["vss_m4"].low - s["iovdd_m4"].high, r["Mn_e"], "Mn.e", "IOVDD to VSS track")
    at_least(s["vdd_m4"].low - s["vss_m4"].high, r["Mn_e"], "Mn.e", "VSS to VDD track")
    at_least(template.height - s["vdd_m4"].high, 0.0, "band order", "VDD track inside the slice")


SPAN_NAMES = [
    ("nwell_iovdd", "NWell on IOVDD (pad-side P band)"),
    ("ntap_iovdd", "ntap1 strip on IOVDD"),
    ("iovdd_m1", "Metal1 strap of the IOVDD tie"),
    ("via_iovdd", "IOVDD via stack"),
    ("psd_pad", "pSD of the pad-side P band"),
    ("row_pad_p", "hv PMOS row"),
    ("gate_pad_p", "gate Cont line of the hv PMOS row"),
    ("gate_pad_n", "gate Cont line of the hv NMOS row"),
    ("row_pad_n", "hv NMOS row"),
    ("band_pad_n", "pad-side N band"),
    ("band_ground", "ground rail band, with both channels"),
    ("vss_m1", "Metal1 ground rail"),
    ("ptap_vss", "ptap1 strip on VSS"),
    ("psd_rail", "pSD of the ground rail"),
    ("via_vss", "VSS via stack"),
    ("row_core_n", "lv NMOS row"),
    ("row_core_n_hv", "hv NMOS row of the core side"),
    ("gate_core", "gate Cont line of the core side"),
    ("nwell_vdd", "NWell on VDD (core-side P band)"),
    ("psd_core", "pSD of the core-side P band"),
    ("row_core_p", "lv PMOS row"),
    ("row_core_p_hv", "hv PMOS row of the core side"),
    ("ntap_vdd", "ntap1 strip on VDD"),
    ("vdd_m1", "Metal1 strap of the VDD tie"),
    ("via_vdd", "VDD via stack"),
    ("iovdd_m4", "IOVDD track, Metal4"),
    ("poc_m3", "POC track, Metal3"),
    ("vss_m4", "VSS strap track, Metal4"),
    ("vdd_m4", "VDD track, Metal4"),
]


def _table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def derivation_rst(template):
    lines = [".. generated by talshift.template from the kit's rule deck values and sg13g2_io LEF; do not edit", ""]

    lines += ["Rule values", "~~~~~~~~~~~", ""]
    derived = [(quantity, rules, f"{value:.3f}") for quantity, rules, value in template.rows if rules != "choice"]
    lines += _table(("quantity", "rules", "um"), derived)

    lines += ["Project choices", "~~~~~~~~~~~~~~~", ""]
    chosen = [(quantity, f"{value:g}") for quantity, rules, value in template.rows if rules == "choice"]
    lines += _table(("quantity", "value"), chosen)

    lines += ["Edges", "~~~~~", "",
              f"Slice {template.width:.3f} um wide and {template.height:.3f} um high. "
              f"Spacer width {template.site_width:.3f} um. Ties stop {template.tie_inset:.3f} um short of "
              "the slice's left and right edges. Every row runs the full width.", ""]
    edges = [(name, about, f"{template.spans[name].low:.3f}", f"{template.spans[name].high:.3f}")
             for name, about in SPAN_NAMES]
    for channel in ("channel_pad", "channel_core"):
        for index, track in enumerate(template.tracks[channel]):
            edges.append((f"{channel}[{index}]", "Metal1 channel track", f"{track.low:.3f}", f"{track.high:.3f}"))
    edges.sort(key=lambda row: (float(row[2]), float(row[3])))
    lines += _table(("name", "what", "y low", "y high"), edges)

    block = template.block
    lines += ["Output block", "~~~~~~~~~~~~", "",
              f"x {block['x'].low:.3f} to {block['x'].high:.3f} um, y 0 to {block['height']:.3f} um. "
              f"Rings and isolators take {block['ring_overhead']:.3f} um of x, which leaves "
              f"{block['device_room']:.3f} um for the output PMOS and NMOS fingers of {block['finger']:.3f} um.", ""]
    lines += _table(("stripe, left to right", "width um"),
                    [(name, "devices" if width is None else f"{width:.3f}") for name, width in block["stripes"]])
    lines += _table(("row, from the pad edge", "y low", "y high"),
                    [(name, f"{span.low:.3f}", f"{span.high:.3f}") for name, span in block["y"].items()])
    return "\n".join(lines)
