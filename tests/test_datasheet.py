import copy
import dataclasses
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
from talshift.cells import CELLS, Arc, Cell, family
from talshift.datasheet import (CELL, DOWN, DOWN_KIT, EXTRACTED, KIT, PAD, ROWS, SCHEMATIC, DatasheetError,
                                characterised_figures, clamp_limits, compared_figures, down_figures, figure_table,
                                figures, grid_index, held_text, kind, kit_pad_delays, limit, load_point, main,
                                pad_figures, port_table, read_json, read_limits, render, render_down, short_names)
from talshift import spice
from talshift.printed import printed_values

ROOT = Path(__file__).resolve().parents[1]
CHARACTERISED = ROOT / "build/characterise/lsup_x1.json"
COMPARED = ROOT / "build/compare/lsup_x1.json"
PADDED = ROOT / "build/pad/lsup_x1.json"
EXTRACTED_NETLIST = ROOT / "build/extracted/lsup_x1.spice"
SCHEMATIC_NETLIST = ROOT / "build/cells/lsup_x1.spice"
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
    netlist.write_text(".subckt lsup_x1 A Y IOVDD VDD VSS\nx1 Y A VSS VSS no_such_model w=1u l=1u\n.ends\n")
    corner = {"name": TYPICAL, "process": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 25.0}
    with pytest.raises(BenchError, match=f"deck lsup_x1 at {TYPICAL}: ngspice failed"):
        run(("lsup_x1", netlist, corner, tmp_path / "failed"))
    assert str(netlist) in (tmp_path / f"failed/lsup_x1_{TYPICAL}.sp").read_text()


