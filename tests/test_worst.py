import math

import pytest

from benches import iddq, stress
from talshift.operating import Bench, OperatingError, quiescent_current, sequence_current

SEQUENCE = ["a0", "a1", "vdd_off_a0", "iovdd_off_a0", "iovdd_off_a1"]


def state(i_vdd=0.0, i_iovdd=0.0):
    return {"Y": 0.0, "I_VDD": i_vdd, "I_IOVDD": i_iovdd}


def sequence(**currents):
    found = {name: state() for name in SEQUENCE}
    found.update(currents)
    return found


# sequence current

@pytest.mark.parametrize("order", [SEQUENCE, SEQUENCE[::-1]])
def test_sequence_worst_of_unequal_states_in_both_orders(order):
    values = sequence(vdd_off_a0=state(i_iovdd=-3e-10), iovdd_off_a1=state(i_vdd=-5e-10))
    assert sequence_current({name: values[name] for name in order}, order) == pytest.approx(5e-10)


@pytest.mark.parametrize("first, second", [(2e-10, 7e-10), (7e-10, 2e-10)])
def test_sequence_worst_of_unequal_supplies_in_both_orders(first, second):
    values = sequence(iovdd_off_a0=state(i_vdd=-first, i_iovdd=second))
    assert sequence_current(values, SEQUENCE) == pytest.approx(7e-10)


def test_powered_states_do_not_count():
    values = sequence(a0=state(i_vdd=-2e-5), a1=state(i_iovdd=-3e-5), vdd_off_a0=state(i_iovdd=-4e-11))
    assert sequence_current(values, SEQUENCE) == pytest.approx(4e-11)


def test_forward_biased_junction_is_the_worst():
    # a forward-biased junction draws milliamps, which no leakage of another state may hide
    values = sequence(vdd_off_a0=state(i_iovdd=-8.7e-10), vdd_off_a1=state(i_vdd=2.4e-3, i_iovdd=-2.4e-3))
    names = SEQUENCE + ["vdd_off_a1"]
    assert sequence_current(values, names) == pytest.approx(2.4e-3)


@pytest.mark.parametrize("amperes", [0.999e-6, 1.001e-6])
def test_sequence_just_either_side_of_one_microampere(amperes):
    values = sequence(iovdd_off_a1=state(i_vdd=-amperes))
    assert sequence_current(values, SEQUENCE) == pytest.approx(amperes, rel=1e-12)


def test_missing_sequence_state_fails():
    values = sequence()
    del values["iovdd_off_a1"]
    with pytest.raises(OperatingError, match="state iovdd_off_a1 was not simulated"):
        sequence_current(values, SEQUENCE)


def test_missing_powered_state_fails():
    values = sequence()
    del values["a1"]
    with pytest.raises(OperatingError, match="state a1 was not simulated"):
        sequence_current(values, SEQUENCE)


def test_no_supply_off_state_fails():
    with pytest.raises(OperatingError, match="has a supply off"):
        sequence_current(sequence(), ["a0", "a1"])


@pytest.mark.parametrize("garbled", [math.nan, math.inf, -math.inf, None, "1e-9", True])
def test_garbled_sequence_current_fails(garbled):
    values = sequence(vdd_off_a0=state(i_vdd=garbled))
    with pytest.raises(OperatingError, match="I_VDD of state vdd_off_a0"):
        sequence_current(values, SEQUENCE)


def test_missing_sequence_current_fails():
    values = sequence(iovdd_off_a0={"Y": 0.0, "I_VDD": 1e-10})
    with pytest.raises(OperatingError, match="I_IOVDD of state iovdd_off_a0"):
        sequence_current(values, SEQUENCE)


# quiescent IOVDD current

@pytest.mark.parametrize("order", [("a0", "a1"), ("a1", "a0")])
def test_quiescent_worst_of_unequal_states_in_both_orders(order):
    values = {"a0": state(i_iovdd=-1.27e-10), "a1": state(i_iovdd=-3.8e-11)}
    assert quiescent_current({name: values[name] for name in order}, list(order)) == pytest.approx(1.27e-10)


def test_quiescent_leaves_vdd_out():
    values = {"a0": state(i_vdd=-5e-6, i_iovdd=-1e-10), "a1": state(i_vdd=-4e-6, i_iovdd=2e-10)}
    assert quiescent_current(values, ["a0", "a1"]) == pytest.approx(2e-10)


