import math

from .floorplan import (After, Against, Centred, Channel, DrainJoin, DrainToGate, GateJoin, GateStrap, Jumper, Over,
                        Pin, Strap, TrackDrop)
from .render import GRID, Region, RenderError, Slice, align_gates, draw_frame, draw_output_block, left_edge, on_grid
from .stick import ROWS
from .template import Span

SUPPLIES = ("VSS", "VDD", "IOVDD")
# the side of the row that the fingers hug, and the band's gate-contact line
LINES = {"core_n": ("high", "gate_core"), "core_p": ("low", "gate_core"), "pad_n": ("low", "gate_pad_n"),
         "pad_p": ("high", "gate_pad_p"), "buffer_n": ("low", "gate_pad_n"), "buffer_p": ("high", "gate_pad_p"),
         "detector_n": ("low", "gate_pad_n"), "detector_p": ("high", "gate_pad_p")}
STRAPS = {"VSS": "vss_m1", "VDD": "vdd_m1", "IOVDD": "iovdd_m1"}
TRACKS = {"POC": "poc_m3"}
# a core-edge pin reaches this far into the slice
PIN_LENGTH = 0.5
# tracks that a channel lays out in a band with no devices
BAND_TRACK_WIDTH = 0.21
BAND_TRACK_STEP = 0.5


def _um(value):
    return round(value, 3)


def _ceil_grid(value):
    return -on_grid(-value)


