import klayout.db as db
import pytest

from talshift.cells import Cell
from talshift.draw import Drawing, draw
from talshift.floorplan import (After, Against, Block, Centred, Channel, DrainJoin, DrainToGate, Floorplan, GateJoin,
                                GateStrap, Jumper, Over, Pin, Row, Strap, TrackDrop)
from talshift.render import RenderError
from talshift.rules import Rules
from talshift.stick import Device, Stick, columns, cover, edges_of
from talshift.template import derive, read_io_lef


@pytest.fixture(scope="module")
def template():
    return derive(Rules(), read_io_lef())


def stick(**bands):
    regions = {}
    for key, devices in bands.items():
        band, oxide = key.rsplit("_", 1)
        trails = cover(edges_of(devices))
        regions[(band, oxide)] = {"devices": devices, "trails": trails, "columns": columns(trails, devices)}
    return Stick("case", regions)


def inverter(oxide, out="Y", gate="A", polarity="n", supply=None):
    model = f"sg13_{oxide}_{'nmos' if polarity == 'n' else 'pmos'}"
    supply = supply or ("VSS" if polarity == "n" else "VDD")
    return [Device(f"{gate}_{out}_{polarity}_{oxide}", model, out, gate, supply, supply,
                   0.5 if polarity == "n" else 1.0, 0.13 if oxide == "lv" else 0.45, 1)]


INVERTER = stick(core_n_lv=inverter("lv"), core_p_lv=inverter("lv", polarity="p"))
CELL = Cell("shifter", {"A": "INPUT", "Y": "OUTPUT"})
PAIR = (Row("n", "core_n", After(("edge",), 5.0)), Row("p", "core_p", Over("n")))
THIN = (Row("n", "core_n", After(("edge",), 5.0), oxide="lv"), Row("p", "core_p", Over("n"), oxide="lv"))


def boxes(cell, layer):
    index = cell.layout.find_layer(*cell.layers[layer])
    if index is None:
        return []
    dbu = cell.layout.dbu
    return [tuple(round(value * dbu, 3) for value in (s.box.left, s.box.bottom, s.box.right, s.box.top))
            for s in cell.top.shapes(index).each() if s.is_box()]


def drawn(template, plan, case=INVERTER, description=CELL):
    return draw("case", template, case, plan, description)


# anchors


def test_after_the_edge(template):
    _, rows = drawn(template, Floorplan(PAIR, ()))
    assert rows["n"][0].x0 == 5.0 and rows["p"][0].x0 == 5.0


def test_after_the_wider_of_two_rows(template):
    plan = Floorplan(PAIR + (Row("m", "pad_n", After(("n", "p"), 1.0)),), ())
    case = stick(core_n_lv=inverter("lv"), core_p_lv=inverter("lv", polarity="p"), pad_n_hv=inverter("hv", "Z"))
    _, rows = drawn(template, plan, case)
    assert rows["m"][0].x0 == pytest.approx(max(rows["n"][0].x1, rows["p"][0].x1) + 1.0)


def test_against_a_row(template):
    plan = Floorplan((Row("m", "pad_n", After(("edge",), 20.0)), Row("n", "core_n", Against("m", 1.5)),
                      Row("p", "core_p", Over("n"))), ())
    case = stick(core_n_lv=inverter("lv"), core_p_lv=inverter("lv", polarity="p"), pad_n_hv=inverter("hv", "Z"))
    _, rows = drawn(template, plan, case)
    assert rows["n"][0].x1 == pytest.approx(20.0 - 1.5)


def test_against_the_block_needs_a_block(template):
    plan = Floorplan((Row("n", "core_n", Against("block", 1.0)), Row("p", "core_p", Over("n"))), ())
    with pytest.raises(RenderError, match="block that the floorplan has not"):
        drawn(template, plan)


def test_centred_on_padres(template):
    plan = Floorplan((Row("n", "core_n", Centred("padres")), Row("p", "core_p", Over("n"))), ())
    _, rows = drawn(template, plan)
    gate = next(entry for entry in rows["n"][0].positions if entry[0] == "gate")
    low, high = template.pins["padres"]
    assert (gate[2] + gate[3]) / 2 == pytest.approx((low + high) / 2, abs=0.003)


