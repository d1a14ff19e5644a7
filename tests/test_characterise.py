from pathlib import Path

import pytest

from talshift.abutment import hub, slots
from talshift.cells import CELLS, Cell, family
from talshift.characterise import (LOADS_PF, SLEWS_NS, CharacteriseError, Corner, Job, arc_deck, characterise,
                                   gate_table, input_states, jobs_for, passive_table, read_corners, run_job,
                                   shifter_table)
from talshift.liberty import library_text, passive_cell, shifter_cell
from talshift.printed import printed_values

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = Corner("typ_1p2V_3p3V_25C", "tt", 1.2, 25.0, 3.3)


def test_corners_from_the_locked_limits():
    corners = read_corners(ROOT / "signoff/talshift.limits.toml")
    assert [corner.name for corner in corners] == ["typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C",
                                                    "fast_1p32V_3p6V_m40C"]
    assert (corners[1].process, corners[1].vdd, corners[1].vddio, corners[1].temp) == ("ss", 1.08, 3.0, 125.0)


def test_corner_without_vddio(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(CharacteriseError, match="incomplete"):
        read_corners(path)


def read_values(text, expected, where):
    return printed_values(text, expected, where, CharacteriseError, shown=5)


def test_read_values():
    text = "delay_rise_0        =  3.945e-10 targ=  1.47e-09 trig=  1.08e-09\nq_poc = -3.8e-14\n"
    assert read_values(text, ["delay_rise_0", "q_poc"], "deck") == {"delay_rise_0": 3.945e-10, "q_poc": -3.8e-14}


@pytest.mark.parametrize("text, problem", [
    ("delay_rise_0 = 3.9e-10\n", "no value for q_poc"),
    ("delay_rise_0 = 3.9e-10\nq_poc = nan\n", "not a number"),
    ("delay_rise_0 = 3.9e-10\nq_poc = failed\n", "not a number"),
    ("delay_rise_0 = 3.9e-10\nq_poc = 1e-14\nq_poc = 2e-14\n", "printed twice"),
])
def test_missing_garbled_or_repeated_values_fail(text, problem):
    with pytest.raises(CharacteriseError, match=f"deck arc at typ.*{problem}"):
        read_values(text, ["delay_rise_0", "q_poc"], "deck arc at typ")


def test_failed_deck_names_itself(tmp_path):
    job = Job("lsup_x1", "typ", "arc", 0.05, "* broken\nv1 a 0 1\nx1 a nosuchcell\n.end\n", ["q"])
    with pytest.raises(CharacteriseError, match="deck arc of lsup_x1 at typ, slew 0.05 ns"):
        run_job(job)


def test_one_deck_steps_every_load():
    deck, expected = arc_deck("lsup_x1", TYPICAL, ROOT / "build/extracted/lsup_x1.spice", 0.05)
    assert deck.count("alterparam cload=") == len(LOADS_PF)
    assert deck.count("\ntran ") == len(LOADS_PF)
    assert "set num_threads=1" in deck
    assert len(expected) == 12 * len(LOADS_PF)


def fake_jobs(delay):
    jobs = []
    for slew in SLEWS_NS:
        result = {}
        for index, _ in enumerate(LOADS_PF):
            for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
                result[f"{name}_{index}"] = delay
            for name in ("q_iovdd_rise", "q_vdd_rise", "q_iovdd_fall", "q_vdd_fall", "q_a_rise", "q_a_fall"):
                result[f"{name}_{index}"] = -1e-13
            result[f"i_iovdd_low_{index}"] = result[f"i_vdd_low_{index}"] = 0.0
        job = Job("lsup_x1", TYPICAL.name, "arc", slew, "", [])
        job.result = result
        jobs.append(job)
    static = Job("lsup_x1", TYPICAL.name, "static", 0.0, "", [])
    static.result = {"i_vdd_a0": -2e-11, "i_iovdd_a0": -1e-12, "i_vdd_a1": -4e-11, "i_iovdd_a1": 5e-13}
    return jobs + [static]


def test_table_units_and_charge_over_swing():
    table = shifter_table(fake_jobs(1e-9), TYPICAL)
    assert table["capacitance"]["A"] == pytest.approx(1e-13 / 1.2)
    assert "POC" not in table["capacitance"]
    assert table["leakage"][1]["IOVDD"] == pytest.approx(5e-13 * 3.3)
    # rising output: IOVDD's energy less the charge it puts on the load
    load = LOADS_PF[-1] * 1e-12
    assert table["energy_iovdd_rise"][0][-1] == pytest.approx(1e-13 * 3.3 - load * 3.3 * 3.3, rel=1e-3)
    assert table["energy_iovdd_fall"][0][-1] == pytest.approx(1e-13 * 3.3, rel=1e-3)


def test_table_needs_every_slew():
    with pytest.raises(CharacteriseError, match="decks are missing"):
        shifter_table(fake_jobs(1e-9)[1:], TYPICAL)


def test_liberty_round_trip():
    from liberty.parser import parse_liberty
    table = shifter_table(fake_jobs(1e-9), TYPICAL)
    text = library_text("talshift_test", TYPICAL, SLEWS_NS, [LOADS_PF],
                        [shifter_cell("lsup_x1", 948.0, TYPICAL, table, SLEWS_NS, LOADS_PF),
                         passive_cell("pitch_filler", 948.0, 3.3e-14)])
    library = parse_liberty(text)
    cell = library.get_group("cell", "lsup_x1")
    assert str(cell["level_shifter_type"]) == "LH"
    timing = cell.get_group("pin", "Y").get_groups("timing")[0]
    values = timing.get_group("cell_rise").get_array("values")
    assert values.shape == (len(SLEWS_NS), len(LOADS_PF))
    assert values[0][0] == pytest.approx(1.0)
    assert len(cell.get_group("pin", "Y").get_groups("internal_power")) == 2
    assert library.get_group("cell", "pitch_filler").get_group("pin", "POC")["capacitance"] == pytest.approx(0.033)


@pytest.mark.parametrize("name", ["typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C", "fast_1p32V_3p6V_m40C"])
def test_committed_liberty_reads_back(name):
    from liberty.parser import parse_liberty
    library = parse_liberty((ROOT / f"lib/talshift_{name}.lib").read_text())
    pins = library.get_group("cell", "lsup_x1").get_group("pin", "A")
    assert str(pins["related_power_pin"]) == "VDD"
    assert float(library.get_group("cell", "lsup_x1").get_group("pin", "Y")["max_capacitance"]) >= 10.3


def test_small_grid_on_a_dask_cluster(monkeypatch):
    import dask.distributed as distributed

    import talshift.characterise as characterise_module
    monkeypatch.setattr(characterise_module, "SLEWS_NS", [0.05])
    monkeypatch.setattr(characterise_module, "LOADS_PF", [0.01])
    netlists = {"lsup_x1": ROOT / "build/extracted/lsup_x1.spice"}
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        with distributed.Client(cluster) as client:
            jobs, _ = characterise(["lsup_x1"], [TYPICAL], netlists, executor=client.get_executor())
    arc = next(job for job in jobs if job.kind == "arc")
    assert 1e-10 < arc.result["delay_rise_0"] < 2e-9
    assert arc.result["delay_fall_0"] > arc.result["delay_rise_0"]


# lsup_en_x1, a shifter with an arc from each input

ENABLED = "lsup_en_x1"


def test_every_input_state_in_order():
    assert list(input_states("iso_lo_x1")) == ["!A & !ISO", "!A & ISO", "A & !ISO", "A & ISO"]
    assert input_states(ENABLED) == {"!A & !EN": {"A": 0, "EN": 0}, "!A & EN": {"A": 0, "EN": 1},
                                     "A & !EN": {"A": 1, "EN": 0}, "A & EN": {"A": 1, "EN": 1}}
    assert list(input_states("lsup_x1")) == ["!A", "A"]


def test_enabled_shifter_takes_a_deck_for_each_arc_and_its_states():
    jobs = jobs_for(ENABLED, [TYPICAL], ROOT / "build/cells/lsup_en_x1.spice")
    assert [(job.kind, job.slew) for job in jobs] == ([("arc A", slew) for slew in SLEWS_NS]
                                                     + [("arc EN", slew) for slew in SLEWS_NS] + [("static", 0.0)])
    a, en, static = jobs[0].deck.splitlines(), jobs[len(SLEWS_NS)].deck.splitlines(), jobs[-1].deck
    assert "xdut a en y iovdd vdd 0 0 lsup_en_x1" in a
    assert "ven en 0 1.2" in a and any(line.startswith("va a 0 pwl(") for line in a)
    assert "va a 0 1.2" in en and any(line.startswith("ven en 0 pwl(") for line in en)
    assert "meas tran delay_rise_0 trig v(en) val=0.6 rise=1 targ v(y) val=1.65 rise=1" in en
    assert jobs[0].deck.count("alterparam cload=") == len(LOADS_PF) == 7
    assert "xdut a en y iovdd vdd 0 poc lsup_en_x1" in static
    assert "alter va dc=1.2\nalter ven dc=0\nop" in static
    states = [f"i_{supply}_s{index}" for index in range(4) for supply in ("vdd", "iovdd")]
    assert jobs[-1].expected == states + ["q_poc"]
    assert all("set num_threads=1" in job.deck for job in jobs)


def test_one_arc_shifter_keeps_its_decks():
    jobs = jobs_for("lsup_x1", [TYPICAL], ROOT / "build/extracted/lsup_x1.spice")
    assert [job.kind for job in jobs] == ["arc"] * len(SLEWS_NS) + ["static"]
    assert jobs[-1].expected == ["i_vdd_a0", "i_iovdd_a0", "i_vdd_a1", "i_iovdd_a1"]
    assert "xdut a y iovdd vdd 0 lsup_x1" in jobs[-1].deck.splitlines()
    assert "vpoc" not in jobs[-1].deck and "vpoc" not in jobs[0].deck


# made-up currents, each state and supply its own, so that a state read in the wrong order shows
ENABLED_STATIC = {"i_vdd_s0": -1e-11, "i_iovdd_s0": -2e-12, "i_vdd_s1": -3e-11, "i_iovdd_s1": 4e-12,
                  "i_vdd_s2": -5e-11, "i_iovdd_s2": -6e-12, "i_vdd_s3": -7e-11, "i_iovdd_s3": -8e-13,
                  "q_poc": -1.98e-14}


def enabled_jobs(pins=("A", "EN")):
    jobs = []
    for number, pin in enumerate(pins, 1):
        for slew in SLEWS_NS:
            result = {}
            for index, _ in enumerate(LOADS_PF):
                for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
                    result[f"{name}_{index}"] = number * 1e-9
                for name in ("q_iovdd_rise", "q_vdd_rise", "q_iovdd_fall", "q_vdd_fall"):
                    result[f"{name}_{index}"] = -1e-13
                result[f"q_a_rise_{index}"] = -number * 1.2e-15
                result[f"q_a_fall_{index}"] = number * 1.2e-15
            job = Job(ENABLED, TYPICAL.name, f"arc {pin}", slew, "", [])
            job.result = result
            jobs.append(job)
    static = Job(ENABLED, TYPICAL.name, "static", 0.0, "", [])
    static.result = dict(ENABLED_STATIC)
    return jobs + [static]


def test_enabled_tables_for_each_arc():
    table = shifter_table(enabled_jobs(), TYPICAL, ENABLED)
    assert table == gate_table(enabled_jobs(), TYPICAL, ENABLED)
    assert list(table["arcs"]) == ["A", "EN"]
    for number, pin in enumerate(("A", "EN"), 1):
        arc = table["arcs"][pin]
        assert arc["sense"] == "positive"
        assert arc["delay_fall"][0][0] == number * 1e-9
        assert len(arc["delay_rise"]) == len(SLEWS_NS) and len(arc["slew_fall"][-1]) == len(LOADS_PF)
        assert table["capacitance"][pin] == pytest.approx(number * 1e-15)
    assert table["capacitance"]["POC"] == pytest.approx(6e-15)
    assert table["leakage"]["!A & EN"] == {"VDD": pytest.approx(3e-11 * 1.2), "IOVDD": pytest.approx(4e-12 * 3.3)}
    assert table["leakage"]["A & !EN"] == {"VDD": pytest.approx(5e-11 * 1.2), "IOVDD": pytest.approx(6e-12 * 3.3)}

    # Y swings to IOVDD, so a rising edge's IOVDD energy is less the load's charge and its VDD energy is not
    load, window = LOADS_PF[-1] * 1e-12, (10.0 + 8.0 * 4000.0 * LOADS_PF[-1] * 1e-3 + 0.01 / 0.6) * 1e-9
    iovdd = (2e-12 + 4e-12 + 6e-12 + 8e-13) / 4 * 3.3
    vdd = (1e-11 + 3e-11 + 5e-11 + 7e-11) / 4 * 1.2
    arc = table["arcs"]["EN"]
    assert arc["energy_iovdd_rise"][0][-1] == pytest.approx(1e-13 * 3.3 - load * 3.3 * 3.3 - iovdd * window)
    assert arc["energy_iovdd_fall"][0][-1] == pytest.approx(1e-13 * 3.3 - iovdd * window)
    assert arc["energy_vdd_rise"][0][-1] == pytest.approx(1e-13 * 1.2 - vdd * window)


def test_isolation_tables_keep_vdd_energy_alone():
    jobs = enabled_jobs(("A", "ISO"))
    for job in jobs:
        job.cell = "iso_lo_x1"
    arcs = gate_table(jobs, TYPICAL, "iso_lo_x1")["arcs"]
    assert [key for key in arcs["ISO"] if key.startswith("energy")] == ["energy_vdd_rise", "energy_vdd_fall"]


@pytest.mark.parametrize("pins, problem", [
    (("A",), "decks of EN are missing"),
    (("EN",), "decks of A are missing"),
])
def test_enabled_table_without_an_arc_fails(pins, problem):
    with pytest.raises(CharacteriseError, match=f"lsup_en_x1 at {TYPICAL.name}: {problem}"):
        shifter_table(enabled_jobs(pins), TYPICAL, ENABLED)


def test_enabled_table_without_a_slew_or_its_states_fails():
    jobs = enabled_jobs()
    with pytest.raises(CharacteriseError, match="decks of A are missing"):
        shifter_table(jobs[1:], TYPICAL, ENABLED)
    with pytest.raises(CharacteriseError, match="the static deck is missing"):
        shifter_table(jobs[:-1], TYPICAL, ENABLED)


def test_enabled_liberty_round_trip():
    from liberty.parser import parse_liberty
    table = shifter_table(enabled_jobs(), TYPICAL, ENABLED)
    text = library_text("talshift_test", TYPICAL, SLEWS_NS, [LOADS_PF],
                        [shifter_cell(ENABLED, 948.0, TYPICAL, table, SLEWS_NS, LOADS_PF)])
    cell = parse_liberty(text).get_group("cell", ENABLED)
    assert str(cell["is_level_shifter"]) == "true" and str(cell["level_shifter_type"]) == "LH"
    assert str(cell.get_group("pin", "A")["level_shifter_data_pin"]) == "true"
    enable = cell.get_group("pin", "EN")
    assert str(enable["level_shifter_enable_pin"]) == "true" and str(enable["related_power_pin"]) == "VDD"
    assert float(enable["capacitance"]) == pytest.approx(0.002)
    assert "input_voltage_range (1.08, 1.32);" in text
    leakage = {(str(group["when"]).strip('"'), str(group["related_pg_pin"])): float(group["value"])
               for group in cell.get_groups("leakage_power")}
    assert len(leakage) == 8
    assert leakage["A & !EN", "IOVDD"] == pytest.approx(6e-12 * 3.3 / 1e-9)
    assert leakage["!A & EN", "VDD"] == pytest.approx(3e-11 * 1.2 / 1e-9)
    output = cell.get_group("pin", "Y")
    assert str(output["function"]).strip('"') == "A & EN"
    timings = {str(group["related_pin"]).strip('"'): group for group in output.get_groups("timing")}
    assert list(timings) == ["A", "EN"]
    assert timings["EN"].get_group("cell_fall").get_array("values")[0][0] == pytest.approx(2.0)
    assert str(timings["EN"]["timing_sense"]) == "positive_unate"
    powers = [(str(group["related_pin"]).strip('"'), str(group["related_pg_pin"]))
              for group in output.get_groups("internal_power")]
    assert powers == [("A", "IOVDD"), ("A", "VDD"), ("EN", "IOVDD"), ("EN", "VDD")]


@pytest.fixture
def records():
    """CELLS, put back in its own order afterwards; monkeypatch.delitem would put the cells back reversed."""
    saved = dict(CELLS)
    yield CELLS
    CELLS.clear()
    CELLS.update(saved)


def test_library_views_of_the_enabled_shifter(tmp_path, monkeypatch, records):
    import json

    import talshift.__main__ as program
    from liberty.parser import parse_liberty
    kept = family("passive") + [ENABLED]
    for cell in [cell for cell in records if cell not in kept]:
        del records[cell]
    monkeypatch.setattr(program, "SHIFTERS", [ENABLED])
    monkeypatch.setattr(program, "GATES", [])
    monkeypatch.setattr(program, "ARRAYS", {"abut_test": slots(kept)})

    def made_up(cells, corners, netlists):
        jobs = [job for cell in cells for job in jobs_for(cell, corners, netlists[cell])]
        for job in jobs:
            job.seconds = 0.1
            if job.cell == ENABLED and job.kind != "static":
                job.result = next(fake for fake in enabled_jobs() if fake.kind == job.kind
                                  and fake.slew == job.slew).result
            else:
                job.result = dict(ENABLED_STATIC) if job.cell == ENABLED else {"q_poc": -1e-14}
        return jobs, 1.0

    monkeypatch.setattr(program, "characterise", made_up)
    for folder in ("extracted", "lef"):
        (tmp_path / folder).mkdir()
    for cell in kept:
        (tmp_path / "extracted" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    for cell in family("passive"):
        (tmp_path / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE 80 BY 11.850 ;\nEND {cell}\n")
    monkeypatch.chdir(ROOT)
    program.characterise_library(tmp_path)

    record = json.loads((tmp_path / "characterise" / f"{ENABLED}.json").read_text())
    assert record["loads_pf"] == LOADS_PF and list(record["corners"]) == [TYPICAL.name, "slow_1p08V_3p0V_125C",
                                                                          "fast_1p32V_3p6V_m40C"]
    assert list(record["corners"][TYPICAL.name]["arcs"]) == ["A", "EN"]
    library = parse_liberty((tmp_path / f"lib/talshift_{TYPICAL.name}.lib").read_text())
    cell = library.get_group("cell", ENABLED)
    assert [str(group["related_pin"]).strip('"') for group in cell.get_group("pin", "Y").get_groups("timing")] \
        == ["A", "EN"]
    assert float(cell.get_group("pin", "POC")["capacitance"]) == pytest.approx(1.98e-14 / 3.3 / 1e-12)
    array = library.get_group("cell", "abut_test")
    assert [str(pin.args[0]) for pin in array.get_groups("pin")] == []
    model = (tmp_path / "verilog" / f"{ENABLED}.v").read_text()
    assert "    (A => Y) = (1.0000, 1.0000);\n    (EN => Y) = (2.0000, 2.0000);\n" in model


# passive cells

SLOW = Corner("slow_1p08V_3p0V_125C", "ss", 1.08, 125.0, 3.0)


def test_poc_feed_takes_the_poc_deck_alone():
    jobs = jobs_for("poc_feed", [TYPICAL, SLOW], ROOT / "build/extracted/poc_feed.spice")
    assert [(job.kind, job.corner) for job in jobs] == [("poc", TYPICAL.name), ("poc", SLOW.name)]
    assert "xdut iovdd vdd 0 poc poc_feed" in jobs[0].deck.splitlines()
    assert jobs[0].expected == ["q_poc"] and "set num_threads=1" in jobs[0].deck


@pytest.mark.parametrize("cell", [cell for cell in family("passive") if cell != "poc_feed"])
def test_passive_cells_without_a_poc_pin_take_no_deck(cell):
    assert jobs_for(cell, [TYPICAL, SLOW], ROOT / f"build/extracted/{cell}.spice") == []
    assert passive_table([], SLOW, cell) == {"capacitance": {}}


def test_passive_deck_by_the_family_not_the_name(monkeypatch):
    monkeypatch.setitem(CELLS, "poc_spare", Cell("passive", {}, iovdd_pins=["POC"], poc=True))
    assert [job.kind for job in jobs_for("poc_spare", [TYPICAL], "poc_spare.spice")] == ["poc"]


def test_poc_capacitance_over_the_swing():
    job = Job("poc_feed", SLOW.name, "poc", 0.0, "", ["q_poc"])
    job.result = {"q_poc": -3.3e-14}
    assert passive_table([job], SLOW, "poc_feed") == {"capacitance": {"POC": pytest.approx(1.1e-14)}}


@pytest.mark.parametrize("cell, count", [("poc_feed", 0), ("poc_feed", 2), ("pitch_filler", 1)])
def test_poc_deck_missing_or_repeated_fails(cell, count):
    job = Job(cell, SLOW.name, "poc", 0.0, "", ["q_poc"])
    job.result = {"q_poc": -3.3e-14}
    with pytest.raises(CharacteriseError, match=f"{cell} at {SLOW.name}: {count} POC decks"):
        passive_table([job] * count, SLOW, cell)


def passive_library(tmp_path, monkeypatch, records, widths):
    """characterise_library with every cell but the passive ones left out of records and made-up POC charges."""
    import talshift.__main__ as program
    passive = family("passive")
    for cell in [cell for cell, record in records.items() if record.family != "passive"]:
        del records[cell]
    monkeypatch.setattr(program, "SHIFTERS", [])
    monkeypatch.setattr(program, "GATES", [])
    monkeypatch.setattr(program, "ARRAYS", {"abut_test": slots(passive), "abut_hub": hub(passive)})

    def charges(cells, corners, netlists):
        jobs = []
        for index, cell in enumerate(cells):
            for corner in corners if CELLS[cell].poc else []:
                job = Job(cell, corner.name, "poc", 0.0, "", ["q_poc"], seconds=0.1)
                job.result = {"q_poc": -(index + 1) * 1e-14 * corner.vddio}
                jobs.append(job)
        return jobs, 1.0

    monkeypatch.setattr(program, "characterise", charges)
    for folder in ("extracted", "lef"):
        (tmp_path / folder).mkdir()
    for cell in passive:
        (tmp_path / "extracted" / f"{cell}.spice").write_text(f".subckt {cell} {' '.join(CELLS[cell].ports)}\n.ends\n")
    for cell, width in widths.items():
        (tmp_path / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE {width} BY 11.850 ;\nEND {cell}\n")
    monkeypatch.chdir(ROOT)
    program.characterise_library(tmp_path)
    return passive


def test_liberty_and_verilog_of_every_passive_cell(tmp_path, monkeypatch, records):
    from liberty.parser import parse_liberty
    widths = {cell: 80.0 if index else 1.0 for index, cell in enumerate(family("passive"))}
    passive = passive_library(tmp_path, monkeypatch, records, widths)
    library = parse_liberty((tmp_path / "lib/talshift_slow_1p08V_3p0V_125C.lib").read_text())
    for index, cell in enumerate(passive):
        group = library.get_group("cell", cell)
        assert float(group["area"]) == pytest.approx(widths[cell] * 11.85, abs=1e-4)
        model = (tmp_path / f"verilog/{cell}.v").read_text()
        if CELLS[cell].poc:
            assert float(group.get_group("pin", "POC")["capacitance"]) == pytest.approx((index + 1) * 0.01)
            assert f"module {cell} (POC);" in model
        else:
            assert group.get_groups("pin") == [] and f"module {cell} ();" in model
    for name, slices in (("abut_test", slots(passive)), ("abut_hub", hub(passive))):
        array = library.get_group("cell", name)
        width = sum(widths[cell] for cell, _ in slices)
        assert float(array["area"]) == pytest.approx(width * 11.85, abs=1e-3)
        assert array.get_groups("pin") == []


def test_passive_cell_without_its_layout_abstract_fails(tmp_path, monkeypatch, records):
    cell = family("passive")[-1]
    with pytest.raises(SystemExit, match=f"{cell}.lef is missing"):
        passive_library(tmp_path, monkeypatch, records, {name: 80.0 for name in family("passive") if name != cell})


@pytest.mark.parametrize("cell", family("passive"))
def test_committed_views_of_every_passive_cell(cell):
    from liberty.parser import parse_liberty
    for name in ("typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C", "fast_1p32V_3p6V_m40C"):
        library = parse_liberty((ROOT / f"lib/talshift_{name}.lib").read_text())
        pins = library.get_group("cell", cell).get_groups("pin")
        assert [str(pin.args[0]) for pin in pins] == (["POC"] if CELLS[cell].poc else [])
        assert all(float(pin["capacitance"]) > 0 for pin in pins)
    assert f"module {cell} ({'POC' if CELLS[cell].poc else ''});" in (ROOT / f"verilog/{cell}.v").read_text()
