import copy
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.compare import MEASURED, MEASURED_DOWN, BenchError, deck, figures as bench_figures, largest, run
from talshift.cells import CELLS, Cell
from talshift.datasheet import (CELL, DOWN, DOWN_KIT, KIT, ROWS, DatasheetError, characterised_figures,
                                compared_figures, down_figures, figure_table, figures, grid_index, kit_pad_delays,
                                limit, main, port_table, read_json, read_limits, render, render_down, short_names)
from talshift import spice
from talshift.printed import printed_values

ROOT = Path(__file__).resolve().parents[1]
CHARACTERISED = ROOT / "build/characterise/lsup_x1.json"
COMPARED = ROOT / "build/compare/lsup_x1.json"
EXTRACTED = ROOT / "build/extracted/lsup_x1.spice"
DOWN_CHARACTERISED = ROOT / "build/characterise/lsdn_x1.json"
DOWN_COMPARED = ROOT / "build/compare/lsdn_x1.json"
DOWN_EXTRACTED = ROOT / "build/extracted/lsdn_x1.spice"
KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi")
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_io/lib")
TYPICAL = "typ_1p2V_3p3V_25C"
SLOW = "slow_1p08V_3p0V_125C"


# bench output

PRINTED = {"tplh": 4.29e-10, "tphl": 2.26e-9, "start_rise": 1.04e-9, "end_rise": 1.54e-9, "avg_rise": 2.25e-4,
           "max_rise": 4.57e-4, "min_rise": -1.2e-6, "start_fall": 2.10e-8, "end_fall": 2.34e-8,
           "avg_fall": 9.9e-5, "max_fall": 2.32e-4, "min_fall": -3.0e-6, "vdd_a0": 2.3e-11,
           "iovdd_a0": 9.5e-13, "vdd_a1": 4.1e-11, "iovdd_a1": 4.3e-13}


def parse(text, where, names=MEASURED):
    return printed_values(text, names, where, BenchError)


def bench_output(values=PRINTED, extra=""):
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    for name, value in values.items():
        tail = f" from=  1.0e-09 to=  1.5e-09" if name.startswith(("avg", "max", "min")) else ""
        lines.append(f"{name:<20}=  {value:.6e}{tail}")
    return "\n".join(lines) + "\n" + extra


def test_bench_output_reads_back():
    values = parse(bench_output(), "deck lsup_x1 at typ")
    assert values == pytest.approx(PRINTED)
    result = bench_figures(values)
    assert result["dcd"] == pytest.approx(2.26e-9 - 4.29e-10)
    assert result["window_fall"] == pytest.approx(2.4e-9)
    assert result["standby_iovdd_a1"] == 4.3e-13


@pytest.mark.parametrize("change, problem", [
    (lambda values: values.pop("avg_fall"), "no value for avg_fall"),
    (lambda values: values.update(tphl=math.nan), "not a number"),
])
def test_missing_or_garbled_bench_value_fails(change, problem):
    values = dict(PRINTED)
    change(values)
    with pytest.raises(BenchError, match=f"deck lsup_x1 at typ: .*{problem}"):
        parse(bench_output(values), "deck lsup_x1 at typ")


def test_bench_value_that_is_not_a_number_fails():
    text = bench_output().replace("vdd_a1              =  4.100000e-11", "vdd_a1 = failed")
    with pytest.raises(BenchError, match="vdd_a1 = failed is not a number"):
        parse(text, "deck lsup_x1 at typ")


def test_repeated_bench_value_fails():
    with pytest.raises(BenchError, match="tplh is printed twice"):
        parse(bench_output(extra="tplh = 4.3e-10\n"), "deck lsup_x1 at typ")


@pytest.mark.parametrize("first, second, expected", [
    (4.57e-4, -1.2e-6, 4.57e-4),
    (1.2e-6, -4.57e-4, -4.57e-4),
    (-1.2e-6, 4.57e-4, 4.57e-4),
    (-4.57e-4, 1.2e-6, -4.57e-4),
])
def test_peak_is_the_larger_magnitude_in_either_order(first, second, expected):
    assert largest(first, second) == expected
    values = dict(PRINTED, max_rise=max(first, second), min_rise=min(first, second))
    assert bench_figures(values)["iovdd_peak_rise"] == expected


def test_edge_that_ends_before_it_starts_fails():
    with pytest.raises(BenchError, match="rise edge ends before it starts"):
        bench_figures(dict(PRINTED, end_rise=1.0e-9))


def test_failed_run_names_its_deck(tmp_path):
    netlist = tmp_path / "lsup_x1.spice"
    netlist.write_text(".subckt lsup_x1 A Y IOVDD VDD VSS POC\nx1 Y A VSS VSS no_such_model w=1u l=1u\n.ends\n")
    corner = {"name": TYPICAL, "process": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 25.0}
    with pytest.raises(BenchError, match=f"deck lsup_x1 at {TYPICAL}: ngspice failed"):
        run(("lsup_x1", netlist, corner, tmp_path / "failed"))
    assert str(netlist) in (tmp_path / f"failed/lsup_x1_{TYPICAL}.sp").read_text()


