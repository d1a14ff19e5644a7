import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from size_lsup import SizingError, sized_netlist  # noqa: E402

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
        sized_netlist("* empty\n.subckt lsup_x1 A Y IOVDD VDD VSS POC\n.ends\n", 2.5, 0.8)


def test_lowest_vdd_brackets_a_finer_run():
    # the sizing record gives 0.844 V; a run with half the time step must flip above it and not well below
    netlist = ROOT / "cells/lsup_x1.spice"
    assert flips(netlist, CONTENTION, 0.850, step_ps=5)
    assert not flips(netlist, CONTENTION, 0.835, step_ps=5)
    assert flip.BISECTION_STEPS == 8
