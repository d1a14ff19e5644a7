import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches.compare import LEVEL_MARGIN, MEASURED_GATE, BenchError, gate_deck, gate_figures as bench_figures, run
from talshift.datasheet import (GATE_ROWS, IOVDD_STANDBY_LIMIT, DatasheetError, clamp_limits,
                                gate_characterised_figures, gate_compared_figures, gate_figures, lef_size,
                                liberty_area, main, read_limits, render_gate)
from talshift.printed import printed_values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
TYPICAL = "typ_1p2V_3p3V_25C"
CORNER = {"name": TYPICAL, "process": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 25.0}


# bench output

PRINTED = {"tplh_a": 1.17e-10, "tphl_a": 1.15e-10, "tplh_iso": 1.79e-10, "tphl_iso": 1.78e-10,
           "q_a_rise": -1.5e-14, "q_a_fall": -8.8e-15, "q_iso_rise": -1.25e-14, "q_iso_fall": -2.45e-14,
           "vdd_a0_iso0": 1.33e-10, "y_a0_iso0": 1e-6, "vdd_a0_iso1": 1.23e-10, "y_a0_iso1": 1e-6,
           "vdd_a1_iso0": 1.41e-10, "y_a1_iso0": 1.2, "vdd_a1_iso1": 1.24e-10, "y_a1_iso1": 2e-6}


def parse(text, where, names):
    return printed_values(text, names, where, BenchError)


def printed(values):
    return "\n".join(f"{name:<20}=  {value:.6e}" for name, value in values.items()) + "\n"


def test_isolation_bench_output_reads_back():
    values = parse(printed(PRINTED), "deck iso_lo_x1 at typ", MEASURED_GATE)
    result = bench_figures(values, "iso_lo_x1", CORNER)
    assert result["dcd_a"] == pytest.approx(1.15e-10 - 1.17e-10)
    assert result["tphl_iso"] == 1.78e-10
    assert result["standby_vdd_a1_iso1"] == 1.24e-10
    leakage = (1.33e-10 + 1.23e-10 + 1.41e-10 + 1.24e-10) / 4 * 1.2 * 20e-9
    # A rising makes Y rise, so its window carries the load's charge
    assert result["energy_vdd_rise_a"] == pytest.approx(1.5e-14 * 1.2 - leakage - 10e-15 * 1.44)
    assert result["energy_vdd_fall_a"] == pytest.approx(8.8e-15 * 1.2 - leakage)
    # ISO is a negative arc of iso_lo_x1: ISO falling makes Y rise
    assert result["energy_vdd_rise_iso"] == pytest.approx(2.45e-14 * 1.2 - leakage - 10e-15 * 1.44)
    assert result["energy_vdd_fall_iso"] == pytest.approx(1.25e-14 * 1.2 - leakage)


def test_positive_iso_arc_keeps_its_windows():
    values = dict(PRINTED, y_a0_iso1=1.2, y_a1_iso1=1.2)
    result = bench_figures(values, "iso_hi_x1", CORNER)
    leakage = (1.33e-10 + 1.23e-10 + 1.41e-10 + 1.24e-10) / 4 * 1.2 * 20e-9
    assert result["energy_vdd_rise_iso"] == pytest.approx(1.25e-14 * 1.2 - leakage - 10e-15 * 1.44)


@pytest.mark.parametrize("share, fails", [(LEVEL_MARGIN * 0.99, False), (LEVEL_MARGIN * 1.01, True)])
@pytest.mark.parametrize("state, rail", [("y_a1_iso0", 1.2), ("y_a0_iso0", 0.0)])
def test_output_level_just_inside_or_past_its_margin(share, fails, state, rail):
    level = rail - share * 1.2 if rail else share * 1.2
    values = dict(PRINTED, **{state: level})
    if fails:
        with pytest.raises(BenchError, match="not .* as iso_lo_x1 gives"):
            bench_figures(values, "iso_lo_x1", CORNER)
    else:
        bench_figures(values, "iso_lo_x1", CORNER)