def test_bench_exits_with_the_failed_deck(tmp_path):
    netlist = tmp_path / "lsup_x1.spice"
    netlist.write_text(".subckt lsup_x1 A Y IOVDD VDD VSS POC\nx1 Y A VSS VSS no_such_model w=1u l=1u\n.ends\n")
    done = subprocess.run([sys.executable, "benches/compare.py", "--netlist", str(netlist), "--out",
                           str(tmp_path / "compare.json")], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode != 0
    assert re.search(r"compare bench: deck lsup_x1 at \w+: ngspice failed", done.stderr)
    assert not (tmp_path / "compare.json").exists()
    assert (tmp_path / f"failed/lsup_x1_{TYPICAL}.log").is_file()


def test_bench_refuses_a_cell_with_other_ports(tmp_path):
    netlist = tmp_path / "lsup_x1.spice"
    netlist.write_text(".subckt lsup_x1 A Y IOVDD VDD VSS\n.ends\n")
    corner = {"name": TYPICAL, "process": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 25.0}
    with pytest.raises(BenchError, match=f"deck lsup_x1 at {TYPICAL}: .* gives lsup_x1 the ports"):
        run(("lsup_x1", netlist, corner, tmp_path / "failed"))


def test_bench_refuses_a_cell_with_its_ports_in_another_order(tmp_path):
    # the deck writes lsup_x1 in the port order of talshift.cells
    netlist = tmp_path / "lsup_x1.spice"
    netlist.write_text(".subckt lsup_x1 Y A IOVDD VDD VSS POC\n.ends\n")
    corner = {"name": TYPICAL, "process": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 25.0}
    with pytest.raises(BenchError, match="gives lsup_x1 the ports Y A IOVDD VDD VSS POC"):
        run(("lsup_x1", netlist, corner, tmp_path / "failed"))


# datasheet inputs

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.002, 0.01, 0.05, 12.0]
CONDITIONS = {TYPICAL: {"process": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 25.0}}


def characterised(loads=LOADS):
    def table(base):
        return [[base * (1 + slew) * (1 + load) for load in loads] for slew in SLEWS]

    corner = {"delay_rise": table(4e-10), "delay_fall": table(2e-9), "slew_rise": table(1e-10),
              "slew_fall": table(3e-10), "energy_iovdd_rise": table(4.8e-13), "energy_iovdd_fall": table(1e-12),
              "energy_vdd_rise": table(-8e-16), "energy_vdd_fall": table(1.9e-14),
              "capacitance": {"A": 1.25e-14, "A_rise": 1.27e-14, "A_fall": 1.24e-14, "POC": 1.18e-14},
              "leakage": {"0": {"VDD": 2.4e-11, "IOVDD": 3.3e-12}, "1": {"VDD": 4.8e-11, "IOVDD": 6.6e-12}},
              "vdd": 1.2, "vddio": 3.3, "temp": 25.0}
    return {"slews_ns": SLEWS, "loads_pf": loads, "core_minutes": {CELL: 1.2, "pitch_filler": 0.01},
            "corners": {TYPICAL: corner}}


def compared():
    cell = {"tplh": 4.3e-10, "tphl": 2.26e-9, "dcd": 1.83e-9, "window_rise": 5e-10, "iovdd_avg_rise": 2.25e-4,
            "iovdd_peak_rise": 4.57e-4, "window_fall": 2.43e-9, "iovdd_avg_fall": 9.9e-5,
            "iovdd_peak_fall": 2.32e-4, "standby_vdd_a0": 2.3e-11, "standby_iovdd_a0": 9.5e-13,
            "standby_vdd_a1": 4.1e-11, "standby_iovdd_a1": -4.3e-13}
    return {"date": "2026-12-22", "tool": "benches/compare.py", "core_minutes": 0.3, "load_pf": 0.01,
            "slew_ns": 0.05, "corners": copy.deepcopy(CONDITIONS),
            "cells": {CELL: {TYPICAL: dict(cell)}, KIT: {TYPICAL: dict(cell, tphl=6.3e-10, dcd=8.6e-11)}}}


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


LIMITS = """
[[spec]]
name = "lsup_x1_iddq"
figure = "iddq_lsup_x1.iovdd_quiescent_ua"
max = 1
unit = "uA"

[[spec]]
name = "lsup_x1_rings"
figure = "rings_lsup_x1.unringed_devices"
max = 0
"""
SOURCES = ("characterised.json", "compared.json", "pads.lib", "limits.toml")
PADS = {TYPICAL: {"rise": 5.38e-9, "fall": 5.18e-9, "transition_rise_ns": 0.02, "transition_fall_ns": 0.02}}


def limits(tmp_path, text=LIMITS):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return read_limits(path)


def test_datasheet_from_small_runs(tmp_path):
    ours = characterised_figures(write(tmp_path, "characterised.json", characterised()))
    theirs = compared_figures(write(tmp_path, "compared.json", compared()))
    table = figures(ours, theirs)[TYPICAL]
    assert table["tplh"][CELL] == (pytest.approx(4e-10 * 1.05 * 1.01), "characterisation")
    assert table["dcd"][KIT] == (8.6e-11, "comparison")
    assert table["standby_iovdd_a1"][CELL][0] == pytest.approx(6.6e-12 / 3.3)
    assert table["standby_vdd_a0"][CELL][0] == pytest.approx(2.4e-11 / 1.2)
    assert table["standby_iovdd_a1"][KIT][0] == 4.3e-13
    text = render(ours, theirs, PADS, limits(tmp_path), SOURCES)
    assert text.splitlines()[0] == (".. generated by talshift.datasheet from characterised.json, compared.json, "
                                    "pads.lib and limits.toml; edits are overwritten")
    # a date or a run time in the view would fail sign-off's rebuilt check on another day
    assert not re.search(r"\d{4}-\d{2}-\d{2}|core-minutes", text)
    assert "Characterisation chapter, section Pad load" in text and "ring check" in text
    assert "bounded at 1 uA in each input state at every corner by the sign-off bench iddq_lsup_x1" in text
    assert "row lsup_x1_rings requires that count to be 0" in text


