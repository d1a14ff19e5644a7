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
    assert ports == ["A", "Y", "IOVDD", "VDD", "VSS", "POC"]
    assert {device.oxide for device in found} == {"lv", "hv"}


def test_garbled_and_missing_netlists(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt lsup_x1 A Y IOVDD VDD VSS POC\nx1 a b c sg13_lv_nmos w=1u\n.ends\n")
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