def test_centred_on_an_unknown_pin(template):
    plan = Floorplan((Row("n", "core_n", Centred("nopin")), Row("p", "core_p", Over("n"))), ())
    with pytest.raises(RenderError, match="centred on pin nopin"):
        drawn(template, plan)


OUTPUT = dict(output_p_hv=inverter("hv", "Y", "M", polarity="p", supply="IOVDD"),
              output_n_hv=[Device("n", "sg13_hv_nmos", "Y", "M", "VSS", "VSS", 1.0, 0.6, 1)])


def test_after_the_block(template):
    case = stick(**OUTPUT, pad_n_hv=inverter("hv", "Z"))
    drawing = Drawing("case", template, case, Floorplan((Row("m", "pad_n", After(("block",), 2.0)),), (),
                                                        block=Block()), CELL)
    drawing.draw()
    assert drawing.rows["m"][0].x0 == pytest.approx(drawing.block[1] + 2.0)


def test_after_the_block_needs_a_block(template):
    plan = Floorplan((Row("n", "core_n", After(("block",), 2.0)), Row("p", "core_p", Over("n"))), ())
    with pytest.raises(RenderError, match="stands after a block that the floorplan has not"):
        drawn(template, plan)


def test_row_named_before_it_is_placed(template):
    plan = Floorplan((Row("p", "core_p", Over("n")), Row("n", "core_n", After(("edge",), 5.0))), ())
    with pytest.raises(RenderError, match="names row n before placing it"):
        drawn(template, plan)


# refusals


def test_missing_region_refused(template):
    plan = Floorplan(PAIR + (Row("m", "pad_n", After(("n",), 1.0)),), ())
    with pytest.raises(RenderError, match="row m takes band pad_n"):
        drawn(template, plan)


def test_unplaced_region_refused(template):
    with pytest.raises(RenderError, match="places no row for core_p lv"):
        drawn(template, Floorplan(PAIR[:1], ()))


def test_overlapping_rows_refused(template):
    case = stick(core_n_lv=inverter("lv"), core_p_lv=inverter("lv", polarity="p"), pad_n_hv=inverter("hv", "Z"),
                 pad_p_hv=inverter("hv", "Z", polarity="p", supply="IOVDD"))
    plan = Floorplan(PAIR + (Row("m", "pad_n", After(("edge",), 5.0)), Row("q", "pad_n", After(("edge",), 5.1))), ())
    with pytest.raises(RenderError, match="placed by two rows|overlap"):
        drawn(template, plan, case)


def test_rows_of_one_band_that_overlap_refused(template):
    case = stick(core_n_lv=inverter("lv"), core_p_lv=inverter("lv", polarity="p"), core_n_hv=inverter("hv", "Z"),
                 core_p_hv=inverter("hv", "Z", polarity="p"))
    plan = Floorplan(THIN + (Row("m", "core_n", After(("edge",), 5.2), oxide="hv"),
                             Row("q", "core_p", Over("m"), oxide="hv")), ())
    with pytest.raises(RenderError, match="rows n and m overlap"):
        drawn(template, plan, case)


def test_row_past_the_slice_edge_refused(template):
    plan = Floorplan((Row("n", "core_n", After(("edge",), 79.5)), Row("p", "core_p", Over("n"))), ())
    with pytest.raises(RenderError, match="past the slice edge"):
        drawn(template, plan)


def test_missing_net_refused(template):
    plan = Floorplan(PAIR, (Channel("channel_core", ("NONET",)),))
    with pytest.raises(RenderError, match="net NONET has fewer than two terminals"):
        drawn(template, plan)


def test_pin_of_no_signal_refused(template):
    plan = Floorplan(PAIR, (Pin("B", "core"),))
    with pytest.raises(RenderError, match="B is not a signal pin"):
        drawn(template, plan)


def test_pin_edge_refused(template):
    plan = Floorplan(PAIR, (Pin("A", "left"),))
    with pytest.raises(RenderError, match="core or the pad edge"):
        drawn(template, plan)


def test_strap_without_supply_diffusion_refused(template):
    plan = Floorplan(PAIR, (Strap("IOVDD", ("n",)),))
    with pytest.raises(RenderError, match="no IOVDD diffusion"):
        drawn(template, plan)