def test_one_figure_table_with_a_column_for_each_corner(tmp_path):
    text = render(characterised_figures(write(tmp_path, "characterised.json", characterised())),
                  compared_figures(write(tmp_path, "compared.json", compared())), PADS, limits(tmp_path), SOURCES)
    assert text.count("Characteristics\n") == 1 and f"{TYPICAL}\n" not in text
    assert re.search(r"\nfigure\s+cell\s+typ\s+unit\n", text)
    assert re.search(r"\ntpLH\s+lsup_x1\s+0.424\s+ns\ntpLH\s+sg13g2_LevelUp\s+0.430\s+ns\n", text)
    assert re.search(r"\nduty-cycle distortion\s+lsup_x1\s+1.830\s+ns\n", text)
    assert ("The delays and standby currents of lsup_x1 are from the characterisation run, and its other figures "
            "from the comparison run. Every figure of sg13g2_LevelUp is from the comparison run.") in text
    assert "  characterisation  " not in text.split("Characteristics")[1]
    assert re.search(r"\ntpHL\s+sg13g2_IOPadOut4mA\s+5.180\s+ns\n", text)


def test_figure_table_over_three_corners():
    corners = [TYPICAL, SLOW, "fast_1p32V_3p6V_m40C"]
    table = {corner: {key: {CELL: (index * 1e-9, "characterisation"), KIT: (2e-9, "comparison")}
                      for key, _, _ in ROWS} for index, corner in enumerate(corners, 1)}
    rendered, note, _ = figure_table(table, corners, ROWS[:1], (CELL, KIT))
    assert rendered.splitlines()[1].split() == ["figure", "cell", "typ", "slow", "fast", "unit"]
    assert rendered.splitlines()[3].split() == ["tpLH", CELL, "1.000", "2.000", "3.000", "ns"]
    assert note == ("Every figure of lsup_x1 is from the characterisation run. Every figure of sg13g2_LevelUp is "
                    "from the comparison run.")


def test_corners_that_share_a_first_word_fail():
    with pytest.raises(DatasheetError, match="do not differ in the first word"):
        short_names([TYPICAL, "typ_1p2V_3p3V_27C"])


def test_ports_from_the_cell_record():
    rows = [line.split(None, 3) for line in port_table(CELL, {"vdd": 1.2, "vddio": 3.3}).splitlines()[3:-1]]
    assert [row[:3] for row in rows] == [["A", "input", "VDD"], ["Y", "output", "IOVDD"], ["IOVDD", "inout", "3.3"],
                                         ["VDD", "inout", "1.2"], ["VSS", "inout", "0"], ["POC", "input", "IOVDD"]]
    rows = [line.split()[:3] for line in port_table(DOWN, {"vdd": 1.2, "vddio": 3.3}).splitlines()[3:5]]
    assert rows == [["A", "input", "IOVDD"], ["Y", "output", "VDD"]]


def test_port_without_a_use_fails(monkeypatch):
    monkeypatch.setitem(CELLS, CELL, Cell("shifter", {"A": "INPUT", "EN": "INPUT", "Y": "OUTPUT"}, iovdd_pins=["Y", "POC"]))
    with pytest.raises(DatasheetError, match="ports of lsup_x1 in talshift.cells are A, EN, Y"):
        port_table(CELL, {"vdd": 1.2, "vddio": 3.3})


@pytest.mark.parametrize("change, problem", [
    (lambda text: text.replace('name = "lsup_x1_iddq"', 'name = "lsup_x4_iddq"'), "has no row lsup_x1_iddq"),
    (lambda text: text.replace("max = 1\n", ""), "row lsup_x1_iddq has no max"),
    (lambda text: text.replace("max = 1\n", 'max = "1 uA"\n'), "max is not a number"),
    (lambda text: text.replace('unit = "uA"', 'unit = "nA"'), "given in nA, not in uA"),
    (lambda text: text.replace('unit = "uA"', 'unit = "uA"\nstretch = true'), "is a stretch row, not a limit"),
    (lambda text: text.replace('"iddq_lsup_x1.iovdd_quiescent_ua"', '"iovdd_quiescent_ua"'), "does not name its bench"),
    (lambda text: text + '[[spec]]\nname = "lsup_x1_rings"\nfigure = "rings.count"\nmax = 1\n', "is given twice"),
    (lambda text: text.replace("[[spec]]", "[spec", 1), "is not TOML"),
])
def test_missing_or_garbled_limit_fails(tmp_path, change, problem):
    ours = characterised_figures(write(tmp_path, "characterised.json", characterised()))
    theirs = compared_figures(write(tmp_path, "compared.json", compared()))
    with pytest.raises(DatasheetError, match=problem):
        render(ours, theirs, PADS, limits(tmp_path, change(LIMITS)), SOURCES)


def test_limit_at_some_corners_names_them(tmp_path):
    text = LIMITS.replace('unit = "uA"', f'unit = "uA"\ncorners = ["{TYPICAL}", "{SLOW}"]')
    rendered = render(characterised_figures(write(tmp_path, "characterised.json", characterised())),
                      compared_figures(write(tmp_path, "compared.json", compared())), PADS, limits(tmp_path, text),
                      SOURCES)
    assert "bounded at 1 uA in each input state at the typ and slow corners by" in rendered


def test_limits_of_the_specification():
    rows = read_limits(ROOT / "signoff/talshift.limits.toml")
    assert limit(rows, "lsup_x1_iddq")["bench"] == "iddq_lsup_x1"
    assert limit(rows, "lsup_x1_rings")["max"] == 0
    with pytest.raises(DatasheetError, match="is missing"):
        read_limits(ROOT / "signoff/absent.toml")