@pytest.mark.parametrize("amperes", [0.999e-6, 1.001e-6])
def test_quiescent_just_either_side_of_one_microampere(amperes):
    values = {"a0": state(i_iovdd=-amperes), "a1": state(i_iovdd=-1e-10)}
    assert quiescent_current(values, ["a0", "a1"]) == pytest.approx(amperes, rel=1e-12)


def test_missing_input_state_fails():
    with pytest.raises(OperatingError, match="state a1 was not simulated"):
        quiescent_current({"a0": state()}, ["a0", "a1"])


@pytest.mark.parametrize("garbled", [math.nan, math.inf, None])
def test_garbled_quiescent_current_fails(garbled):
    with pytest.raises(OperatingError, match="I_IOVDD of state a1"):
        quiescent_current({"a0": state(), "a1": state(i_iovdd=garbled)}, ["a0", "a1"])


def test_no_input_state_fails():
    with pytest.raises(OperatingError):
        quiescent_current({"a0": state()}, [])


# printed lines of the benches

def environment():
    return Bench("header.spice", "cell.spice", "run", 1.2, 3.3)


@pytest.fixture(autouse=True)
def quiet_off_state(monkeypatch):
    """The off-state transients of a latched cell, settled at a picoampere unless a test says otherwise."""
    monkeypatch.setattr(stress.off_state, "run", lambda *arguments: ({"iovdd_ramp_10us": (1e-12, 0.0)}, 0.0))


def stand_in(values):
    """The operating-point runner, giving the states asked for that values holds."""
    return lambda header, netlist, cell, states, folder, held=None: (
        [], {name: values[name] for name in states if name in values})


@pytest.mark.parametrize("amperes, printed", [(0.999e-6, "0.999"), (1.001e-6, "1.001"), (2.4e-3, "2400")])
def test_stress_bench_prints_the_sequence_current(monkeypatch, capsys, amperes, printed):
    values = sequence(iovdd_off_a0=state(i_vdd=-amperes), a0=state(i_vdd=-5e-3))
    monkeypatch.setattr(stress, "bench_environment", environment)
    monkeypatch.setattr(stress, "run", stand_in(values))
    stress.main(["lsup_x1"])
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["lv_worst_v = 0.0000", "hv_gate_worst_v = 0.0000", f"sequence_current_ua = {printed}"]


def test_stress_bench_fails_on_a_missing_state(monkeypatch, capsys):
    values = sequence()
    del values["vdd_off_a0"]
    monkeypatch.setattr(stress, "bench_environment", environment)
    monkeypatch.setattr(stress, "run", stand_in(values))
    with pytest.raises(SystemExit, match="stress bench of lsup_x1: state vdd_off_a0 was not simulated"):
        stress.main(["lsup_x1"])
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("amperes, printed", [(0.999e-6, "0.999"), (1.001e-6, "1.001")])
def test_iddq_bench_prints_the_quiescent_current(monkeypatch, capsys, amperes, printed):
    values = {"a0": state(i_iovdd=-1e-10), "a1": state(i_vdd=-4e-6, i_iovdd=-amperes)}
    monkeypatch.setattr(iddq, "bench_environment", environment)
    monkeypatch.setattr(iddq, "run", lambda *arguments: ([], values))
    iddq.main(["lsup_x1"])
    assert capsys.readouterr().out.splitlines() == [f"iovdd_quiescent_ua = {printed}"]


def test_iddq_bench_fails_on_a_garbled_current(monkeypatch, capsys):
    values = {"a0": state(i_iovdd=math.nan), "a1": state()}
    monkeypatch.setattr(iddq, "bench_environment", environment)
    monkeypatch.setattr(iddq, "run", lambda *arguments: ([], values))
    with pytest.raises(SystemExit, match="iddq bench of lsup_x1: I_IOVDD of state a0 is nan"):
        iddq.main(["lsup_x1"])
    assert capsys.readouterr().out == ""


def test_vdd_off_state_starts_from_each_powered_state(monkeypatch):
    values = sequence()
    values["a0"] = dict(values["a0"], y_n=3.3, latch=0.0, A=0.0)
    values["a1"] = dict(values["a1"], y_n=0.0, latch=3.3, A=1.2)
    asked = []

    def run(header, netlist, cell, states, folder, held=None):
        asked.append((sorted(states), held))
        return [], {name: values[name] for name in states}

    monkeypatch.setattr(stress, "bench_environment", environment)
    monkeypatch.setattr(stress, "run", run)
    stress.main(["lsup_x1"])
    assert (["vdd_off_a0"], {"y_n": 3.3, "latch": 0.0}) in asked
    assert (["vdd_off_a0"], {"y_n": 0.0, "latch": 3.3}) in asked
    assert all(held is None for states, held in asked if "a0" in states)