def test_lv_row_in_a_thick_oxide_island_refused(template):
    case = stick(core_n_lv=inverter("lv"), core_p_lv=inverter("lv", polarity="p"), core_n_hv=inverter("hv", "Z"),
                 core_p_hv=inverter("hv", "Z", polarity="p"))
    plan = Floorplan(THIN + (Row("m", "core_n", After(("n", "p"), 0.3), oxide="hv"),
                             Row("q", "core_p", Over("m"), oxide="hv")), ())
    with pytest.raises(RenderError, match="lv devices lie under or next to a ThickGateOx island"):
        drawn(template, plan, case)


# route kinds


def test_strap_on_metal1_reaches_the_strap(template):
    cell, rows = drawn(template, Floorplan(PAIR, (Strap("VSS", ("n",)),)))
    source = rows["n"][0].terminal("VSS", "diffusion")
    rail = template.spans["vss_m1"]
    assert any(x0 < source.x < x1 and y0 == rail.high and y1 == source.y_low
               for x0, y0, x1, y1 in boxes(cell, "Metal1.drawing"))


def test_strap_on_metal2_lands_on_the_rail(template):
    cell, rows = drawn(template, Floorplan(PAIR, (Strap("VSS", ("n",), metal="Metal2"),)))
    source = rows["n"][0].terminal("VSS", "diffusion")
    rail = template.spans["vss_m1"].center
    assert any(x0 < source.x < x1 and y0 < rail < y1 for x0, y0, x1, y1 in boxes(cell, "Via1.drawing"))


def test_drain_join_spans_both_rows(template):
    cell, rows = drawn(template, Floorplan(PAIR, (DrainJoin("n", "p"),)))
    lower, upper = rows["n"][0].terminal("Y", "diffusion"), rows["p"][0].terminal("Y", "diffusion")
    assert any(x0 < lower.x < x1 and y0 == lower.y_low and y1 == upper.y_high
               for x0, y0, x1, y1 in boxes(cell, "Metal1.drawing"))


def test_drain_join_needs_drains_in_line(template):
    plan = Floorplan((Row("n", "core_n", After(("edge",), 5.0)), Row("p", "core_p", After(("edge",), 9.0))),
                     (DrainJoin("n", "p"),))
    with pytest.raises(RenderError, match="no drains of rows n and p stand in line"):
        drawn(template, plan)


def test_gate_join_draws_one_poly_line(template):
    plan = Floorplan((Row("n", "core_n", After(("edge",), 5.0), contact="below", pitch="metal2"),
                      Row("p", "core_p", Over("n"), contact="none", pitch="metal2")), (GateJoin("n", "p"),))
    cell, rows = drawn(template, plan)
    gate = next(entry for entry in rows["n"][0].positions if entry[0] == "gate")
    n_row, p_row = template.spans["row_core_n"], template.spans["row_core_p"]
    assert (gate[2], n_row.high, gate[3], p_row.low) in boxes(cell, "GatPoly.drawing")


def test_drain_to_gate_along_the_gate_line(template):
    case = stick(core_n_hv=inverter("hv", "M"), core_p_hv=inverter("hv", "M", polarity="p"),
                 core_n_lv=inverter("lv", "Y", "M"), core_p_lv=inverter("lv", "Y", "M", polarity="p"))
    plan = Floorplan((Row("a", "core_n", After(("edge",), 5.0), oxide="hv"), Row("b", "core_p", Over("a"), oxide="hv"),
                      Row("c", "core_n", After(("a", "b"), 1.0), oxide="lv", contact="source"),
                      Row("d", "core_p", Over("c"), oxide="lv", contact="source")),
                     (DrainJoin("a", "b"), DrainToGate("M", "a", "c")))
    cell, rows = drawn(template, plan, case)
    drain, gate = rows["a"][0].terminal("M", "diffusion"), rows["c"][0].terminal("M", "gate")
    assert (round(drain.x - 0.08, 3), gate.y_low, gate.x, gate.y_high) in boxes(cell, "Metal1.drawing")


def diode(net="D"):
    return [Device("diode", "sg13_hv_pmos", net, net, "IOVDD", "IOVDD", 0.3, 1.0, 1),
            Device("follower", "sg13_hv_pmos", "Z", "VDD", net, "IOVDD", 0.3, 1.0, 1)]