def test_pad_delay_is_taken_at_the_largest_load_in_either_order(tmp_path):
    forward = characterised()
    backward = characterised(list(reversed(LOADS)))
    for data in (forward, backward):
        path = write(tmp_path, "characterised.json", data)
        corners, points, _ = characterised_figures(path)
        assert points["pad_load_pf"] == 12.0 and points["pad_slew_ns"] == 0.01
        assert corners[TYPICAL]["pad_delay_rise"] == pytest.approx(4e-10 * 1.01 * 13.0)
        assert corners[TYPICAL]["delay_fall"] == pytest.approx(2e-9 * 1.05 * 1.01)


def test_load_off_the_grid_is_not_interpolated():
    with pytest.raises(DatasheetError, match="0.01 is not a grid point"):
        grid_index([0.002, 0.02, 0.05], 0.01, "load (pF)")


@pytest.mark.parametrize("change, problem", [
    (lambda data: data["corners"][TYPICAL].pop("delay_fall"), "has no delay_fall"),
    (lambda data: data["corners"][TYPICAL]["leakage"]["1"].pop("IOVDD"), "has no IOVDD"),
    (lambda data: data["corners"][TYPICAL]["delay_rise"][1].pop(), "not a table of 3 by 4"),
    (lambda data: data["corners"][TYPICAL]["delay_rise"][1].__setitem__(1, "0.4n"), r"\[1\]\[1\] is not a number"),
    (lambda data: data["corners"][TYPICAL]["leakage"]["0"].__setitem__("VDD", None), "is not a number"),
    (lambda data: data.__setitem__("loads_pf", [0.002, 0.02, 0.05, 12.0]), "0.01 is not a grid point"),
])
def test_missing_or_garbled_characterisation_fails(tmp_path, change, problem):
    data = characterised()
    change(data)
    with pytest.raises(DatasheetError, match=problem):
        characterised_figures(write(tmp_path, "characterised.json", data))


def test_repeated_or_nan_json_value_fails(tmp_path):
    text = json.dumps(compared())
    repeated = tmp_path / "repeated.json"
    repeated.write_text(text.replace('"tplh": 4.3e-10,', '"tplh": 4.3e-10, "tplh": 4.4e-10,', 1))
    with pytest.raises(DatasheetError, match="tplh is given twice"):
        read_json(repeated)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(text.replace('"tplh": 4.3e-10', '"tplh": NaN', 1))
    with pytest.raises(DatasheetError, match="NaN is not a number"):
        read_json(garbled)
    with pytest.raises(DatasheetError, match="is missing"):
        read_json(tmp_path / "absent.json")


@pytest.mark.parametrize("change, problem", [
    (lambda data: data["cells"][KIT][TYPICAL].pop("iovdd_peak_fall"), "has no iovdd_peak_fall"),
    (lambda data: data["cells"][CELL][TYPICAL].__setitem__("dcd", "1.8n"), "dcd is not a number"),
    (lambda data: data.__setitem__("load_pf", 0.02), "load_pf is 0.02"),
])
def test_missing_or_garbled_comparison_fails(tmp_path, change, problem):
    data = compared()
    change(data)
    with pytest.raises(DatasheetError, match=problem):
        compared_figures(write(tmp_path, "compared.json", data))


def test_runs_at_other_conditions_fail(tmp_path):
    data = compared()
    data["corners"][TYPICAL]["vddio"] = 3.6
    ours = characterised_figures(write(tmp_path, "characterised.json", characterised()))
    with pytest.raises(DatasheetError, match="disagree on the conditions"):
        figures(ours, compared_figures(write(tmp_path, "compared.json", data)))


# kit Liberty

def pad_library(transitions=(0.02, 0.1), arcs=1, values=None):
    rows = values or [[1.5, 5.38], [1.6, 5.5]]
    if transitions[0] > transitions[1]:
        rows = list(reversed(rows))
    table = "\n".join([
        '        index_1 ("{}");'.format(", ".join(str(value) for value in transitions)),
        '        index_2 ("1, 10");',
        '        values ({});'.format(", ".join('"{}"'.format(", ".join(str(value) for value in row))
                                               for row in rows)),
    ])
    arc = f"""      timing () {{
        related_pin : "c2p";
        cell_rise (delay_template) {{
{table}
        }}
        cell_fall (delay_template) {{
{table}
        }}
      }}
"""
    return f"""library (sg13g2_io_typ_1p2V_3p3V_25C) {{
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_IOPadOut4mA) {{
    pin (pad) {{
      direction : output;
{arc * arcs}    }}
  }}
}}
"""


@pytest.mark.parametrize("transitions", [(0.02, 0.1), (0.1, 0.02)])
def test_kit_pad_at_the_smallest_transition_in_either_order(tmp_path, transitions):
    path = tmp_path / "pads.lib"
    path.write_text(pad_library(transitions))
    delays = kit_pad_delays(path)
    assert delays["rise"] == pytest.approx(5.38e-9)
    assert delays["fall"] == pytest.approx(5.38e-9)
    assert delays["transition_rise_ns"] == 0.02


@pytest.mark.parametrize("text, problem", [
    (pad_library(arcs=2), "2 groups for the c2p arc"),
    (pad_library(arcs=0), "0 groups for the c2p arc"),
    (pad_library(values=[[1.5, 5.38], [1.6, "x"]]), "cannot be read"),
    (pad_library().replace("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA"), "0 groups for cell sg13g2_IOPadOut4mA"),
    (pad_library().replace('"1ns"', '"1ps"'), "not in ns and pF"),
    (pad_library().replace('"1, 10"', '"1, 7"'), "10 is not a grid point"),
])
def test_missing_garbled_or_repeated_kit_arc_fails(tmp_path, text, problem):
    path = tmp_path / "pads.lib"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=problem):
        kit_pad_delays(path)