class Drawing:
    """One cell drawn from its stick and floorplan; rows are lists of regions, one per oxide."""

    def __init__(self, name, template, stick, floorplan, description):
        self.cell = Slice(name, template)
        self.name, self.template, self.stick, self.plan = name, template, stick, floorplan
        self.description = description
        self.spans = template.spans
        self.rows = {}
        self.block = None
        self.joined = []

        # rule values
        r = self.cell.rules
        self.contact = r["Cnt_a"]
        self.contact_to_gate = r["Cnt_f"]
        self.contact_to_row = r["Cnt_e"]
        self.diffusion_space = r["Act_b"]
        self.oxide_over_diffusion = r["TGO_a"]
        self.oxide_to_diffusion = r["TGO_b"]
        self.oxide_over_gate = r["TGO_c"]
        self.oxide_space = r["TGO_e"]
        self.metal1_space = r["M1_b"]
        self.metal2_width = r["Mn_a"]
        self.metal2_space = r["Mn_b"]
        self.via1 = r["V1_a"]
        self.via1_end = r["V1_c1"]
        self.via_end = r["Vn_c1"]

    # placement

    def groups(self, row):
        keys = [key for key in self.stick.regions if key[0] == row.band and row.oxide in (None, key[1])]
        if not keys:
            raise RenderError(f"{self.name}: row {row.name} takes band {row.band} {row.oxide or ''}, "
                              "which the stick does not have")
        return sorted(keys, key=lambda key: key[1] != "hv")

    def region(self, row, key, x0):
        band, _ = key
        if key not in ROWS or band not in LINES:
            raise RenderError(f"{self.name}: no row of the template takes {key[1]} devices in {band}")
        span = self.spans[ROWS[key]]
        align, line = LINES[band]
        devices = self.stick.regions[key]["devices"]
        options = {}
        gate_span = self.spans[line]
        if row.contact == "source":
            options["pad_shift"] = -(self.contact + 2 * self.contact_to_gate + devices[0].l) / 2
        elif row.contact == "below":
            gate_span = Span(_um(span.low - self.contact_to_row - self.contact), _um(span.low - self.contact_to_row))
            options["pad_down"] = True
        elif row.contact == "none":
            gate_span = None
        elif row.contact != "line":
            raise RenderError(f"{self.name}: row {row.name} has unknown contact placement {row.contact!r}")
        if row.pitch == "metal2":
            length = max(device.l for device in devices)
            pitch = self.metal2_width + self.metal2_space
            options["to_gate"] = on_grid(pitch - self.contact / 2 - length / 2 + GRID * 0.999)
        elif row.pitch == "pad":
            # the gate-contact pad grows across the line to the least Metal1 area, as Region.gate_contact draws it
            r = self.cell.rules
            tall = self.contact + 2 * r["M1_c1"]
            pad = max(self.contact / 2 + r["M1_c1"], math.ceil(r["M1_d"] / tall / 2 / GRID) * GRID)
            length = max(device.l for device in devices)
            reach = max(pad + self.metal1_space + self.contact / 2, self.metal2_width + self.metal2_space)
            options["to_gate"] = on_grid(reach - self.contact / 2 - length / 2 + GRID * 0.999)
        elif row.pitch != "contacted":
            raise RenderError(f"{self.name}: row {row.name} has unknown pitch {row.pitch!r}")
        return Region(self.cell, self.stick.regions[key], x0, span, align, gate_span, **options)

    def lay_out(self, row, x0):
        gap = row.oxide_gap if row.oxide_gap is not None else self.oxide_over_diffusion + self.oxide_to_diffusion
        regions = []
        for key in self.groups(row):
            if regions:
                x0 = _ceil_grid(regions[-1].x1 + gap)
            regions.append(self.region(row, key, x0))
        return regions

    def start(self, row):
        anchor = row.anchor
        if isinstance(anchor, After):
            if "block" in anchor.rows and self.block is None:
                raise RenderError(f"{self.name}: row {row.name} stands after a block that the floorplan has not")
            ends = [0.0 if name == "edge" else self.block[1] if name == "block" else self.extent(name)[1]
                    for name in anchor.rows]
            return _ceil_grid(max(ends) + anchor.gap)
        if isinstance(anchor, Against):
            right = self.template.block["x"].low if anchor.row == "block" else self.extent(anchor.row)[0]
            if anchor.row == "block" and self.plan.block is None:
                raise RenderError(f"{self.name}: row {row.name} stands against a block that the floorplan has not")
            trial = self.lay_out(row, 0.0)
            width = max(region.x1 for region in trial) - trial[0].x0
            return on_grid(right - anchor.gap - width)
        if isinstance(anchor, Centred):
            if anchor.pin not in self.template.pins:
                raise RenderError(f"{self.name}: row {row.name} is centred on pin {anchor.pin}, which the pad has not")
            low, high = self.template.pins[anchor.pin]
            first = next((entry for entry in self.lay_out(row, 0.0)[0].positions if entry[0] == "gate"), None)
            if first is None:
                raise RenderError(f"{self.name}: row {row.name} has no gate to centre")
            offset = (first[2] + first[3]) / 2
            return _um(round(((low + high) / 2 - offset) / GRID) * GRID)
        if isinstance(anchor, Over):
            return self.extent(anchor.row)[0]
        raise RenderError(f"{self.name}: row {row.name} has no anchor that the floorplan knows ({anchor!r})")

    def extent(self, name):
        if name not in self.rows:
            raise RenderError(f"{self.name}: the floorplan names row {name} before placing it, or not at all")
        regions = self.rows[name]
        return regions[0].x0, max(region.x1 for region in regions)

    def place(self):
        placed = set()
        for row in self.plan.rows:
            if row.name in self.rows or row.name in ("edge", "block"):
                raise RenderError(f"{self.name}: row name {row.name} is used twice or reserved")
            self.rows[row.name] = self.lay_out(row, self.start(row))
            for key in self.groups(row):
                if key in placed:
                    raise RenderError(f"{self.name}: {key[0]} {key[1]} is placed by two rows")
                placed.add(key)
            for join in self.plan.routes:
                if isinstance(join, GateJoin) and row.name in (join.lower, join.upper) and \
                        {join.lower, join.upper} <= set(self.rows):
                    align_gates(self.single(join.lower), self.single(join.upper))
        if self.plan.block:
            placed |= {(self.plan.block.pmos, "hv"), (self.plan.block.nmos, "hv")}
        missing = sorted(set(self.stick.regions) - placed)
        if missing:
            raise RenderError(f"{self.name}: the floorplan places no row for "
                              + ", ".join(f"{band} {oxide}" for band, oxide in missing))
        self.check_overlaps()

    def single(self, name):
        self.extent(name)
        if len(self.rows[name]) != 1:
            raise RenderError(f"{self.name}: row {name} holds more than one oxide, so its gates cannot be joined")
        return self.rows[name][0]

    def check_overlaps(self):
        boxes = [(row.name, region.x0, region.x1, region.activ_span) for row in self.plan.rows
                 for region in self.rows[row.name]]
        for index, (name, x0, x1, span) in enumerate(boxes):
            if x0 < 0 or x1 > self.template.width:
                raise RenderError(f"{self.name}: row {name} runs past the slice edge ({x0} to {x1} um)")
            if self.plan.block:
                # the drawn block may reach past the pad pin that the template gives it
                low, high = self.block[:2] if self.block else (self.template.block["x"].low,
                                                                self.template.block["x"].high)
                if x1 > low and x0 < high and span.low < self.template.block["height"]:
                    raise RenderError(f"{self.name}: row {name} reaches into the output block")
            for other, ox0, ox1, ospan in boxes[index + 1:]:
                apart = x1 + self.diffusion_space <= ox0 or ox1 + self.diffusion_space <= x0
                if not apart and span.low < ospan.high and ospan.low < span.high:
                    raise RenderError(f"{self.name}: rows {name} and {other} overlap")

    # drawing

    def draw_rows(self):
        for regions in self.rows.values():
            for region in regions:
                region.draw()
        islands = []
        for regions in self.rows.values():
            for region in regions:
                if {device.oxide for device in region.devices.values()} == {"hv"}:
                    x0, y0, x1, y1 = region.bbox()
                    islands.append((x0 - self.oxide_over_diffusion, y0 - self.oxide_over_gate,
                                    x1 + self.oxide_over_diffusion, y1 + self.oxide_over_gate))
        islands = self.merge(islands)
        for regions in self.rows.values():
            for region in regions:
                if any(device.oxide == "lv" for device in region.devices.values()):
                    x0, y0, x1, y1 = region.bbox()
                    reach = self.oxide_to_diffusion
                    for island in islands:
                        if x0 - reach < island[2] and island[0] < x1 + reach and y0 - reach < island[3] and \
                                island[1] < y1 + reach:
                            raise RenderError(f"{self.name}: lv devices lie under or next to a ThickGateOx island")
        for island in islands:
            self.cell.box("ThickGateOx.drawing", *(_um(value) for value in island))
        for join in self.plan.routes:
            if isinstance(join, GateJoin):
                lower, upper = self.single(join.lower), self.single(join.upper)
                for entry in lower.positions:
                    if entry[0] == "gate":
                        self.cell.box("GatPoly.drawing", entry[2], lower.activ_span.high, entry[3],
                                      upper.activ_span.low)

    def merge(self, islands):
        """Islands closer than the least ThickGateOx space become one."""
        islands = list(islands)
        merged = True
        while merged:
            merged = False
            for first in range(len(islands)):
                for second in range(first + 1, len(islands)):
                    a, b = islands[first], islands[second]
                    dx = max(0.0, b[0] - a[2], a[0] - b[2])
                    dy = max(0.0, b[1] - a[3], a[1] - b[3])
                    if math.hypot(dx, dy) < self.oxide_space - 1e-9:
                        islands[first] = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                        del islands[second]
                        merged = True
                        break
                if merged:
                    break
        return islands

    def draw_block(self):
        r, t = self.cell.rules, self.template
        finger = Span(t.block["y"]["finger"].low, t.block["y"]["finger"].high)
        gate = Span(_um(finger.high + self.contact_to_row), _um(finger.high + self.contact_to_row + self.contact))

        def placed(band):
            if (band, "hv") not in self.stick.regions:
                raise RenderError(f"{self.name}: the output block takes hv devices of {band}, which the stick has not")

            def place(x0):
                region = Region(self.cell, self.stick.regions[(band, "hv")], x0, finger, "high", gate)
                region.draw()
                region.thick_oxide()
                return region
            return place

        block = self.plan.block
        x1 = t.block["x"].low
        x2, pmos, nmos, shapes = draw_output_block(self.cell, x1, placed(block.pmos), placed(block.nmos))
        self.rows[block.pmos], self.rows[block.nmos] = [pmos], [nmos]
        self.block = (x1, x2, shapes)

        # output supplies down to the lower ring
        ring_low = t.block["y"]["ring_low"]
        for region, net in ((pmos, "IOVDD"), (nmos, "VSS")):
            for terminal in region.terminals:
                if terminal.net == net and terminal.kind == "diffusion":
                    half = self.contact / 2
                    self.cell.box("Metal1.drawing", _um(terminal.x - half), ring_low.low, _um(terminal.x + half),
                                  terminal.y_low)

        # ring and middle isolator to the IOVDD track, P+ isolators to the ground rail
        via = self.spans["via_iovdd"]
        pad_width = r["Vn_a"] + 2 * self.via_end
        landing = max(pad_width, round(r["Mn_d"] / (via.high - via.low + 2 * self.via_end) + 0.005, 2))
        rail = self.spans["vss_m1"].center
        for left in (shapes["pmos_ring"][0], _um(shapes["n_middle"] - landing / 2)):
            self.cell.box("Metal1.drawing", left, ring_low.low, _um(left + landing), _um(via.high + self.via1_end))
            self.cell.via_stack(via, left, 4, count=1, width=landing)
        isolator = shapes["p_isolator"]
        for left, right in shapes["p_rows"]:
            x = _um((left + right) / 2)
            self.via(x, isolator.center, landing=False)
            self.metal2(x, isolator.center, rail)
            self.via(x, rail, landing=False)

    # wiring

    def via(self, x, y, landing=True):
        """Via1 centred at x, y, with a Metal2 landing and, on a vertical Metal1 stripe, a Metal1 one."""
        r = self.cell.rules
        half = self.via1 / 2
        side = r["V1_c"]
        self.cell.box("Via1.drawing", _um(x - half), _um(y - half), _um(x + half), _um(y + half))
        if landing:
            # a landing on a one-contact stripe is most of the shape, so it is drawn tall enough for M1.d
            width = 2 * (half + side)
            tall = max(2 * (half + self.via1_end), math.ceil(r["M1_d"] / width / 0.01) * 0.01)
            self.cell.box("Metal1.drawing", _um(x - width / 2), _um(y - tall / 2), _um(x + width / 2),
                          _um(y + tall / 2))
        m2 = max(self.metal2_width / 2, half + r["Mn_c"])
        self.cell.box("Metal2.drawing", _um(x - m2), _um(y - half - self.via1_end), _um(x + m2),
                      _um(y + half + self.via1_end))

    def metal2(self, x, y1, y2):
        # the deck keeps the Metal2 endcap of Via1 (Mn.c1) under the equal value Vn_c1
        half = self.metal2_width / 2
        cap = self.via1 / 2 + self.via_end
        self.cell.box("Metal2.drawing", _um(x - half), _um(min(y1, y2) - cap), _um(x + half), _um(max(y1, y2) + cap))

    def track(self, span, x1, x2, metal="Metal1"):
        cap = self.via1 / 2 + self.via1_end
        self.cell.box(f"{metal}.drawing", _um(min(x1, x2) - cap), span.low, _um(max(x1, x2) + cap), span.high)

    def stripe_via(self, terminal, end):
        """A Via1 on a diffusion stripe, near its upper or lower end; returns its y."""
        inset = self.via1 / 2 + self.via1_end
        if terminal.y_high - terminal.y_low < 2 * inset + self.via1:
            inset = (terminal.y_high - terminal.y_low) / 2
        y = _um(terminal.y_high - inset if end == "high" else terminal.y_low + inset)
        self.via(terminal.x, y)
        return y

    def drop(self, terminal, end):
        """Via1 on a terminal: at the middle of a gate contact, or at one end of a diffusion stripe."""
        if terminal.kind == "gate":
            y = _um((terminal.y_low + terminal.y_high) / 2)
            self.via(terminal.x, y, landing=False)
            return y
        return self.stripe_via(terminal, end)

    def terminals(self, net, hide=None):
        """(row, terminal) pairs of net; hide drops the lower or upper side of each drain join."""
        hidden = {id(pair[0 if hide == "lower" else 1]) for pair in self.joined} if hide else set()
        found = []
        for name, regions in self.rows.items():
            for region in regions:
                found += [(name, terminal) for terminal in region.terminals
                          if terminal.net == net and id(terminal) not in hidden]
        return found

    def find_joins(self):
        for join in self.plan.routes:
            if not isinstance(join, DrainJoin):
                continue
            self.extent(join.lower)
            self.extent(join.upper)
            pairs = [(bottom, top) for lower in self.rows[join.lower] for bottom in lower.terminals
                     for upper in self.rows[join.upper] for top in upper.terminals
                     if bottom.kind == top.kind == "diffusion" and bottom.net == top.net
                     and bottom.net not in SUPPLIES and abs(bottom.x - top.x) < 1e-6]
            if not pairs:
                raise RenderError(f"{self.name}: no drains of rows {join.lower} and {join.upper} stand in line")
            self.joined += pairs

    def route(self, step):
        if isinstance(step, Strap):
            self.strap(step)
        elif isinstance(step, DrainJoin):
            half = self.contact / 2
            for bottom, top in self.joined:
                if any(bottom in region.terminals for region in self.rows[step.lower]):
                    self.cell.box("Metal1.drawing", _um(bottom.x - half), bottom.y_low, _um(bottom.x + half),
                                  top.y_high)
        elif isinstance(step, DrainToGate):
            self.drain_to_gate(step)
        elif isinstance(step, Channel):
            self.channel(step)
        elif isinstance(step, Pin):
            self.pin(step)
        elif isinstance(step, Jumper):
            self.jumper(step)
        elif isinstance(step, TrackDrop):
            self.track_drop(step)
        elif isinstance(step, GateStrap):
            self.gate_strap(step)
        elif not isinstance(step, GateJoin):
            raise RenderError(f"{self.name}: unknown route {step!r}")

    def of_rows(self, rows, net, kind):
        """The terminals of net of one kind (diffusion or gate) in the named rows."""
        found = []
        for name in rows:
            self.extent(name)
            found += [terminal for region in self.rows[name] for terminal in region.terminals
                      if terminal.net == net and terminal.kind == kind]
        return found

    def strap(self, step):
        if step.net not in STRAPS:
            raise RenderError(f"{self.name}: {step.net} has no supply strap")
        strap = self.spans[STRAPS[step.net]]
        found = self.of_rows(step.rows, step.net, "diffusion")
        for terminal in found:
            if step.metal == "Metal1":
                target = strap.high if strap.high < terminal.y_low else strap.low
                low, high = sorted((target, terminal.y_low if target < terminal.y_low else terminal.y_high))
                self.cell.box("Metal1.drawing", _um(terminal.x - self.contact / 2), low,
                              _um(terminal.x + self.contact / 2), high)
            elif step.metal == "Metal2":
                rail = strap.center
                y = self.stripe_via(terminal, "high" if rail > terminal.y_high else "low")
                self.metal2(terminal.x, y, rail)
                self.via(terminal.x, rail, landing=False)
            else:
                raise RenderError(f"{self.name}: a strap runs on Metal1 or Metal2, not {step.metal}")
        if not found:
            raise RenderError(f"{self.name}: rows {', '.join(step.rows)} have no {step.net} diffusion to strap")

    def drain_to_gate(self, step):
        drains = [terminal for name, terminal in self.terminals(step.net)
                  if name == step.drain and terminal.kind == "diffusion"]
        gates = [terminal for name, terminal in self.terminals(step.net) if name == step.gate and terminal.kind == "gate"]
        if not drains or not gates:
            raise RenderError(f"{self.name}: {step.net} has no drain in {step.drain} or no gate contact in {step.gate}")
        drain, gate = drains[0], gates[0]
        half = self.contact / 2
        if id(drain) not in {id(terminal) for pair in self.joined for terminal in pair}:
            self.cell.box("Metal1.drawing", _um(drain.x - half), min(drain.y_low, gate.y_low), _um(drain.x + half),
                          max(drain.y_high, gate.y_high))
        self.cell.box("Metal1.drawing", _um(min(drain.x - half, gate.x)), gate.y_low, _um(max(drain.x + half, gate.x)),
                      gate.y_high)

    def gate_strap(self, step):
        if step.net not in STRAPS:
            raise RenderError(f"{self.name}: {step.net} has no supply strap")
        rail = self.spans[STRAPS[step.net]].center
        found = self.of_rows(step.rows, step.net, "gate")
        for terminal in found:
            y = self.drop(terminal, "low")
            self.metal2(terminal.x, y, rail)
            self.via(terminal.x, rail, landing=False)
        if not found:
            raise RenderError(f"{self.name}: rows {', '.join(step.rows)} have no gate contact of {step.net}")

    def via2(self, x, y, alone=False):
        """Via2 centred at x, y, with a Metal2 pad under it; the Metal3 above is the caller's. A pad that joins
        no Metal2 wire (alone) is drawn tall enough for the least Metal2 area."""
        r = self.cell.rules
        half = r["Vn_a"] / 2
        self.cell.box("Via2.drawing", _um(x - half), _um(y - half), _um(x + half), _um(y + half))
        reach = math.ceil(r["Mn_d"] / self.metal2_width / 2 / GRID) * GRID if alone else 0.0
        self.metal2(x, _um(y - reach), _um(y + reach))

    def jumper(self, step):
        stripes = self.of_rows((step.row,), step.net, "diffusion")
        if len(stripes) < 2:
            raise RenderError(f"{self.name}: {step.net} has fewer than two stripes to join in row {step.row}")
        r = self.cell.rules
        y = _um(min((terminal.y_low + terminal.y_high) / 2 for terminal in stripes))
        half = r["Vn_a"] / 2 + self.via_end
        for terminal in stripes:
            self.via(terminal.x, y)
            self.via2(terminal.x, y, alone=True)
        self.cell.box("Metal3.drawing", _um(min(t.x for t in stripes) - half), _um(y - half),
                      _um(max(t.x for t in stripes) + half), _um(y + half))

    def track_drop(self, step):
        if step.net not in TRACKS:
            raise RenderError(f"{self.name}: {step.net} has no Metal3 track")
        track = self.spans[TRACKS[step.net]]
        found = self.of_rows(step.rows, step.net, "gate")
        for terminal in found:
            y = self.drop(terminal, "low")
            self.metal2(terminal.x, y, track.center)
            self.via2(terminal.x, track.center)
        if not found:
            raise RenderError(f"{self.name}: rows {', '.join(step.rows)} have no gate contact of {step.net}")

    def channel_tracks(self, name):
        if name in self.template.tracks:
            return self.template.tracks[name]
        if name not in self.spans or not name.startswith("band_"):
            raise RenderError(f"{self.name}: no channel or band {name}")
        band = self.spans[name]
        half = BAND_TRACK_WIDTH / 2
        top = band.high - self.metal1_space - half
        count = int((top - band.low) // BAND_TRACK_STEP)
        return [Span(_um(centre - half), _um(centre + half))
                for centre in (_um(top - index * BAND_TRACK_STEP) for index in range(count))]

    def channel(self, step):
        spans = self.channel_tracks(step.tracks)
        if step.metal == "Metal3":
            # Metal3 keeps a wider space than the Metal1 tracks, so a track too near a kept one is left out
            kept = []
            for span in spans:
                if all(max(span.low - other.high, other.low - span.high) >= self.metal2_space - 1e-9 for other in kept):
                    kept.append(span)
            spans, space = kept, self.metal2_space
        elif step.metal == "Metal1":
            space = self.metal1_space
        else:
            raise RenderError(f"{self.name}: a channel runs on Metal1 or Metal3, not {step.metal}")
        if step.nets is None:
            named = set(self.description.signals) | set(SUPPLIES) | {"POC"}
            named |= {net for other in self.plan.routes if isinstance(other, Channel) and other.nets for net in other.nets}
            named |= {other.net for other in self.plan.routes if isinstance(other, (Jumper, DrainToGate))}
            nets = sorted({terminal.net for regions in self.rows.values() for region in regions
                           for terminal in region.terminals} - named)
            nets = [net for net in nets if len(self.terminals(net, hide="upper")) > 1]
        else:
            nets = list(step.nets)
        ends = dict(step.via_end)
        found = {}
        for net in nets:
            found[net] = self.terminals(net, hide="upper")
            if len(found[net]) < 2:
                raise RenderError(f"{self.name}: net {net} has fewer than two terminals to join in {step.tracks}")
        intervals = [(net, min(t.x for _, t in found[net]), max(t.x for _, t in found[net])) for net in nets]
        gap = self.via1 + 2 * self.via1_end + space
        for (net, low, high), index in zip(intervals, left_edge(intervals, len(spans), gap=gap)):
            span = spans[index]
            self.track(span, low, high, step.metal)
            for row, terminal in found[net]:
                toward = "high" if span.center > (terminal.y_low + terminal.y_high) / 2 else "low"
                y = self.drop(terminal, ends.get(row, toward))
                self.metal2(terminal.x, y, span.center)
                if step.metal == "Metal1":
                    self.via(terminal.x, span.center, landing=False)
                else:
                    self.via2(terminal.x, span.center)

    def pin(self, step):
        if step.net not in self.description.signals:
            raise RenderError(f"{self.name}: {step.net} is not a signal pin of the cell")
        height = self.template.height
        if step.edge == "core":
            found = self.terminals(step.net, hide="lower")
            end, reach, bar = "high", height - self.via1 / 2 - self.via_end, (_um(height - PIN_LENGTH), height)
        elif step.edge == "pad":
            found = self.terminals(step.net, hide="upper")
            top = _um(self.spans["via_iovdd"].low - self.via_end - self.metal2_space)
            end, reach, bar = "low", top, (0.0, top)
        else:
            raise RenderError(f"{self.name}: pin {step.net} leaves by the core or the pad edge, not {step.edge!r}")
        gates = {(t.x, t.y_low): t for _, t in found if t.kind == "gate"}
        used = list(gates.values()) or [t for _, t in found if t.kind == "diffusion"]
        if not used:
            raise RenderError(f"{self.name}: {step.net} has no terminal to leave from")
        for terminal in used:
            self.metal2(terminal.x, self.drop(terminal, end), reach)
        half = self.metal2_width / 2
        self.cell.pin(step.net, "Metal2", _um(min(t.x for t in used) - half), bar[0],
                      _um(max(t.x for t in used) + half), bar[1])

    def draw(self):
        if self.plan.block:
            self.draw_block()
        self.place()
        self.draw_rows()
        draw_frame(self.cell, block=self.block[:2] if self.block else None, poc=self.description.poc)
        self.find_joins()
        for step in self.plan.routes:
            self.route(step)
        return self.cell


def draw(name, template, stick, floorplan, description):
    """The cell's layout from its stick description and floorplan; returns the Slice and its rows."""
    drawing = Drawing(name, template, stick, floorplan, description)
    return drawing.draw(), drawing.rows
