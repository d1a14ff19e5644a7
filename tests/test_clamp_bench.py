import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches.clamp import CLAMPS, clamp, figures, states
from talshift.cells import CELLS, Cell
from talshift.operating import OperatingError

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
