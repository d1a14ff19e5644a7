from pathlib import Path

import pytest

from talshift.operating import Device, OperatingError, bench_environment, deck, read_devices, stress
from talshift.printed import printed_values

ROOT = Path(__file__).resolve().parents[1]


def devices():
    return [Device("xlv", "d", "g", "s", "b", "sg13_lv_nmos"), Device("xhv", "hd", "hg", "hs", "hb", "sg13_hv_pmos")]


def nets(lv_gate=0.0, hv_gate=0.0):
    return {"d": 0.0, "g": lv_gate, "s": 0.0, "b": 0.0, "hd": 0.0, "hg": hv_gate, "hs": 0.0, "hb": 0.0}


@pytest.mark.parametrize("volts, over", [(1.651, 1), (1.649, 0)])
def test_lv_limit_one_millivolt_either_side(volts, over):
    lv_worst, _, found = stress(devices(), {"a0": nets(lv_gate=volts)})
    assert lv_worst == pytest.approx(volts)
    assert len([line for line in found if "(lv)" in line]) == 3 * over


@pytest.mark.parametrize("volts, over", [(3.301, 2), (3.299, 0)])
def test_hv_gate_limit_one_millivolt_either_side(volts, over):
    _, hv_worst, found = stress(devices(), {"a0": nets(hv_gate=volts)})
    assert hv_worst == pytest.approx(volts)
    assert len(found) == over


def test_hv_drain_to_source_is_not_a_gate_stress():
    values = nets(hv_gate=1.8)
    values["hd"] = 3.6
    _, hv_worst, found = stress(devices(), {"a0": values})
    assert hv_worst == pytest.approx(1.8)
    assert found == []


@pytest.mark.parametrize("order", [("a0", "a1"), ("a1", "a0")])
def test_worst_of_unequal_states_in_both_orders(order):
    states = {"a0": nets(lv_gate=1.2, hv_gate=3.0), "a1": nets(lv_gate=1.4, hv_gate=2.0)}
    lv_worst, hv_worst, _ = stress(devices(), {name: states[name] for name in order})
    assert (lv_worst, hv_worst) == (pytest.approx(1.4), pytest.approx(3.0))


def test_read_devices_of_the_extracted_netlist():
    ports, found = read_devices(ROOT / "build/extracted/lsup_x1.spice", "lsup_x1")
    assert ports == ["A", "Y", "IOVDD", "VDD", "VSS"]
    assert {device.oxide for device in found} == {"lv", "hv"}


def test_garbled_and_missing_netlists(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt lsup_x1 A Y IOVDD VDD VSS\nx1 a b c sg13_lv_nmos w=1u\n.ends\n")
    with pytest.raises(OperatingError, match="cannot read device x1"):
        read_devices(path, "lsup_x1")
    with pytest.raises(OperatingError, match="not found"):
        read_devices(tmp_path / "none.spice", "lsup_x1")
    with pytest.raises(OperatingError, match="no .subckt lsdn_x1"):
        read_devices(path, "lsdn_x1")


def read_values(text, expected, where):
    return printed_values(text, expected, where, OperatingError, shown=4)


@pytest.mark.parametrize("text, problem", [
    ("a0_v_y = 1.0\n", "no value for a0_i_vdd"),
    ("a0_v_y = 1.0\na0_i_vdd = nan\na0_i_iovdd = 0\n", "not a number"),
    ("a0_v_y = 1.0\na0_v_y = 1.0\na0_i_vdd = 0\na0_i_iovdd = 0\n", "printed twice"),
])
def test_missing_garbled_or_repeated_values(text, problem):
    with pytest.raises(OperatingError, match=problem):
        read_values(text, ["a0_v_y", "a0_i_vdd", "a0_i_iovdd"], "deck")


def test_sequence_states_follow_the_input_rail():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    from stress import states
    up = states("lsup_x1", 1.2, 3.3)
    down = states("lsdn_x1", 1.2, 3.3)
    assert up["a1"]["A"] == 1.2 and down["a1"]["A"] == 3.3
    assert "iovdd_off_a1" in up and "vdd_off_a1" not in up
    assert "vdd_off_a1" in down and "iovdd_off_a1" not in down
    assert all(values["A"] == 0.0 for name, values in down.items() if name.startswith("iovdd_off"))


BENCH = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cell.spice", "SIGNOFF_DIR": "run",
         "SIGNOFF_VDD": "1.08", "SIGNOFF_VDDIO": "3.6"}