@pytest.mark.parametrize("high, low", [(-2.9e-4, -1e-12), (-1e-12, -2.9e-4)])
def test_vdd_off_current_is_the_worse_start(monkeypatch, capsys, high, low):
    def run(header, netlist, cell, states, folder, held=None):
        if list(states) == ["vdd_off_a0"]:
            return [], {"vdd_off_a0": state(i_iovdd=high if held["latch"] > 1 else low)}
        return [], {name: dict(sequence()[name], latch=3.3 if name == "a1" else 0.0) for name in states}

    monkeypatch.setattr(stress, "bench_environment", environment)
    monkeypatch.setattr(stress, "run", run)
    stress.main(["lsup_x1"])
    assert capsys.readouterr().out.splitlines()[-1] == "sequence_current_ua = 290"


@pytest.mark.parametrize("settled, printed", [(0.999e-6, "0.999"), (1.001e-6, "1.001")])
def test_off_state_transient_counts_in_the_sequence_current(monkeypatch, capsys, settled, printed):
    results = {"iovdd_ramp_10us": (settled, 3.3), "vdd_fall_a1_1000us": (2e-12, 0.0)}
    monkeypatch.setattr(stress, "bench_environment", environment)
    monkeypatch.setattr(stress, "run", stand_in(sequence(iovdd_off_a1=state(i_vdd=-4e-10))))
    monkeypatch.setattr(stress.off_state, "run", lambda *arguments: (results, 0.0))
    stress.main(["lsup_x1"])
    assert capsys.readouterr().out.splitlines()[-1] == f"sequence_current_ua = {printed}"


def test_off_state_transients_run_on_the_powered_states(monkeypatch):
    asked = []

    def off_run(cell, header, netlist, vdd, vddio, held, folder):
        asked.append((cell, sorted(held)))
        return {"iovdd_ramp_10us": (1e-12, 0.0)}, 0.0

    monkeypatch.setattr(stress, "bench_environment", environment)
    monkeypatch.setattr(stress, "run", stand_in(sequence()))
    monkeypatch.setattr(stress.off_state, "run", off_run)
    stress.main(["lsup_x1"])
    assert asked == [("lsup_x1", ["a0", "a1"])]


def test_failed_off_state_transient_fails_the_bench(monkeypatch, capsys):
    def off_run(*arguments):
        raise stress.OffStateError("off-state deck of lsup_x1 after 10 us ramps: no value for iovdd_ramp_vdd_max")

    monkeypatch.setattr(stress, "bench_environment", environment)
    monkeypatch.setattr(stress, "run", stand_in(sequence()))
    monkeypatch.setattr(stress.off_state, "run", off_run)
    with pytest.raises(SystemExit, match="no value for iovdd_ramp_vdd_max"):
        stress.main(["lsup_x1"])
    assert capsys.readouterr().out == ""


def test_lsdn_runs_no_off_state_transient(monkeypatch):
    monkeypatch.setattr(stress, "bench_environment", environment)
    monkeypatch.setattr(stress, "run", stand_in(sequence(vdd_off_a1=state())))
    monkeypatch.setattr(stress.off_state, "run", lambda *arguments: pytest.fail("lsdn_x1 has no latch"))
    stress.main(["lsdn_x1"])


# a cell that POC holds

POC_SEQUENCE = ["a0_en0", "a0_en1", "a1_en0", "a1_en1", "poc_a0", "poc_a1", "iovdd_off_a0", "iovdd_off_a1",
                "vdd_off_poc", "vdd_off_a0_en0"]


def poc_sequence(**currents):
    found = {name: state() for name in POC_SEQUENCE}
    found.update(currents)
    return found


def test_iddq_states_of_a_cell_that_poc_holds():
    found = iddq.input_states("lsup_en_x1", 1.2, 3.3)
    assert found == {"a0_en0": {"A": 0.0, "EN": 0.0, "VDD": 1.2, "IOVDD": 3.3},
                     "a0_en1": {"A": 0.0, "EN": 1.2, "VDD": 1.2, "IOVDD": 3.3},
                     "a1_en0": {"A": 1.2, "EN": 0.0, "VDD": 1.2, "IOVDD": 3.3},
                     "a1_en1": {"A": 1.2, "EN": 1.2, "VDD": 1.2, "IOVDD": 3.3}}


