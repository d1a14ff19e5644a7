import math

from .cells import CELLS
from .render import GRID, Region, RenderError, Slice, align_gates, draw_frame, draw_output_block, left_edge, on_grid
from .template import Span

# placement hints of lsup_x1, in um from the slice's left edge
LSUP_X1 = {"core": 3.0, "pad_n": 5.0, "pad_p": 10.5}


def _via1(cell, x, y, landing=True):
    """Via1 centred at x, y, with a Metal2 landing and, on a vertical Metal1 stripe, a Metal1 one."""
    r = cell.rules
    half = r["V1_a"] / 2
    side, cap = r["V1_c"], r["V1_c1"]
    cell.box("Via1.drawing", round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3))
    if landing:
        # a landing on a one-contact stripe is most of the shape, so it is drawn tall enough for M1.d
        width = 2 * (half + side)
        tall = max(2 * (half + cap), math.ceil(r["M1_d"] / width / 0.01) * 0.01)
        cell.box("Metal1.drawing", round(x - width / 2, 3), round(y - tall / 2, 3), round(x + width / 2, 3),
                 round(y + tall / 2, 3))
    m2 = max(r["Mn_a"] / 2, half + r["Mn_c"])
    cell.box("Metal2.drawing", round(x - m2, 3), round(y - half - cap, 3), round(x + m2, 3), round(y + half + cap, 3))


# the deck keeps the Metal2 endcap of Via1 (Mn.c1) under the equal value Vn_c1
def _m2(cell, x, y1, y2):
    r = cell.rules
    half = r["Mn_a"] / 2
    cap = r["V1_a"] / 2 + r["Vn_c1"]
    low, high = min(y1, y2) - cap, max(y1, y2) + cap
    cell.box("Metal2.drawing", round(x - half, 3), round(low, 3), round(x + half, 3), round(high, 3))


def _m1_track(cell, span, x1, x2):
    r = cell.rules
    cap = r["V1_a"] / 2 + r["V1_c1"]
    cell.box("Metal1.drawing", round(min(x1, x2) - cap, 3), span.low, round(max(x1, x2) + cap, 3), span.high)


def render_lsup_x1(template, stick, name="lsup_x1"):
    cell = Slice(name, template)
    s, r = template.spans, cell.rules
    regions = stick.regions
    needed = [("core_n", "lv"), ("core_p", "lv"), ("pad_n", "hv"), ("pad_p", "hv"), ("output_p", "hv"),
              ("output_n", "hv")]
    missing = [f"{band} {oxide}" for band, oxide in needed if (band, oxide) not in regions]
    if missing or len(regions) != len(needed):
        raise RenderError(f"{name} is drawn from six regions; the stick has {sorted(regions)}")

    # core-side input inverter, gate contact shifted over the source column
    inverter = regions[("core_n", "lv")]["devices"][0]
    half_pitch = (r["Cnt_a"] + r["Cnt_f"] * 2 + inverter.l) / 2
    core_n = Region(cell, regions[("core_n", "lv")], LSUP_X1["core"], s["row_core_n"], "high", s["gate_core"],
                    pad_shift=-half_pitch)
    core_p = Region(cell, regions[("core_p", "lv")], LSUP_X1["core"], s["row_core_p"], "low", s["gate_core"],
                    pad_shift=-half_pitch)
    core_n.draw()
    core_p.draw()

    # pad-side latch, one thick-oxide island each
    pad_n = Region(cell, regions[("pad_n", "hv")], LSUP_X1["pad_n"], s["row_pad_n"], "low", s["gate_pad_n"])
    pad_p = Region(cell, regions[("pad_p", "hv")], LSUP_X1["pad_p"], s["row_pad_p"], "high", s["gate_pad_p"])
    for region in (pad_n, pad_p):
        region.draw()
        region.thick_oxide()

    # output block under the pad pin
    block_y = template.block["y"]
    finger = Span(block_y["finger"].low, block_y["finger"].high)
    gate = Span(round(finger.high + r["Cnt_e"], 3), round(finger.high + r["Cnt_e"] + r["Cnt_a"], 3))

    def placed(key):
        def place(x0):
            region = Region(cell, regions[key], x0, finger, "high", gate)
            region.draw()
            region.thick_oxide()
            return region
        return place

    x1 = template.block["x"].low
    x2, out_p, out_n, shapes = draw_output_block(cell, x1, placed(("output_p", "hv")), placed(("output_n", "hv")))
    draw_frame(cell, block=(x1, x2))
    parts = {"core_n": core_n, "core_p": core_p, "pad_n": pad_n, "pad_p": pad_p, "output_p": out_p,
             "output_n": out_n, "block": shapes}
    route_lsup_x1(cell, parts)
    return cell, parts


