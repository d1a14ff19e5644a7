import os
import subprocess
import sys
from pathlib import Path

import pytest

from talshift.cells import CELLS
from talshift.draw import draw
from talshift.rings import RingError, check_rings
from talshift.rules import Rules
from talshift.stick import build
from talshift.template import derive, read_io_lef

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/cases"))

from ring_cases import write_case  # noqa: E402


def unringed(results):
    return sum(1 for _, problems in results if problems)


@pytest.mark.parametrize("variant, count, problem", [
    ("complete", 0, None),
    ("ring_gap", 1, "no closed N+ tie ring"),
    ("no_n_isolator", 1, "no N+ isolator well on IOVDD"),
    ("n_isolator_on_vdd", 1, "no N+ isolator well on IOVDD"),
    ("two_nmos_ringed_left", 1, "no closed P+ tie ring"),
    ("two_nmos_ringed_right", 1, "no closed P+ tie ring"),
])
def test_ring_cases(tmp_path, variant, count, problem):
    results = check_rings(write_case(tmp_path / f"{variant}.gds", variant), "ringcase", "Y", 0.09)
    assert unringed(results) == count
    found = [text for _, problems in results for text in problems]
    if problem:
        assert any(text.startswith(problem) for text in found)
    else:
        assert found == []


@pytest.fixture(scope="module")
def lsup_gds(tmp_path_factory):
    template = derive(Rules(), read_io_lef())
    stick = build(ROOT / "cells/lsup_x1.spice", "lsup_x1")
    cell, _ = draw("lsup_x1", template, stick, CELLS["lsup_x1"].floorplan, CELLS["lsup_x1"])
    path = tmp_path_factory.mktemp("rings") / "lsup_x1.gds"
    cell.write(path)
    return path


def test_lsup_x1_is_ringed(lsup_gds):
    results = check_rings(lsup_gds, "lsup_x1", "Y", 0.09)
    assert len(results) == 2 and unringed(results) == 0


def test_pad_edge_gap_just_short(lsup_gds):
    # the P+ isolators stop 0.09 um above the pad edge, so 5 nm less leaves both devices open
    results = check_rings(lsup_gds, "lsup_x1", "Y", 0.085)
    assert unringed(results) == 2


def test_missing_layout(tmp_path):
    with pytest.raises(RingError, match="not found"):
        check_rings(tmp_path / "none.gds", "lsup_x1", "Y", 0.09)


def test_unreadable_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(RingError, match="cannot be read"):
        check_rings(path, "lsup_x1", "Y", 0.09)


def test_pad_pin_without_label(lsup_gds):
    with pytest.raises(RingError, match="no pin label PAD"):
        check_rings(lsup_gds, "lsup_x1", "PAD", 0.09)


def test_bench_prints_the_count(lsup_gds):
    environment = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT), "PDK_ROOT": os.environ["PDK_ROOT"],
                   "SIGNOFF_NETLIST": str(ROOT / "cells/lsup_x1.spice")}
    done = subprocess.run([sys.executable, "benches/rings.py", str(lsup_gds), "lsup_x1", "Y"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "unringed_devices = 0"
    environment.pop("SIGNOFF_NETLIST")
    done = subprocess.run([sys.executable, "benches/rings.py", str(lsup_gds), "lsup_x1", "Y"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "unringed_devices" not in done.stdout