def test_kit_gate_wired_the_wrong_way_fails():
    # iso_hi_x1 levels read as iso_lo_x1: Y high with ISO asserted
    values = dict(PRINTED, y_a0_iso1=1.2, y_a1_iso1=1.2)
    with pytest.raises(BenchError, match="ISO high"):
        bench_figures(values, "iso_lo_x1", CORNER)


@pytest.mark.parametrize("text, problem", [
    (printed({key: value for key, value in PRINTED.items() if key != "q_iso_fall"}), "no value for q_iso_fall"),
    (printed(PRINTED).replace("tphl_iso            =  1.780000e-10", "tphl_iso = failed"),
     "tphl_iso = failed is not a number"),
    (printed(PRINTED) + "vdd_a1_iso1 = 1.3e-10\n", "vdd_a1_iso1 is printed twice"),
])
def test_missing_garbled_or_repeated_isolation_value_fails(text, problem):
    with pytest.raises(BenchError, match=problem):
        parse(text, "deck iso_lo_x1 at typ", MEASURED_GATE)


def test_kit_deck_maps_its_pins():
    text = gate_deck("sg13g2_nor2b_1", Path("stdcell.spice"), ["Y", "A", "B_N", "VDD", "VSS"], CORNER)
    assert "xdut y iso a vdd 0 sg13g2_nor2b_1" in text
    # A is taken high before the ISO arc, which is negative
    assert "pwl(0n 0 1n 0 1.08333n 1.2 21n 1.2 21.0833n 0 41n 0 41.0833n 1.2)" in text
    assert "meas tran tplh_iso trig v(iso) val=0.6 fall=1 td=51n targ v(y) val=0.6 rise=1 td=51n" in text
    assert "meas tran tphl_iso trig v(iso) val=0.6 rise=1 td=51n targ v(y) val=0.6 fall=1 td=51n" in text

    text = gate_deck("sg13g2_or2_1", Path("stdcell.spice"), ["X", "A", "B", "VDD", "VSS"], CORNER)
    assert "xdut y a iso vdd 0 sg13g2_or2_1" in text
    assert "41n 0 41.0833n" not in text
    assert "meas tran tplh_iso trig v(iso) val=0.6 rise=1 td=51n targ v(y) val=0.6 rise=1 td=51n" in text
    assert "meas tran q_iso_fall integ i(vvdd) from=80.5n to=100.5n" in text