def _stripe_via(cell, terminal, end):
    """A Via1 on a diffusion stripe, near its upper or lower end; returns its y."""
    r = cell.rules
    inset = r["V1_a"] / 2 + r["V1_c1"]
    if terminal.y_high - terminal.y_low < 2 * inset + r["V1_a"]:
        inset = (terminal.y_high - terminal.y_low) / 2
    y = terminal.y_high - inset if end == "high" else terminal.y_low + inset
    y = round(y, 3)
    _via1(cell, terminal.x, y)
    return y


def route_lsup_x1(cell, parts):
    t, r = cell.template, cell.rules
    s = t.spans
    height = t.height
    rail = s["vss_m1"].center
    core_n, core_p, pad_n, pad_p = parts["core_n"], parts["core_p"], parts["pad_n"], parts["pad_p"]
    out_p, out_n, block = parts["output_p"], parts["output_n"], parts["block"]

    # supplies on Metal1 straight to their straps and rings
    for region, net, target in ((core_n, "VSS", s["vss_m1"].high), (core_p, "VDD", s["vdd_m1"].low),
                                (pad_p, "IOVDD", s["iovdd_m1"].high)):
        for terminal in region.terminals:
            if terminal.net == net and terminal.kind == "diffusion":
                half = r["Cnt_a"] / 2
                low, high = sorted((target, terminal.y_low if target < terminal.y_low else terminal.y_high))
                cell.box("Metal1.drawing", round(terminal.x - half, 3), low, round(terminal.x + half, 3), high)
    ring_low = t.block["y"]["ring_low"]
    for region, net in ((out_p, "IOVDD"), (out_n, "VSS")):
        for terminal in region.terminals:
            if terminal.net == net and terminal.kind == "diffusion":
                half = r["Cnt_a"] / 2
                cell.box("Metal1.drawing", round(terminal.x - half, 3), ring_low.low, round(terminal.x + half, 3),
                         terminal.y_low)

    # input inverter output joins its N and P drains through the gate gap
    drain_n, drain_p = core_n.terminal("A_N", "diffusion"), core_p.terminal("A_N", "diffusion")
    half = r["Cnt_a"] / 2
    cell.box("Metal1.drawing", round(drain_n.x - half, 3), drain_n.y_low, round(drain_n.x + half, 3), drain_p.y_high)

    # pad-side VSS to the ground rail on Metal2
    for terminal in pad_n.terminals:
        if terminal.net == "VSS":
            y = _stripe_via(cell, terminal, "high")
            _m2(cell, terminal.x, y, rail)
            _via1(cell, terminal.x, rail, landing=False)

    # A: pin bar at the core edge, down to the inverter gate and to the pull-down gate
    gate_core = core_n.terminal("A", "gate")
    gate_pad = pad_n.terminal("A", "gate")
    bar_low = round(height - r["Mn_a"] - r["Mn_b"], 3)
    cell.pin("A", "Metal2", round(gate_core.x - r["Mn_a"] / 2, 3), bar_low, round(gate_pad.x + r["Mn_a"] / 2, 3),
             height)
    for terminal in (gate_core, gate_pad):
        y = round((terminal.y_low + terminal.y_high) / 2, 3)
        _via1(cell, terminal.x, y, landing=False)
        _m2(cell, terminal.x, y, height - r["V1_a"] / 2 - r["Vn_c1"])

    # channel tracks
    pad_nets = {"Y_N": [], "LATCH": []}
    for region in (pad_n, pad_p):
        for terminal in region.terminals:
            if terminal.net in pad_nets:
                pad_nets[terminal.net].append(terminal)
    pad_nets["Y_N"] += [out_p.terminal("Y_N", "gate"), out_n.terminal("Y_N", "gate")]
    intervals = [(net, min(t.x for t in terms), max(t.x for t in terms)) for net, terms in pad_nets.items()]
    pitch = r["V1_a"] + 2 * r["V1_c1"] + r["M1_b"]
    tracks = left_edge(intervals, len(t.tracks["channel_pad"]), gap=pitch)
    for (net, low, high), track in zip(intervals, tracks):
        span = t.tracks["channel_pad"][track]
        _m1_track(cell, span, low, high)
        for terminal in pad_nets[net]:
            if terminal.kind == "diffusion":
                y = _stripe_via(cell, terminal, "high")
            else:
                y = round((terminal.y_low + terminal.y_high) / 2, 3)
                _via1(cell, terminal.x, y, landing=False)
            _m2(cell, terminal.x, y, span.center)
            _via1(cell, terminal.x, span.center, landing=False)

    # A_N through the core-side channel to the second pull-down
    source = core_n.terminal("A_N", "diffusion")
    target = pad_n.terminal("A_N", "gate")
    span = t.tracks["channel_core"][0]
    _m1_track(cell, span, source.x, target.x)
    y = _stripe_via(cell, source, "low")
    _m2(cell, source.x, y, span.center)
    _via1(cell, source.x, span.center, landing=False)
    y = round((target.y_low + target.y_high) / 2, 3)
    _via1(cell, target.x, y, landing=False)
    _m2(cell, target.x, y, span.center)
    _via1(cell, target.x, span.center, landing=False)

    # Y: drains down to the pin bar at the pad edge
    drains = [terminal for region in (out_p, out_n) for terminal in region.terminals if terminal.net == "Y"]
    bar_high = round(t.spans["via_iovdd"].low - r["Vn_c1"] - r["Mn_b"], 3)
    for terminal in drains:
        y = _stripe_via(cell, terminal, "low")
        _m2(cell, terminal.x, y, bar_high)
    cell.pin("Y", "Metal2", round(min(d.x for d in drains) - r["Mn_a"] / 2, 3), 0.0,
             round(max(d.x for d in drains) + r["Mn_a"] / 2, 3), bar_high)

    # output block supplies: ring and middle isolator to the IOVDD track, P+ isolators to the rail
    via = s["via_iovdd"]
    pad_width = r["Vn_a"] + 2 * r["Vn_c1"]
    landing = max(pad_width, round(r["Mn_d"] / (via.high - via.low + 2 * r["Vn_c1"]) + 0.005, 2))
    ring = block["pmos_ring"]
    for left in (ring[0], round(block["n_middle"] - landing / 2, 3)):
        cell.box("Metal1.drawing", left, ring_low.low, round(left + landing, 3), round(via.high + r["V1_c1"], 3))
        cell.via_stack(via, left, 4, count=1, width=landing)
    isolator = block["p_isolator"]
    for left, right in block["p_rows"]:
        x = round((left + right) / 2, 3)
        _via1(cell, x, isolator.center, landing=False)
        _m2(cell, x, isolator.center, rail)
        _via1(cell, x, rail, landing=False)


