import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from talshift import spice
from talshift.characterise import Corner, corner_header
from talshift.sequence import (CASES, POINTS_PER_RAMP, RAMP_US, SequenceError, check_cell, deck, figures, plan,
                               printed, run)

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests/cases"
SCHEMATIC = ROOT / "build/cells/lsup_en_x1.spice"
TYP = Corner("typ_1p2V_3p3V_25C", "tt", 1.2, 25.0, 3.3)
# the limits proposed for sign-off
GLITCH_LIMIT = 0.1
IOVDD_PEAK_LIMIT_UA = 100.0
VDD_PEAK_LIMIT_UA = 1.0


def values(order, y_max=0.0, ends=None, currents=None):
    """A full set of measurements: Y low where it must be, a1_en1 high at the end, every current 0 unless
    given as {(case, ramp, supply, kind): amperes}."""
    found = {}
    for case in CASES:
        if case != "a1_en1" or order == "iovdd_first":
            found[f"{case}_y_max"] = y_max
        found[f"{case}_y_end"] = 3.3 if case == "a1_en1" else 0.0
        for ramp in ("iovdd", "vdd"):
            for supply in ("iovdd", "vdd"):
                for kind in ("max", "min"):
                    found[f"{case}_{ramp}_ramp_{supply}_{kind}"] = 0.0
    found.update(ends or {})
    for (case, ramp, supply, kind), amperes in (currents or {}).items():
        found[f"{case}_{ramp}_ramp_{supply}_{kind}"] = amperes
    return found


# timing

def test_iovdd_first_raises_poc_with_iovdd_and_drops_it_after_vdd():
    times = plan("iovdd_first")
    assert times.starts["iovdd"] < times.starts["vdd"]
    assert times.poc[2] == (times.starts["iovdd"] + RAMP_US, 1.0)
    assert times.poc_falls >= times.starts["vdd"] + RAMP_US
    assert times.poc[-1][1] == 0.0 and times.poc[-1][0] < times.end


def test_vdd_first_keeps_poc_low():
    times = plan("vdd_first")
    assert times.starts["vdd"] < times.starts["iovdd"]
    assert times.poc is None and times.poc_falls is None


def test_unknown_order_fails():
    with pytest.raises(SequenceError, match="the orders are"):
        plan("both_at_once")


def test_deck_limits_its_step_by_a_count_of_points_per_ramp():
    text, expected = deck("iovdd_first", "lsup_en_x1", "* no models", SCHEMATIC, 1.2, 3.3)
    control = text.split(".control\n")[1].splitlines()
    assert control[0] == "set num_threads=1"
    step, stop, start, ceiling = control[1].split()[1:]
    assert step == ceiling == f"{RAMP_US / POINTS_PER_RAMP:g}u"
    assert len(expected) == len(set(expected)) == 3 * 10


def test_deck_ties_inputs_at_vdd_to_the_cell_vdd_and_loads_y():
    text, _ = deck("vdd_first", "lsup_en_x1", "* no models", SCHEMATIC, 1.2, 3.3)
    assert "xdut_a1_en0 vdd_a1_en0 0 y_a1_en0 iovdd_a1_en0 vdd_a1_en0 0 poc lsup_en_x1" in text
    assert "xdut_a0_en1 0 vdd_a0_en1 y_a0_en1 iovdd_a0_en1 vdd_a0_en1 0 poc lsup_en_x1" in text
    assert "cpad_a1_en1 y_a1_en1 0 10p" in text
    assert "vpoc poc 0 0\n" in text
    assert "a1_en1_y_max" not in text


# reduction

@pytest.mark.parametrize("order", ["iovdd_first", "vdd_first"])
@pytest.mark.parametrize("larger", ["a0_en1", "a1_en0"])
def test_glitch_and_peaks_take_the_larger_case_either_way(order, larger):
    smaller = "a1_en0" if larger == "a0_en1" else "a0_en1"
    found = values(order, currents={(larger, "iovdd", "iovdd", "min"): -7e-6, (smaller, "iovdd", "iovdd", "min"): -2e-6,
                                    (smaller, "vdd", "vdd", "max"): 3e-7, (larger, "vdd", "vdd", "max"): 1e-7})
    found[f"{larger}_y_max"], found[f"{smaller}_y_max"] = 0.2, 0.05
    result = figures(found, order, "lsup_en_x1", 3.3)
    assert result["y_glitch_frac"] == pytest.approx(0.2 / 3.3)
    assert result["iovdd_ramp_iovdd_peak_ua"] == pytest.approx(7.0)
    assert result["vdd_ramp_vdd_peak_ua"] == pytest.approx(0.3)
    assert result["iovdd_peak_ua"] == pytest.approx(7.0)
    assert result["vdd_peak_ua"] == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(-4e-6, 6e-6), (6e-6, -4e-6)])
