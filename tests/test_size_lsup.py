import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from size_lsup import SizingError, enabled_candidate, fingers, sized_enabled_netlist, sized_netlist  # noqa: E402

from talshift import flip  # noqa: E402
from talshift.flip import CONTENTION, LEVELS, FlipError, classify, flips  # noqa: E402
from talshift.printed import printed_values  # noqa: E402

GOOD = "y_start = 1.2e-09\ny_high = 3.55\ny_low = 2.0e-3\ni_high = -3e-12\ni_low = 2e-12\n"


def read_levels(text):
    return printed_values(text, LEVELS, "flip deck", FlipError)


def test_read_levels():
    assert read_levels(GOOD) == {"y_start": 1.2e-09, "y_high": 3.55, "y_low": 2.0e-3, "i_high": -3e-12,
                                 "i_low": 2e-12}


@pytest.mark.parametrize("text", [GOOD.replace("y_low = 2.0e-3\n", ""), GOOD.replace("3.55", "nan"),
                                  GOOD.replace("3.55", "3.5.5"), GOOD + "y_low = 1e-3\n"])
def test_missing_garbled_or_repeated_levels_fail(text):
    with pytest.raises(FlipError):
        read_levels(text)


def levels(high, low, i_high=0.0, i_low=0.0):
    return {"y_start": 0.0, "y_high": high, "y_low": low, "i_high": i_high, "i_low": i_low}


@pytest.mark.parametrize("case, misses", [
    (levels(3.241, 0.359), 0),
    (levels(3.239, 0.359), 1),
    (levels(3.241, 0.361), 1),
    (levels(3.241, 0.359, i_high=-1.001e-6), 1),
    (levels(3.241, 0.359, i_low=-0.999e-6), 0),
    (levels(3.239, 0.361, i_high=-2e-6, i_low=1e-6), 4),
])
def test_classify_just_past_each_limit(case, misses):
    assert len(classify(case, 3.6, 1.08)) == misses


def test_classify_refuses_a_latch_that_did_not_start_low():
    with pytest.raises(FlipError, match="did not start low"):
        classify({"y_start": 0.361, "y_high": 3.6, "y_low": 0.0, "i_high": 0.0, "i_low": 0.0}, 3.6, 1.08)


def test_sized_netlist_changes_only_the_latch():
    text = (ROOT / "cells/lsup_x1.spice").read_text()
    sized = sized_netlist(text, 2.5, 0.8)
    assert sized.count("w=2.5u") == 2 and sized.count("l=0.8u") == 2
    assert sized.count("w=6u l=0.5u") == 1


def test_sized_netlist_needs_the_latch():
    with pytest.raises(SizingError, match="xpull_down_a"):
        sized_netlist("* empty\n.subckt lsup_x1 A Y IOVDD VDD VSS\n.ends\n", 2.5, 0.8)


# the latch of lsup_en_x1 as the generator writes it
ENABLED_LATCH = """.SUBCKT lsup_en_x1
+ A EN Y IOVDD VDD VSS POC 
xopener
+ Y_N POC_N OPEN VSS 
+ sg13_hv_nmos
+ w=3u l=0.6u ng=2 m=1 
xpull_down_a
+ OPEN D VSS VSS 
+ sg13_hv_nmos
+ w=3u l=0.45u ng=2 m=1 
xpull_down_b
+ LATCH D_N VSS VSS 
+ sg13_hv_nmos
+ w=3u l=0.45u ng=2 m=1 
xclamp
+ LATCH POC VSS VSS 
+ sg13_hv_nmos
+ w=1u l=0.6u ng=1 m=1 
xload_a
+ Y_N LATCH IOVDD IOVDD 
+ sg13_hv_pmos
+ w=0.3u l=1u ng=1 m=1 
.ENDS
"""


@pytest.mark.parametrize("width, count", [(1.5, 1), (2.4, 1), (2.41, 2), (4.8, 2), (4.81, 3), (6.0, 3)])
def test_fingers_fit_the_pad_side_row(width, count):
    assert fingers(width) == count


@pytest.mark.parametrize("width", [0.0, -1.5, float("nan"), float("inf"), "3.0", None])
def test_fingers_refuse_a_garbled_width(width):
    with pytest.raises(SizingError):
        fingers(width)


def test_sized_enabled_netlist_changes_only_the_opener_and_pull_downs():
    sized = sized_enabled_netlist(ENABLED_LATCH, 6.0, 2.4)
    assert "xopener\n+ Y_N POC_N OPEN VSS \n+ sg13_hv_nmos\n+ w=6.0u l=0.6u ng=3 m=1" in sized
    assert sized.count("w=2.4u l=0.45u ng=1 m=1") == 2
    assert "w=1u l=0.6u ng=1 m=1" in sized and "w=0.3u l=1u ng=1 m=1" in sized
    assert sized.count("\n") == ENABLED_LATCH.count("\n")


def test_sized_enabled_netlist_sizes_opener_and_pull_downs_apart():
    one = sized_enabled_netlist(ENABLED_LATCH, 1.5, 4.0)
    other = sized_enabled_netlist(ENABLED_LATCH, 4.0, 1.5)
    assert "w=1.5u l=0.6u ng=1" in one and one.count("w=4.0u l=0.45u ng=2") == 2
    assert "w=4.0u l=0.6u ng=2" in other and other.count("w=1.5u l=0.45u ng=1") == 2


@pytest.mark.parametrize("name", ["opener", "pull_down_a", "pull_down_b"])
def test_sized_enabled_netlist_needs_each_device(name):
    start = ENABLED_LATCH.index(f"x{name}\n")
    end = ENABLED_LATCH.index("\nx", start + 1) + 1
    with pytest.raises(SizingError, match=f"x{name} has no w="):
        sized_enabled_netlist(ENABLED_LATCH[:start] + ENABLED_LATCH[end:], 3.0, 3.0)


def test_sized_enabled_netlist_needs_the_finger_count():
    with pytest.raises(SizingError, match="xopener has no ng="):
        sized_enabled_netlist(ENABLED_LATCH.replace("w=3u l=0.6u ng=2", "w=3u l=0.6u", 1), 3.0, 3.0)


def test_lsup_x1_schematic_has_no_opener():
    with pytest.raises(SizingError, match="xopener"):
        sized_enabled_netlist((ROOT / "cells/lsup_x1.spice").read_text(), 3.0, 3.0)


def test_enabled_candidate_fails_without_the_cell(tmp_path):
    schematic = tmp_path / "latch.spice"
    schematic.write_text(ENABLED_LATCH.replace("lsup_en_x1", "other_x1"))
    with pytest.raises(FlipError):
        enabled_candidate((schematic, 3.0, 3.0, tmp_path))


def test_lowest_vdd_brackets_a_finer_run():
    # the sizing record gives 0.844 V; a run with half the time step must flip above it and not well below
    netlist = ROOT / "cells/lsup_x1.spice"
    assert flips(netlist, CONTENTION, 0.850, step_ps=5)
    assert not flips(netlist, CONTENTION, 0.835, step_ps=5)
    assert flip.BISECTION_STEPS == 8