def test_drain_to_gate_of_a_diode_rises_to_the_gate_line(template):
    plan = Floorplan((Row("m", "pad_p", After(("edge",), 5.0)),), (DrainToGate("D", "m", "m"),))
    cell, rows = drawn(template, plan, stick(pad_p_hv=diode()))
    drain, gate = rows["m"][0].terminal("D", "diffusion"), rows["m"][0].terminal("D", "gate")
    assert drain.y_high < gate.y_low
    metal = boxes(cell, "Metal1.drawing")
    assert (round(drain.x - 0.08, 3), drain.y_low, round(drain.x + 0.08, 3), gate.y_high) in metal
    assert (gate.x, gate.y_low, round(drain.x + 0.08, 3), gate.y_high) in metal


def test_drain_to_gate_net_stays_out_of_the_channel(template):
    plan = Floorplan((Row("m", "pad_p", After(("edge",), 5.0)),), (DrainToGate("D", "m", "m"), Channel("channel_pad")))
    cell, _ = drawn(template, plan, stick(pad_p_hv=diode()))
    tracks = [(track.low, track.high) for track in template.tracks["channel_pad"]]
    assert not [box for box in boxes(cell, "Metal1.drawing") if (box[1], box[3]) in tracks]


def test_drain_to_gate_of_an_uncontacted_diode_refused(template):
    plan = Floorplan((Row("m", "pad_p", After(("edge",), 5.0), contact="none"),), (DrainToGate("D", "m", "m"),))
    with pytest.raises(RenderError, match="D has no drain in m or no gate contact in m"):
        drawn(template, plan, stick(pad_p_hv=diode()))


def test_gate_strap_lands_each_gate_on_the_vdd_strap(template):
    case = stick(pad_p_hv=diode(), pad_n_hv=[Device("sense", "sg13_hv_nmos", "Z", "VDD", "VSS", "VSS", 0.5, 0.45, 1)])
    plan = Floorplan((Row("m", "pad_p", After(("edge",), 5.0)), Row("n", "pad_n", After(("m",), 1.0))),
                     (GateStrap("VDD", ("m", "n")),))
    cell, rows = drawn(template, plan, case)
    gates = [rows[name][0].terminal("VDD", "gate") for name in ("m", "n")]
    strap = template.spans["vdd_m1"]
    vias = boxes(cell, "Via1.drawing")
    assert all(any(x0 < t.x < x1 and y0 < strap.center < y1 for x0, y0, x1, y1 in vias) for t in gates)
    columns = boxes(cell, "Metal2.drawing")
    assert all(any(x0 < t.x < x1 and y0 < t.y_low and strap.center < y1 for x0, y0, x1, y1 in columns) for t in gates)


def test_gate_strap_of_a_net_without_a_strap_refused(template):
    plan = Floorplan(PAIR, (GateStrap("A", ("n",)),))
    with pytest.raises(RenderError, match="A has no supply strap"):
        drawn(template, plan)


def test_gate_strap_without_a_gate_refused(template):
    plan = Floorplan(PAIR, (GateStrap("VDD", ("n",)),))
    with pytest.raises(RenderError, match="rows n have no gate contact of VDD"):
        drawn(template, plan)


def test_channel_track_spans_its_terminals(template):
    case = stick(core_n_lv=inverter("lv", "M"), core_p_lv=inverter("lv", "M", polarity="p"),
                 pad_n_hv=inverter("hv", "Y", "M"))
    plan = Floorplan(PAIR + (Row("m", "pad_n", After(("n",), 2.0)),), (Channel("channel_core", ("M",)),))
    cell, rows = drawn(template, plan, case)
    track = template.tracks["channel_core"][0]
    low, high = rows["n"][0].terminal("M", "diffusion").x, rows["m"][0].terminal("M", "gate").x
    assert any(x0 < low and high < x1 and (y0, y1) == (track.low, track.high)
               for x0, y0, x1, y1 in boxes(cell, "Metal1.drawing"))


def test_channel_on_metal3_lands_through_via2(template):
    case = stick(core_n_lv=inverter("lv", "M"), core_p_lv=inverter("lv", "M", polarity="p"),
                 pad_n_hv=inverter("hv", "Y", "M"))
    plan = Floorplan(PAIR + (Row("m", "pad_n", After(("n",), 2.0)),), (Channel("channel_core", ("M",), metal="Metal3"),))
    cell, rows = drawn(template, plan, case)
    track = template.tracks["channel_core"][0]
    assert any((y0, y1) == (track.low, track.high) for _, y0, _, y1 in boxes(cell, "Metal3.drawing"))
    assert not any((y0, y1) == (track.low, track.high) for _, y0, _, y1 in boxes(cell, "Metal1.drawing"))
    terminals = [rows["n"][0].terminal("M", "diffusion"), rows["m"][0].terminal("M", "gate")]
    vias = boxes(cell, "Via2.drawing")
    assert all(any(x0 < t.x < x1 and y0 < track.center < y1 for x0, y0, x1, y1 in vias) for t in terminals)


