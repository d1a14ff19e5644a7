from pathlib import Path

import pytest

from talshift.stick import StickError, build, describe, read_netlist

ROOT = Path(__file__).resolve().parents[1]
PORTS_LSUP = "A Y IOVDD VDD VSS"


def lsup(tmp_path, lines):
    path = tmp_path / "lsup_x1.spice"
    path.write_text("\n".join([f".subckt lsup_x1 {PORTS_LSUP}"] + lines + [".ends", ""]))
    return path


LATCH = [
    "xpd_a Y_N A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1",
    "xpd_b LATCH A_N VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1",
    "xload_a Y_N LATCH IOVDD IOVDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1",
    "xload_b LATCH Y_N IOVDD IOVDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1",
    "xin_n A_N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
    "xin_p A_N A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
]


def test_inverter_lines_up():
    stick = build(ROOT / "tests/cases/stick_inverter.spice", "iso_hi_x1")
    assert set(stick.regions) == {("core_n", "lv"), ("core_p", "lv")}
    assert stick.regions[("core_n", "lv")]["aligned"] == 1
    assert stick.breaks(("core_n", "lv")) == 0


def test_latch_bands(tmp_path):
    output = ["xout_p Y Y_N IOVDD IOVDD sg13_hv_pmos w=6u l=0.5u ng=3 m=1",
              "xout_n Y Y_N VSS VSS sg13_hv_nmos w=2.4u l=0.6u ng=2 m=1"]
    stick = build(lsup(tmp_path, LATCH + output), "lsup_x1")
    names = {key: sorted(device.name for device in region["devices"]) for key, region in stick.regions.items()}
    assert names == {
        ("pad_n", "hv"): ["pd_a", "pd_b"],
        ("pad_p", "hv"): ["load_a", "load_b"],
        ("core_n", "lv"): ["in_n"],
        ("core_p", "lv"): ["in_p"],
        ("output_p", "hv"): ["out_p"],
        ("output_n", "hv"): ["out_n"],
    }
    gates = [column for column in stick.regions[("output_p", "hv")]["columns"] if column[0] == "gate"]
    assert len(gates) == 3
    assert "breaks" in describe(stick)


def test_pmos_without_a_well_is_named(tmp_path):
    lines = LATCH + ["xodd Y_N A VSS POC sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1"]
    with pytest.raises(StickError, match="odd: PMOS bulk POC has no well band"):
        build(lsup(tmp_path, lines), "lsup_x1")


@pytest.mark.parametrize("length, fails", [(0.595, True), (0.6, False)])
def test_hv_nmos_gate_on_iovdd_just_past_the_limit(tmp_path, length, fails):
    lines = LATCH + [f"xout_n Y Y_N VSS VSS sg13_hv_nmos w=2.4u l={length}u ng=2 m=1"]
    if fails:
        with pytest.raises(StickError, match="out_n: gate on Y_N swings to IOVDD and needs L of 0.6"):
            build(lsup(tmp_path, lines), "lsup_x1")
    else:
        build(lsup(tmp_path, lines), "lsup_x1")


@pytest.mark.parametrize("length, fails", [(0.495, True), (0.5, False)])
def test_hv_pmos_gate_on_iovdd_just_past_the_limit(tmp_path, length, fails):
    lines = LATCH + [f"xout_p Y Y_N IOVDD IOVDD sg13_hv_pmos w=6u l={length}u ng=3 m=1"]
    if fails:
        with pytest.raises(StickError, match="out_p: gate on Y_N swings to IOVDD and needs L of 0.5"):
            build(lsup(tmp_path, lines), "lsup_x1")
    else:
        build(lsup(tmp_path, lines), "lsup_x1")


def test_lv_gate_on_iovdd_refused(tmp_path):
    lines = LATCH + ["xout_n Y Y_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1"]
    with pytest.raises(StickError, match="out_n: lv gate on Y_N"):
        build(lsup(tmp_path, lines), "lsup_x1")


def test_multiplier_refused(tmp_path):
    lines = ["xin_n A_N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2"]
    with pytest.raises(StickError, match="m=2"):
        build(lsup(tmp_path, lines), "lsup_x1")


def test_port_order_checked(tmp_path):
    path = tmp_path / "lsup_x1.spice"
    path.write_text(".subckt lsup_x1 Y A IOVDD VDD VSS\n" + "\n".join(LATCH) + "\n.ends\n")
    with pytest.raises(StickError, match="LEF order"):
        build(path, "lsup_x1")


def test_garbled_netlist():
    with pytest.raises(StickError, match="cannot read 'r1 Y A 1k'"):
        read_netlist(ROOT / "tests/cases/stick_garbled.spice", "iso_hi_x1")


def test_unknown_device():
    with pytest.raises(StickError, match="unknown device sg13_nokit_nmos"):
        read_netlist(ROOT / "tests/cases/stick_unknown.spice", "iso_hi_x1")


def test_missing_netlist(tmp_path):
    with pytest.raises(StickError, match="not found"):
        read_netlist(tmp_path / "none.spice", "iso_hi_x1")


def test_missing_subcircuit():
    with pytest.raises(StickError, match="no .subckt lsdn_x1"):
        read_netlist(ROOT / "tests/cases/stick_inverter.spice", "lsdn_x1")


def test_garbled_length(tmp_path):
    with pytest.raises(StickError, match="is not a length"):
        build(lsup(tmp_path, ["xin_n A_N A VSS VSS sg13_lv_nmos w=0.5q l=0.13u"]), "lsup_x1")


