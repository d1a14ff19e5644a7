import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from talshift import spice
from talshift.operating import run, stress
from talshift.characterise import Corner, header

ROOT = Path(__file__).resolve().parents[1]


def currents(tmp_path, pull_down_w):
    """Pull-down and load currents at the contention point, each device alone: the ratio that a flip needs."""
    deck = "\n".join([
        "* pull-down against load at lv ss, hv sf, -40 C",
        *spice.model_lines("mos_ss", "mos_sf", temp=-40, others=()),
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
    output = spice.run(deck, folder=tmp_path, name="ratio.sp").output
    found = dict(re.findall(r"@n\.(x[np])\.\w+\[ids\]\s*=\s*(\S+)", output))
    assert set(found) == {"xn", "xp"}, output[-500:]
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


# sequence, quiescent and clamp currents

SLOW = Corner("slow_1p08V_3p0V_125C", "ss", 1.08, 125.0, 3.0)
TYPICAL = Corner("typ_1p2V_3p3V_25C", "tt", 1.2, 25.0, 3.3)
PORTS = {"lsup_x1": "A Y IOVDD VDD VSS", "lsdn_x1": "A Y IOVDD VDD VSS", "iso_lo_x1": "A ISO Y IOVDD VDD VSS",
         "iso_hi_x1": "A ISO Y IOVDD VDD VSS"}
# the rail that A swings on
INPUT_RAIL = {"lsup_x1": "VDD", "lsdn_x1": "IOVDD"}
# a settled transient and an operating point of the same state agree to 1e-4, and the clamp states of iso_lo_x1
# draw currents 4.5% apart, so the band lies between
BAND = 0.02


def bench_figures(tmp_path, script, cell, corner):
    """What a command bench prints when sign-off runs it at the corner."""
    folder = tmp_path / f"{script}_{cell}"
    folder.mkdir()
    (folder / "header.spice").write_text(header(corner))
    environment = os.environ | {"SIGNOFF_HEADER": str(folder / "header.spice"),
                                "SIGNOFF_NETLIST": str(ROOT / f"build/extracted/{cell}.spice"),
                                "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{corner.vdd:g}",
                                "SIGNOFF_VDDIO": f"{corner.vddio:g}", "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, f"benches/{script}.py", cell], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-500:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def settled(folder, cell, corner, start, end):
    """Supply currents and the level of Y after the driven ports step from their start to their end levels at
    10 ns: a transient averaged over its last 5 ms, long after a floating latch node has found its level. Y is
    also read before the step."""
    folder.mkdir()
    nodes = {"VSS": "0"}
    sources = [f"v{port.lower()} {port.lower()} 0 pwl(0 {start[port]:g} 10n {start[port]:g} 11n {level:g})"
               for port, level in end.items()]
    deck = "\n".join([
        f"* {cell} settling at {corner.name}",
        header(corner),
        f'.include "{ROOT / "build/extracted" / f"{cell}.spice"}"',
        f"xdut {' '.join(nodes.get(port, port.lower()) for port in PORTS[cell].split())} {cell}",
        *sources,
        "cy y 0 10f",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "tran 1n 10m 0 10u",
        "meas tran i_vdd avg i(vvdd) from=5m to=10m",
        "meas tran i_iovdd avg i(viovdd) from=5m to=10m",
        "meas tran v_y avg v(y) from=5m to=10m",
        "meas tran v_y_start find v(y) at=5n",
        ".endc",
        ".end",
        "",
    ])
    return spice.run(deck, ["i_vdd", "i_iovdd", "v_y", "v_y_start"], folder=folder, name="settle.sp").values


def power_downs(tmp_path, cell, corner):
    """Largest supply current once one supply has been turned off from the powered state, for each input level
    that A can hold: A swings on its own rail and is 0 V while that rail is off."""
    rails = {"VDD": corner.vdd, "IOVDD": corner.vddio}
    currents = {}
    for off in rails:
        for high in (0, 1):
            if high and off == INPUT_RAIL[cell]:
                continue
            start = rails | {"A": high * rails[INPUT_RAIL[cell]]}
            state = f"{off.lower()}_off_a{high}"
            values = settled(tmp_path / state, cell, corner, start, start | {off: 0.0})
            currents[state] = max(abs(values["i_vdd"]), abs(values["i_iovdd"]))
    return currents


def off_transients(tmp_path, cell, corner):
    """Largest supply current from ten to twenty ramp times after the ramp, with Y into 10 pF: IOVDD rising with
    VDD at 0 V, and VDD falling with A at 0 V or falling with it, each ramp in 10 us and in 1 ms. The decks are
    written here, apart from the bench's."""
    currents = {}
    for ramp in (10e-6, 1e-3):
        start, stop = 1e-6 + 11 * ramp, 1e-6 + 21 * ramp
        cases = {
            "iovdd_ramp": (f"pwl(0 0 1u 0 {1e-6 + ramp:g} {corner.vddio:g})", "0", "0"),
            "vdd_fall_a0": (f"{corner.vddio:g}", f"pwl(0 {corner.vdd:g} 1u {corner.vdd:g} {1e-6 + ramp:g} 0)", "0"),
            "vdd_fall_a1": (f"{corner.vddio:g}", f"pwl(0 {corner.vdd:g} 1u {corner.vdd:g} {1e-6 + ramp:g} 0)", "vdd"),
        }
        for case, (iovdd, vdd, a) in cases.items():
            name = f"{case}_{ramp * 1e6:g}us"
            folder = tmp_path / name
            deck = "\n".join([
                f"* {cell} {name} at {corner.name}",
                header(corner),
                f'.include "{ROOT / "build/extracted" / f"{cell}.spice"}"',
                f"xdut {a} y iovdd vdd 0 {cell}",
                f"viovdd iovdd 0 {iovdd}",
                f"vvdd vdd 0 {vdd}",
                "cy y 0 10p",
                ".control",
                "set num_threads=1",
                f"tran {ramp / 200:g} {stop:g} 0 {ramp / 200:g}",
                *(f"meas tran {supply}_{kind} {kind} i(v{supply}) from={start:g} to={stop:g}"
                  for supply in ("iovdd", "vdd") for kind in ("max", "min")),
                ".endc",
                ".end",
                "",
            ])
            values = spice.run(deck, [f"{supply}_{kind}" for supply in ("iovdd", "vdd") for kind in ("max", "min")],
                               folder=folder, name="off.sp").values
            currents[name] = max(abs(value) for value in values.values())
    return currents


def distinct(currents, worst):
    """Whether every other state's current lies outside the band about the worst one."""
    return all(abs(value - currents[worst]) > BAND * currents[worst] for state, value in currents.items()
               if state != worst)


@pytest.mark.parametrize("cell, corner", [
    pytest.param("lsup_x1", TYPICAL, id="lsup_x1_typ"),
    pytest.param("lsup_x1", SLOW, id="lsup_x1_slow"),
    pytest.param("lsdn_x1", SLOW, id="lsdn_x1_slow"),
])
def test_sequence_current_against_a_power_down(tmp_path, cell, corner):
    # a latched cell's figure also takes its off-state transients
    reported = bench_figures(tmp_path, "stress", cell, corner)["sequence_current_ua"] * 1e-6
    currents = power_downs(tmp_path, cell, corner)
    if cell.startswith("lsup"):
        currents |= off_transients(tmp_path / "off", cell, corner)
    worst = max(currents, key=currents.get)
    assert distinct(currents, worst), currents
    assert reported == pytest.approx(currents[worst], rel=BAND), (reported, currents)


def test_quiescent_current_against_the_characterised_standby(tmp_path):
    # the characteriser's static deck holds each input state at an operating point of its own writing; its
    # IOVDD standby power over IOVDD is the current that the iddq bench must find in the same state
    path = ROOT / "build/characterise/lsup_x1.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: talshift characterise writes it")
    record = json.loads(path.read_text())["corners"][SLOW.name]
    assert (record["vdd"], record["vddio"], record["temp"]) == (SLOW.vdd, SLOW.vddio, SLOW.temp)
    currents = {f"a{state}": powers["IOVDD"] / record["vddio"] for state, powers in record["leakage"].items()}
    worst = max(currents, key=currents.get)
    assert sorted(currents) == ["a0", "a1"] and distinct(currents, worst), currents
    reported = bench_figures(tmp_path, "iddq", "lsup_x1", SLOW)["iovdd_quiescent_ua"] * 1e-6
    assert reported == pytest.approx(currents[worst], rel=BAND), (reported, currents)


def clamp_states(tmp_path, cell, corner):
    """Each clamp state of the bench reached from ISO low: A at 0, half of VDD and VDD."""
    found = {}
    for index, share in enumerate((0.0, 0.5, 1.0)):
        start = {"A": share * corner.vdd, "ISO": 0.0, "VDD": corner.vdd, "IOVDD": corner.vddio}
        found[f"a{index}"] = settled(tmp_path / f"a{index}", cell, corner, start, start | {"ISO": corner.vdd})
    return found


@pytest.mark.parametrize("cell", ["iso_lo_x1", "iso_hi_x1"])
def test_clamp_current_against_a_settled_transient(tmp_path, cell):
    currents = {state: max(abs(values["i_vdd"]), abs(values["i_iovdd"]))
                for state, values in clamp_states(tmp_path, cell, SLOW).items()}
    worst = max(currents, key=currents.get)
    assert distinct(currents, worst), currents
    reported = bench_figures(tmp_path, "clamp", cell, SLOW)["supply_current_ua"] * 1e-6
    assert reported == pytest.approx(currents[worst], rel=BAND), (reported, currents)


def test_clamp_level_against_a_settled_transient(tmp_path):
    # the output of iso_lo_x1 sits above ground by the output pmos's leakage across the on nmos. iso_hi_x1 is left
    # out: the bench reads Y from a seven-digit print, so a high clamp's sub-microvolt error reads 0 and gives
    # nothing to compare
    states = clamp_states(tmp_path, "iso_lo_x1", SLOW)
    clamped = max(abs(values["v_y"]) for values in states.values()) / SLOW.vdd
    free = max(abs(values["v_y_start"]) for values in states.values()) / SLOW.vdd
    assert abs(free - clamped) > BAND * clamped, (free, clamped)
    reported = bench_figures(tmp_path, "clamp", "iso_lo_x1", SLOW)["y_error_frac"]
    assert reported == pytest.approx(clamped, rel=BAND), (reported, clamped)