# placement hint of lsdn_x1: its lv inverter stands this far right of the thick-oxide one
LSDN_X1_GAP = 1.0


def render_lsdn_x1(template, stick, name="lsdn_x1"):
    cell = Slice(name, template)
    s, r = template.spans, cell.rules
    regions = stick.regions
    needed = [("core_n", "hv"), ("core_p", "hv"), ("core_n", "lv"), ("core_p", "lv")]
    if sorted(regions) != sorted(needed):
        raise RenderError(f"{name} is drawn from four regions; the stick has {sorted(regions)}")

    # thick-oxide inverter with its first gate over the middle of padres, so A drops straight to the pad edge
    first = regions[("core_n", "hv")]["devices"][0]
    pad_low, pad_high = template.pins["padres"]
    gate_offset = r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"] + first.l / 2
    x0 = round((pad_low + pad_high) / 2 - gate_offset, 3)
    hv_n = Region(cell, regions[("core_n", "hv")], x0, s["row_core_n_hv"], "high", s["gate_core"])
    hv_p = Region(cell, regions[("core_p", "hv")], x0, s["row_core_p_hv"], "low", s["gate_core"])
    for region in (hv_n, hv_p):
        region.draw()
    island = (min(hv_n.bbox()[0], hv_p.bbox()[0]) - r["TGO_a"], hv_n.bbox()[1] - r["TGO_c"],
              max(hv_n.bbox()[2], hv_p.bbox()[2]) + r["TGO_a"], hv_p.bbox()[3] + r["TGO_c"])
    cell.box("ThickGateOx.drawing", *(round(value, 3) for value in island))

    # lv output inverter, gate contact over its source column
    inverter = regions[("core_n", "lv")]["devices"][0]
    half_pitch = (r["Cnt_a"] + r["Cnt_f"] * 2 + inverter.l) / 2
    x1 = round(max(hv_n.x1, hv_p.x1) + LSDN_X1_GAP, 3)
    lv_n = Region(cell, regions[("core_n", "lv")], x1, s["row_core_n"], "high", s["gate_core"], pad_shift=-half_pitch)
    lv_p = Region(cell, regions[("core_p", "lv")], x1, s["row_core_p"], "low", s["gate_core"], pad_shift=-half_pitch)
    lv_n.draw()
    lv_p.draw()
    draw_frame(cell)
    parts = {"hv_n": hv_n, "hv_p": hv_p, "lv_n": lv_n, "lv_p": lv_p}
    route_lsdn_x1(cell, parts)
    return cell, parts