def test_iddq_states_of_the_other_shifters_are_unchanged():
    assert iddq.input_states("lsup_x1", 1.2, 3.3) == {"a0": {"A": 0.0, "VDD": 1.2, "IOVDD": 3.3},
                                                      "a1": {"A": 1.2, "VDD": 1.2, "IOVDD": 3.3}}
    assert iddq.input_states("lsdn_x4", 1.2, 3.3)["a1"]["A"] == 3.3


@pytest.mark.parametrize("worst", ["a0_en1", "a1_en0"])
def test_iddq_bench_takes_the_worst_of_four_input_states(monkeypatch, capsys, worst):
    values = {name: state(i_iovdd=-1e-10) for name in ("a0_en0", "a0_en1", "a1_en0", "a1_en1")}
    values[worst] = state(i_iovdd=-1.001e-6)
    asked = []
    monkeypatch.setattr(iddq, "bench_environment", environment)
    monkeypatch.setattr(iddq, "run", lambda header, netlist, cell, states, folder: asked.append(states) or ([], values))
    iddq.main(["lsup_en_x1"])
    assert list(asked[0]) == list(values)
    assert capsys.readouterr().out.splitlines() == ["iovdd_quiescent_ua = 1.001"]


def test_vdd_off_with_poc_high_has_no_starting_point():
    poc = stress.states("lsup_en_x1", 1.2, 3.3)
    plain = stress.states("lsup_x1", 1.2, 3.3)
    assert stress.seeds("lsup_en_x1", "vdd_off_poc", poc["vdd_off_poc"], poc) == [None]
    assert stress.seeds("lsup_en_x1", "vdd_off_a0_en0", poc["vdd_off_a0_en0"], poc) == ["a0_en0"]
    assert stress.seeds("lsup_x1", "vdd_off_a0", plain["vdd_off_a0"], plain) == ["a0", "a1"]
    assert stress.seeds("lsup_x1", "iovdd_off_a0", plain["iovdd_off_a0"], plain) == [None]


def test_vdd_off_state_without_a_powered_state_fails():
    plain = {"vdd_off_a0": {"A": 0.0, "VDD": 0.0, "IOVDD": 3.3}}
    with pytest.raises(stress.OperatingError, match="no powered state starts vdd_off_a0"):
        stress.seeds("lsup_x1", "vdd_off_a0", plain["vdd_off_a0"], plain)


def test_poc_states_run_in_three_decks(monkeypatch):
    values = poc_sequence()
    values["a0_en0"] = dict(values["a0_en0"], Y_N=3.3, LATCH=0.0, A=0.0, EN=0.0)
    asked = []

    def run(header, netlist, cell, states, folder, held=None):
        asked.append((list(states), held))
        return [], {name: values[name] for name in states}

    monkeypatch.setattr(stress, "bench_environment", environment)
    monkeypatch.setattr(stress, "run", run)
    stress.main(["lsup_en_x1"])
    assert asked == [(POC_SEQUENCE[:8], None), (["vdd_off_poc"], None),
                     (["vdd_off_a0_en0"], {"Y_N": 3.3, "LATCH": 0.0})]


@pytest.mark.parametrize("name, supply", [("vdd_off_poc", "i_iovdd"), ("vdd_off_a0_en0", "i_iovdd"),
                                          ("iovdd_off_a1", "i_vdd")])
def test_poc_sequence_current_takes_every_supply_off_state(monkeypatch, capsys, name, supply):
    values = poc_sequence(poc_a0=state(i_iovdd=-5e-3), a1_en1=state(i_vdd=-4e-3))
    values[name] = state(**{supply: -1.001e-6})
    monkeypatch.setattr(stress, "bench_environment", environment)
    monkeypatch.setattr(stress, "run", stand_in(values))
    stress.main(["lsup_en_x1"])
    assert capsys.readouterr().out.splitlines()[-1] == "sequence_current_ua = 1.001"


def test_poc_vdd_off_state_without_its_powered_state_fails(monkeypatch, capsys):
    values = poc_sequence()
    del values["a0_en0"]
    monkeypatch.setattr(stress, "bench_environment", environment)
    monkeypatch.setattr(stress, "run", stand_in(values))
    with pytest.raises(SystemExit, match="state a0_en0 was not simulated"):
        stress.main(["lsup_en_x1"])
    assert capsys.readouterr().out == ""