def test_bench_environment_reads_the_corner(monkeypatch):
    for name, value in BENCH.items():
        monkeypatch.setenv(name, value)
    bench = bench_environment()
    assert (bench.header, bench.netlist, bench.folder) == ("header.spice", "cell.spice", "run")
    assert (bench.vdd, bench.vddio) == (1.08, 3.6)


@pytest.mark.parametrize("missing", sorted(BENCH))
def test_bench_environment_missing_name_fails(monkeypatch, missing):
    for name, value in BENCH.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(OperatingError, match=missing):
        bench_environment()


def test_bench_environment_garbled_supply_fails(monkeypatch):
    for name, value in BENCH.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDDIO", "3.6V")
    with pytest.raises(ValueError):
        bench_environment()


@pytest.mark.parametrize("extra", [{"a1": {"A": 1.2, "ISO": 1.2, "VDD": 1.2}}, {"a1": {"A": 1.2}}])
def test_states_that_drive_other_ports_fail(extra):
    states = {"a0": {"A": 0.0, "VDD": 1.2}} | extra
    with pytest.raises(OperatingError, match="state a1 drives"):
        deck("* header", "cell.spice", "cell", ["A", "Y", "VDD", "VSS"], devices(), states)


def test_every_driven_port_is_altered_in_each_state():
    states = {"a0": {"A": 0.0, "ISO": 1.2}, "a1": {"A": 1.2, "ISO": 1.2}}
    text, _, _ = deck("* header", "cell.spice", "cell", ["A", "ISO", "Y"], devices(), states)
    assert text.count("alter va dc=") == 2 and text.count("alter viso dc=") == 2


# driven POC and floating ports

CELL_PORTS = ["A", "EN", "Y", "IOVDD", "VDD", "VSS", "POC"]


def test_deck_of_a_cell_without_poc_states_is_unchanged():
    states = {"a0": {"A": 0.0, "VDD": 1.2, "IOVDD": 3.3}, "iovdd_off_a1": {"A": 1.2, "VDD": 1.2, "IOVDD": 0.0}}
    text, _, _ = deck("* header", "/cases/lsup_x1.spice", "lsup_x1", ["A", "Y", "IOVDD", "VDD", "VSS", "POC"],
                      devices(), states, held={"hg": 3.3, "d": 0.0})
    assert text == (ROOT / "tests/cases/operating_lsup_x1.sp").read_text()


def test_a_state_that_names_poc_drives_it():
    states = {"a0": {"A": 0.0, "EN": 1.2, "POC": 0.0, "VDD": 1.2, "IOVDD": 3.3},
              "poc_a0": {"A": 0.0, "EN": 1.2, "POC": 3.3, "VDD": 1.2, "IOVDD": 3.3}}
    text, _, _ = deck("* header", "cell.spice", "cell", CELL_PORTS, devices(), states)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("vpoc ")] == ["vpoc poc 0 0"]
    assert [line for line in lines if line.startswith("alter vpoc")] == ["alter vpoc dc=0", "alter vpoc dc=3.3"]


def test_poc_high_in_the_first_state_replaces_the_fixed_source():
    states = {"poc": {"A": 0.0, "POC": 3.3, "VDD": 1.2, "IOVDD": 3.3}}
    lines = deck("* header", "cell.spice", "cell", CELL_PORTS, devices(), states)[0].splitlines()
    assert [line for line in lines if line.startswith("vpoc ")] == ["vpoc poc 0 3.3"]


def test_a_floating_port_has_only_a_resistor():
    states = {"vdd_off_poc": {"A": None, "EN": None, "POC": 3.3, "VDD": 0.0, "IOVDD": 3.3}}
    text, expected, _ = deck("* header", "cell.spice", "cell", CELL_PORTS, devices(), states)
    lines = text.splitlines()
    assert "rfloat_a a 0 1T" in lines and "rfloat_en en 0 1T" in lines
    assert not [line for line in lines if line.startswith(("va ", "ven ", "alter va ", "alter ven "))]
    assert [line for line in lines if line.startswith("alter ")] == [
        "alter vpoc dc=3.3", "alter vvdd dc=0", "alter viovdd dc=3.3"]
    assert "vdd_off_poc_i_vdd" in expected