def test_bench_exits_with_the_failed_deck(tmp_path):
    netlist = tmp_path / "lsup_x1.spice"
    netlist.write_text(".subckt lsup_x1 A Y IOVDD VDD VSS\nx1 Y A VSS VSS no_such_model w=1u l=1u\n.ends\n")
    done = subprocess.run([sys.executable, "benches/compare.py", "--netlist", str(netlist), "--out",
                           str(tmp_path / "compare.json")], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode != 0
    assert re.search(r"compare bench: deck lsup_x1 at \w+: ngspice failed", done.stderr)
    assert not (tmp_path / "compare.json").exists()
    assert (tmp_path / f"failed/lsup_x1_{TYPICAL}.log").is_file()


def test_failed_schematic_keeps_its_deck_apart(tmp_path):
    body = ".subckt lsup_x1 A Y IOVDD VDD VSS\nx1 Y A VSS VSS no_such_model w=1u l=1u\n.ends\n"
    (tmp_path / "extracted.spice").write_text(body)
    (tmp_path / "schematic.spice").write_text(body)
    done = subprocess.run([sys.executable, "benches/compare.py", "--netlist", str(tmp_path / "extracted.spice"),
                           "--schematic", str(tmp_path / "schematic.spice"), "--out", str(tmp_path / "compare.json"),
                           "--jobs", "4"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode != 0 and "compare bench: deck lsup_x1 at" in done.stderr
    assert not (tmp_path / "compare.json").exists()
    assert "extracted.spice" in (tmp_path / f"failed/lsup_x1_{TYPICAL}.sp").read_text()
    assert "schematic.spice" in (tmp_path / f"failed/schematic/lsup_x1_{TYPICAL}.sp").read_text()


def test_bench_refuses_a_cell_with_other_ports(tmp_path):
    netlist = tmp_path / "lsup_x1.spice"
    netlist.write_text(".subckt lsup_x1 A Y IOVDD VDD VSS POC\n.ends\n")
    corner = {"name": TYPICAL, "process": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 25.0}
    with pytest.raises(BenchError, match=f"deck lsup_x1 at {TYPICAL}: .* gives lsup_x1 the ports"):
        run(("lsup_x1", netlist, corner, tmp_path / "failed"))


def test_bench_refuses_a_cell_with_its_ports_in_another_order(tmp_path):
    # the deck writes lsup_x1 in the port order of talshift.cells
    netlist = tmp_path / "lsup_x1.spice"
    netlist.write_text(".subckt lsup_x1 Y A IOVDD VDD VSS\n.ends\n")
    corner = {"name": TYPICAL, "process": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 25.0}
    with pytest.raises(BenchError, match="gives lsup_x1 the ports Y A IOVDD VDD VSS"):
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
            "cells": {CELL: {TYPICAL: dict(cell)}, KIT: {TYPICAL: dict(cell, tphl=6.3e-10, dcd=8.6e-11)}},
            "schematic": {"netlist": "build/cells/lsup_x1.spice",
                          "corners": {TYPICAL: dict(cell, tplh=3.9e-10, tphl=1.7e-9, dcd=1.31e-9)}}}


def padded():
    return {"tool": "benches/pad.py", "cell": CELL, "netlist": "build/extracted/lsup_x1.spice",
            "pad_node_pf": 0.296, "beyond_pad_pf": 10.0, "load_pf": 10.296, "ramp_ns": 0.02,
            "corners": {TYPICAL: {"process": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 25.0, "tplh_ns": 16.12,
                                  "tphl_ns": 15.943, "delay_ns": 16.12, "distortion_ns": 0.177}}}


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

[[spec]]
name = "lsup_x1_pad_delay"
figure = "pad_lsup_x1.delay_ns"
max = 34.4
unit = "ns"

[[spec]]
name = "lsup_x1_pad_distortion"
figure = "pad_lsup_x1.distortion_ns"
max = 1.0
unit = "ns"
"""
SOURCES = ("characterised.json", "compared.json", "pad.json", "pads.lib", "limits.toml")
PADS = {PAD: {TYPICAL: {"rise": 5.38e-9, "fall": 5.18e-9, "transition_rise_ns": 0.02, "transition_fall_ns": 0.02,
                        "loads_rise_pf": (10.0,), "loads_fall_pf": (10.0,)}}}


def limits(tmp_path, text=LIMITS):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return read_limits(path)


def runs(tmp_path, comparison=None, pad=None):
    return (characterised_figures(write(tmp_path, "characterised.json", characterised())),
            compared_figures(write(tmp_path, "compared.json", comparison or compared())),
            pad_figures(write(tmp_path, "pad.json", pad or padded())))


def rendered(tmp_path, text=LIMITS, comparison=None, pad=None):
    ours, theirs, pad = runs(tmp_path, comparison, pad)
    return render(ours, theirs, pad, PADS, limits(tmp_path, text), SOURCES)


def test_datasheet_from_small_runs(tmp_path):
    ours, theirs, _ = runs(tmp_path)
    table = figures(ours, theirs)[TYPICAL]
    assert table["tplh"][EXTRACTED] == (4.3e-10, "comparison")
    assert table["tplh"][SCHEMATIC] == (3.9e-10, "comparison")
    assert table["dcd"][KIT] == (8.6e-11, "comparison")
    assert table["standby_iovdd_a1"][EXTRACTED] == (4.3e-13, "comparison")
    assert table["standby_iovdd_a1"][KIT][0] == 4.3e-13
    text = rendered(tmp_path)
    assert text.splitlines()[0] == (".. generated by talshift.datasheet from characterised.json, compared.json, "
                                    "pad.json, pads.lib and limits.toml; edits are overwritten")
    # a date or a run time in the view would fail sign-off's rebuilt check on another day
    assert not re.search(r"\d{4}-\d{2}-\d{2}|core-minutes", text)
    assert "Characterisation chapter, section Pad load" in text and "ring check" in text
    assert "bounded at 1 uA in each input state at every corner by the sign-off bench iddq_lsup_x1" in text
    assert "row lsup_x1_rings requires that count to be 0" in text


def test_one_figure_table_with_a_column_for_each_corner(tmp_path):
    text = rendered(tmp_path)
    assert text.count("Characteristics\n") == 1 and f"{TYPICAL}\n" not in text
    assert re.search(r"\nfigure\s+cell\s+typ\s+unit\n", text)
    assert re.search(r"\ntpLH\s+lsup_x1 schematic\s+0.390\s+ns\ntpLH\s+lsup_x1 extracted\s+0.430\s+ns\n"
                     r"tpLH\s+sg13g2_LevelUp\s+0.430\s+ns\n", text)
    assert re.search(r"\nduty-cycle distortion\s+lsup_x1 extracted\s+1.830\s+ns\n", text)
    assert re.search(r"\nIOVDD standby current, A high\s+lsup_x1 extracted\s+0.430\s+pA\n", text)
    assert "\nEvery figure is from the comparison run.\n" in text
    assert "no wiring capacitance, which is why the table of characteristics also gives lsup_x1 simulated on its " \
        "schematic netlist in the same run" in text
    assert "the schematic netlist build/cells/lsup_x1.spice and the kit's sg13g2_io netlist" in text
    assert "  characterisation  " not in text.split("Characteristics")[1]


def test_pad_table_beside_the_kit_pad(tmp_path):
    text = rendered(tmp_path).split("\nPad load\n")[1]
    assert re.search(r"\ntpLH\s+lsup_x1\s+16.120\s+ns\ntpLH\s+sg13g2_IOPadOut4mA\s+5.380\s+ns\n", text)
    assert re.search(r"\ntpHL\s+lsup_x1\s+15.943\s+ns\ntpHL\s+sg13g2_IOPadOut4mA\s+5.180\s+ns\n", text)
    assert re.search(r"\ndelay\s+lsup_x1\s+16.120\s+ns\ndelay\s+sg13g2_IOPadOut4mA\s+5.380\s+ns\n", text)
    assert re.search(r"\ndistortion\s+lsup_x1\s+0.177\s+ns\ndistortion\s+sg13g2_IOPadOut4mA\s+0.200\s+ns\n", text)
    assert "into the whole load of 10.3 pF at each corner" in text
    assert "The lsup_x1 figures are from the pad run, and the sg13g2_IOPadOut4mA figures from the kit Liberty" in text
    assert ("The sign-off bench pad_lsup_x1 measures the same delay and distortion with the same testbench at every "
            "corner") in text
    assert re.search(r"\ndelay\s+34.4 ns\s+lsup_x1_pad_delay\n", text)
    assert re.search(r"\ndistortion\s+1 ns\s+lsup_x1_pad_distortion\n", text)
    assert "12 pF" not in text and "not sized" not in text and "upper bound" not in text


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
                                         ["VDD", "inout", "1.2"], ["VSS", "inout", "0"]]
    rows = [line.split()[:3] for line in port_table(DOWN, {"vdd": 1.2, "vddio": 3.3}).splitlines()[3:5]]
    assert rows == [["A", "input", "IOVDD"], ["Y", "output", "VDD"]]


def test_port_without_a_use_fails(monkeypatch):
    monkeypatch.setitem(CELLS, CELL, Cell("shifter", {"A": "INPUT", "EN": "INPUT", "Y": "OUTPUT"}, pad_pin="Y",
                                          iovdd_pins=["Y", "POC"]))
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
    (lambda text: text.replace('name = "lsup_x1_pad_delay"', 'name = "lsup_x4_pad_delay"'),
     "has no row lsup_x1_pad_delay"),
    (lambda text: text.replace("max = 1.0\n", "max = 1.0\nstretch = true\n"),
     "lsup_x1_pad_distortion is a stretch row"),
    (lambda text: text.replace('max = 34.4\nunit = "ns"', 'max = 34.4\nunit = "ps"'), "given in ps, not in ns"),
    (lambda text: text.replace('"pad_lsup_x1.distortion_ns"', '"pad_lsup_x4.distortion_ns"'), "not one pad bench"),
])
def test_missing_or_garbled_limit_fails(tmp_path, change, problem):
    with pytest.raises(DatasheetError, match=problem):
        rendered(tmp_path, change(LIMITS))


def test_limit_at_some_corners_names_them(tmp_path):
    text = LIMITS.replace('unit = "uA"', f'unit = "uA"\ncorners = ["{TYPICAL}", "{SLOW}"]')
    assert "bounded at 1 uA in each input state at the typ and slow corners by" in rendered(tmp_path, text)


def test_limits_of_the_specification():
    rows = read_limits(ROOT / "signoff/talshift.limits.toml")
    assert limit(rows, "lsup_x1_iddq")["bench"] == "iddq_lsup_x1"
    assert limit(rows, "lsup_x1_rings")["max"] == 0
    assert limit(rows, "lsup_x1_pad_delay")["bench"] == limit(rows, "lsup_x1_pad_distortion")["bench"] == "pad_lsup_x1"
    with pytest.raises(DatasheetError, match="is missing"):
        read_limits(ROOT / "signoff/absent.toml")


@pytest.mark.parametrize("change, problem", [
    (lambda data: data["corners"][TYPICAL].pop("tphl_ns"), "has no tphl_ns"),
    (lambda data: data["corners"][TYPICAL].__setitem__("delay_ns", "16.1 ns"), "delay_ns is not a number"),
    (lambda data: data["corners"][TYPICAL].__setitem__("delay_ns", 15.943), "do not follow from tplh_ns"),
    (lambda data: data["corners"][TYPICAL].__setitem__("distortion_ns", -0.177), "do not follow from tplh_ns"),
    (lambda data: data.__setitem__("corners", {}), "has no corner"),
    (lambda data: data.pop("load_pf"), "has no load_pf"),
    (lambda data: data.__setitem__("load_pf", 10.0), "is not the pad node"),
    (lambda data: data.__setitem__("beyond_pad_pf", 12.0), "beyond_pad_pf is 12"),
    (lambda data: data.__setitem__("cell", "lsup_x4"), "is the pad run of lsup_x4, not of lsup_x1"),
])
def test_missing_or_garbled_pad_run_fails(tmp_path, change, problem):
    data = padded()
    change(data)
    with pytest.raises(DatasheetError, match=problem):
        pad_figures(write(tmp_path, "pad.json", data))


def test_pad_run_without_a_corner_or_at_other_conditions_fails(tmp_path):
    data = padded()
    data["corners"][SLOW] = data["corners"].pop(TYPICAL)
    with pytest.raises(DatasheetError, match=f"the pad run has no lsup_x1 at {TYPICAL}"):
        rendered(tmp_path, pad=data)
    data = padded()
    data["corners"][TYPICAL]["temp"] = 27.0
    with pytest.raises(DatasheetError, match="characterisation and pad runs disagree on the conditions"):
        rendered(tmp_path, pad=data)
    with pytest.raises(DatasheetError, match="absent.json is missing"):
        pad_figures(tmp_path / "absent.json")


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
    (lambda data: data.pop("schematic"), "has no schematic"),
    (lambda data: data["schematic"]["corners"][TYPICAL].pop("tphl"), "schematic at .* has no tphl"),
    (lambda data: data["schematic"]["corners"][TYPICAL].__setitem__("dcd", None), "dcd is not a number"),
    (lambda data: data["schematic"].__setitem__("netlist", None), "schematic netlist is not a file name"),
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


def test_schematic_without_a_corner_fails(tmp_path):
    data = compared()
    data["schematic"]["corners"][SLOW] = data["schematic"]["corners"].pop(TYPICAL)
    ours = characterised_figures(write(tmp_path, "characterised.json", characterised()))
    with pytest.raises(DatasheetError, match=f"the comparison run has no lsup_x1 schematic at {TYPICAL}"):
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
    (pad_library().replace('"1, 10"', '"1, 7"'), "10 lies outside the grid 1, 7"),
    (pad_library().replace('"1, 10"', '"10, 10"'), "a load is in the grid twice"),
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


def test_kit_pad_between_grid_points(tmp_path):
    path = tmp_path / "pads.lib"
    path.write_text(pad_library(values=[[2.4, 3.0], [2.5, 3.1]]).replace('"1, 10"', '"9, 12"'))
    delays = kit_pad_delays(path)
    assert delays["rise"] == pytest.approx(2.6e-9)
    assert delays["loads_rise_pf"] == (9.0, 12.0)
    assert load_point([1.0, 4.0], [9.0, 12.0], 12.0, "row") == (4.0, (12.0,))
    with pytest.raises(DatasheetError, match="row: load \\(pF\\) 13 lies outside the grid 9, 12"):
        load_point([1.0, 4.0], [9.0, 12.0], 13.0, "row")


def test_kit_16ma_pad_from_the_kit():
    # its tables stop at 9 and 12 pF around the pad load
    delays = kit_pad_delays(KIT_LIBERTY / f"sg13g2_io_{TYPICAL}.lib", "sg13g2_IOPadOut16mA")
    assert delays["rise"] == pytest.approx((2 * 2.46584 + 2.79385) / 3 * 1e-9)
    assert delays["fall"] == pytest.approx((2 * 2.14631 + 2.45665) / 3 * 1e-9)
    assert delays["loads_rise_pf"] == delays["loads_fall_pf"] == (9.0, 12.0)


# lsup_x4, a pad driver without a kit cell

DRIVER = "lsup_x4"
STRONG_PAD = "sg13g2_IOPadOut16mA"
DRIVER_LIMITS = LIMITS.replace("lsup_x1", DRIVER) + """
[[spec]]
name = "lsup_x4_pad_delay_16ma"
figure = "pad_lsup_x4.delay_ns"
max = 5.0
unit = "ns"
stretch = true

[[spec]]
name = "lsup_x4_pad_distortion_4ma"
figure = "pad_lsup_x4.distortion_ns"
max = 0.2
unit = "ns"
stretch = true
corners = ["typ_1p2V_3p3V_25C"]
"""


def driver_run():
    run = padded()
    run["cell"] = DRIVER
    run["corners"][TYPICAL].update(tplh_ns=4.993, tphl_ns=4.996, delay_ns=4.996, distortion_ns=0.003)
    return run


def driver_inputs(tmp_path, pad=None, text=DRIVER_LIMITS):
    comparison = compared()
    comparison["cells"] = {DRIVER: comparison["cells"].pop(CELL)}
    del comparison["schematic"]
    kit = tmp_path / "kit"
    kit.mkdir()
    weak = pad_library()
    strong = pad_library(values=[[2.4, 3.0], [2.5, 3.1]]).replace(PAD, STRONG_PAD).replace('"1, 10"', '"9, 12"')
    cell = strong[strong.index("  cell ("):strong.rindex("}")]
    (kit / f"sg13g2_io_{TYPICAL}.lib").write_text(weak[:weak.rindex("}")] + cell + "}\n")
    lef = tmp_path / "lsup_x4.lef"
    lef.write_text("MACRO lsup_x4\n  CLASS PAD ;\n  SIZE 80.000 BY 11.850 ;\nEND lsup_x4\n")
    (tmp_path / "limits.toml").write_text(text)
    return ["--cell", DRIVER, "--characterised", str(write(tmp_path, "characterised.json", characterised())),
            "--compared", str(write(tmp_path, "compared.json", comparison)),
            "--pad", str(write(tmp_path, "pad.json", pad or driver_run())), "--lef", str(lef),
            "--kit-liberty", str(kit), "--limits", str(tmp_path / "limits.toml"),
            "--out", str(tmp_path / "lsup_x4.rst")]


def test_kinds_from_the_record():
    assert kind(CELL) == kind(DRIVER) == "up"
    assert kind(DOWN) == "down" and kind("iso_lo_x1") == "isolation"
    assert [kind(cell) for cell in family("passive")] == ["passive"] * len(family("passive"))


def test_unknown_kind_of_cell_fails(monkeypatch):
    monkeypatch.setitem(CELLS, "lsmid_x1", Cell("shifter", {"A": "INPUT", "Y": "OUTPUT"},
                                                function="A"))
    with pytest.raises(SystemExit, match="datasheet of lsmid_x1: lsmid_x1 is a shifter cell with the pad pin None, "
                                         "a kind that no datasheet describes"):
        main(["--cell", "lsmid_x1"])


def test_pad_driver_without_a_circuit_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(CELLS, "lsup_x2", CELLS[DRIVER])
    arguments = driver_inputs(tmp_path)
    arguments[1] = "lsup_x2"
    with pytest.raises(SystemExit, match="datasheet of lsup_x2: talshift.datasheet does not describe the circuit"):
        main(arguments)


def test_renderer_follows_the_record_not_the_name(monkeypatch, tmp_path):
    monkeypatch.setitem(CELLS, "shift_x1", CELLS[DOWN])
    comparison = compared_down()
    comparison["cells"] = {"shift_x1": comparison["cells"].pop(DOWN)}
    main(["--cell", "shift_x1", "--characterised", str(write(tmp_path, "characterised.json", characterised())),
          "--compared", str(write(tmp_path, "compared.json", comparison)), "--out", str(tmp_path / "shift_x1.rst")])
    text = (tmp_path / "shift_x1.rst").read_text()
    assert "shift_x1 datasheet" in text and "input threshold" in text and "Pad load" not in text


def test_datasheet_of_a_pad_driver_without_a_kit_cell(tmp_path, capsys):
    arguments = driver_inputs(tmp_path)
    main(arguments)
    assert "datasheet of lsup_x4 written" in capsys.readouterr().out
    text = (tmp_path / "lsup_x4.rst").read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. generated by talshift.datasheet from ") and f"pad.json, {tmp_path}/lsup_x4.lef, " \
        f"{tmp_path}/kit/sg13g2_io_CORNER.lib and {tmp_path}/limits.toml;" in first
    assert not re.search(r"\d{4}-\d{2}-\d{2}|core-minutes|core_minutes", text)
    assert KIT not in text and "schematic" not in text and "lsup_x1_" not in text

    characteristics = text.split("\nCharacteristics\n")[1].split("\nEdges and contention\n")[0]
    assert re.search(r"\nfigure\s+typ\s+unit\n", characteristics)
    assert re.search(r"\ntpLH\s+0.430\s+ns\n", characteristics)
    assert re.search(r"\nIOVDD current, falling edge, average\s+99\s+uA\n", characteristics)
    assert re.search(r"\nIOVDD standby current, A high\s+0.430\s+pA\n", characteristics)
    assert "\nEvery figure is from the comparison run.\n" in characteristics
    assert "benches/compare.py --cell lsup_x4 in make, on the same netlist" in text

    pad = text.split("\nPad load\n")[1]
    assert "stand the kit's output pads sg13g2_IOPadOut4mA and sg13g2_IOPadOut16mA" in pad
    assert re.search(r"\ntpLH\s+lsup_x4\s+4.993\s+ns\ntpLH\s+sg13g2_IOPadOut4mA\s+5.380\s+ns\n"
                     r"tpLH\s+sg13g2_IOPadOut16mA\s+2.600\s+ns\n", pad)
    assert re.search(r"\ndistortion\s+sg13g2_IOPadOut16mA\s+0.000\s+ns\n", pad)
    assert ("The figures of sg13g2_IOPadOut16mA are interpolated linearly between 9 and 12 pF, because its tables "
            "have no 10 pF point.") in pad
    assert "figures of sg13g2_IOPadOut4mA are interpolated" not in pad
    assert re.search(r"\ndelay\s+34.4 ns\s+lsup_x4_pad_delay\n", pad)
    assert ("By the pad run, lsup_x4 meets lsup_x4_pad_delay_16ma at the typ corner, and meets "
            "lsup_x4_pad_distortion_4ma at the typ corner.") in pad
    assert re.search(r"\ndelay\s+5 ns\s+all\s+lsup_x4_pad_delay_16ma\n", pad)
    assert re.search(r"\ndistortion\s+0.2 ns\s+typ\s+lsup_x4_pad_distortion_4ma\n", pad)
    assert "specification row lsup_x4_rings requires that count to be 0" in pad
    assert re.search(r"\nArea\n-+\n\n=+.*\ncell\s+width \(um\)\s+height \(um\)\s+area \(um2\)\n=+.*\n"
                     r"lsup_x4\s+80\s+11.85\s+948\n", pad)


def test_stretch_row_missed_at_a_corner(tmp_path):
    run = driver_run()
    run["corners"][SLOW] = dict(run["corners"][TYPICAL], process="ss", tplh_ns=8.03, tphl_ns=8.05, delay_ns=8.05,
                                distortion_ns=0.02)
    arguments = driver_inputs(tmp_path, pad=run)
    data = characterised()
    data["corners"][SLOW] = data["corners"][TYPICAL]
    write(tmp_path, "characterised.json", data)
    comparison = json.loads((tmp_path / "compared.json").read_text())
    comparison["corners"][SLOW] = dict(CONDITIONS[TYPICAL], process="ss")
    comparison["cells"][DRIVER][SLOW] = comparison["cells"][DRIVER][TYPICAL]
    write(tmp_path, "compared.json", comparison)
    library = tmp_path / "kit" / f"sg13g2_io_{TYPICAL}.lib"
    (tmp_path / "kit" / f"sg13g2_io_{SLOW}.lib").write_text(library.read_text())
    main(arguments)
    text = (tmp_path / "lsup_x4.rst").read_text()
    assert ("lsup_x4 meets lsup_x4_pad_delay_16ma at the typ corner and misses it at the slow corner, and meets "
            "lsup_x4_pad_distortion_4ma at the typ corner.") in text


def test_missing_pad_run_of_lsup_x4_fails(tmp_path, monkeypatch):
    arguments = driver_inputs(tmp_path)
    monkeypatch.chdir(tmp_path)
    without = arguments[:arguments.index("--pad")] + arguments[arguments.index("--pad") + 2:]
    with pytest.raises(SystemExit, match="datasheet of lsup_x4: build/pad/lsup_x4.json is missing"):
        main(without)
    assert not (tmp_path / "lsup_x4.rst").exists()


@pytest.mark.parametrize("change, problem", [
    (lambda data: data.__setitem__("cell", CELL), "is the pad run of lsup_x1, not of lsup_x4"),
    (lambda data: data["corners"][TYPICAL].pop("distortion_ns"), "has no distortion_ns"),
    (lambda data: data["corners"][TYPICAL].__setitem__("tplh_ns", None), "tplh_ns is not a number"),
])
def test_garbled_pad_run_of_lsup_x4_fails(tmp_path, change, problem):
    run = driver_run()
    change(run)
    with pytest.raises(SystemExit, match=f"datasheet of lsup_x4: .*{problem}"):
        main(driver_inputs(tmp_path, pad=run))


STRETCH_DELAY = 'figure = "pad_lsup_x4.delay_ns"'


@pytest.mark.parametrize("change, problem", [
    (lambda text: text.replace('name = "lsup_x4_pad_delay_16ma"', 'name = "lsup_x4_pad_delay_fast"'),
     "has no row lsup_x4_pad_delay_16ma"),
    (lambda text: text.replace("max = 5.0\nunit = \"ns\"\nstretch = true\n", "max = 5.0\nunit = \"ns\"\n"),
     "row lsup_x4_pad_delay_16ma is not a stretch row"),
    (lambda text: text.replace(f'{STRETCH_DELAY}\nmax = 5.0', 'figure = "pad_lsup_x1.delay_ns"\nmax = 5.0'),
     "names the bench pad_lsup_x1, not the pad bench pad_lsup_x4"),
    (lambda text: text.replace(f'{STRETCH_DELAY}\nmax = 5.0', 'figure = "pad_lsup_x4.slew_ns"\nmax = 5.0'),
     "holds slew_ns, which the pad run does not give"),
    (lambda text: text.replace('max = 0.2\nunit = "ns"', 'max = 200\nunit = "ps"'), "given in ps, not in ns"),
    (lambda text: text.replace(f'corners = ["{TYPICAL}"]', f'corners = ["{SLOW}"]'),
     f"names {SLOW}, which the pad run does not have"),
])
def test_missing_or_garbled_stretch_row_fails(tmp_path, change, problem):
    with pytest.raises(SystemExit, match=f"datasheet of lsup_x4: .*{problem}"):
        main(driver_inputs(tmp_path, text=change(DRIVER_LIMITS)))


def test_missing_layout_abstract_of_lsup_x4_fails(tmp_path):
    arguments = driver_inputs(tmp_path)
    arguments[arguments.index("--lef") + 1] = str(tmp_path / "absent.lef")
    with pytest.raises(SystemExit, match="datasheet of lsup_x4: .*absent.lef is missing"):
        main(arguments)


def test_every_cell_whose_pad_pin_is_y_has_a_pad_run():
    done = subprocess.run(["make", "-pq"], cwd=ROOT, capture_output=True, text=True)
    padded_cells = [line.split(":=")[1].split() for line in done.stdout.splitlines() if line.startswith("PADDED :=")]
    assert padded_cells == [[cell for cell, record in CELLS.items() if record.pad_pin == "Y"]]
    assert DRIVER in padded_cells[0]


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
    value, run = table[TYPICAL]["dcd"][EXTRACTED]
    assert run == "comparison"
    assert value == pytest.approx(expected, rel=0.05)
    assert (value > 0) == (corner["delay_fall"][slew][load] > corner["delay_rise"][slew][load])


def test_comparison_delays_against_the_characterised_tables(built):
    # the characteriser and the comparison bench drive the same extracted netlist at the same slew and load
    data, _, table = built
    slew, load = data["slews_ns"].index(0.05), data["loads_pf"].index(0.01)
    for corner, values in data["corners"].items():
        for key, edge in (("tplh", "rise"), ("tphl", "fall")):
            value, run = table[corner][key][EXTRACTED]
            assert run == "comparison"
            assert value == pytest.approx(values[f"delay_{edge}"][slew][load], rel=0.02), (corner, key)


def test_schematic_column_is_the_schematic(built):
    # the wiring of the layout only adds load, so every delay of the schematic is the shorter
    recorded = read_json(COMPARED)["schematic"]["netlist"]
    assert (ROOT / recorded).resolve() == SCHEMATIC_NETLIST
    _, corners, table = built
    for corner in corners:
        for key in ("tplh", "tphl"):
            schematic, extracted = table[corner][key][SCHEMATIC][0], table[corner][key][EXTRACTED][0]
            assert 0 < schematic < extracted, (corner, key, schematic, extracted)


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
        f'.include "{EXTRACTED_NETLIST}"',
        "xcell a y iovdd vdd 0 lsup_x1",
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
        assert table[TYPICAL][f"iovdd_avg_{edge}"][EXTRACTED][0] == pytest.approx(average, rel=0.1)
        assert table[TYPICAL][f"iovdd_peak_{edge}"][EXTRACTED][0] == pytest.approx(peak, rel=0.1)

        # the whole edge's IOVDD charge is what the characteriser turned into internal energy
        whole = (time >= after + 1.5e-9) & (time <= after + 16.5e-9)
        charge = np.trapezoid(drawn[whole], time[whole])
        expected = corner[f"energy_iovdd_{edge}"] / vddio + (load * vddio if rising else 0.0)
        assert charge == pytest.approx(expected, rel=0.1)
        assert average * (stop - start) < charge


def test_schematic_delays_by_a_second_simulation(tmp_path, built):
    _, corners, table = built
    corner = corners[SLOW]
    vdd, vddio = corner["vdd"], corner["vddio"]
    deck = "\n".join([
        "* lsup_x1 schematic edges written out for interpolation",
        models("ss", 125),
        f'.include "{SCHEMATIC_NETLIST}"',
        "xcell a y iovdd vdd 0 lsup_x1",
        f"vvdd vdd 0 {vdd}", f"vio iovdd 0 {vddio}",
        f"vin a 0 pulse(0 {vdd} 2n {0.05 / 0.6}n {0.05 / 0.6}n 15n 40n)",
        "cy y 0 10f",
        ".control", "set num_threads=1", "tran 1p 34n", "wrdata edges.txt v(a) v(y)", ".endc", ".end", ""])
    ngspice(tmp_path, deck)
    columns = np.loadtxt(tmp_path / "edges.txt")
    time, a, y = columns[:, 0], columns[:, 1], columns[:, 3]
    for key, after, rising in (("tplh", 0.0, True), ("tphl", 10e-9, False)):
        delay = crossing(time, y, vddio / 2, after, rising) - crossing(time, a, vdd / 2, after, rising)
        assert table[SLOW][key][SCHEMATIC][0] == pytest.approx(delay, rel=0.05), key


def test_standby_currents_by_a_dc_sweep(tmp_path, built):
    _, corners, table = built
    corner = corners[SLOW]
    vdd, vddio = corner["vdd"], corner["vddio"]
    deck = "\n".join([
        "* standby currents of lsup_x1 and sg13g2_LevelUp, A swept over its two levels",
        models("ss", 125),
        f'.include "{EXTRACTED_NETLIST}"',
        f'.include "{KIT_NETLIST}"',
        "xcell a y1 iovdd1 vdd1 0 lsup_x1",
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

    for cell, index in ((EXTRACTED, 1), (KIT, 2)):
        for supply in ("vdd", "iovdd"):
            for state, level in (("a0", "low"), ("a1", "high")):
                value = table[SLOW][f"standby_{supply}_{state}"][cell][0]
                expected = swept[f"{level}_{supply}{index}"]
                assert abs(value - expected) <= max(0.1 * expected, 1e-12), (cell, supply, state, value, expected)


def test_lsup_x4_comparison_against_its_characterised_tables():
    # the datasheet takes the delays of lsup_x4 at 10 fF from the comparison run, which must agree with the
    # characteriser on the same extracted netlist
    paths = [ROOT / f"build/{run}/{DRIVER}.json" for run in ("characterise", "compare")]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is missing: talshift characterise and benches/compare.py --cell lsup_x4 write it")
    data = read_json(paths[0])
    table = figures(characterised_figures(paths[0], DRIVER), compared_figures(paths[1], DRIVER), DRIVER)
    slew, load = data["slews_ns"].index(0.05), data["loads_pf"].index(0.01)
    for corner, values in data["corners"].items():
        for key, edge in (("tplh", "rise"), ("tphl", "fall")):
            value, run = table[corner][key][DRIVER]
            assert run == "comparison"
            assert value == pytest.approx(values[f"delay_{edge}"][slew][load], rel=0.02), (corner, key)
        assert table[corner]["dcd"][DRIVER][0] > 0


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
    text = deck(DOWN, Path("lsdn_x1.spice"), ["A", "Y", "IOVDD", "VDD", "VSS"], corner)
    assert "xdut a y iovdd vdd 0 lsdn_x1" in text
    assert " 1.08333n 3.3 21n 3.3 " in text and "alter va dc=3.3" in text
    assert "trig v(a) val=1.65 rise=1 targ v(y) val=0.6 rise=1" in text
    assert "trig v(a) val=1.65 fall=1 targ v(y) val=0.6 fall=1" in text
    assert "meas dc threshold when v(y)=0.6 rise=1" in text
    assert "drawn" not in text and "sg13g2_io" not in text


def test_down_bench_runs_lsdn_x1_alone(tmp_path):
    netlist = tmp_path / "lsdn_x1.spice"
    netlist.write_text(".subckt lsdn_x1 A Y IOVDD VDD VSS\nx1 Y A VSS VSS no_such_model w=1u l=1u\n.ends\n")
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
        "xcell in out pad core 0 lsdn_x1",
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


# lsup_en_x1, an up shifter with an enable and no kit cell

ENABLED = "lsup_en_x1"
ENABLED_STATES = ("!A & !EN", "!A & EN", "A & !EN", "A & EN")
ENABLED_LIMITS = """
[[spec]]
name = "lsup_en_x1_iddq"
figure = "iddq_lsup_en_x1.iovdd_quiescent_ua"
max = 1
unit = "uA"

[[spec]]
name = "lsup_en_x1_rings"
figure = "rings_lsup_en_x1.unringed_devices"
max = 0

[[spec]]
name = "lsup_en_x1_clamp_level"
figure = "clamp_lsup_en_x1.y_error_frac"
max = 0.1

[[spec]]
name = "lsup_en_x1_clamp_current"
figure = "clamp_lsup_en_x1.supply_current_ua"
max = 1
unit = "uA"
"""


def test_enabled_compare_deck_holds_en_high():
    corner = {"name": TYPICAL, "process": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 25.0}
    text = deck(ENABLED, Path("lsup_en_x1.spice"), CELLS[ENABLED].ports, corner).splitlines()
    assert "xdut a en y iovdd vdd 0 0 lsup_en_x1" in text and "ven en 0 1.2" in text
    assert not any(line.startswith("ven") for line in deck(CELL, Path("lsup_x1.spice"), CELLS[CELL].ports, corner)
                   .splitlines())


def enabled_characterised():
    def table(base):
        return [[base * (1 + slew) * (1 + load) for load in LOADS] for slew in SLEWS]

    arcs = {}
    for number, pin in enumerate(("A", "EN"), 1):
        arcs[pin] = {"delay_rise": table(number * 5e-10), "delay_fall": table(number * 2.3e-9),
                     "slew_rise": table(1e-10), "slew_fall": table(3e-10), "energy_iovdd_rise": table(5e-13),
                     "energy_iovdd_fall": table(1.3e-12), "energy_vdd_rise": table(1.3e-14),
                     "energy_vdd_fall": table(1.8e-14), "sense": "positive"}
    # each state and supply its own current, so that a state read in the wrong order shows
    leakage = {state: {"VDD": (index + 1) * 1.2e-11, "IOVDD": (index + 1) * 3.3e-13}
               for index, state in enumerate(ENABLED_STATES)}
    corner = {"arcs": arcs, "capacitance": {"A": 3.1e-15, "EN": 3e-15, "POC": 6e-15}, "leakage": leakage,
              "vdd": 1.2, "vddio": 3.3, "temp": 25.0}
    return {"slews_ns": SLEWS, "loads_pf": LOADS, "core_minutes": {ENABLED: 3.0}, "corners": {TYPICAL: corner}}


def enabled_compared():
    comparison = compared()
    comparison["cells"] = {ENABLED: comparison["cells"].pop(CELL)}
    del comparison["schematic"]
    return comparison


def enabled_arguments(tmp_path, data=None, comparison=None, text=ENABLED_LIMITS):
    (tmp_path / "limits.toml").write_text(text)
    return ["--cell", ENABLED, "--characterised", str(write(tmp_path, "characterised.json",
                                                              data or enabled_characterised())),
            "--compared", str(write(tmp_path, "compared.json", comparison or enabled_compared())),
            "--limits", str(tmp_path / "limits.toml"), "--out", str(tmp_path / "lsup_en_x1.rst")]


def enabled_sheet(tmp_path, **changes):
    main(enabled_arguments(tmp_path, **changes))
    return (tmp_path / "lsup_en_x1.rst").read_text()


def test_kind_of_an_enabled_shifter():
    assert kind(ENABLED) == "enabled"


def test_enabled_datasheet_from_small_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    text = enabled_sheet(tmp_path)
    assert "datasheet of lsup_en_x1 written" in capsys.readouterr().out
    assert text.splitlines()[0] == (f".. generated by talshift.datasheet from {tmp_path}/characterised.json, "
                                    f"{tmp_path}/compared.json and {tmp_path}/limits.toml; edits are overwritten")
    assert not re.search(r"\d{4}-\d{2}-\d{2}|core-minutes|core_minutes", text)
    assert "lsup_en_x1 has no kit cell beside it, so the table of characteristics has no kit column." in text
    assert KIT not in text and "schematic" not in text and "Pad load" not in text
    assert "The A arc is measured with EN held at VDD and the EN arc with A held at VDD." in text
    assert re.search(r"\nEN\s+input\s+VDD\s+enable from the core, active high, pin at the core edge\n", text)
    assert re.search(r"\nPOC\s+input\s+IOVDD\s+power-on control, holds Y low while high\n", text)
    assert "benches/compare.py --cell lsup_en_x1 in make, on the same netlist" in text
    assert "talshift.characterise in make, on build/extracted/lsup_en_x1.spice" in text
    assert "Delay from A and from EN to Y against the load" in text and "lsup_en_x1_delay.png" in text
    assert "specification row lsup_en_x1_rings requires that count to be 0" in text
    assert "bounded at 1 uA in each input state at every corner by the sign-off bench iddq_lsup_en_x1" in text


def test_enabled_figures_in_one_table(tmp_path):
    text = enabled_sheet(tmp_path)
    characteristics = text.split("\nCharacteristics\n")[1].split("\nEdges\n")[0]
    assert re.search(r"\nfigure\s+typ\s+unit\n", characteristics)
    rows = {line[:40].strip(): line[40:].split() for line in characteristics.splitlines()
            if line.startswith(("A to", "EN to", "IOVDD", "VDD"))}
    # at 0.05 ns and 10 fF each table is its base times 1.05 and 1.01
    assert rows["A to Y, tpLH"] == ["0.530", "ns"] and rows["A to Y, tpHL"] == ["2.439", "ns"]
    assert rows["EN to Y, tpLH"] == ["1.060", "ns"] and rows["EN to Y, tpHL"] == ["4.878", "ns"]
    assert rows["A to Y, duty-cycle distortion"] == ["1.909", "ns"]
    assert rows["IOVDD current, rising edge, average"] == ["225", "uA"]
    assert rows["IOVDD current, falling edge, peak"] == ["232", "uA"]
    assert rows["VDD standby current, A low, EN low"] == ["10.0", "pA"]
    assert rows["VDD standby current, A low, EN high"] == ["20.0", "pA"]
    assert rows["VDD standby current, A high, EN low"] == ["30.0", "pA"]
    assert rows["IOVDD standby current, A high, EN high"] == ["0.400", "pA"]
    assert len(rows) == 4 + 1 + 4 + 8
    assert ("\nThe IOVDD currents are from the comparison run, and the other figures from the characterisation "
            "run.\n") in characteristics


def test_enabled_clamp_limits_from_the_specification(tmp_path):
    text = enabled_sheet(tmp_path).split("\nPower-on clamp\n")[1]
    assert "so the load PMOS on Y_N is on and Y is held low" in text
    assert ("the sign-off bench clamp_lsup_en_x1 measures it with POC high and VDD at 0 V (A floating), with POC "
            "high and A at 0 V and at VDD, and with EN low, at every corner, against the limits below") in text
    assert re.search(r"\ndistance of Y from its clamp value\s+10% of IOVDD\s+lsup_en_x1_clamp_level\n", text)
    assert re.search(r"\ncurrent drawn from VDD or IOVDD\s+1 uA\s+lsup_en_x1_clamp_current\n", text)
    tighter = enabled_sheet(tmp_path, text=ENABLED_LIMITS.replace("max = 0.1", "max = 0.05"))
    assert "5% of IOVDD" in tighter


def test_enabled_clamp_limits_of_the_specification():
    rows = read_limits(ROOT / "signoff/talshift.limits.toml")
    level, current = clamp_limits(rows, ENABLED)
    assert level["bench"] == current["bench"] == "clamp_lsup_en_x1"
    assert level["unit"] is None and current["unit"] == "uA"


def without_arc(data):
    del data["corners"][TYPICAL]["arcs"]["EN"]


@pytest.mark.parametrize("change, problem", [
    (without_arc, "arcs has no EN"),
    (lambda data: data["corners"][TYPICAL]["arcs"]["EN"].__setitem__("sense", "negative"),
     "arc EN is negative, lsup_en_x1 needs it positive"),
    (lambda data: data["corners"][TYPICAL]["arcs"]["A"].pop("delay_fall"), "arc A has no delay_fall"),
    (lambda data: data["corners"][TYPICAL]["arcs"]["A"]["delay_rise"][1].pop(), "not a table of 3 by 4"),
    (lambda data: data["corners"][TYPICAL]["leakage"].pop("A & !EN"), "leakage has no A & !EN"),
    (lambda data: data["corners"][TYPICAL]["leakage"]["!A & EN"].__setitem__("IOVDD", "1 pA"), "is not a number"),
])
def test_missing_or_garbled_enabled_characterisation_fails(tmp_path, change, problem):
    data = enabled_characterised()
    change(data)
    with pytest.raises(SystemExit, match=f"datasheet of lsup_en_x1: .*{problem}"):
        main(enabled_arguments(tmp_path, data=data))
    assert not (tmp_path / "lsup_en_x1.rst").exists()


@pytest.mark.parametrize("change, problem", [
    (lambda data: data["cells"][ENABLED][TYPICAL].pop("iovdd_avg_rise"), "has no iovdd_avg_rise"),
    (lambda data: data["cells"][ENABLED][TYPICAL].__setitem__("iovdd_peak_fall", None), "is not a number"),
    (lambda data: data["cells"].__setitem__(CELL, data["cells"].pop(ENABLED)), "has no lsup_en_x1"),
    (lambda data: data["corners"][TYPICAL].__setitem__("vddio", 3.6), "disagree on the conditions"),
    (lambda data: data["cells"][ENABLED].__setitem__(SLOW, data["cells"][ENABLED].pop(TYPICAL)),
     f"the comparison run has no lsup_en_x1 at {TYPICAL}"),
])
def test_missing_or_garbled_enabled_comparison_fails(tmp_path, change, problem):
    comparison = enabled_compared()
    change(comparison)
    with pytest.raises(SystemExit, match=f"datasheet of lsup_en_x1: .*{problem}"):
        main(enabled_arguments(tmp_path, comparison=comparison))


@pytest.mark.parametrize("change, problem", [
    (lambda text: text.replace('"lsup_en_x1_clamp_current"', '"iso_lo_x1_clamp_current"'),
     "has no row lsup_en_x1_clamp_current"),
    (lambda text: text.replace("max = 0.1", 'max = 0.1\nunit = "V"'), "given in V"),
    (lambda text: text.replace("clamp_lsup_en_x1.supply", "iddq_lsup_en_x1.supply"), "not one clamp bench"),
    (lambda text: text.replace('name = "lsup_en_x1_rings"', 'name = "lsup_x1_rings"'), "has no row lsup_en_x1_rings"),
])
def test_missing_or_garbled_enabled_limit_fails(tmp_path, change, problem):
    with pytest.raises(SystemExit, match=f"datasheet of lsup_en_x1: .*{problem}"):
        main(enabled_arguments(tmp_path, text=change(ENABLED_LIMITS)))


@pytest.mark.parametrize("holds, fails", [(0.0, False), (1.0, False), (None, True), (0.5, True)])
def test_level_that_poc_holds_comes_from_the_record(tmp_path, monkeypatch, holds, fails):
    monkeypatch.setitem(CELLS, ENABLED, dataclasses.replace(CELLS[ENABLED], poc_holds=holds))
    if fails:
        with pytest.raises(SystemExit, match="talshift.cells gives lsup_en_x1 no level that POC holds Y at"):
            main(enabled_arguments(tmp_path))
    else:
        assert f"Y is held {'high' if holds else 'low'}" in enabled_sheet(tmp_path)


def test_enabled_datasheet_without_a_described_circuit_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(CELLS, "lsup_en_x2", CELLS[ENABLED])
    arguments = enabled_arguments(tmp_path)
    arguments[1] = "lsup_en_x2"
    comparison = enabled_compared()
    comparison["cells"] = {"lsup_en_x2": comparison["cells"].pop(ENABLED)}
    write(tmp_path, "compared.json", comparison)
    with pytest.raises(SystemExit, match="datasheet of lsup_en_x2: talshift.datasheet does not describe the circuit"):
        main(arguments)


def test_delay_plot_for_lsup_en_x1(tmp_path):
    done = subprocess.run([sys.executable, "doc/datasheets/plot_delay.py", "--cell", ENABLED, "--characterised",
                           str(write(tmp_path, "characterised.json", enabled_characterised())), "--out",
                           str(tmp_path / "delay.png")], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "delay.png").read_bytes().startswith(b"\x89PNG")


def test_held_inputs_of_each_arc_in_one_sentence():
    assert held_text(CELLS["iso_lo_x1"].arcs) == ("The A arc is measured with ISO held at 0 V and the ISO arc with A "
                                                  "held at VDD.")
    halfway = (Arc("A", "positive_unate", (("EN", 0.5),)),)
    assert held_text(halfway) == "The A arc is measured with EN held at 0.5 of VDD."
    assert held_text(CELLS[CELL].arcs) == ""


@pytest.mark.parametrize("cell", [name for name, record in CELLS.items()
                                  if record.family == "shifter" and record.pad_pin == "Y"])
def test_corner_study_takes_the_sweep_report_and_map(cell):
    from talshift.datasheet import corner_study_section
    text = "\n".join(corner_study_section(cell))
    assert f".. figure:: {cell}_flip_map.png" in text
    assert f".. include:: ../reports/sweep_{cell}.txt" in text
    assert (ROOT / "doc/datasheets" / f"{cell}_flip_map.png").is_file()
    assert (ROOT / "doc/reports" / f"sweep_{cell}.txt").read_text().startswith("generated by benches/sweep.py")