def test_kit_pad_delay_from_the_kit():
    delays = kit_pad_delays(KIT_LIBERTY / f"sg13g2_io_{TYPICAL}.lib")
    assert delays["rise"] == pytest.approx(5.37987e-9)
    assert delays["fall"] == pytest.approx(5.18261e-9)


# second opinions on the built runs

@pytest.fixture(scope="module")
def built():
    for path in (CHARACTERISED, COMPARED):
        if not path.is_file():
            pytest.fail(f"{path} is missing: talshift characterise and benches/compare.py write it")
    ours, theirs = characterised_figures(CHARACTERISED), compared_figures(COMPARED)
    return read_json(CHARACTERISED), ours[0], figures(ours, theirs)


def test_duty_cycle_distortion_against_the_characterised_tables(built):
    data, _, table = built
    slew, load = data["slews_ns"].index(0.05), data["loads_pf"].index(0.01)
    corner = data["corners"][TYPICAL]
    expected = corner["delay_fall"][slew][load] - corner["delay_rise"][slew][load]
    value, run = table[TYPICAL]["dcd"][CELL]
    assert run == "comparison"
    assert value == pytest.approx(expected, rel=0.05)
    assert (value > 0) == (corner["delay_fall"][slew][load] > corner["delay_rise"][slew][load])


def ngspice(tmp_path, deck):
    return spice.run(deck, folder=tmp_path).output


def models(process, temp):
    return "\n".join(spice.model_lines(f"mos_{process}", temp=temp))


def crossing(time, wave, level, after, rising):
    sign = 1 if rising else -1
    above = sign * (wave - level) >= 0
    index = np.nonzero((time > after) & above)[0][0]
    fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def test_contention_current_by_a_second_simulation(tmp_path, built):
    _, corners, table = built
    corner = corners[TYPICAL]
    vdd, vddio = corner["vdd"], corner["vddio"]
    load = 0.01e-12
    deck = "\n".join([
        "* lsup_x1 edges written out for integration",
        models("tt", 25),
        f'.include "{EXTRACTED}"',
        "xcell a y iovdd vdd 0 0 lsup_x1",
        f"vvdd vdd 0 {vdd}", f"vio iovdd 0 {vddio}",
        f"vin a 0 pulse(0 {vdd} 2n {0.05 / 0.6}n {0.05 / 0.6}n 15n 40n)",
        f"cy y 0 {load}",
        ".control", "set num_threads=1", "tran 1p 34n", "wrdata edges.txt v(a) v(y) i(vio)", ".endc", ".end", ""])
    ngspice(tmp_path, deck)
    columns = np.loadtxt(tmp_path / "edges.txt")
    time, a, y, drawn = columns[:, 0], columns[:, 1], columns[:, 3], -columns[:, 5]

    for edge, after, rising, end in (("rise", 0.0, True, 0.9 * vddio), ("fall", 10e-9, False, 0.1 * vddio)):
        start, stop = crossing(time, a, vdd / 2, after, rising), crossing(time, y, end, after, rising)
        inside = (time >= start) & (time <= stop)
        average = np.trapezoid(drawn[inside], time[inside]) / (stop - start)
        peak = drawn[inside][np.argmax(np.abs(drawn[inside]))]
        assert table[TYPICAL][f"iovdd_avg_{edge}"][CELL][0] == pytest.approx(average, rel=0.1)
        assert table[TYPICAL][f"iovdd_peak_{edge}"][CELL][0] == pytest.approx(peak, rel=0.1)

        # the whole edge's IOVDD charge is what the characteriser turned into internal energy
        whole = (time >= after + 1.5e-9) & (time <= after + 16.5e-9)
        charge = np.trapezoid(drawn[whole], time[whole])
        expected = corner[f"energy_iovdd_{edge}"] / vddio + (load * vddio if rising else 0.0)
        assert charge == pytest.approx(expected, rel=0.1)
        assert average * (stop - start) < charge


def test_standby_currents_by_a_dc_sweep(tmp_path, built):
    _, corners, table = built
    corner = corners[SLOW]
    vdd, vddio = corner["vdd"], corner["vddio"]
    deck = "\n".join([
        "* standby currents of lsup_x1 and sg13g2_LevelUp, A swept over its two levels",
        models("ss", 125),
        f'.include "{EXTRACTED}"',
        f'.include "{KIT_NETLIST}"',
        "xcell a y1 iovdd1 vdd1 0 0 lsup_x1",
        "xkit vdd2 iovdd2 0 a y2 sg13g2_LevelUp",
        f"vcore1 vdd1 0 {vdd}", f"vpad1 iovdd1 0 {vddio}", f"vcore2 vdd2 0 {vdd}", f"vpad2 iovdd2 0 {vddio}",
        "vin a 0 0",
        ".control", "set num_threads=1", f"dc vin 0 {vdd} {vdd}",
        "let low_vdd1 = i(vcore1)[0]", "let high_vdd1 = i(vcore1)[1]",
        "let low_iovdd1 = i(vpad1)[0]", "let high_iovdd1 = i(vpad1)[1]",
        "let low_vdd2 = i(vcore2)[0]", "let high_vdd2 = i(vcore2)[1]",
        "let low_iovdd2 = i(vpad2)[0]", "let high_iovdd2 = i(vpad2)[1]",
        "print low_vdd1 high_vdd1 low_iovdd1 high_iovdd1 low_vdd2 high_vdd2 low_iovdd2 high_iovdd2",
        ".endc", ".end", ""])
    output = ngspice(tmp_path, deck)
    swept = {name.strip(): abs(float(value)) for name, value in
             (line.split("=") for line in output.splitlines() if line.startswith(("low_", "high_")))}
    assert len(swept) == 8

    for cell, index in ((CELL, 1), (KIT, 2)):
        for supply in ("vdd", "iovdd"):
            for state, level in (("a0", "low"), ("a1", "high")):
                value = table[SLOW][f"standby_{supply}_{state}"][cell][0]
                expected = swept[f"{level}_{supply}{index}"]
                assert abs(value - expected) <= max(0.1 * expected, 1e-12), (cell, supply, state, value, expected)