def test_bench_refuses_a_kit_gate_with_other_ports(tmp_path):
    netlist = tmp_path / "stdcell.spice"
    netlist.write_text(".subckt sg13g2_nor2b_1 Y A B VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="gives sg13g2_nor2b_1 the ports Y A B VDD VSS"):
        run(("sg13g2_nor2b_1", netlist, CORNER, tmp_path / "failed"))


def test_isolation_bench_exits_with_the_failed_deck(tmp_path):
    netlist = tmp_path / "iso_hi_x1.spice"
    netlist.write_text(".subckt iso_hi_x1 A ISO Y IOVDD VDD VSS\nx1 Y A VSS VSS no_such_model w=1u l=1u\n"
                       ".ends\n")
    done = subprocess.run([sys.executable, "benches/compare.py", "--cell", "iso_hi_x1", "--netlist", str(netlist),
                           "--jobs", "2", "--out", str(tmp_path / "compare.json")], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode != 0
    assert re.search(r"compare bench: deck iso_hi_x1 at \w+: ngspice failed", done.stderr)
    assert not (tmp_path / "compare.json").exists()


# datasheet inputs

def inputs(tmp_path, change_characterised=None, change_compared=None):
    characterised = json.loads((CASES / "iso_characterised.json").read_text())
    compared = json.loads((CASES / "iso_compared.json").read_text())
    if change_characterised:
        change_characterised(characterised)
    if change_compared:
        change_compared(compared)
    paths = tmp_path / "characterised.json", tmp_path / "compared.json"
    paths[0].write_text(json.dumps(characterised))
    paths[1].write_text(json.dumps(compared))
    return paths


def runs(tmp_path, **changes):
    characterised, compared = inputs(tmp_path, **changes)
    return (gate_characterised_figures(characterised, "iso_lo_x1"),
            gate_compared_figures(compared, "iso_lo_x1"))


def test_isolation_datasheet_from_small_runs(tmp_path):
    table = gate_figures(*runs(tmp_path), "iso_lo_x1")[TYPICAL]
    assert table["tplh_a"]["iso_lo_x1"] == (pytest.approx(1.2e-10 * 1.05 * 1.1), "characterisation")
    assert table["tphl_iso"]["iso_lo_x1"] == (pytest.approx(1.65e-10 * 1.05 * 1.1), "characterisation")
    assert table["energy_vdd_fall_iso"]["iso_lo_x1"][0] == pytest.approx(1.5e-14 * 1.05 * 1.1)
    assert table["dcd_a"]["iso_lo_x1"] == (-9e-12, "comparison")
    assert table["standby_vdd_a1_iso0"]["iso_lo_x1"][0] == pytest.approx(1.2e-10 / 1.2)
    assert table["standby_vdd_a0_iso1"]["iso_lo_x1"][0] == pytest.approx(1.44e-10 / 1.2)
    assert table["standby_vdd_a0_iso1"]["sg13g2_nor2b_1"] == (5.58e-11, "comparison")
    assert table["tphl_iso"]["sg13g2_nor2b_1"] == (5.5e-11, "comparison")


LIMITS = """
[[spec]]
name = "iso_lo_x1_clamp_level"
figure = "clamp_iso_lo_x1.y_error_frac"
max = 0.1

[[spec]]
name = "iso_lo_x1_clamp_current"
figure = "clamp_iso_lo_x1.supply_current_ua"
max = 1
unit = "uA"
"""
SOURCES = ("c.json", "d.json", "iso_lo_x1.lef", "stdcell.lib", "limits.toml")


def limits(tmp_path, text=LIMITS):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return read_limits(path)


def rendered(tmp_path, text=LIMITS):
    ours, theirs = runs(tmp_path)
    return render_gate("iso_lo_x1", ours, theirs, ((80.0, 11.85), 9.072), limits(tmp_path, text), SOURCES)


def test_isolation_figures_in_one_table(tmp_path):
    text = rendered(tmp_path)
    assert text.splitlines()[0] == (".. generated by talshift.datasheet from c.json, d.json, iso_lo_x1.lef, "
                                    "stdcell.lib and limits.toml; edits are overwritten")
    assert "build/extracted/iso_lo_x1.spice" in text and "benches/compare.py --cell iso_lo_x1 in make" in text
    assert not re.search(r"core.minutes|\d{4}-\d{2}-\d{2}", text)
    assert re.search(r"\nfigure\s+cell\s+typ\s+unit\n", text) and f"{TYPICAL}\n" not in text
    labels = [label for _, label, _ in GATE_ROWS]
    rows = {(line[:40].strip(), line[40:].split()[0]): line[40:].split()[1:]
            for line in text.splitlines() if line[:40].strip() in labels}
    assert len(rows) == 2 * len(labels) == 26
    assert rows["A to Y, tpLH", "iso_lo_x1"] == ["0.139", "ns"]
    assert rows["A to Y, tpLH", "sg13g2_nor2b_1"] == ["0.137", "ns"]
    assert rows["ISO to Y, tpHL", "iso_lo_x1"] == ["0.191", "ns"]
    assert rows["A to Y, duty-cycle distortion", "sg13g2_nor2b_1"] == ["-0.045", "ns"]
    assert rows["VDD standby current, A low, ISO high", "iso_lo_x1"] == ["120", "pA"]
    assert rows["VDD standby current, A low, ISO high", "sg13g2_nor2b_1"] == ["55.8", "pA"]
    assert ("The duty-cycle distortion of iso_lo_x1 is from the comparison run, and its other figures from the "
            "characterisation run. Every figure of sg13g2_nor2b_1 is from the comparison run.") in text
    assert re.search(r"iso_lo_x1\s+80\s+11.85\s+948\n", text) and re.search(r"sg13g2_nor2b_1\s+9.072\n", text)
    assert "The size of iso_lo_x1 is from the layout run, and the area of sg13g2_nor2b_1 from the kit Liberty." in text
    assert "104 times larger" in text and "iso_lo_x1_delay.png" in text
    assert "negative, so its tpLH is measured from the falling edge of ISO" in text
    assert re.search(r"\nISO\s+input\s+VDD\s+isolation enable, active high\n", text)


def test_clamp_limits_from_the_specification(tmp_path):
    text = rendered(tmp_path)
    assert "Y holds its clamp value (low)" in text
    assert "the sign-off bench clamp_iso_lo_x1 measures it with ISO asserted and A at 0 V, VDD/2 and VDD, at every " \
           "corner, against the limits below" in text
    assert re.search(r"distance of Y from its clamp value\s+10% of VDD\s+iso_lo_x1_clamp_level\n", text)
    assert re.search(r"current drawn from VDD or IOVDD\s+1 uA\s+iso_lo_x1_clamp_current\n", text)
    assert "nA" not in text
    tighter = rendered(tmp_path, LIMITS.replace("max = 0.1", "max = 0.05").replace("max = 1\n", "max = 0.5\n"))
    assert "5% of VDD" in tighter and "0.5 uA" in tighter


def test_clamp_limits_of_the_specification():
    rows = read_limits(ROOT / "signoff/talshift.limits.toml")
    for cell in ("iso_lo_x1", "iso_hi_x1"):
        level, current = clamp_limits(rows, cell)
        assert level["bench"] == current["bench"] == f"clamp_{cell}"


@pytest.mark.parametrize("change, problem", [
    (lambda text: text.replace('"iso_lo_x1_clamp_current"', '"iso_hi_x1_clamp_current"'),
     "has no row iso_lo_x1_clamp_current"),
    (lambda text: text.replace("max = 0.1\n", ""), "row iso_lo_x1_clamp_level has no max"),
    (lambda text: text.replace("max = 0.1", "max = nan"), "max is not a number"),
    (lambda text: text.replace("max = 0.1", 'max = 0.1\nunit = "V"'), "given in V, not as a share of VDD"),
    (lambda text: text.replace('unit = "uA"', 'unit = "nA"'), "given in nA, not in uA"),
    (lambda text: text.replace("clamp_iso_lo_x1.supply", "iddq_iso_lo_x1.supply"), "not one clamp bench"),
    (lambda text: text.replace("max = 1\n", f'max = 1\ncorners = ["{TYPICAL}"]\n'), "bind at different corners"),
    (lambda text: text.replace('figure = "clamp_iso_lo_x1.y_error_frac"\n', ""), "has no figure"),
    (lambda text: text.replace("max = 0.1", "max = 0.1\nmax = 0.2"), "is not TOML"),
    (lambda text: text.replace("[[spec]]", "[[specs]]"), "has no spec rows"),
])
def test_missing_or_garbled_clamp_limit_fails(tmp_path, change, problem):
    with pytest.raises(DatasheetError, match=problem):
        rendered(tmp_path, change(LIMITS))


@pytest.mark.parametrize("current, fails", [(IOVDD_STANDBY_LIMIT * 0.99, False), (IOVDD_STANDBY_LIMIT * 1.01, True)])
def test_iovdd_standby_just_inside_or_past_its_limit(tmp_path, current, fails):
    def change(data):
        data["corners"][TYPICAL]["leakage"]["A & ISO"]["IOVDD"] = current * 3.3

    ours, theirs = runs(tmp_path, change_characterised=change)
    if fails:
        with pytest.raises(DatasheetError, match="from IOVDD with A & ISO"):
            gate_figures(ours, theirs, "iso_lo_x1")
    else:
        gate_figures(ours, theirs, "iso_lo_x1")


@pytest.mark.parametrize("change, problem", [
    (lambda data: data["corners"][TYPICAL]["arcs"].pop("ISO"), "has no ISO"),
    (lambda data: data["corners"][TYPICAL]["arcs"]["ISO"].__setitem__("sense", "positive"),
     "arc ISO is positive, iso_lo_x1 needs it negative"),
    (lambda data: data["corners"][TYPICAL]["arcs"]["A"].pop("energy_vdd_fall"), "has no energy_vdd_fall"),
    (lambda data: data["corners"][TYPICAL]["arcs"]["A"]["delay_fall"][1].__setitem__(1, "0.1n"),
     r"\[1\]\[1\] is not a number"),
    (lambda data: data["corners"][TYPICAL]["leakage"].pop("!A & ISO"), "has no !A & ISO"),
    (lambda data: data["corners"][TYPICAL]["leakage"]["A & ISO"].__setitem__("VDD", None), "is not a number"),
    (lambda data: data.__setitem__("loads_pf", [0.002, 0.02, 0.03]), "0.01 is not a grid point"),
    (lambda data: data.__setitem__("corners", {}), "has no corner"),
])
def test_missing_or_garbled_isolation_characterisation_fails(tmp_path, change, problem):
    with pytest.raises(DatasheetError, match=problem):
        runs(tmp_path, change_characterised=change)


@pytest.mark.parametrize("change, problem", [
    (lambda data: data["cells"].pop("sg13g2_nor2b_1"), "has no sg13g2_nor2b_1"),
    (lambda data: data["cells"]["sg13g2_nor2b_1"][TYPICAL].pop("tphl_iso"), "has no tphl_iso"),
    (lambda data: data["cells"]["iso_lo_x1"][TYPICAL].__setitem__("dcd_a", "-9p"), "dcd_a is not a number"),
    (lambda data: data.__setitem__("slew_ns", 0.2), "slew_ns is 0.2"),
])
def test_missing_or_garbled_isolation_comparison_fails(tmp_path, change, problem):
    with pytest.raises(DatasheetError, match=problem):
        runs(tmp_path, change_compared=change)


def test_isolation_runs_at_other_conditions_fail(tmp_path):
    ours, theirs = runs(tmp_path, change_compared=lambda data: data["corners"][TYPICAL].__setitem__("temp", 27.0))
    with pytest.raises(DatasheetError, match="disagree on the conditions"):
        gate_figures(ours, theirs, "iso_lo_x1")
    ours, theirs = runs(tmp_path, change_compared=lambda data: data["cells"]["sg13g2_nor2b_1"].clear())
    with pytest.raises(DatasheetError, match="no sg13g2_nor2b_1 at"):
        gate_figures(ours, theirs, "iso_lo_x1")


# areas

def test_areas_from_the_layout_and_the_kit():
    assert lef_size(CASES / "iso_small.lef", "iso_lo_x1") == (80.0, 11.85)
    assert lef_size(CASES / "iso_small.lef", "iso_hi_x1") == (80.0, 12.0)
    assert liberty_area(CASES / "stdcell_small.lib", "sg13g2_nor2b_1") == 9.072
    assert liberty_area(CASES / "stdcell_small.lib", "sg13g2_or2_1") == 9.5


@pytest.mark.parametrize("path, cell, problem", [
    ("iso_small.lef", "iso_mid_x1", "has no macro iso_mid_x1"),
    ("iso_garbled.lef", "iso_lo_x1", "SIZE of iso_lo_x1 cannot be read"),
    ("iso_garbled.lef", "iso_hi_x1", "2 SIZE statements"),
    ("absent.lef", "iso_lo_x1", "is missing"),
])
def test_missing_or_garbled_size_fails(path, cell, problem):
    with pytest.raises(DatasheetError, match=problem):
        lef_size(CASES / path, cell)


@pytest.mark.parametrize("path, cell, problem", [
    ("stdcell_small.lib", "sg13g2_or2_2", "has no area"),
    ("stdcell_small.lib", "sg13g2_nor2_1", "0 groups for cell sg13g2_nor2_1"),
    ("stdcell_repeated.lib", "sg13g2_nor2b_1", "2 groups for cell sg13g2_nor2b_1"),
    ("stdcell_repeated.lib", "sg13g2_or2_1", "area of sg13g2_or2_1 is not a number"),
    ("iso_small.lef", "sg13g2_nor2b_1", "cannot be read as Liberty"),
    ("absent.lib", "sg13g2_nor2b_1", "is missing"),
])
def test_missing_garbled_or_repeated_kit_area_fails(path, cell, problem):
    with pytest.raises(DatasheetError, match=problem):
        liberty_area(CASES / path, cell)


# commands

def test_datasheet_command_for_an_isolation_cell(tmp_path, capsys):
    characterised, compared = inputs(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    arguments = ["--cell", "iso_lo_x1", "--characterised", str(characterised), "--compared", str(compared),
                 "--limits", str(tmp_path / "limits.toml"), "--lef", str(CASES / "iso_small.lef"), "--kit-liberty",
                 str(CASES / "stdcell_small.lib")]
    main(arguments + ["--out", str(tmp_path / "iso_lo_x1.rst")])
    first = (tmp_path / "iso_lo_x1.rst").read_text().splitlines()[0]
    assert first.startswith(".. generated by talshift.datasheet") and first.endswith(
        f"stdcell_small.lib and {tmp_path / 'limits.toml'}; edits are overwritten")
    assert "datasheet of iso_lo_x1 written" in capsys.readouterr().out
    (tmp_path / "short.toml").write_text(LIMITS.split("[[spec]]\nname = \"iso_lo_x1_clamp_current\"")[0])
    with pytest.raises(SystemExit, match="datasheet of iso_lo_x1: .*short.toml has no row iso_lo_x1_clamp_current"):
        main(arguments[:6] + ["--limits", str(tmp_path / "short.toml")] + arguments[8:]
             + ["--out", str(tmp_path / "no.rst")])
    with pytest.raises(SystemExit, match="datasheet of iso_lo_x1: .*absent.toml is missing"):
        main(arguments[:6] + ["--limits", str(tmp_path / "absent.toml")] + arguments[8:]
             + ["--out", str(tmp_path / "no.rst")])
    with pytest.raises(SystemExit, match="datasheet of iso_lo_x1: .*has no macro iso_lo_x1"):
        main(arguments[:-4] + ["--lef", str(CASES / "io_nopads.lef"), "--kit-liberty",
                               str(CASES / "stdcell_small.lib"), "--out", str(tmp_path / "no.rst")])
    # the tables of iso_lo_x1 read as iso_hi_x1
    with pytest.raises(SystemExit, match="arc ISO is negative, iso_hi_x1 needs it positive"):
        main(["--cell", "iso_hi_x1"] + arguments[2:] + ["--out", str(tmp_path / "no.rst")])
    assert not (tmp_path / "no.rst").exists()


def test_delay_plot_for_an_isolation_cell(tmp_path):
    done = subprocess.run([sys.executable, "doc/datasheets/plot_delay.py", "--cell", "iso_lo_x1", "--characterised",
                           str(CASES / "iso_characterised.json"), "--out", str(tmp_path / "delay.png")], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "delay.png").read_bytes().startswith(b"\x89PNG")

    garbled = copy.deepcopy(json.loads((CASES / "iso_characterised.json").read_text()))
    del garbled["corners"][TYPICAL]["arcs"]["ISO"]
    (tmp_path / "garbled.json").write_text(json.dumps(garbled))
    done = subprocess.run([sys.executable, "doc/datasheets/plot_delay.py", "--cell", "iso_lo_x1", "--characterised",
                           str(tmp_path / "garbled.json"), "--out", str(tmp_path / "garbled.png")], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode != 0 and not (tmp_path / "garbled.png").exists()
