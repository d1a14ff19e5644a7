import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from talshift.operating import run, stress
from talshift.characterise import Corner, header

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"


def currents(tmp_path, pull_down_w):
    """Pull-down and load currents at the contention point, each device alone: the ratio that a flip needs."""
    deck = "\n".join([
        "* pull-down against load at lv ss, hv sf, -40 C",
        f".lib {MODELS}/cornerMOSlv.lib mos_ss",
        f".lib {MODELS}/cornerMOShv.lib mos_sf",
        ".temp -40",
        "vg g 0 1.08",
        "vmid mid 0 1.8",
        "vio io 0 3.6",
        f"xn mid g 0 0 sg13_hv_nmos w={pull_down_w}u l=0.45u ng=2",
        "xp mid 0 io io sg13_hv_pmos w=0.3u l=1u ng=1",
        ".control",
        "set num_threads=1",
        "op",
        "print @n.xn.nsg13_hv_nmos[ids] @n.xp.nsg13_hv_pmos[ids]",
        ".endc",
        ".end",
        "",
    ])
    shutil.copy(MODELS.parent / ".spiceinit", tmp_path)
    (tmp_path / "ratio.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "ratio.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    found = dict(re.findall(r"@n\.(x[np])\.\w+\[ids\]\s*=\s*(\S+)", done.stdout))
    assert set(found) == {"xn", "xp"}, done.stdout[-500:]
    return abs(float(found["xn"])), abs(float(found["xp"]))


@pytest.mark.parametrize("width, wins", [(3.0, True), (0.7, False)])
def test_flip_share_against_the_current_ratio(tmp_path, width, wins):
    # the flip bench gives lsup_x1 a share of 1 and the narrowed fault 0.5; the pull-down must then out-pull
    # the fully on load at mid swing for the design, and must not for the fault
    pull_down, load = currents(tmp_path, width)
    assert (pull_down > load) is wins


def test_stress_voltages_against_the_rails(tmp_path):
    # in the held states the latch swings rail to rail, so the hv gates see IOVDD and the lv devices VDD
    corner = Corner("typ_1p2V_3p3V_25C", "tt", 1.2, 25.0, 3.3)
    header_path = tmp_path / "header.spice"
    header_path.write_text(header(corner))
    states = {"a0": {"A": 0.0, "VDD": 1.2, "IOVDD": 3.3}, "a1": {"A": 1.2, "VDD": 1.2, "IOVDD": 3.3}}
    devices, voltages = run(header_path, ROOT / "build/extracted/lsup_x1.spice", "lsup_x1", states, tmp_path)
    lv_worst, hv_worst, _ = stress(devices, voltages)
    assert lv_worst == pytest.approx(1.2, abs=1e-3)
    assert hv_worst == pytest.approx(3.3, abs=1e-3)
