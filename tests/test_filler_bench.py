import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches.filler import NAMES, BenchError, worst
from talshift.printed import printed_values

ROOT = Path(__file__).resolve().parents[1]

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

HEADER = """.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 vddio=3.3
"""


def run_bench(tmp_path, netlist, header_text=HEADER):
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
    return subprocess.run([sys.executable, "benches/filler.py"], cwd=ROOT, env=environment, capture_output=True, text=True)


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
    assert "the ports POC VSS VDD IOVDD, not IOVDD VDD VSS POC" in done.stderr
    assert done.stdout == ""


def test_no_subckt_line(tmp_path):
    done = run_bench(tmp_path, ROOT / "tests/cases/filler_nosubckt.spice")
    assert done.returncode != 0
    assert "filler.sp" in done.stderr
    assert done.stdout == ""


def test_ngspice_error(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt pitch_filler IOVDD VDD VSS POC\nx1 IOVDD VSS no_such_cell\n.ends\n")
    done = run_bench(tmp_path, netlist)
    assert done.returncode != 0
    assert "filler.sp" in done.stderr
    assert done.stdout == ""


def test_missing_header(tmp_path):
    done = run_bench(tmp_path, ROOT / "tests/cases/filler_leak.spice", header_text=None)
    assert done.returncode != 0
    assert "header.spice not found" in done.stderr
    assert done.stdout == ""