def test_channel_on_metal3_keeps_one_of_two_close_tracks(template):
    # the template's tracks keep the Metal1 space, which is narrower than the Metal3 one
    case = stick(core_n_lv=inverter("lv", "M") + inverter("lv", "N", "B"),
                 core_p_lv=inverter("lv", "M", polarity="p") + inverter("lv", "N", "B", polarity="p"),
                 pad_n_hv=inverter("hv", "Y", "M") + inverter("hv", "Z", "N"))
    plan = Floorplan(PAIR + (Row("m", "pad_n", After(("n",), 2.0)),),
                     (Channel("channel_core", ("M", "N"), metal="Metal3"),))
    with pytest.raises(RenderError, match="more than 1 tracks"):
        drawn(template, plan, case)


def test_channel_on_metal2_refused(template):
    plan = Floorplan(PAIR, (Channel("channel_core", ("Y",), metal="Metal2"),))
    with pytest.raises(RenderError, match="a channel runs on Metal1 or Metal3, not Metal2"):
        drawn(template, plan)


def test_channel_out_of_tracks_refused(template):
    case = stick(core_n_lv=inverter("lv", "M") + inverter("lv", "N", "B"),
                 core_p_lv=inverter("lv", "M", polarity="p") + inverter("lv", "N", "B", polarity="p"),
                 pad_n_hv=inverter("hv", "Y", "M") + inverter("hv", "Z", "N"))
    plan = Floorplan(PAIR + (Row("m", "pad_n", After(("n",), 2.0)),), (Channel("channel_core", ("M", "N", "M")),))
    with pytest.raises(RenderError, match="more than 2 tracks"):
        drawn(template, plan, case)


def series(out="Y", middle="M", gate="A", fingers=2):
    """An NMOS stack of two devices of two fingers each, so that middle shows up in two stripes."""
    return [Device("upper", "sg13_hv_nmos", out, "B", middle, "VSS", 3.0, 0.6, fingers),
            Device("lower", "sg13_hv_nmos", middle, gate, "VSS", "VSS", 3.0, 0.45, fingers)]