def test_peak_takes_the_size_of_either_sign(first, second):
    found = values("vdd_first", currents={("a1_en1", "vdd", "iovdd", "max"): first,
                                          ("a1_en1", "vdd", "iovdd", "min"): second})
    result = figures(found, "vdd_first", "lsup_en_x1", 3.3)
    assert result["vdd_ramp_iovdd_peak_ua"] == pytest.approx(6.0)
    assert result["iovdd_peak_ua"] == pytest.approx(6.0)


def test_the_larger_ramp_gives_the_supply_peak_either_way():
    for iovdd_ramp, vdd_ramp in ((2e-6, 5e-6), (5e-6, 2e-6)):
        found = values("iovdd_first", currents={("a0_en1", "iovdd", "iovdd", "min"): -iovdd_ramp,
                                                ("a0_en1", "vdd", "iovdd", "min"): -vdd_ramp})
        assert figures(found, "iovdd_first", "lsup_en_x1", 3.3)["iovdd_peak_ua"] == pytest.approx(5.0)


def test_y_high_after_poc_falls_is_no_glitch_only_while_poc_is_high():
    found = values("iovdd_first")
    found["a1_en1_y_max"] = 1.0
    assert figures(found, "iovdd_first", "lsup_en_x1", 3.3)["y_glitch_frac"] == pytest.approx(1.0 / 3.3)
    assert figures(values("vdd_first"), "vdd_first", "lsup_en_x1", 3.3)["y_glitch_frac"] == 0.0


def test_figures_just_past_each_limit_stay_past_it_when_printed():
    found = values("iovdd_first", y_max=(GLITCH_LIMIT + 1e-4) * 3.3,
                   currents={("a1_en0", "iovdd", "iovdd", "min"): -(IOVDD_PEAK_LIMIT_UA + 0.1) * 1e-6,
                             ("a0_en1", "vdd", "vdd", "min"): -(VDD_PEAK_LIMIT_UA + 1e-3) * 1e-6})
    lines = dict(line.split(" = ") for line in printed(figures(found, "iovdd_first", "lsup_en_x1", 3.3)))
    assert float(lines["y_glitch_frac"]) > GLITCH_LIMIT
    assert float(lines["iovdd_peak_ua"]) > IOVDD_PEAK_LIMIT_UA
    assert float(lines["vdd_peak_ua"]) > VDD_PEAK_LIMIT_UA
    assert list(lines)[:3] == ["y_glitch_frac", "iovdd_peak_ua", "vdd_peak_ua"]


@pytest.mark.parametrize("case, end, passes", [
    ("a1_en1", 0.9 * 3.3 + 1e-3, True), ("a1_en1", 0.9 * 3.3 - 1e-3, False),
    ("a0_en1", 0.1 * 3.3 - 1e-3, True), ("a1_en0", 0.1 * 3.3 + 1e-3, False),
])
def test_y_must_end_within_a_tenth_of_its_rail(case, end, passes):
    found = values("vdd_first", ends={f"{case}_y_end": end})
    if passes:
        figures(found, "vdd_first", "lsup_en_x1", 3.3)
    else:
        with pytest.raises(SequenceError, match=f"Y of {case} ends at"):
            figures(found, "vdd_first", "lsup_en_x1", 3.3)


@pytest.mark.parametrize("name", ["a0_en1_y_max", "a1_en1_y_max", "a1_en0_y_end", "a1_en1_vdd_ramp_iovdd_min"])
def test_a_missing_value_fails_rather_than_reading_as_zero(name):
    found = values("iovdd_first")
    del found[name]
    with pytest.raises(SequenceError, match=f"no value for {name}"):
        figures(found, "iovdd_first", "lsup_en_x1", 3.3)


@pytest.mark.parametrize("garbled", [None, "1.2e-6", float("nan"), float("inf"), True])
def test_a_garbled_value_fails(garbled):
    found = values("vdd_first")
    found["a0_en1_iovdd_ramp_iovdd_max"] = garbled
    with pytest.raises(SequenceError, match="not a number"):
        figures(found, "vdd_first", "lsup_en_x1", 3.3)


def test_a_garbled_printout_fails_the_reading():
    with pytest.raises(SequenceError, match="a0_en1_y_max = 0.2x is not a number"):
        spice.printed_values("a0_en1_y_max = 0.2x\n", ["a0_en1_y_max"], "deck", SequenceError)


def test_no_supply_fails():
    with pytest.raises(SequenceError, match="is no supply"):
        figures(values("vdd_first"), "vdd_first", "lsup_en_x1", 0.0)


# cell and netlist

def test_a_reordered_subckt_fails():
    with pytest.raises(SequenceError, match="ports EN A Y"):
        check_cell("lsup_en_x1", CASES_DIR / "sequence_reordered.spice")