def route_lsdn_x1(cell, parts):
    t, r = cell.template, cell.rules
    s = t.spans
    hv_n, hv_p, lv_n, lv_p = parts["hv_n"], parts["hv_p"], parts["lv_n"], parts["lv_p"]
    half = r["Cnt_a"] / 2

    # supplies on Metal1 to the ground rail and the VDD strap
    for region, net, target in ((hv_n, "VSS", s["vss_m1"].high), (lv_n, "VSS", s["vss_m1"].high),
                                (hv_p, "VDD", s["vdd_m1"].low), (lv_p, "VDD", s["vdd_m1"].low)):
        for terminal in region.terminals:
            if terminal.net == net and terminal.kind == "diffusion":
                low, high = sorted((target, terminal.y_low if target < terminal.y_low else terminal.y_high))
                cell.box("Metal1.drawing", round(terminal.x - half, 3), low, round(terminal.x + half, 3), high)

    # each inverter's drains join through the gate gap
    for lower, upper, net in ((hv_n, hv_p, "A_N"), (lv_n, lv_p, "Y")):
        drain_n, drain_p = lower.terminal(net, "diffusion"), upper.terminal(net, "diffusion")
        cell.box("Metal1.drawing", round(drain_n.x - half, 3), drain_n.y_low, round(drain_n.x + half, 3),
                 drain_p.y_high)

    # A_N along the gate line to the output inverter's gate
    drain = hv_n.terminal("A_N", "diffusion")
    gate = lv_n.terminal("A_N", "gate")
    cell.box("Metal1.drawing", round(drain.x - half, 3), gate.y_low, gate.x, gate.y_high)

    # A from the pad edge under padres up to the thick-oxide gate
    gate = hv_n.terminal("A", "gate")
    y = round((gate.y_low + gate.y_high) / 2, 3)
    _via1(cell, gate.x, y, landing=False)
    _m2(cell, gate.x, 0.0 + r["V1_a"] / 2 + r["Vn_c1"], y)
    stub = round(t.spans["via_iovdd"].low - r["Vn_c1"], 3)
    cell.pin("A", "Metal2", round(gate.x - r["Mn_a"] / 2, 3), 0.0, round(gate.x + r["Mn_a"] / 2, 3), stub)

    # Y up to the core edge
    drain = lv_p.terminal("Y", "diffusion")
    y = _stripe_via(cell, drain, "high")
    _m2(cell, drain.x, y, t.height - r["V1_a"] / 2 - r["Vn_c1"])
    cell.pin("Y", "Metal2", round(drain.x - r["Mn_a"] / 2, 3), round(t.height - 0.5, 3),
             round(drain.x + r["Mn_a"] / 2, 3), t.height)


# placement hint of the isolation cells, and the Metal1 tracks that they route on in the empty pad-side half
ISO_X0 = 3.0
ISO_TRACK_STEP = 0.5


def render_iso(template, stick, name):
    """An isolation cell of lv gates on VDD, with every terminal on a Metal2 column of its own."""
    cell = Slice(name, template)
    s, r = template.spans, cell.rules
    regions = stick.regions
    if sorted(regions) != [("core_n", "lv"), ("core_p", "lv")]:
        raise RenderError(f"{name} is drawn from the core-side lv rows; the stick has {sorted(regions)}")

    # a gate and the diffusion beside it stand one Metal2 pitch apart
    length = max(device.l for region in regions.values() for device in region["devices"])
    pitch = r["Mn_a"] + r["Mn_b"]
    to_gate = on_grid(pitch - r["Cnt_a"] / 2 - length / 2 + GRID * 0.999)
    below = Span(round(s["row_core_n"].low - r["Cnt_e"] - r["Cnt_a"], 3), round(s["row_core_n"].low - r["Cnt_e"], 3))
    lower = Region(cell, regions[("core_n", "lv")], ISO_X0, s["row_core_n"], "high", below, to_gate=to_gate,
                   pad_down=True)
    upper = Region(cell, regions[("core_p", "lv")], ISO_X0, s["row_core_p"], "low", None, to_gate=to_gate)
    align_gates(lower, upper)
    lower.draw()
    upper.draw()

    # shared gates run as one poly line through the gap between the rows
    for entry in lower.positions:
        if entry[0] == "gate":
            cell.box("GatPoly.drawing", entry[2], s["row_core_n"].high, entry[3], s["row_core_p"].low)
    draw_frame(cell)
    parts = {"lower": lower, "upper": upper}
    route_iso(cell, parts, CELLS[name])
    return cell, parts