def test_jumper_joins_the_stripes_on_metal3(template):
    case = stick(pad_n_hv=series())
    cell, rows = drawn(template, Floorplan((Row("m", "pad_n", After(("edge",), 5.0)),), (Jumper("M", "m"),)), case)
    stripes = [terminal for terminal in rows["m"][0].terminals if terminal.net == "M"]
    assert len(stripes) >= 2
    bars = boxes(cell, "Metal3.drawing")
    assert any(x0 < min(t.x for t in stripes) and max(t.x for t in stripes) < x1 for x0, _, x1, _ in bars)
    vias = boxes(cell, "Via2.drawing")
    assert all(any(x0 < t.x < x1 for x0, _, x1, _ in vias) for t in stripes)
    # each lone Metal2 pad under a Via2 meets the least Metal2 area
    pads = [box for box in boxes(cell, "Metal2.drawing") if any(box[0] < t.x < box[2] for t in stripes)]
    assert max((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in pads) >= Rules()["Mn_d"]


def test_jumper_needs_two_stripes(template):
    case = stick(pad_n_hv=series(fingers=1))
    with pytest.raises(RenderError, match="M has fewer than two stripes to join in row m"):
        drawn(template, Floorplan((Row("m", "pad_n", After(("edge",), 5.0)),), (Jumper("M", "m"),)), case)


def test_jumper_net_stays_out_of_the_channel(template):
    case = stick(pad_n_hv=series() + inverter("hv", "Z", "M"))
    plan = Floorplan((Row("m", "pad_n", After(("edge",), 5.0)),), (Jumper("M", "m"), Channel("channel_pad")))
    cell, _ = drawn(template, plan, case)
    tracks = template.tracks["channel_pad"]
    assert not [box for box in boxes(cell, "Metal1.drawing") if (box[1], box[3]) in
                [(track.low, track.high) for track in tracks]]


def test_track_drop_lands_each_gate_on_the_poc_track(template):
    case = stick(pad_n_hv=[Device("clamp", "sg13_hv_nmos", "Z", "POC", "VSS", "VSS", 1.0, 0.6, 2)])
    cell, rows = drawn(template, Floorplan((Row("m", "pad_n", After(("edge",), 5.0)),), (TrackDrop("POC", ("m",)),)),
                       case)
    gates = [terminal for terminal in rows["m"][0].terminals if terminal.kind == "gate"]
    track = template.spans["poc_m3"]
    vias = boxes(cell, "Via2.drawing")
    assert gates and all(any(x0 < t.x < x1 and y0 < track.center < y1 for x0, y0, x1, y1 in vias) for t in gates)


def test_track_drop_of_a_net_without_a_track_refused(template):
    plan = Floorplan(PAIR, (TrackDrop("A", ("n",)),))
    with pytest.raises(RenderError, match="A has no Metal3 track"):
        drawn(template, plan)


def test_track_drop_without_a_gate_refused(template):
    plan = Floorplan(PAIR, (TrackDrop("POC", ("n",)),))
    with pytest.raises(RenderError, match="no gate contact of POC"):
        drawn(template, plan)


def test_pad_pitch_clears_the_gate_contact_pad(template):
    rules = Rules()
    for pitch in ("contacted", "pad"):
        plan = Floorplan((Row("n", "core_n", After(("edge",), 5.0), pitch=pitch),
                          Row("p", "core_p", Over("n"), pitch=pitch)), ())
        cell, rows = drawn(template, plan)
        stripe, gate = rows["n"][0].terminal("Y", "diffusion"), rows["n"][0].terminal("A", "gate")
        pad = next(box for box in boxes(cell, "Metal1.drawing") if box[0] < gate.x < box[2] and box[1] == gate.y_low)
        space = round(stripe.x - rules["Cnt_a"] / 2 - pad[2], 3)
        if pitch == "pad":
            assert space >= rules["M1_b"]
            assert stripe.x - gate.x >= rules["Mn_a"] + rules["Mn_b"] - 1e-9
        else:
            assert space < rules["M1_b"]


@pytest.mark.parametrize("edge", ["core", "pad"])
def test_pin_at_its_edge(template, edge):
    cell, _ = drawn(template, Floorplan(PAIR, (Pin("A", edge),)))
    pins = boxes(cell, "Metal2.pin")
    assert len(pins) == 1
    if edge == "core":
        assert pins[0][3] == template.height
    else:
        assert pins[0][1] == 0.0


def test_block_holds_the_output_devices(template):
    case = stick(output_p_hv=inverter("hv", "Y", "M", polarity="p", supply="IOVDD"),
                 output_n_hv=[Device("n", "sg13_hv_nmos", "Y", "M", "VSS", "VSS", 1.0, 0.6, 1)],
                 core_n_lv=inverter("lv", "M"), core_p_lv=inverter("lv", "M", polarity="p"))
    plan = Floorplan(PAIR, (Pin("Y", "pad"),), block=Block())
    cell, rows = drawn(template, plan, case)
    low, high = template.pins["pad"]
    assert low < rows["output_p"][0].x0 and rows["output_n"][0].x1 < high
    assert boxes(cell, "Metal2.pin")[0][1] == 0.0


def test_lv_device_in_a_pad_band_keeps_out_of_the_island(template):
    case = stick(core_n_lv=inverter("lv"), core_p_lv=inverter("lv", polarity="p"),
                 pad_p_hv=inverter("hv", "Z", polarity="p", supply="IOVDD"),
                 pad_p_lv=inverter("lv", "W", "Z", polarity="p", supply="IOVDD"))
    plan = Floorplan(PAIR + (Row("m", "pad_p", After(("n",), 2.0)),), ())
    cell, rows = drawn(template, plan, case)
    hv, lv = rows["m"]
    island = db.Region([db.DBox(*box).to_itype(cell.layout.dbu) for box in boxes(cell, "ThickGateOx.drawing")])
    assert {device.oxide for device in hv.devices.values()} == {"hv"}
    assert island.interacting(db.Region(db.DBox(*hv.bbox()).to_itype(cell.layout.dbu))).count() == 1
    assert island.interacting(db.Region(db.DBox(*lv.bbox()).to_itype(cell.layout.dbu))).count() == 0
