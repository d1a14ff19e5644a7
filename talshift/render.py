import math
from dataclasses import dataclass

import klayout.db as db

from .layers import Layers
from .rules import Rules
from .template import CHOICES

DBU = 0.001
GRID = 0.005


class RenderError(Exception):
    pass


class Slice:
    """One slice as a klayout layout, drawn in um on the kit's named layers."""

    def __init__(self, name, template, rules=None, layers=None, width=None):
        self.name = name
        self.template = template
        self.width = template.width if width is None else width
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
        self.box(layer, x1, span.low, self.width if x2 is None else x2, span.high)

    def pin(self, net, metal, x1, y1, x2, y2):
        self.box(f"{metal}.drawing", x1, y1, x2, y2)
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        text = db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self.layer(f"{metal}.pin")).insert(text)

    def _contact_starts(self, low, high, axis):
        """Lower edges of a centred line of Cont from low to high, at twice the least pitch."""
        r = self.rules
        size = r["Cnt_a"]
        pitch = round(size + r["Cnt_b"], 3) * 2
        count = int((high - low - size) // pitch) + 1
        if count < 1:
            raise RenderError(f"no room for a contact between {axis} {low} and {high}")
        used = (count - 1) * pitch + size
        start = on_grid(low + (high - low - used) / 2)
        return size, [round(start + index * pitch, 3) for index in range(count)]

    def contacts(self, span, x1, x2):
        """One row of Cont between x1 and x2, centred, at twice the least pitch."""
        size, starts = self._contact_starts(x1, x2, "x")
        y = span.center
        for x in starts:
            self.box("Cont.drawing", x, round(y - size / 2, 3), round(x + size, 3), round(y + size / 2, 3))

    def contacts_vertical(self, span, y1, y2):
        """One column of Cont between y1 and y2 along a vertical tie."""
        size, starts = self._contact_starts(y1, y2, "y")
        x = span.center
        for y in starts:
            self.box("Cont.drawing", round(x - size / 2, 3), y, round(x + size / 2, 3), round(y + size, 3))

    def via_stack(self, span, x1, top_metal, count=2, width=None):
        """Vias from Metal1 up to top_metal over span, with Metal2 and Metal3 pads between."""
        r = self.rules
        size, space, end = r["Vn_a"], r["Vn_b"], r["Vn_c1"]
        used = count * size + (count - 1) * space
        width = width or round(used + 2 * end, 3)
        start = x1 + (width - used) / 2
        for level in range(1, top_metal):
            for index in range(count):
                x = on_grid(start + index * (size + space))
                self.box(f"Via{level}.drawing", x, span.low, round(x + size, 3), span.high)
            if level >= 2:
                self.box(f"Metal{level}.drawing", x1, round(span.low - end, 3), round(x1 + width, 3),
                         round(span.high + end, 3))
        return width

    def boundary(self):
        self.box("prBoundary.boundary", 0.0, 0.0, self.width, self.template.height)

    def write(self, path):
        self.layout.write(str(path))


def draw_frame(cell, block=None, poc=False):
    """Wells, implants, ties, supply straps and tracks, POC track and pins common to every slice.

    The POC track is a pin only where poc is set; elsewhere it is plain metal, which the LEF puts under OBS.

    block is the x range of an output block, where the pad-side P band gives way to the block's own
    wells and rings. Its IOVDD tie and strap run on into the N+ isolator at each end of the block.
    """
    t = cell.template
    s = t.spans
    width = cell.width
    inset = t.tie_inset
    end = cell.rules["Cnt_c"]
    if block is None:
        pad_side = [(0.0, width)]
        ties = [(inset, width - inset)]
        straps = [(0.0, width)]
    else:
        # the band's well stops a same-net well space short of the block, so each N+ isolator is a well of
        # its own; the IOVDD strap alone bridges the gap
        space, reach = cell.rules["NW_b"], t.block["isolator_well"] - t.spans["ntap_iovdd"].low
        pad_side = [(0.0, _um(block[0] - space)), (_um(block[1] + space), width)]
        ties = [(inset, _um(block[0] - space - inset)), (_um(block[1] + space + inset), width - inset)]
        straps = [(0.0, _um(block[0] + reach)), (_um(block[1] - reach), width)]

    # wells and implants
    for x1, x2 in pad_side:
        cell.strip("NWell.drawing", s["nwell_iovdd"], x1, x2)
        cell.strip("pSD.drawing", s["psd_pad"], x1, x2)
    cell.strip("NWell.drawing", s["nwell_vdd"])
    cell.strip("pSD.drawing", s["psd_rail"])
    cell.strip("pSD.drawing", s["psd_core"])

    # ties and their straps
    for x1, x2 in ties:
        cell.strip("Activ.drawing", s["ntap_iovdd"], x1, x2)
        cell.contacts(s["ntap_iovdd"], x1 + end, x2 - end)
    for x1, x2 in straps:
        cell.strip("Metal1.drawing", s["iovdd_m1"], x1, x2)
    for tie in ("ptap_vss", "ntap_vdd"):
        cell.strip("Activ.drawing", s[tie], inset, width - inset)
        cell.contacts(s[tie], inset + end, width - inset - end)
    cell.strip("Metal1.drawing", s["vss_m1"])
    cell.strip("Metal1.drawing", s["vdd_m1"])

    # via stacks at both slice ends; a slice too narrow for two takes one single via in its middle
    r = cell.rules
    inset = r["Mn_b"] + 0.1
    pad = 2 * r["Vn_a"] + r["Vn_b"] + 2 * r["Vn_c1"]
    for via in ("via_iovdd", "via_vss", "via_vdd"):
        if width >= 2 * (inset + pad) + r["Mn_b"]:
            cell.via_stack(s[via], inset, 4)
            cell.via_stack(s[via], round(width - inset - pad, 3), 4)
        else:
            # the Metal2 and Metal3 pads of one via are widened to their least area
            tall = s[via].high - s[via].low + 2 * r["Vn_c1"]
            single = max(r["Vn_a"] + 2 * r["Vn_c1"], math.ceil(r["Mn_d"] / tall / (2 * GRID)) * 2 * GRID)
            cell.via_stack(s[via], on_grid((width - single) / 2), 4, count=1, width=_um(single))

    # tracks and pins
    cell.pin("IOVDD", "Metal4", 0.0, s["iovdd_m4"].low, width, s["iovdd_m4"].high)
    cell.pin("VSS", "Metal4", 0.0, s["vss_m4"].low, width, s["vss_m4"].high)
    cell.pin("VDD", "Metal4", 0.0, s["vdd_m4"].low, width, s["vdd_m4"].high)
    if poc:
        cell.pin("POC", "Metal3", 0.0, s["poc_m3"].low, width, s["poc_m3"].high)
    else:
        cell.box("Metal3.drawing", 0.0, s["poc_m3"].low, width, s["poc_m3"].high)
    cell.boundary()


def render_filler(template, name="pitch_filler"):
    cell = Slice(name, template)
    draw_frame(cell)
    return cell


# M1 bars join the substrate ties of the device bands to the ground rail, this far in from each slice edge and
# in the middle
TAP_BAR_INSET = 2.0
TAP_BAR_WIDTH = 0.5


def render_taps(template, name="tap_slice"):
    """The frame with a substrate tie along the middle of each substrate band that holds devices elsewhere."""
    cell = Slice(name, template)
    draw_frame(cell)
    s = template.spans
    height = s["ptap_vss"].high - s["ptap_vss"].low
    rail = s["vss_m1"]
    for band in ("band_pad_n", "band_core_n"):
        middle = s[band].center
        low, high = _um(middle - height / 2), _um(middle + height / 2)
        _tie_stripe(cell, "p", template.tie_inset, low, _um(cell.width - template.tie_inset), high)
        # the tie's pSD runs to both slice edges, so two tap slices side by side share one strip
        grow = s["ptap_vss"].low - s["psd_rail"].low
        cell.strip("pSD.drawing", Span_(_um(low - grow), _um(high + grow)))
        for x in (TAP_BAR_INSET, on_grid((cell.width - TAP_BAR_WIDTH) / 2),
                  _um(cell.width - TAP_BAR_INSET - TAP_BAR_WIDTH)):
            bottom, top = (high, rail.high) if high < rail.low else (rail.low, low)
            cell.box("Metal1.drawing", x, min(bottom, top), _um(x + TAP_BAR_WIDTH), max(bottom, top))
    return cell


def render_spacer(template, name="spacer"):
    """The frame one io site wide, for the gaps of a ring that are not a pad pitch."""
    cell = Slice(name, template, width=template.site_width)
    draw_frame(cell)
    return cell


def _via_row(cell, layer, x1, x2, low):
    """One row of vias at the least pitch, centred between x1 and x2 with their end enclosure."""
    r = cell.rules
    size, pitch, end = r["Vn_a"], _um(r["Vn_a"] + r["Vn_b"]), r["Vn_c1"]
    count = int((x2 - x1 - 2 * end - size) / pitch + 1e-9) + 1
    if count < 1:
        raise RenderError(f"no room for {layer} between x {x1} and {x2}")
    start = on_grid(x1 + (x2 - x1 - (count - 1) * pitch - size) / 2)
    for index in range(count):
        x = _um(start + index * pitch)
        cell.box(layer, x, low, _um(x + size), _um(low + size))


def _stub_top(cell):
    """Top of a pin stub at the pad edge, a Metal2 space below the IOVDD via stacks, as the drawn cells have it."""
    return _um(cell.template.spans["via_iovdd"].low - cell.rules["Vn_c1"] - cell.rules["Mn_b"])


def render_iovdd_feed(template, name="iovdd_feed"):
    """The frame with the pad pin of an analog pad above it joined to the IOVDD track.

    Metal2 rises from the pad edge across the POC track. Metal3 islands below and above the track each take a
    row of Via2 from it and a row of Via3 up to the IOVDD track.
    """
    cell = Slice(name, template)
    draw_frame(cell)
    r, s = cell.rules, template.spans
    x1, x2 = template.pins["pad"]
    size, space, end = r["Vn_a"], r["Vn_b"], r["Vn_c1"]
    track, poc = s["iovdd_m4"], s["poc_m3"]
    lower_top, upper_low = _um(poc.low - r["Mn_e"]), _um(poc.high + r["Mn_e"])

    # the lowest Via2 keeps a via space from the pad edge, so it clears the pad's own Via2 wherever they stand
    via2_low = space
    via3_low = _um(lower_top - end - size)
    via3_high = _um(upper_low + end)
    via2_high = _um(via3_high + size + space)
    top = _um(via2_high + size + end)
    if via3_low < via2_low + size + space or via3_low < track.low + end:
        raise RenderError(f"{name}: the lower Metal3 island (y 0 to {lower_top}) holds no Via2 and Via3 row")
    if via3_high + size > track.high - end:
        raise RenderError(f"{name}: the upper Metal3 island at y {upper_low} lies above the IOVDD track")

    cell.box("Metal2.drawing", x1, 0.0, x2, top)
    cell.box("Metal3.drawing", x1, 0.0, x2, lower_top)
    cell.box("Metal3.drawing", x1, upper_low, x2, top)
    for layer, low in (("Via2.drawing", via2_low), ("Via3.drawing", via3_low), ("Via3.drawing", via3_high),
                       ("Via2.drawing", via2_high)):
        _via_row(cell, layer, x1, x2, low)
    cell.pin("IOVDD", "Metal2", x1, 0.0, x2, _stub_top(cell))
    return cell


def render_poc_feed(template, name="poc_feed"):
    """The frame with the padres pin of an analog pad above it joined to the POC track.

    A Metal2 stub the width of the pin rises to the track and takes one Via2 in the middle of the track and one
    in a Metal3 tab under it.
    """
    cell = Slice(name, template)
    draw_frame(cell, poc=True)
    r, s = cell.rules, template.spans
    x1, x2 = template.pins["padres"]
    size, space, end = r["Vn_a"], r["Vn_b"], r["Vn_c1"]
    poc = s["poc_m3"]
    if _um(x2 - x1) < _um(size + 2 * end):
        raise RenderError(f"{name}: the padres pin (x {x1} to {x2}) is narrower than a Via2 and its enclosure")

    left = on_grid((x1 + x2 - size) / 2)
    upper = on_grid(poc.center - size / 2)
    lower = _um(upper - size - space)
    tab = _um(lower - end)
    if tab < CHOICES["edge_keepout"][0]:
        raise RenderError(f"{name}: the Metal3 tab under the POC track reaches y {tab}, into the pad-edge keep-out")

    cell.box("Metal2.drawing", x1, 0.0, x2, poc.high)
    cell.box("Metal3.drawing", x1, tab, x2, poc.low)
    for low in (lower, upper):
        cell.box("Via2.drawing", left, low, _um(left + size), _um(low + size))
    cell.pin("POC", "Metal2", x1, 0.0, x2, _stub_top(cell))
    return cell


PASSIVE = {"plain": render_filler, "taps": render_taps, "site": render_spacer, "iovdd_feed": render_iovdd_feed,
           "poc_feed": render_poc_feed}


def render_passive(template, name, frame):
    if frame not in PASSIVE:
        raise RenderError(f"{name}: no passive frame {frame!r}; the frames are {', '.join(PASSIVE)}")
    return PASSIVE[frame](template, name)


@dataclass
class Terminal:
    net: str
    kind: str
    x: float
    y_low: float
    y_high: float


def _um(value):
    return round(value, 3)


def on_grid(value):
    """Nearest point of the 5 nm drawing grid at or below value."""
    return round(math.floor(round(value / GRID, 6)) * GRID, 3)


class Region:
    """The columns of one stick region, placed left to right from x0 at the contacted pitch of each device."""

    def __init__(self, cell, region, x0, activ_span, align, gate_span, pad_shift=0.0, to_gate=None, pad_down=False):
        self.cell, self.region = cell, region
        self.pad_down = pad_down
        self.x0 = x0
        self.activ_span, self.align, self.gate_span = activ_span, align, gate_span
        self.pad_shift = pad_shift
        self.to_gate = to_gate
        self.devices = {device.name: device for device in region["devices"]}
        self.terminals = []
        self.activ = []
        self.place()

    def place(self):
        r = self.cell.rules
        contact, to_gate, end = r["Cnt_a"], self.to_gate or r["Cnt_f"], r["Cnt_c"]
        self.positions = []
        x = self.x0
        previous = None
        for column in self.region["columns"]:
            kind = column[0]
            if kind not in ("break", "diffusion", "gate"):
                raise RenderError(f"unknown column {column!r}")
            if kind == "gate" and (previous is None or column[2] not in self.devices):
                raise RenderError(f"gate column {column!r} has no diffusion before it or no device")
            if kind == "break":
                x = _um(previous + end + r["Act_b"])
                previous = None
                continue
            if kind == "diffusion":
                left = x + end if previous is None else previous + to_gate
                self.positions.append(("diffusion", column[1], _um(left), _um(left + contact)))
                previous = left + contact
            else:
                device = self.devices[column[2]]
                left = previous + to_gate
                self.positions.append(("gate", column, _um(left), _um(left + device.l)))
                previous = left + device.l
        self.x1 = _um(previous + end)

    def finger_span(self, device):
        height = device.w / device.fingers
        span = self.activ_span
        if self.align == "low":
            return span.low, _um(span.low + height)
        return _um(span.high - height), span.high

    def shared_span(self, index):
        """The span that the fingers on both sides of a diffusion column share."""
        entries = self.positions
        spans = [self.finger_span(self.devices[entries[side][1][2]]) for side in (index - 1, index + 1)
                 if 0 <= side < len(entries) and entries[side][0] == "gate"]
        return max(span[0] for span in spans), min(span[1] for span in spans)

    def draw(self):
        cell, r = self.cell, self.cell.rules
        end, contact = r["Cnt_c"], r["Cnt_a"]
        entries = self.positions

        # diffusion finger by finger, across both its contact columns; each column is closed by Cnt.c over the
        # span that both its fingers share, so a wider finger keeps Gat.d from a narrower one's poly end
        for index, entry in enumerate(entries):
            if entry[0] != "gate":
                continue
            device = self.devices[entry[1][2]]
            low, high = self.finger_span(device)
            left, right = entries[index - 1][2], entries[index + 1][3]
            cell.box("Activ.drawing", _um(left), low, _um(right), high)
            self.activ.append((left, low, right, high))
        for index, entry in enumerate(entries):
            if entry[0] != "diffusion":
                continue
            low, high = self.shared_span(index)
            cell.box("Activ.drawing", _um(entry[2] - end), low, _um(entry[3] + end), high)
            self.activ.append((entry[2] - end, low, entry[3] + end, high))

        # gate poly, finger by finger
        for index, entry in enumerate(entries):
            if entry[0] != "gate":
                continue
            device = self.devices[entry[1][2]]
            low, high = self.finger_span(device)
            gate_span = self.gate_span or Span_(low, high)
            reach_low = low - r["Gat_c"] if gate_span.low >= low else gate_span.low - r["Cnt_d"]
            reach_high = high + r["Gat_c"] if gate_span.high <= high else gate_span.high + r["Cnt_d"]
            cell.box("GatPoly.drawing", entry[2], _um(reach_low), entry[3], _um(reach_high))

        # contacts and Metal1 stripes over each diffusion column
        for index, entry in enumerate(entries):
            if entry[0] != "diffusion":
                continue
            low, high = self.shared_span(index)
            pitch = contact + r["Cnt_b"]
            count = int((high - low - 2 * end - contact) // pitch + 1e-9) + 1
            used = (count - 1) * pitch + contact
            bottom = on_grid(low + (high - low - used) / 2)
            for number in range(count):
                y = _um(bottom + number * pitch)
                cell.box("Cont.drawing", entry[2], y, entry[3], _um(y + contact))
            stripe = (_um(bottom - r["M1_c1"]), _um(bottom + used + r["M1_c1"]))
            cell.box("Metal1.drawing", entry[2], stripe[0], entry[3], stripe[1])
            self.terminals.append(Terminal(entry[1], "diffusion", _um((entry[2] + entry[3]) / 2), *stripe))

        # gate contacts, one for each run of fingers on one gate net; none where another region contacts them
        if self.gate_span is None:
            return
        runs, run = [], []
        for entry in entries:
            if entry[0] == "break":
                continue
            if entry[0] == "gate":
                if run and run[-1][1][1] != entry[1][1]:
                    runs.append(run)
                    run = []
                run.append(entry)
        if run:
            runs.append(run)
        for run in runs:
            self.gate_contact(run)

    def gate_contact(self, run):
        cell, r = self.cell, self.cell.rules
        contact = r["Cnt_a"]
        half_pad = contact / 2 + r["Cnt_d"]
        center = (run[0][2] + run[0][3]) / 2 + self.pad_shift
        y = self.gate_span
        cell.box("GatPoly.drawing", _um(min(run[0][2], center - half_pad)), _um(y.low - r["Cnt_d"]),
                 _um(max(run[-1][3], center + half_pad)), _um(y.high + r["Cnt_d"]))
        cell.box("Cont.drawing", _um(center - contact / 2), y.low, _um(center + contact / 2), y.high)
        # grow the pad until it meets the least Metal1 area: across the gate line, or down, away from the row
        tall = contact + 2 * r["M1_c1"]
        if self.pad_down:
            pad = contact / 2 + r["M1_c1"]
            tall = max(tall, math.ceil(r["M1_d"] / (2 * pad) / GRID) * GRID)
            low, high = _um(y.high + r["M1_c1"] - tall), _um(y.high + r["M1_c1"])
        else:
            pad = max(contact / 2 + r["M1_c1"], math.ceil(r["M1_d"] / tall / 2 / GRID) * GRID)
            low, high = _um(y.low - r["M1_c1"]), _um(y.high + r["M1_c1"])
        cell.box("Metal1.drawing", _um(center - pad), low, _um(center + pad), high)
        self.terminals.append(Terminal(run[0][1][1], "gate", _um(center), low, high))

    def bbox(self):
        if not self.activ:
            raise RenderError("the region has no diffusion drawn yet")
        return (min(box[0] for box in self.activ), min(box[1] for box in self.activ),
                max(box[2] for box in self.activ), max(box[3] for box in self.activ))

    def thick_oxide(self):
        """One ThickGateOx island around the region: TGO.a past the diffusion ends, TGO.c past the gates."""
        oxides = {device.oxide for device in self.devices.values()}
        if oxides != {"hv"}:
            raise RenderError(f"a ThickGateOx island covers hv devices only, not {sorted(oxides)}")
        r = self.cell.rules
        box = self.bbox()
        island = (_um(box[0] - r["TGO_a"]), _um(box[1] - r["TGO_c"]), _um(box[2] + r["TGO_a"]), _um(box[3] + r["TGO_c"]))
        self.cell.box("ThickGateOx.drawing", *island)
        return island

    def terminal(self, net, kind=None, index=0):
        found = [t for t in self.terminals if t.net == net and (kind is None or t.kind == kind)]
        if len(found) <= index:
            raise RenderError(f"no {kind or ''} terminal {index} of {net} in this region")
        return found[index]


def align_gates(lower, upper):
    """Shift the later columns of one region or the other until every pair of shared gates stands in line."""
    def gates(region):
        return [index for index, entry in enumerate(region.positions) if entry[0] == "gate"]

    lower_gates, upper_gates = gates(lower), gates(upper)
    nets = [[region.positions[index][1][1] for index in found] for region, found in ((lower, lower_gates),
                                                                                   (upper, upper_gates))]
    if nets[0] != nets[1]:
        raise RenderError(f"the gates of the two rows differ: {nets[0]} against {nets[1]}")
    for lower_index, upper_index in zip(lower_gates, upper_gates):
        shift = _um(lower.positions[lower_index][2] - upper.positions[upper_index][2])
        region, start = (upper, upper_index) if shift > 0 else (lower, lower_index)
        if shift == 0:
            continue
        # the diffusion before the gate moves with it, so the wider gap opens on its other side
        for index in range(start - 1, len(region.positions)):
            kind, data, left, right = region.positions[index]
            region.positions[index] = (kind, data, _um(left + abs(shift)), _um(right + abs(shift)))
        region.x1 = _um(region.x1 + abs(shift))


def left_edge(intervals, tracks, gap=0.0):
    """Track index for each (name, low, high) interval; intervals on one track keep gap between them."""
    order = sorted(range(len(intervals)), key=lambda index: (intervals[index][1], intervals[index][2]))
    ends = []
    assigned = [None] * len(intervals)
    for index in order:
        name, low, high = intervals[index]
        if high < low:
            raise RenderError(f"interval {name} ends before it starts")
        for track, last in enumerate(ends):
            if last + gap < low:
                ends[track] = high
                assigned[index] = track
                break
        else:
            if len(ends) >= tracks:
                raise RenderError(f"channel needs more than {tracks} tracks at {name}")
            ends.append(high)
            assigned[index] = len(ends) - 1
    return assigned


def _ring(cell, tie, x1, y1, x2, y2, width, contacts=True):
    """A closed ring of tie diffusion with Metal1 over it, outer edge x1 y1 x2 y2."""
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    for side in sides:
        _tie_stripe(cell, tie, *map(_um, side), contacts)


def _tie_stripe(cell, tie, x1, y1, x2, y2, contacts=True, contacts_below=None):
    """A tie stripe; contacts_below keeps the contacts of a vertical stripe under a row that it joins."""
    r = cell.rules
    cell.box("Activ.drawing", x1, y1, x2, y2)
    cell.box("Metal1.drawing", x1, y1, x2, y2)
    if tie == "p":
        grow = cell.template.spans["ptap_vss"].low - cell.template.spans["psd_rail"].low
        cell.box("pSD.drawing", _um(x1 - grow), _um(y1 - grow), _um(x2 + grow), _um(y2 + grow))
    if not contacts:
        return
    # contacts keep a contact space from the ends, where stripes of a ring or an isolator meet
    end = r["Cnt_c"] + r["Cnt_b"]
    if x2 - x1 >= y2 - y1:
        cell.contacts(Span_(y1, y2), x1 + end, x2 - end)
    else:
        cell.contacts_vertical(Span_(x1, x2), y1 + end, min(y2, contacts_below or y2) - end)


class Span_:
    def __init__(self, low, high):
        self.low, self.high = low, high

    @property
    def center(self):
        return round((self.low + self.high) / 2, 4)


def draw_output_block(cell, x1, place_pmos, place_nmos):
    """The output block of the Layout Rules' Figure 7.3 from x1, with the output devices placed by callbacks.

    place_pmos and place_nmos take an Activ start x and return a drawn Region. Returns the block's right
    edge and a dict of the shapes that routing needs.
    """
    t, r = cell.template, cell.rules
    y = t.block["y"]
    tie, well = t.block["ring_width"], t.block["isolator_well"]
    enclosure = r["NW_e"]
    to_ptap = r["NW_f"]
    end_gap = r["TGO_a"] + r["TGO_b"]
    top = t.block["height"]
    shapes = {}

    # outer N+ isolator and inner P+ isolator, left side
    cell.box("NWell.drawing", x1, 0.0, _um(x1 + well), top)
    _tie_stripe(cell, "n", _um(x1 + enclosure), y["ring_low"].low, _um(x1 + enclosure + tie),
                _um(y["n_isolator"].high - enclosure))
    # P+ isolators run down to the pad edge, less their pSD enclosure, so they close against it
    grow = t.spans["ptap_vss"].low - t.spans["psd_rail"].low
    p_left = _um(x1 + well + to_ptap)
    _tie_stripe(cell, "p", p_left, grow, _um(p_left + tie), y["p_isolator"].high,
                contacts_below=y["p_isolator"].low)

    # PMOS well with its N+ ring
    well_left = _um(p_left + tie + to_ptap)
    pmos = place_pmos(_um(well_left + enclosure + tie + end_gap))
    ring_right = _um(pmos.x1 + end_gap + tie)
    well_right = _um(ring_right + enclosure)
    cell.box("NWell.drawing", well_left, 0.0, well_right, y["pmos_well"].high)
    _ring(cell, "n", _um(well_left + enclosure), y["ring_low"].low, ring_right, y["ring_high"].high, tie)
    shapes["pmos_ring"] = (_um(well_left + enclosure), y["ring_low"].low, ring_right, y["ring_high"].high)
    box = pmos.bbox()
    cell.box("pSD.drawing", _um(box[0] - r["pSD_c"]), _um(box[1] - r["pSD_i1"]), _um(box[2] + r["pSD_c"]),
             _um(box[3] + r["pSD_i1"]))

    # middle P+ and N+ isolators
    p_middle = _um(well_right + to_ptap)
    _tie_stripe(cell, "p", p_middle, grow, _um(p_middle + tie), y["p_isolator"].high,
                contacts_below=y["p_isolator"].low)
    # the middle N+ isolator runs up into the upper N+ row, so it parts the PMOS from the NMOS entirely
    n_middle = _um(p_middle + tie + to_ptap)
    cell.box("NWell.drawing", n_middle, 0.0, _um(n_middle + well), top)
    _tie_stripe(cell, "n", _um(n_middle + enclosure), y["ring_low"].low, _um(n_middle + enclosure + tie),
                _um(y["n_isolator"].low + enclosure), contacts_below=y["p_isolator"].low)
    shapes["n_middle"] = _um(n_middle + enclosure + tie / 2)

    # a second P+ isolator closes the NMOS side, since the middle N+ isolator cuts the upper P+ row
    p_inner = _um(n_middle + well + to_ptap)
    _tie_stripe(cell, "p", p_inner, grow, _um(p_inner + tie), y["p_isolator"].high,
                contacts_below=y["p_isolator"].low)

    # NMOS with its P+ ring
    ring_left = _um(p_inner + tie + r["Act_b"])
    nmos = place_nmos(_um(ring_left + tie + end_gap))
    ring_right_n = _um(nmos.x1 + end_gap + tie)
    _ring(cell, "p", ring_left, y["ring_low"].low, ring_right_n, y["ring_high"].high, tie)
    shapes["nmos_ring"] = (ring_left, y["ring_low"].low, ring_right_n, y["ring_high"].high)

    # right side: P+ isolator joined to the NMOS ring, then the outer N+ isolator
    p_right = _um(ring_right_n + r["Act_b"])
    _tie_stripe(cell, "p", p_right, grow, _um(p_right + tie), y["p_isolator"].high,
                contacts_below=y["p_isolator"].low)
    for left, right in ((p_inner, _um(ring_left + tie)), (_um(ring_right_n - tie), _um(p_right + tie))):
        cell.box("Metal1.drawing", left, y["ring_low"].low, right, y["ring_high"].high)
        cell.box("pSD.drawing", left, _um(y["ring_low"].low - grow), right, _um(y["ring_high"].high + grow))
    cell.box("pSD.drawing", _um(p_inner - grow), y["ring_high"].high, _um(p_right + tie + grow),
             y["p_isolator"].low)
    n_right = _um(p_right + tie + to_ptap)
    x2 = _um(n_right + well)
    cell.box("NWell.drawing", n_right, 0.0, x2, top)
    _tie_stripe(cell, "n", _um(n_right + enclosure), y["ring_low"].low, _um(n_right + enclosure + tie),
                _um(y["n_isolator"].high - enclosure))

    # upper rows of the double ring
    _tie_stripe(cell, "p", _um(p_left + tie), y["p_isolator"].low, _um(p_middle + tie), y["p_isolator"].high)
    _tie_stripe(cell, "p", _um(p_inner + tie), y["p_isolator"].low, p_right, y["p_isolator"].high)
    shapes["p_rows"] = ((_um(p_left + tie), _um(p_middle + tie)), (_um(p_inner + tie), p_right))
    cell.box("NWell.drawing", x1, y["n_isolator"].low, x2, top)
    _tie_stripe(cell, "n", _um(x1 + enclosure + tie), _um(y["n_isolator"].low + enclosure), _um(n_right + enclosure),
                _um(y["n_isolator"].high - enclosure))
    shapes["p_isolator"] = y["p_isolator"]
    shapes["x"] = (x1, x2)
    return x2, pmos, nmos, shapes