@pytest.mark.parametrize("cell, message", [("lsup_x1", "POC hold None"), ("nokit_x1", "not a cell")])
def test_a_cell_without_a_low_poc_hold_fails(cell, message):
    with pytest.raises(SequenceError, match=message):
        check_cell(cell, SCHEMATIC)


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(SequenceError, match="no .subckt lsup_en_x1"):
        check_cell("lsup_en_x1", CASES_DIR / "stick_inverter.spice")


def test_a_failing_ngspice_run_fails(tmp_path):
    with pytest.raises(SequenceError, match="ngspice failed"):
        run("vdd_first", "lsup_en_x1", "* no models", CASES_DIR / "sequence_nokit.spice", 1.2, 3.3, tmp_path)


def test_a_cell_that_ends_high_with_its_inputs_low_fails(tmp_path):
    with pytest.raises(SequenceError, match="Y of a0_en1 ends at 3.300 V"):
        run("iovdd_first", "lsup_en_x1", "* no models", CASES_DIR / "sequence_stuck_high.spice", 1.2, 3.3, tmp_path)


def test_a_cell_that_ignores_poc_glitches_to_its_rail(tmp_path):
    found, _ = run("iovdd_first", "lsup_en_x1", corner_header(TYP, SequenceError),
                   CASES_DIR / "sequence_ignores_poc.spice", TYP.vdd, TYP.vddio, tmp_path)
    assert found["y_glitch_frac"] > 0.9


# bench

def bench(tmp_path, *argv, netlist=SCHEMATIC, corner=TYP):
    header = tmp_path / "header.spice"
    header.write_text(corner_header(corner, SequenceError) + "\n")
    environment = os.environ | {"PYTHONPATH": str(ROOT), "SIGNOFF_HEADER": str(header),
                                "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                                "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_VDDIO": f"{corner.vddio:g}"}
    return subprocess.run([sys.executable, "benches/sequence.py", *argv], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_bench_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "benches/sequence.py", "vdd_first", "lsup_en_x1"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr


@pytest.mark.parametrize("argv", [["lsup_en_x1"], ["poc_first", "lsup_en_x1"]])
def test_bench_refuses_a_bad_command_line(tmp_path, argv):
    result = bench(tmp_path, *argv)
    assert result.returncode != 0
    assert "usage: sequence.py iovdd_first|vdd_first CELL" in result.stderr


def test_bench_fails_on_a_failing_run(tmp_path):
    result = bench(tmp_path, "iovdd_first", "lsup_en_x1", netlist=CASES_DIR / "sequence_nokit.spice")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert result.stdout == ""


def output_pmos():
    """The size of the output PMOS in the schematic."""
    text = re.sub(r"\n[ \t]*\+", " ", SCHEMATIC.read_text())
    found = re.search(r"^xoutput_p\s.*?sg13_hv_pmos\s+(.*)$", text, re.M)
    assert found, f"{SCHEMATIC} has no xoutput_p"
    return " ".join(word for word in found[1].split() if not word.startswith("m="))


def steady_and_peak(tmp_path):
    """The output PMOS alone, gate at 0 V, into the 10 pF pad load while IOVDD ramps 0 to 3.3 V in 10 us at
    typ: its current late in the ramp and its peak, in A."""
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    text = "\n".join([
        "* output PMOS into the pad load on an IOVDD ramp",
        f".lib {models}/cornerMOShv.lib mos_tt",
        ".temp 25",
        "vio io 0 pwl(0 0 10u 0 20u 3.3)",
        f"xp y 0 io io sg13_hv_pmos {output_pmos()}",
        "cy y 0 10p",
        ".control",
        "set num_threads=1",
        "tran 10n 30u 0 10n",
        "meas tran steady avg i(vio) from=16u to=19u",
        "meas tran peak min i(vio) from=10u to=30u",
        ".endc",
        ".end",
        "",
    ])
    found = spice.run(text, ["steady", "peak"], error=SequenceError, folder=tmp_path / "bare", name="bare.sp").values
    return -found["steady"], -found["peak"]


def test_peak_iovdd_current_against_the_output_pmos_alone(tmp_path):
    # with VDD up first and A and EN high, Y lags IOVDD until the output PMOS reaches its threshold and then
    # catches up, so the ramp's peak is that catch-up and not C dV/dt; the PMOS alone into the same load
    # gives the peak, and its own late current must equal C dV/dt (10 pF, 3.3 V over 10 us)
    steady, alone = steady_and_peak(tmp_path)
    assert steady == pytest.approx(10e-12 * 3.3 / 10e-6, rel=0.02)
    result = bench(tmp_path, "vdd_first", "lsup_en_x1")
    assert result.returncode == 0, result.stderr
    lines = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert float(lines["iovdd_peak_ua"]) == pytest.approx(alone * 1e6, rel=0.1)
    assert float(lines["y_glitch_frac"]) < GLITCH_LIMIT