# lsdn_x1 bench

DOWN_PRINTED = {"tplh": 8.49e-11, "tphl": 4.87e-10, "threshold": 0.6005, "vdd_a0": 6.34e-11, "iovdd_a0": 0.0,
                "vdd_a1": 2.99e-11, "iovdd_a1": -0.0}


def test_down_bench_output_reads_back():
    values = parse(bench_output(DOWN_PRINTED), "deck lsdn_x1 at typ", MEASURED_DOWN)
    assert values == pytest.approx(DOWN_PRINTED)
    result = bench_figures(values, down=True)
    assert result["dcd"] == pytest.approx(4.87e-10 - 8.49e-11)
    assert result["threshold"] == 0.6005
    assert result["standby_vdd_a1"] == 2.99e-11
    assert not any(key.startswith(("window", "iovdd_")) for key in result)


@pytest.mark.parametrize("text, problem", [
    (bench_output({key: value for key, value in DOWN_PRINTED.items() if key != "threshold"}),
     "no value for threshold"),
    (bench_output(DOWN_PRINTED).replace("threshold           =  6.005000e-01", "threshold = failed"),
     "threshold = failed is not a number"),
    (bench_output(DOWN_PRINTED, extra="threshold = 5.9e-01\n"), "threshold is printed twice"),
])
def test_missing_garbled_or_repeated_threshold_fails(text, problem):
    with pytest.raises(BenchError, match=f"deck lsdn_x1 at typ: {problem}"):
        parse(text, "deck lsdn_x1 at typ", MEASURED_DOWN)


def test_down_deck_swings_a_to_iovdd():
    corner = {"name": TYPICAL, "process": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 25.0}
    text = deck(DOWN, Path("lsdn_x1.spice"), ["A", "Y", "IOVDD", "VDD", "VSS", "POC"], corner)
    assert "xdut a y iovdd vdd 0 0 lsdn_x1" in text
    assert " 1.08333n 3.3 21n 3.3 " in text and "alter va dc=3.3" in text
    assert "trig v(a) val=1.65 rise=1 targ v(y) val=0.6 rise=1" in text
    assert "trig v(a) val=1.65 fall=1 targ v(y) val=0.6 fall=1" in text
    assert "meas dc threshold when v(y)=0.6 rise=1" in text
    assert "drawn" not in text and "sg13g2_io" not in text