@pytest.mark.parametrize("order", [("floating", "driven"), ("driven", "floating")])
def test_states_that_float_different_ports_fail(order):
    levels = {"floating": {"A": None, "VDD": 0.0, "IOVDD": 3.3}, "driven": {"A": 0.0, "VDD": 1.2, "IOVDD": 3.3}}
    states = {name: levels[name] for name in order}
    with pytest.raises(OperatingError, match=f"state {order[1]} floats"):
        deck("* header", "cell.spice", "cell", CELL_PORTS, devices(), states)


def test_a_floating_supply_fails():
    with pytest.raises(OperatingError, match="VDD cannot float"):
        deck("* header", "cell.spice", "cell", CELL_PORTS, devices(), {"a0": {"A": 0.0, "VDD": None, "IOVDD": 3.3}})


def test_sequence_states_of_the_cells_without_poc_are_unchanged():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    from stress import states
    up = {"a0": {"A": 0.0, "VDD": 1.2, "IOVDD": 3.3}, "a1": {"A": 1.2, "VDD": 1.2, "IOVDD": 3.3},
          "vdd_off_a0": {"A": 0.0, "VDD": 0.0, "IOVDD": 3.3}, "iovdd_off_a0": {"A": 0.0, "VDD": 1.2, "IOVDD": 0.0},
          "iovdd_off_a1": {"A": 1.2, "VDD": 1.2, "IOVDD": 0.0}}
    down = {"a0": {"A": 0.0, "VDD": 1.2, "IOVDD": 3.3}, "a1": {"A": 3.3, "VDD": 1.2, "IOVDD": 3.3},
            "vdd_off_a0": {"A": 0.0, "VDD": 0.0, "IOVDD": 3.3}, "iovdd_off_a0": {"A": 0.0, "VDD": 1.2, "IOVDD": 0.0},
            "vdd_off_a1": {"A": 3.3, "VDD": 0.0, "IOVDD": 3.3}}
    for cell, expected in (("lsup_x1", up), ("lsup_x4", up), ("lsdn_x1", down), ("lsdn_x4", down)):
        found = states(cell, 1.2, 3.3)
        assert found == expected and list(found) == list(expected)


def test_sequence_states_of_a_cell_that_poc_holds():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    from stress import states
    found = states("lsup_en_x1", 1.2, 3.3)
    on = {"VDD": 1.2, "IOVDD": 3.3}
    assert found == {
        "a0_en0": {"A": 0.0, "EN": 0.0, "POC": 0.0} | on, "a0_en1": {"A": 0.0, "EN": 1.2, "POC": 0.0} | on,
        "a1_en0": {"A": 1.2, "EN": 0.0, "POC": 0.0} | on, "a1_en1": {"A": 1.2, "EN": 1.2, "POC": 0.0} | on,
        "poc_a0": {"A": 0.0, "EN": 1.2, "POC": 3.3} | on, "poc_a1": {"A": 1.2, "EN": 1.2, "POC": 3.3} | on,
        "iovdd_off_a0": {"A": 0.0, "EN": 1.2, "POC": 0.0, "VDD": 1.2, "IOVDD": 0.0},
        "iovdd_off_a1": {"A": 1.2, "EN": 1.2, "POC": 0.0, "VDD": 1.2, "IOVDD": 0.0},
        "vdd_off_poc": {"A": None, "EN": None, "POC": 3.3, "VDD": 0.0, "IOVDD": 3.3},
        "vdd_off_a0_en0": {"A": 0.0, "EN": 0.0, "POC": 0.0, "VDD": 0.0, "IOVDD": 3.3},
    }
    assert [name for name in found if "_off_" in name] == [
        "iovdd_off_a0", "iovdd_off_a1", "vdd_off_poc", "vdd_off_a0_en0"]


def test_transient_op_fallback_fails(tmp_path, monkeypatch):
    from talshift import operating, spice

    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "lsup_x1.spice"
    netlist.write_text(".subckt lsup_x1 A Y VDD VSS\nxn Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")

    def fallback(text, expected, **options):
        values = {name: 0.0 for name in expected}
        return spice.Result(values, "Note: Transient op started\nNote: Transient op finished successfully\n", 0.1)

    monkeypatch.setattr(operating.spice, "run", fallback)
    with pytest.raises(OperatingError, match="fell back to its transient op"):
        operating.run(header, netlist, "lsup_x1", {"a0": {"A": 0.0, "VDD": 1.2}}, tmp_path)
