import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import clamp as bench_module
from benches.clamp import CLAMPS, HOLDS, clamp, figures, poc_states, rail, simulate, states
from talshift.cells import CELLS, Cell
from talshift.operating import Bench, OperatingError

ROOT = Path(__file__).resolve().parents[1]


def state(y, i_vdd=0.0, i_iovdd=0.0):
    return {"Y": y, "I_VDD": i_vdd, "I_IOVDD": i_iovdd}


def test_states_hold_iso_and_sweep_a():
    levels = states(1.2, 3.3)
    assert [values["A"] for values in levels.values()] == [0.0, 0.6, 1.2]
    assert all(values["ISO"] == 1.2 and values["IOVDD"] == 3.3 for values in levels.values())


def test_clamp_values_are_low_and_high():
    assert CLAMPS == {"iso_lo_x1": 0.0, "iso_hi_x1": 1.0}


def test_a_function_that_follows_a_under_iso_fails(monkeypatch):
    monkeypatch.setitem(CELLS, "iso_xor", Cell("gate", {"A": "INPUT", "ISO": "INPUT", "Y": "OUTPUT"},
                                               function="A & !ISO | !A & ISO"))
    with pytest.raises(OperatingError, match="follows A while ISO is asserted"):
        clamp("iso_xor")


@pytest.mark.parametrize("order", [("a0", "a1"), ("a1", "a0")])
def test_worst_level_and_current_in_either_order(order):
    values = {"a0": state(0.01, i_vdd=-2e-9), "a1": state(0.13, i_iovdd=5e-7)}
    error, current = figures({name: values[name] for name in order}, 0.0, 1.2)
    assert error == pytest.approx(0.13 / 1.2)
    assert current == pytest.approx(0.5)


def test_high_clamp_measures_distance_below_vdd():
    error, _ = figures({"a0": state(1.08), "a1": state(1.2)}, 1.0, 1.2)
    assert error == pytest.approx(0.1)


def test_sign_of_current_does_not_hide_it():
    _, current = figures({"a0": state(0.0, i_vdd=-1.2e-6)}, 0.0, 1.2)
    assert current == pytest.approx(1.2)


def test_missing_output_fails():
    with pytest.raises(OperatingError, match="no Y"):
        figures({"a0": {"I_VDD": 0.0, "I_IOVDD": 0.0}}, 0.0, 1.2)


def test_no_states_fail():
    with pytest.raises(OperatingError):
        figures({}, 0.0, 1.2)


