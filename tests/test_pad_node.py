import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from pad_node import BIASES, NETLIST, PadNodeError, check_positive, deck, largest  # noqa: E402

from talshift.printed import printed_values  # noqa: E402

# hand estimate at 0 V from the clamp devices, derived in the Characterisation
# reference, section Pad load, Hand estimate
HAND_ESTIMATE_PF = 0.2746

GOOD = """No. of Data Rows : 1
pad_node_pf_0v = 2.715859e-01
No. of Data Rows : 1
pad_node_pf_mid = 2.561276e-01
No. of Data Rows : 1
pad_node_pf_iovdd = 2.956001e-01
"""


def read_values(text):
    return check_positive(printed_values(text, list(BIASES), "pad node deck", PadNodeError))


def test_read_values():
    assert read_values(GOOD) == {"pad_node_pf_0v": 0.2715859, "pad_node_pf_mid": 0.2561276,
                                 "pad_node_pf_iovdd": 0.2956001}


@pytest.mark.parametrize("text", [
    GOOD.replace("pad_node_pf_mid = 2.561276e-01\n", ""),
    GOOD.replace("2.561276e-01", ""),
    GOOD.replace("2.561276e-01", "2.56.1276e-01"),
    GOOD.replace("2.561276e-01", "nan"),
    GOOD.replace("2.561276e-01", "inf"),
    GOOD.replace("2.561276e-01", "-2.561276e-01"),
    GOOD + "pad_node_pf_iovdd = 2.956001e-01\n",
])
def test_missing_garbled_or_repeated_values_fail(text):
    with pytest.raises(PadNodeError):
        read_values(text)


@pytest.mark.parametrize("values, expected", [
    ({"pad_node_pf_0v": 0.27, "pad_node_pf_mid": 0.25, "pad_node_pf_iovdd": 0.30}, ("pad_node_pf_iovdd", 0.30)),
    ({"pad_node_pf_0v": 0.30, "pad_node_pf_mid": 0.25, "pad_node_pf_iovdd": 0.27}, ("pad_node_pf_0v", 0.30)),
])
def test_largest_in_either_order(values, expected):
    assert largest(values) == expected


def test_deck_reads_the_kit_netlist_in_place():
    text = deck("/kit")
    assert f'.include "/kit/{NETLIST}"' in text
    assert re.search(r"^\.global sub!\nvsub sub! 0 0$", text, re.M)
    assert "xpad 0 vdd 0 iovdd pad padres sg13g2_IOPadAnalog" in text


def test_measured_pad_node_near_the_hand_estimate():
    done = subprocess.run([sys.executable, str(ROOT / "benches/pad_node.py")], capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)}, timeout=60)
    assert done.returncode == 0, done.stderr
    found = dict(re.findall(r"^(pad_node_pf\w*) = (\S+)$", done.stdout, re.M))
    assert set(found) == {"pad_node_pf_0v", "pad_node_pf_mid", "pad_node_pf_iovdd", "pad_node_pf"}
    for name in ("pad_node_pf_0v", "pad_node_pf"):
        assert HAND_ESTIMATE_PF / 1.5 < float(found[name]) < HAND_ESTIMATE_PF * 1.5
