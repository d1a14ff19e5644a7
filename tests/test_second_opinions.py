import json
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


# isolation cells

GATES = {"iso_lo_x1": "sg13g2_nor2b_1", "iso_hi_x1": "sg13g2_or2_1"}
STDCELL_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
# each kit pin of the testbench's A and ISO, and the Liberty condition of each input state
KIT_PINS = {"sg13g2_nor2b_1": {"a": "B_N", "iso": "A"}, "sg13g2_or2_1": {"a": "A", "iso": "B"}}
KIT_STATES = {"sg13g2_nor2b_1": {"a0_iso0": "!A*!B_N", "a0_iso1": "A*!B_N", "a1_iso0": "!A*B_N",
                                 "a1_iso1": "A*B_N"},
              "sg13g2_or2_1": {"a0_iso0": "!A&!B", "a0_iso1": "!A&B", "a1_iso0": "A&!B", "a1_iso1": "A&B"}}


def built_gate(cell):
    paths = [ROOT / f"build/characterise/{cell}.json", ROOT / f"build/compare/{cell}.json"]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is missing: talshift characterise and benches/compare.py --cell {cell} write it")
    return [json.loads(path.read_text()) for path in paths]


def grid_point(data, corner, pin, key):
    slew, load = data["slews_ns"].index(0.05), data["loads_pf"].index(0.01)
    return data["corners"][corner]["arcs"][pin][key][slew][load]


@pytest.mark.parametrize("cell", sorted(GATES))
def test_isolation_bench_against_the_characterised_tables(cell):
    characterised, compared = built_gate(cell)
    bench = compared["cells"][cell]["typ_1p2V_3p3V_25C"]
    for pin in ("A", "ISO"):
        rise = grid_point(characterised, "typ_1p2V_3p3V_25C", pin, "delay_rise")
        fall = grid_point(characterised, "typ_1p2V_3p3V_25C", pin, "delay_fall")
        # the two edges of the ISO arc of iso_lo_x1 lie 0.7% apart, so the band is narrower than that
        assert bench[f"tplh_{pin.lower()}"] == pytest.approx(rise, rel=0.002), pin
        assert bench[f"tphl_{pin.lower()}"] == pytest.approx(fall, rel=0.002), pin
        assert (bench[f"tplh_{pin.lower()}"] > bench[f"tphl_{pin.lower()}"]) == (rise > fall), pin
        for edge in ("rise", "fall"):
            energy = grid_point(characterised, "typ_1p2V_3p3V_25C", pin, f"energy_vdd_{edge}")
            assert bench[f"energy_vdd_{edge}_{pin.lower()}"] == pytest.approx(energy, rel=0.02), (pin, edge)
    rise = grid_point(characterised, "typ_1p2V_3p3V_25C", "A", "delay_rise")
    fall = grid_point(characterised, "typ_1p2V_3p3V_25C", "A", "delay_fall")
    assert bench["dcd_a"] == pytest.approx(fall - rise, abs=0.5e-12)

    corner = characterised["corners"]["slow_1p08V_3p0V_125C"]
    slow = compared["cells"][cell]["slow_1p08V_3p0V_125C"]
    for state, label in {"a0_iso0": "!A & !ISO", "a0_iso1": "!A & ISO", "a1_iso0": "A & !ISO",
                         "a1_iso1": "A & ISO"}.items():
        expected = corner["leakage"][label]["VDD"] / corner["vdd"]
        assert abs(slow[f"standby_vdd_{state}"]) == pytest.approx(expected, rel=0.01), state


def liberty_cell(name, corner_file):
    from liberty.parser import parse_liberty
    library = parse_liberty((STDCELL_LIB / corner_file).read_text())
    groups = library.get_groups("cell", name)
    assert len(groups) == 1, name
    return groups[0]


def interpolated(table, slew, load):
    """Bilinear value of a Liberty table between its neighbouring indices."""
    slews = [float(value) for value in table.get_array("index_1").ravel()]
    loads = [float(value) for value in table.get_array("index_2").ravel()]
    values = table.get_array("values")
    row = max(index for index, value in enumerate(slews[:-1]) if value <= slew)
    column = max(index for index, value in enumerate(loads[:-1]) if value <= load)
    x = (slew - slews[row]) / (slews[row + 1] - slews[row])
    y = (load - loads[column]) / (loads[column + 1] - loads[column])
    return ((1 - x) * (1 - y) * values[row][column] + x * (1 - y) * values[row + 1][column]
            + (1 - x) * y * values[row][column + 1] + x * y * values[row + 1][column + 1]) * 1e-9


@pytest.mark.parametrize("cell", sorted(GATES))
def test_kit_gate_delays_against_its_liberty(cell):
    # the kit's tables use the same 50% delay and 20% to 80% slew points, but its input is a driven edge; 10 fF
    # lies between the 1 fF and 23.4 fF indices, whose delays differ by more than a factor of 2, so the table is
    # interpolated rather than read at an index
    kit = GATES[cell]
    _, compared = built_gate(cell)
    bench = compared["cells"][kit]["typ_1p2V_3p3V_25C"]
    pin = [group for group in liberty_cell(kit, "sg13g2_stdcell_typ_1p20V_25C.lib").get_groups("pin")
           if str(group.get("direction", "")).strip('"') == "output"]
    assert len(pin) == 1
    arcs = {str(group.get("related_pin", "")).strip('"'): group for group in pin[0].get_groups("timing")}
    for signal, related in KIT_PINS[kit].items():
        for delay, table in (("tplh", "cell_rise"), ("tphl", "cell_fall")):
            expected = interpolated(arcs[related].get_groups(table)[0], 0.05, 0.01)
            assert bench[f"{delay}_{signal}"] == pytest.approx(expected, rel=0.15), (signal, delay)


@pytest.mark.parametrize("cell", sorted(GATES))
def test_kit_gate_standby_against_its_liberty(cell):
    # at 125 C the subthreshold current is nearly all of the leakage; at 25 C and below the kit's figures
    # also count the gate current of a high input, which the testbench draws from the input source
    kit = GATES[cell]
    _, compared = built_gate(cell)
    bench = compared["cells"][kit]["slow_1p08V_3p0V_125C"]
    vdd = compared["corners"]["slow_1p08V_3p0V_125C"]["vdd"]
    powers = {str(group.get("when", "")).strip('"'): float(group.get("value"))
              for group in liberty_cell(kit, "sg13g2_stdcell_slow_1p08V_125C.lib").get_groups("leakage_power")}
    assert str(liberty_cell(kit, "sg13g2_stdcell_slow_1p08V_125C.lib").get("area")) == "9.072"
    for state, when in KIT_STATES[kit].items():
        assert abs(bench[f"standby_vdd_{state}"]) == pytest.approx(powers[when] * 1e-12 / vdd, rel=0.05), state