@pytest.mark.parametrize("cell", ["lsup_x1", "lsup_x4", "lsup_en_x1", "lsdn_x1", "lsdn_x4", "iso_lo_x1", "iso_hi_x1"])
def test_committed_schematics(cell):
    stick = build(ROOT / f"cells/{cell}.spice", cell)
    assert stick.regions
    devices = [device for region in stick.regions.values() for device in region["devices"]]
    assert {device.model for device in devices} <= {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


@pytest.fixture(scope="module")
def template():
    from talshift.rules import Rules
    from talshift.template import derive, read_io_lef
    return derive(Rules(), read_io_lef())


@pytest.mark.parametrize("finger, fails", [(2.405, True), (2.4, False)])
def test_finger_fits_its_row(tmp_path, template, finger, fails):
    from talshift.stick import check_fit
    lines = LATCH[1:] + [f"xpd_a Y_N A VSS VSS sg13_hv_nmos w={2 * finger}u l=0.45u ng=2 m=1"]
    stick = build(lsup(tmp_path, lines), "lsup_x1")
    if fails:
        with pytest.raises(StickError, match="pd_a: finger of 2.405 um is wider than row_pad_n"):
            check_fit(stick, template)
    else:
        check_fit(stick, template)


@pytest.mark.parametrize("cell", ["lsup_x1", "lsup_x4", "lsup_en_x1", "lsdn_x1", "lsdn_x4", "iso_lo_x1", "iso_hi_x1"])
def test_committed_schematics_fit_the_template(cell, template):
    from talshift.stick import check_fit
    check_fit(build(ROOT / f"cells/{cell}.spice", cell), template)


def test_taper_inverters_take_the_buffer_bands(tmp_path):
    taper = ["xt_p T Y_N IOVDD IOVDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1",
             "xt_n T Y_N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1",
             "xout_p Y T IOVDD IOVDD sg13_hv_pmos w=6u l=0.5u ng=3 m=1",
             "xout_n Y T VSS VSS sg13_hv_nmos w=3u l=0.6u ng=2 m=1"]
    stick = build(lsup(tmp_path, LATCH + taper), "lsup_x1")
    names = {key: sorted(device.name for device in region["devices"]) for key, region in stick.regions.items()}
    assert names[("buffer_p", "hv")] == ["t_p"] and names[("buffer_n", "hv")] == ["t_n"]
    assert names[("pad_p", "hv")] == ["load_a", "load_b"]


def test_n_and_p_on_one_gate_but_other_drains_stay_in_the_latch(tmp_path):
    # the loads share no drain with an NMOS of their own gate, so no pair is a buffer
    stick = build(lsup(tmp_path, LATCH + ["xout_p Y Y_N IOVDD IOVDD sg13_hv_pmos w=6u l=0.5u ng=3 m=1",
                                          "xout_n Y Y_N VSS VSS sg13_hv_nmos w=3u l=0.6u ng=2 m=1"]), "lsup_x1")
    assert not any(band.startswith("buffer") for band, _ in stick.regions)


# a series stack keeps to one row

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stack_with_a_high_net_stays_on_the_pad_side(tmp_path, order):
    stack = ["xopen Y_N B OPEN VSS sg13_hv_nmos w=3u l=0.6u ng=2 m=1",
             "xpd_a OPEN A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1"]
    lines = LATCH[1:] + ["xb_n B A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"] + [stack[index] for index in order]
    stick = build(lsup(tmp_path, lines), "lsup_x1")
    names = {key: sorted(device.name for device in region["devices"]) for key, region in stick.regions.items()}
    assert names[("pad_n", "hv")] == ["open", "pd_a", "pd_b"]
    assert names[("core_n", "lv")] == ["b_n", "in_n"]


def test_stack_of_low_nets_stays_on_the_core_side(tmp_path):
    nand = ["xn_a M A S VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1",
            "xn_b S A_N VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1"]
    stick = build(lsup(tmp_path, LATCH + nand), "lsup_x1")
    names = {key: sorted(device.name for device in region["devices"]) for key, region in stick.regions.items()}
    assert names[("core_n", "lv")] == ["in_n", "n_a", "n_b"]
    assert names[("pad_n", "hv")] == ["pd_a", "pd_b"]


# the detector of the record stands in bands of its own

DETECTOR = [
    "xdrop_1 DROP_1 DROP_1 IOVDD IOVDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1",
    "xdrop_2 DROP_2 DROP_2 DROP_1 IOVDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1",
    "xsense_p VDD_OFF VDD DROP_2 IOVDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1",
    "xsense_n VDD_OFF VDD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1",
    "xclamp LATCH VDD_OFF VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1",
]


def test_detector_takes_bands_of_its_own(tmp_path):
    stick = build(lsup(tmp_path, LATCH + DETECTOR), "lsup_x1")
    names = {key: sorted(device.name for device in region["devices"]) for key, region in stick.regions.items()}
    assert names[("detector_p", "hv")] == ["drop_1", "drop_2", "sense_p"]
    assert names[("detector_n", "hv")] == ["clamp", "sense_n"]
    assert names[("pad_p", "hv")] == ["load_a", "load_b"] and names[("pad_n", "hv")] == ["pd_a", "pd_b"]
    assert stick.breaks(("detector_p", "hv")) == 0 and stick.breaks(("pad_p", "hv")) == 0
    assert "detector_n hv: 2 devices, 0 breaks" in describe(stick)


def test_detector_device_off_the_pad_side_refused(tmp_path):
    lines = LATCH + [line.replace("DROP_2 IOVDD", "DROP_2 VDD") if line.startswith("xsense_p") else line
                     for line in DETECTOR]
    with pytest.raises(StickError, match="sense_p: the detector stands in the pad-side bands, but the device belongs "
                                         "in core_p"):
        build(lsup(tmp_path, lines), "lsup_x1")