def test_bench_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "benches/clamp.py", "iso_lo_x1"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_bench_refuses_an_unknown_cell():
    result = subprocess.run([sys.executable, "benches/clamp.py", "lsup_x1"], cwd=ROOT,
                            env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert result.returncode != 0


# a cell that POC holds, on the IOVDD rail

def test_poc_holds_lsup_en_low_on_iovdd():
    assert HOLDS == {"lsup_en_x1": 0.0}
    assert rail("lsup_en_x1", 1.2, 3.3) == 3.3
    assert rail("iso_lo_x1", 1.2, 3.3) == rail("iso_hi_x1", 1.2, 3.3) == 1.2


def test_poc_states_float_the_inputs_only_with_vdd_off():
    on = {"VDD": 1.2, "IOVDD": 3.3}
    assert poc_states(1.2, 3.3) == {
        "vdd_off_poc": {"A": None, "EN": None, "POC": 3.3, "VDD": 0.0, "IOVDD": 3.3},
        "poc_a0": {"A": 0.0, "EN": 1.2, "POC": 3.3} | on, "poc_a1": {"A": 1.2, "EN": 1.2, "POC": 3.3} | on,
        "a0_en0": {"A": 0.0, "EN": 0.0, "POC": 0.0} | on, "a1_en0": {"A": 1.2, "EN": 0.0, "POC": 0.0} | on,
    }


@pytest.mark.parametrize("order", [("vdd_off_poc", "poc_a1"), ("poc_a1", "vdd_off_poc")])
def test_iovdd_rail_worst_level_and_current_in_either_order(order):
    values = {"vdd_off_poc": state(0.05, i_iovdd=-3e-7), "poc_a1": state(0.2, i_vdd=-2e-9, i_iovdd=-4e-8)}
    error, current = figures({name: values[name] for name in order}, 0.0, 3.3)
    assert error == pytest.approx(0.2 / 3.3)
    assert current == pytest.approx(0.3)


@pytest.mark.parametrize("y, past", [(0.3301, True), (0.3299, False)])
def test_iovdd_rail_level_either_side_of_a_tenth(y, past):
    error, _ = figures({"a0_en0": state(0.0), "a1_en0": state(y)}, 0.0, 3.3)
    assert (error > 0.1) is past
    assert error == pytest.approx(y / 3.3)


def test_high_hold_on_iovdd_measures_distance_below_iovdd():
    error, _ = figures({"poc_a0": state(2.97), "poc_a1": state(3.3)}, 1.0, 3.3)
    assert error == pytest.approx(0.1)


def test_missing_supply_current_fails():
    with pytest.raises(OperatingError, match="state vdd_off_poc has no I_IOVDD"):
        figures({"vdd_off_poc": {"Y": 0.0, "I_VDD": 0.0}}, 0.0, 3.3)


@pytest.mark.parametrize("name", ["Y", "I_VDD", "I_IOVDD"])
@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), None, "0.1", True])
def test_garbled_value_fails(name, garbled):
    values = {"poc_a0": state(0.0), "poc_a1": state(0.01)}
    values["poc_a1"][name] = garbled
    with pytest.raises(OperatingError, match=f"{name} of state poc_a1"):
        figures(values, 0.0, 3.3)


def bench():
    return Bench("header.spice", "cell.spice", "run", 1.2, 3.3)


def test_floating_states_run_in_a_deck_of_their_own(monkeypatch):
    asked = []

    def run(header, netlist, cell, group, folder):
        asked.append((list(group), str(folder)))
        return [], {name: state(0.0) for name in group}

    monkeypatch.setattr(bench_module, "run", run)
    found = simulate(bench(), "lsup_en_x1", poc_states(1.2, 3.3))
    assert asked == [(["vdd_off_poc"], "run/floating_a_en"), (["poc_a0", "poc_a1", "a0_en0", "a1_en0"], "run")]
    assert sorted(found) == sorted(poc_states(1.2, 3.3))


def test_a_state_that_the_run_leaves_out_fails(monkeypatch):
    monkeypatch.setattr(bench_module, "run", lambda header, netlist, cell, group, folder: (
        [], {name: state(0.0) for name in group if name != "poc_a1"}))
    with pytest.raises(OperatingError, match="state poc_a1 was not simulated"):
        simulate(bench(), "lsup_en_x1", poc_states(1.2, 3.3))


@pytest.mark.parametrize("y, printed", [(0.3301, "0.10003"), (0.3299, "0.0999697")])
def test_lsup_en_bench_prints_its_share_of_iovdd(monkeypatch, capsys, y, printed):
    values = {name: state(0.0, i_iovdd=-2e-10) for name in poc_states(1.2, 3.3)}
    values["vdd_off_poc"] = state(y, i_vdd=-1.001e-6)
    monkeypatch.setattr(bench_module, "bench_environment", bench)
    monkeypatch.setattr(bench_module, "run", lambda header, netlist, cell, group, folder: (
        [], {name: values[name] for name in group}))
    bench_module.main(["lsup_en_x1"])
    assert capsys.readouterr().out.splitlines() == [f"y_error_frac = {printed}", "supply_current_ua = 1.001"]


def test_bench_takes_lsup_en_without_signoff_environment_and_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "benches/clamp.py", "lsup_en_x1"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