def route_iso(cell, parts, description):
    t, r = cell.template, cell.rules
    s = t.spans
    lower, upper = parts["lower"], parts["upper"]
    half = r["Cnt_a"] / 2
    height = t.height

    # supplies on Metal1
    for region, net, target in ((lower, "VSS", s["vss_m1"].high), (upper, "VDD", s["vdd_m1"].low)):
        for terminal in region.terminals:
            if terminal.net == net and terminal.kind == "diffusion":
                low, high = sorted((target, terminal.y_low if target < terminal.y_low else terminal.y_high))
                cell.box("Metal1.drawing", round(terminal.x - half, 3), low, round(terminal.x + half, 3), high)

    # aligned drains of one net join through the gap
    joined = set()
    for bottom in lower.terminals:
        for top in upper.terminals:
            same = bottom.kind == top.kind == "diffusion" and bottom.net == top.net
            if same and abs(bottom.x - top.x) < 1e-6 and bottom.net not in ("VSS", "VDD"):
                cell.box("Metal1.drawing", round(bottom.x - half, 3), bottom.y_low, round(bottom.x + half, 3),
                         top.y_high)
                joined.add((bottom.net, bottom.x))

    # each signal's terminals, one Metal2 column each; an upper terminal joined to a lower one needs none
    terminals = {}
    for region in (lower, upper):
        for terminal in region.terminals:
            if terminal.net in ("VSS", "VDD") or (region is upper and (terminal.net, terminal.x) in joined):
                continue
            terminals.setdefault(terminal.net, []).append(terminal)

    # pins rise to the core edge from a gate contact, or from the upper end of an output's drain
    bar_low = round(height - 0.5, 3)
    for pin in description.signals:
        found = terminals.get(pin)
        if not found:
            raise RenderError(f"{pin} has no terminal to leave from")
        terminal = next((t for t in found if t.kind == "gate"), None)
        if terminal is None:
            drain = next(t for t in upper.terminals if t.net == pin and t.kind == "diffusion")
            y = _stripe_via(cell, drain, "high")
            x = drain.x
        else:
            y = round((terminal.y_low + terminal.y_high) / 2, 3)
            _via1(cell, terminal.x, y, landing=False)
            x = terminal.x
        _m2(cell, x, y, height - r["V1_a"] / 2 - r["Vn_c1"])
        cell.pin(pin, "Metal2", round(x - r["Mn_a"] / 2, 3), bar_low, round(x + r["Mn_a"] / 2, 3), height)

    # inner nets drop to Metal1 tracks in the empty pad-side half
    inner = {net: found for net, found in terminals.items() if net not in description.signals and len(found) > 1}
    intervals = [(net, min(t.x for t in found), max(t.x for t in found)) for net, found in sorted(inner.items())]
    top_track = s["band_pad_n"].high - r["M1_b"] - 0.105
    count = int((top_track - s["band_pad_n"].low) // ISO_TRACK_STEP)
    gap = r["V1_a"] + 2 * r["V1_c1"] + r["M1_b"]
    for (net, low, high), track in zip(intervals, left_edge(intervals, count, gap=gap)):
        centre = round(top_track - track * ISO_TRACK_STEP, 3)
        span = Span(round(centre - 0.105, 3), round(centre + 0.105, 3))
        _m1_track(cell, span, low, high)
        for terminal in inner[net]:
            if terminal.kind == "gate":
                y = round((terminal.y_low + terminal.y_high) / 2, 3)
                _via1(cell, terminal.x, y, landing=False)
            else:
                y = _stripe_via(cell, terminal, "high" if terminal in lower.terminals else "low")
            _m2(cell, terminal.x, y, span.center)
            _via1(cell, terminal.x, span.center, landing=False)