def test_down_bench_runs_lsdn_x1_alone(tmp_path):
    netlist = tmp_path / "lsdn_x1.spice"
    netlist.write_text(".subckt lsdn_x1 A Y IOVDD VDD VSS POC\nx1 Y A VSS VSS no_such_model w=1u l=1u\n.ends\n")
    done = subprocess.run([sys.executable, "benches/compare.py", "--cell", DOWN, "--netlist", str(netlist), "--out",
                           str(tmp_path / "compare.json")], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode != 0
    assert re.search(r"compare bench: deck lsdn_x1 at \w+: ngspice failed", done.stderr)
    kept = sorted(path.name for path in (tmp_path / "failed").iterdir())
    assert kept and all(name.startswith("lsdn_x1_") for name in kept)


# lsdn_x1 datasheet inputs

def compared_down():
    cell = {"tplh": 8.5e-11, "tphl": 4.87e-10, "dcd": 4.02e-10, "threshold": 0.6, "standby_vdd_a0": 6.3e-11,
            "standby_iovdd_a0": -0.0, "standby_vdd_a1": 3.0e-11, "standby_iovdd_a1": 0.0}
    return {"date": "2026-12-22", "tool": "benches/compare.py", "core_minutes": 0.08, "load_pf": 0.01,
            "slew_ns": 0.05, "corners": copy.deepcopy(CONDITIONS), "cells": {DOWN: {TYPICAL: cell}}}


def down_runs(tmp_path, data=None, comparison=None):
    ours = characterised_figures(write(tmp_path, "characterised.json", data or characterised()), DOWN)
    theirs = compared_figures(write(tmp_path, "compared.json", comparison or compared_down()), DOWN)
    return ours, theirs


def test_down_datasheet_from_small_runs(tmp_path):
    ours, theirs = down_runs(tmp_path)
    table = down_figures(ours, theirs)[TYPICAL]
    assert table["tplh"] == (pytest.approx(4e-10 * 1.05 * 1.01), "characterisation")
    assert table["tphl"] == (pytest.approx(2e-9 * 1.05 * 1.01), "characterisation")
    assert table["dcd"] == (4.02e-10, "comparison")
    assert table["threshold"] == (0.6, "comparison")
    assert table["energy_vdd_rise"][0] == pytest.approx(-8e-16 * 1.05 * 1.01)
    assert table["energy_vdd_fall"][0] == pytest.approx(1.9e-14 * 1.05 * 1.01)
    assert table["energy_iovdd_fall"][0] == pytest.approx(1e-12 * 1.05 * 1.01)
    assert table["standby_vdd_a1"][0] == pytest.approx(4.8e-11 / 1.2)
    assert table["standby_iovdd_a0"][0] == pytest.approx(3.3e-12 / 3.3)

    text = render_down(ours, theirs, ("characterised.json", "compared.json"))
    assert text.splitlines()[0] == (".. generated by talshift.datasheet from characterised.json and compared.json; "
                                    "edits are overwritten")
    assert "build/extracted/lsdn_x1.spice" in text and "benches/compare.py --cell lsdn_x1 in make" in text
    assert not re.search(r"\d{4}-\d{2}-\d{2}|core-minutes|core_minutes", text)
    assert f"{DOWN_KIT} is not shown beside it" in text and KIT not in text
    assert "lsdn_x1_delay.png" in text and "lsup_x1" not in text
    # 0.05 ns over 60% of 3.3 V, from 0.6 V to 1.65 V
    assert "crosses it 0.027 ns before its 50% point" in text and "accounts for 0.053 ns" in text


def test_down_rows_and_their_runs(tmp_path):
    text = render_down(*down_runs(tmp_path), ("characterised.json", "compared.json"))
    rows = {line[:35].strip(): line[35:].split() for line in text.splitlines()
            if line.startswith(("tp", "duty", "input", "VDD", "IOVDD"))}
    assert rows["tpLH"] == ["0.424", "ns"] and rows["tpHL"] == ["2.121", "ns"]
    assert rows["duty-cycle distortion"] == ["0.402", "ns"]
    assert rows["input threshold"] == ["0.600", "V"]
    assert rows["IOVDD standby current, A low"] == ["1.00", "pA"]
    assert re.search(r"\nfigure\s+typ\s+unit\n", text)
    assert "characterisation  " not in text.split("Characteristics")[1]
    assert ("The duty-cycle distortion and input threshold are from the comparison run, and the other figures from "
            "the characterisation run.") in text


def two_corners(order):
    data = characterised()
    slow = copy.deepcopy(data["corners"][TYPICAL])
    slow["delay_fall"] = [[value * 3 for value in row] for row in slow["delay_fall"]]
    data["corners"][SLOW] = slow
    data["corners"] = {name: data["corners"][name] for name in order}
    comparison = compared_down()
    comparison["corners"][SLOW] = dict(CONDITIONS[TYPICAL], process="ss")
    comparison["cells"][DOWN][SLOW] = dict(comparison["cells"][DOWN][TYPICAL])
    return data, comparison


@pytest.mark.parametrize("order", [(TYPICAL, SLOW), (SLOW, TYPICAL)])
@pytest.mark.parametrize("slews", [SLEWS, list(reversed(SLEWS))])
def test_largest_distortion_in_either_order(tmp_path, order, slews):
    data, comparison = two_corners(order)
    data["slews_ns"] = slews
    for corner in data["corners"].values():
        for key in [key for key in corner if key.startswith(("delay", "slew_", "energy"))]:
            corner[key] = [[value * (1 + slew) / (1 + SLEWS[row]) for value in values]
                           for row, (slew, values) in enumerate(zip(slews, corner[key]))]
    text = render_down(*down_runs(tmp_path, data, comparison), ("characterised.json", "compared.json"))
    # the fall at 0.2 ns, 0.01 pF: 3 * 2e-9 * 1.2 * 1.01, less the rise 4e-10 * 1.2 * 1.01
    assert "largest distortion of the grid is 6.787 ns, at the slow corner with a 0.2 ns input" in text
    table = [line.split() for line in text.splitlines() if line.startswith(("typ ", "slow ")) and "  0." in line]
    assert [row[1] for row in table if row[0] == "typ"] == ["0.01", "0.05", "0.2"]
    assert re.search(r"\nfigure\s+typ\s+slow\s+unit\n|\nfigure\s+slow\s+typ\s+unit\n", text)


def test_negative_delay_is_explained_only_when_present(tmp_path):
    assert "negative tpLH" not in render_down(*down_runs(tmp_path), ("c.json", "d.json"))
    data = characterised()
    data["corners"][TYPICAL]["delay_rise"][2][1] = -3e-11
    text = render_down(*down_runs(tmp_path, data), ("c.json", "d.json"))
    assert "A negative tpLH means that Y has risen before A reaches 50% of IOVDD." in text
    assert re.search(r"typ\s+0.2\s+-0.030\s+2.424\s+2.454", text)


def test_threshold_above_half_iovdd_fails(tmp_path):
    comparison = compared_down()
    comparison["cells"][DOWN][TYPICAL]["threshold"] = 1.7
    with pytest.raises(DatasheetError, match="threshold at .* is 1.7 V"):
        render_down(*down_runs(tmp_path, comparison=comparison), ("c.json", "d.json"))


@pytest.mark.parametrize("change, problem", [
    (lambda data: data["cells"][DOWN][TYPICAL].pop("threshold"), "has no threshold"),
    (lambda data: data["cells"][DOWN][TYPICAL].__setitem__("threshold", "0.6V"), "threshold is not a number"),
    (lambda data: data["cells"][DOWN][TYPICAL].__setitem__("dcd", None), "dcd is not a number"),
    (lambda data: data["cells"].__setitem__(CELL, data["cells"].pop(DOWN)), "has no lsdn_x1"),
    (lambda data: data.__setitem__("slew_ns", 0.2), "slew_ns is 0.2"),
])
def test_missing_or_garbled_down_comparison_fails(tmp_path, change, problem):
    data = compared_down()
    change(data)
    with pytest.raises(DatasheetError, match=problem):
        compared_figures(write(tmp_path, "compared.json", data), DOWN)


def test_repeated_down_comparison_value_fails(tmp_path):
    path = tmp_path / "compared.json"
    path.write_text(json.dumps(compared_down()).replace('"threshold": 0.6,', '"threshold": 0.6, "threshold": 0.61,'))
    with pytest.raises(DatasheetError, match="threshold is given twice"):
        compared_figures(path, DOWN)


@pytest.mark.parametrize("change, problem", [
    (lambda data: data["corners"][TYPICAL].pop("energy_vdd_fall"), "has no energy_vdd_fall"),
    (lambda data: data["corners"][TYPICAL]["energy_vdd_rise"][1].__setitem__(1, "x"), r"\[1\]\[1\] is not a number"),
    (lambda data: data["corners"][TYPICAL]["delay_fall"][2].__setitem__(1, None), r"\[2\]\[1\] is not a number"),
])
def test_missing_or_garbled_down_characterisation_fails(tmp_path, change, problem):
    data = characterised()
    change(data)
    with pytest.raises(DatasheetError, match=problem):
        characterised_figures(write(tmp_path, "characterised.json", data), DOWN)


def test_down_runs_at_other_conditions_fail(tmp_path):
    comparison = compared_down()
    comparison["corners"][TYPICAL]["vdd"] = 1.08
    with pytest.raises(DatasheetError, match="disagree on the conditions"):
        down_figures(*down_runs(tmp_path, comparison=comparison))


def test_datasheet_command_for_lsdn_x1(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    arguments = ["--cell", DOWN, "--characterised", str(write(tmp_path, "characterised.json", characterised())),
                 "--compared", str(write(tmp_path, "compared.json", compared_down()))]
    main(arguments + ["--out", str(tmp_path / "lsdn_x1.rst")])
    assert (tmp_path / "lsdn_x1.rst").read_text().startswith(".. generated by talshift.datasheet")
    assert "datasheet of lsdn_x1 written" in capsys.readouterr().out
    with pytest.raises(SystemExit, match="datasheet of lsdn_x1: .*absent.json is missing"):
        main(["--cell", DOWN, "--characterised", str(tmp_path / "absent.json")])
    with pytest.raises(SystemExit):
        main(["--cell", "lsdn_x2"])


def test_delay_plot_for_lsdn_x1(tmp_path):
    done = subprocess.run([sys.executable, "doc/datasheets/plot_delay.py", "--cell", DOWN, "--characterised",
                           str(write(tmp_path, "characterised.json", characterised())), "--out",
                           str(tmp_path / "delay.png")], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "delay.png").read_bytes().startswith(b"\x89PNG")


# second opinions on the built runs of lsdn_x1

@pytest.fixture(scope="module")
def built_down():
    for path in (DOWN_CHARACTERISED, DOWN_COMPARED):
        if not path.is_file():
            pytest.fail(f"{path} is missing: talshift characterise and benches/compare.py --cell lsdn_x1 write it")
    ours, theirs = characterised_figures(DOWN_CHARACTERISED, DOWN), compared_figures(DOWN_COMPARED, DOWN)
    return read_json(DOWN_CHARACTERISED), ours[0], down_figures(ours, theirs)


def test_down_distortion_against_the_characterised_tables(built_down):
    data, _, table = built_down
    slew, load = data["slews_ns"].index(0.05), data["loads_pf"].index(0.01)
    corner = data["corners"][TYPICAL]
    rise, fall = corner["delay_rise"][slew][load], corner["delay_fall"][slew][load]
    value, run = table[TYPICAL]["dcd"]
    assert run == "comparison"
    assert value == pytest.approx(fall - rise, rel=0.05)
    assert value > 0 and fall > rise


def test_down_distortion_by_a_second_simulation(tmp_path, built_down):
    _, corners, table = built_down
    corner = corners[TYPICAL]
    vdd, vddio = corner["vdd"], corner["vddio"]
    ramp = 0.05 / 0.6
    deck_text = "\n".join([
        "* lsdn_x1 threshold and edges written out for interpolation",
        models("tt", 25),
        f'.include "{DOWN_EXTRACTED}"',
        "xcell in out pad core 0 0 lsdn_x1",
        f"vcore core 0 {vdd}", f"vpad pad 0 {vddio}",
        f"vin in 0 dc 0 pulse(0 {vddio} 2n {ramp}n {ramp}n 15n 40n)",
        "cout out 0 10f",
        ".control", "set num_threads=1",
        f"dc vin 0 {vddio} 0.5m", "wrdata sweep.txt v(out)",
        "tran 1p 34n", "wrdata edges.txt v(in) v(out)",
        ".endc", ".end", ""])
    ngspice(tmp_path, deck_text)

    sweep = np.loadtxt(tmp_path / "sweep.txt")
    threshold = crossing(sweep[:, 0], sweep[:, 1], vdd / 2, -1.0, True)
    assert table[TYPICAL]["threshold"][0] == pytest.approx(threshold, abs=0.005)

    columns = np.loadtxt(tmp_path / "edges.txt")
    time, a, y = columns[:, 0], columns[:, 1], columns[:, 3]
    delays = {}
    for edge, after, rising in (("rise", 0.0, True), ("fall", 10e-9, False)):
        start = crossing(time, a, vddio / 2, after, rising)
        delays[edge] = crossing(time, y, vdd / 2, after, rising) - start
        # a straight ramp passes the threshold this long before or after its 50% point
        early = (vddio / 2 - threshold) / vddio * ramp * 1e-9
        assert abs(start - crossing(time, a, threshold, after, rising)) == pytest.approx(early, rel=0.02)

    assert table[TYPICAL]["tplh"][0] == pytest.approx(delays["rise"], rel=0.05)
    assert table[TYPICAL]["tphl"][0] == pytest.approx(delays["fall"], rel=0.05)
    assert table[TYPICAL]["dcd"][0] == pytest.approx(delays["fall"] - delays["rise"], rel=0.05)
    assert delays["fall"] > 3 * delays["rise"]
