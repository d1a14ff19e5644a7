import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches.filler import NAMES, BenchError, worst
from talshift.cells import family
from talshift.characterise import Corner, header
from talshift.printed import printed_values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

GOOD = """
Circuit: * pitch_filler supply and poc leakage

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

No. of Data Rows : 1
iovdd_high = -1.00000e-09
vdd_high = 1.000000e-09
poc_high = -3.00000e-09
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

No. of Data Rows : 1
iovdd_low = -1.00000e-09
vdd_low = -3.71429e-09
poc_low = 1.714286e-09
Note: Simulation executed from .control section
"""

# a slice whose track passes the bench's reading of the netlist, and whose second resistor ngspice refuses
BROKEN = ".subckt pitch_filler IOVDD VDD VSS\nr1 IOVDD POC 1g\nr2 VDD VSS no_such_value\n.ends\n"

HEADER = """.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 vddio=3.3
"""


def run_bench(tmp_path, netlist, header_text=HEADER, cell=None):
    header = tmp_path / "header.spice"
    if header_text:
        header.write_text(header_text)
    folder = tmp_path / "run"
    folder.mkdir()
    environment = os.environ | {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": "typ_1p2V_3p3V_25C",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": "1.2",
        "SIGNOFF_TEMP": "25",
        "SIGNOFF_VDDIO": "3.3",
        "PYTHONPATH": str(ROOT),
    }
    environment.pop("SPICE_USERINIT_DIR", None)
    return subprocess.run([sys.executable, "benches/filler.py"] + ([cell] if cell else []), cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def parse(text):
    return printed_values(text, NAMES, "filler deck", BenchError)


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


# parser

def test_parse_good():
    values = parse(GOOD)
    assert values["iovdd_high"] == -1e-9
    assert values["vdd_low"] == -3.71429e-9
    assert len(values) == 6


def test_parse_missing():
    with pytest.raises(BenchError, match="poc_low"):
        parse(GOOD.replace("poc_low = 1.714286e-09\n", ""))


@pytest.mark.parametrize("garbled", ["nan", "-inf", "1.714286e-09,0.0", ""])
def test_parse_garbled(garbled):
    with pytest.raises(BenchError, match="poc_low"):
        parse(GOOD.replace("1.714286e-09", garbled))


def test_parse_repeated():
    with pytest.raises(BenchError, match="iovdd_low"):
        parse(GOOD + "iovdd_low = -1.00000e-09\n")


# worst poc state

@pytest.mark.parametrize("high, low", [(-2e-9, 5e-9), (5e-9, -2e-9)])
def test_worst_either_order(high, low):
    values = {f"{supply}_{state}": 1e-9 for supply in ("iovdd", "vdd", "poc") for state in ("high", "low")}
    values["vdd_high"], values["vdd_low"] = high, low
    assert worst(values) == {"iovdd": 1e-9, "vdd": 5e-9, "poc": 1e-9}


# script on a resistive netlist

def test_leak_run(tmp_path):
    done = run_bench(tmp_path, ROOT / "tests/cases/filler_leak.spice")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    # hand values: poc high drives 3 nA into VDD, poc low draws 1.714 nA from it
    assert found["iovdd_current_na"] == pytest.approx(3.3 / 3.3, rel=0.01)
    assert found["vdd_current_na"] == pytest.approx(1.2 / 0.6 + 1.2 / 0.7, rel=0.01)
    assert found["poc_current_na"] == pytest.approx((3.3 - 1.2) / 0.7, rel=0.01)
    assert sorted(found) == ["iovdd_current_na", "poc_current_na", "vdd_current_na"]
    assert (tmp_path / "run/.spiceinit").is_file()


def test_ports_in_another_order_fail(tmp_path):
    done = run_bench(tmp_path, ROOT / "tests/cases/filler_reordered.spice")
    assert done.returncode != 0
    assert "the ports POC VSS VDD IOVDD, not IOVDD VDD VSS" in done.stderr
    assert done.stdout == ""


def test_no_subckt_line(tmp_path):
    done = run_bench(tmp_path, ROOT / "tests/cases/filler_nosubckt.spice")
    assert done.returncode != 0
    assert "filler.sp" in done.stderr
    assert done.stdout == ""


def test_ngspice_error(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(BROKEN)
    done = run_bench(tmp_path, netlist)
    assert done.returncode != 0
    assert "filler.sp" in done.stderr and "ngspice failed" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("body, problem", [
    ("r1 IOVDD VSS 1g\n", "its track must be its one inner net, but it has 0 (none)"),
    ("r1 IOVDD POC 1g\nr2 VDD TRACK 1g\n", "but it has 2 (POC TRACK)"),
    ("r1 IOVDD POC 1g\nx1 IOVDD VSS inverter\n", "not a capacitor or resistor"),
    ("r1 IOVDD POC\n", "not a capacitor or resistor"),
    ("r1 IOVDD POC 1g\n* the .ends line is cut\n", "has no .ends"),
])
def test_track_of_a_slice_without_a_poc_pin_must_be_its_one_inner_net(tmp_path, body, problem):
    netlist = tmp_path / "pitch_filler.spice"
    netlist.write_text(f".subckt pitch_filler IOVDD VDD VSS\n{body}" + ("" if "cut" in body else ".ends\n"))
    done = run_bench(tmp_path, netlist)
    assert done.returncode != 0 and problem in done.stderr
    assert done.stdout == ""


def test_track_driven_by_its_inner_net(tmp_path):
    done = run_bench(tmp_path, ROOT / "tests/cases/filler_leak.spice")
    assert done.returncode == 0, done.stderr
    assert "vpoc xfiller.poc 0 {vddio}" in (tmp_path / "run/filler.sp").read_text().splitlines()


def test_missing_header(tmp_path):
    done = run_bench(tmp_path, ROOT / "tests/cases/filler_leak.spice", header_text=None)
    assert done.returncode != 0
    assert "header.spice not found" in done.stderr
    assert done.stdout == ""


# other passive cells

def test_tap_slice_by_name(tmp_path):
    netlist = tmp_path / "tap_slice.spice"
    netlist.write_text((CASES / "filler_leak.spice").read_text().replace("pitch_filler", "tap_slice"))
    done = run_bench(tmp_path, netlist, cell="tap_slice")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["iovdd_current_na"] == pytest.approx(1.0, rel=0.01)
    assert "xfiller iovdd vdd 0 tap_slice" in (tmp_path / "run/filler.sp").read_text().splitlines()


# the IOVDD stub leaks into POC only with POC low, the POC stub into VSS only with POC high
@pytest.mark.parametrize("cell, expected", [
    ("iovdd_feed", {"iovdd_current_na": 1.0, "vdd_current_na": 0.0, "poc_current_na": 1.0}),
    ("poc_feed", {"iovdd_current_na": 0.0, "vdd_current_na": 0.0, "poc_current_na": 1.0}),
])
def test_feeds_by_name_in_both_poc_states(tmp_path, cell, expected):
    done = run_bench(tmp_path, CASES / "feed_leak.spice", cell=cell)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01, abs=1e-6)
    deck = (tmp_path / "run/filler.sp").read_text().splitlines()
    if cell == "poc_feed":
        assert "xfiller iovdd vdd 0 poc poc_feed" in deck and "vpoc poc 0 {vddio}" in deck
    else:
        assert f"xfiller iovdd vdd 0 {cell}" in deck and "vpoc xfiller.poc 0 {vddio}" in deck


@pytest.mark.parametrize("cell", ["lsup_x1", "lsup_x9"])
def test_cell_that_is_not_passive_refused(tmp_path, cell):
    done = run_bench(tmp_path, CASES / "filler_leak.spice", cell=cell)
    assert done.returncode != 0
    assert f"{cell} is not a passive cell of the library" in done.stderr
    assert done.stdout == ""


# the make mode

LIMITS = """
[[corner]]
name = "typ_1p2V_3p3V_25C"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}

[[corner]]
name = "slow_1p08V_3p0V_125C"
process = "ss"
vdd = 1.08
temp = 125
params = {vddio = 3.0}
"""


def make_mode(tmp_path, *arguments, limits=LIMITS):
    (tmp_path / "limits.toml").write_text(limits)
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    environment.pop("SPICE_USERINIT_DIR", None)
    return subprocess.run([sys.executable, "benches/filler.py", "--cell", "pitch_filler", "--limits",
                           str(tmp_path / "limits.toml"), "--out", str(tmp_path / "out/pitch_filler.json"),
                           *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_make_mode_at_each_corner(tmp_path):
    done = make_mode(tmp_path, "--netlist", str(CASES / "filler_leak.spice"))
    assert done.returncode == 0, done.stderr
    record = json.loads((tmp_path / "out/pitch_filler.json").read_text())
    assert record["cell"] == "pitch_filler" and record["netlist"] == str(CASES / "filler_leak.spice")
    assert list(record["corners"]) == ["typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C"]
    slow = record["corners"]["slow_1p08V_3p0V_125C"]
    assert (slow["process"], slow["vdd"], slow["vddio"], slow["temp"]) == ("ss", 1.08, 3.0, 125.0)

    # hand values of the resistors at the slow corner's supplies
    assert slow["iovdd_current_na"] == pytest.approx(3.0 / 3.3, rel=0.01)
    assert slow["vdd_current_na"] == pytest.approx(1.08 / 0.6 + 1.08 / 0.7, rel=0.01)
    assert slow["poc_current_na"] == pytest.approx((3.0 - 1.08) / 0.7, rel=0.01)
    assert "mos_ss" in (tmp_path / "out/pitch_filler/slow_1p08V_3p0V_125C/header.spice").read_text()


@pytest.mark.parametrize("text, problem", [
    (None, "not found"),
    ("", "has no .subckt pitch_filler line"),
    ((CASES / "filler_nosubckt.spice").read_text(), "has no .subckt pitch_filler line"),
    ((CASES / "filler_reordered.spice").read_text(), "the ports POC VSS VDD IOVDD, not IOVDD VDD VSS"),
    (BROKEN, "ngspice failed"),
])
def test_make_mode_with_a_missing_or_garbled_netlist_fails(tmp_path, text, problem):
    netlist = tmp_path / "pitch_filler.spice"
    if text is not None:
        netlist.write_text(text)
    (tmp_path / "out").mkdir()
    (tmp_path / "out/pitch_filler.json").write_text("{}")
    done = make_mode(tmp_path, "--netlist", str(netlist))
    assert done.returncode != 0
    assert "filler bench of pitch_filler" in done.stderr and problem in done.stderr
    assert not (tmp_path / "out/pitch_filler.json").exists()


@pytest.mark.parametrize("arguments, limits, problem", [
    (["--cell", "lsup_x1"], LIMITS, "lsup_x1 is not a passive cell of the library"),
    ([], "", "has no corner"),
    ([], LIMITS.replace("params = {vddio = 3.0}", ""), "corner slow_1p08V_3p0V_125C is incomplete"),
    ([], "[[corner]\n", "Expected"),
])
def test_make_mode_with_another_cell_or_garbled_corners_fails(tmp_path, arguments, limits, problem):
    done = make_mode(tmp_path, "--netlist", str(CASES / "filler_leak.spice"), *arguments, limits=limits)
    assert done.returncode != 0 and problem in done.stderr
    assert not (tmp_path / "out/pitch_filler.json").exists()


@pytest.mark.parametrize("cell", family("passive"))
def test_make_mode_against_the_signoff_mode(tmp_path, cell):
    # make writes one file for the datasheet; sign-off runs the same deck at each corner on its own
    path = ROOT / f"build/passive/{cell}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: benches/filler.py --cell {cell} writes it in make")
    record = json.loads(path.read_text())
    corner = Corner("slow_1p08V_3p0V_125C", "ss", 1.08, 125.0, 3.0)
    found = record["corners"][corner.name]
    assert (found["vdd"], found["vddio"], found["temp"]) == (corner.vdd, corner.vddio, corner.temp)
    done = run_bench(tmp_path, ROOT / record["netlist"], header(corner), cell)
    assert done.returncode == 0, done.stderr[-500:]
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    assert sorted(printed) == ["iovdd_current_na", "poc_current_na", "vdd_current_na"]
    for name, value in printed.items():
        assert value == pytest.approx(found[name], rel=1e-5, abs=1e-9)
