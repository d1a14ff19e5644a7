import math
from pathlib import Path

import pytest

from talshift import cells as cell_records
from talshift import flip, spice, sweep
from talshift.cells import Cell
from talshift.sweep import (SUPPLIES, Point, SweepError, Task, beyond_points, execute, flip_map, highest,
                            lowest_points, mismatch_points, rated_points, report, share, stress_points, summarise)

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted/lsup_x1.spice"
CELL = "lsup_x1"
SAMPLES = 4


def flipped(point):
    return {"y_start": 0.0, "y_high": point.vddio, "y_low": 0.0, "i_high": -1e-12, "i_low": -1e-12,
            "y_rising": 3.0, "y_falling": 1.2}


def missed(point):
    return dict(flipped(point), y_high=0.5 * point.vddio)


def outcomes(levels=flipped, lowest=0.85, cell=CELL):
    """A well-formed result for every task of one cell's study, as the workers return them."""
    found = []
    for task in sweep.tasks_for(cell, "cell.spice", "runs", SAMPLES):
        if task.kind == "lowest":
            steps = [{"vdd": 1.08, "flips": True, "seconds": 1.0}] * (flip.BISECTION_STEPS + 1)
            result = {"lowest_vdd": lowest, "steps": steps, "seconds": 9.0}
        elif task.kind == "stress":
            result = {"values": {"lv_worst_v": 1.32, "hv_gate_worst_v": 3.6}, "seconds": 0.5}
        else:
            result = {"levels": levels(task.point), "seconds": 1.0}
        found.append((task, result))
    return found


def judge(found):
    return summarise(CELL, found, SAMPLES)


def replaced(found, point, result, kind="rated"):
    return [(task, result if task.point == point and task.kind == kind else old) for task, old in found]


# points

def test_lsup_cells_come_from_the_records(monkeypatch):
    assert sweep.cells() == ["lsup_x1", "lsup_x4", "lsup_en_x1"]
    extra = {"lsup_x2": Cell("shifter", {"A": "INPUT", "Y": "OUTPUT"}, pad_pin="Y"),
             "lsdn_x2": Cell("shifter", {"A": "INPUT", "Y": "OUTPUT"}, pad_pin="A"),
             "pad_gate": Cell("gate", {"A": "INPUT", "Y": "OUTPUT"}, pad_pin="Y")}
    monkeypatch.setattr(cell_records, "CELLS", cell_records.CELLS | extra)
    monkeypatch.setattr(sweep, "CELLS", cell_records.CELLS)
    assert sweep.cells() == ["lsup_x1", "lsup_x4", "lsup_en_x1", "lsup_x2"]


def test_point_counts():
    rated = rated_points(CELL)
    assert len(rated) == len(set(rated)) == 150
    for supplies in SUPPLIES:
        assert len([point for point in rated if point.supplies == supplies]) == 75
    assert {point.temp for point in rated} == {-40, 27, 125}
    assert {(point.lv, point.hv) for point in rated} == {(lv, hv) for lv in sweep.SECTIONS for hv in sweep.SECTIONS}
    beyond = beyond_points(CELL)
    assert len(beyond) == len(set(beyond)) == 150 and {point.temp for point in beyond} == {-55, 150, 175}
    assert not set(beyond) & set(rated)
    assert {(point.temp, point.vdd, point.vddio) for point in lowest_points(CELL)} == {(-40, 1.08, 3.6)}
    assert [point.seed for point in mismatch_points(CELL, 3)] == [1, 2, 3]
    assert [(point.lv, point.temp, point.vdd, point.vddio) for point in stress_points(CELL)] == [
        ("mos_tt", -40, 1.32, 3.6), ("mos_tt", 125, 1.32, 3.6)]


def test_every_run_has_a_folder_of_its_own():
    folders = [task.folder for task in sweep.tasks_for(CELL, "cell.spice", "runs", SAMPLES)]
    assert len(folders) == len(set(folders))


# reduction

def test_all_flip():
    summary = judge(outcomes())
    assert [summary.fraction(supplies) for supplies in SUPPLIES] == [1.0, 1.0]
    assert sweep.misses(summary.rated) == []
    assert summary.seconds == pytest.approx(150 + 150 + SAMPLES + 25 * 9 + 2 * 0.5)


def test_miss_in_the_first_and_the_last_point():
    points = rated_points(CELL)
    first, last = points[0], points[-1]
    found = outcomes(lambda point: missed(point) if point in (first, last) else flipped(point))
    summary = judge(found)
    assert [summary.fraction(supplies) for supplies in SUPPLIES] == [74 / 75, 74 / 75]
    assert [point for point, _ in sweep.misses(summary.rated)] == [first, last]
    assert first.supplies == SUPPLIES[0] and last.supplies == SUPPLIES[1]


def test_results_in_either_order_give_one_summary():
    points = rated_points(CELL)
    found = outcomes(lambda point: missed(point) if point in (points[3], points[100]) else flipped(point))
    forward, backward = judge(found), judge(found[::-1])
    assert forward.rated == backward.rated
    assert list(forward.rated) == list(backward.rated) == points


@pytest.mark.parametrize("supplies, high, flips", [((1.08, 3.6), 3.241, True), ((1.08, 3.6), 3.239, False),
                                                   ((1.32, 3.0), 2.701, True), ((1.32, 3.0), 2.699, False)])
def test_each_point_is_judged_at_its_own_iovdd(supplies, high, flips):
    point = Point(CELL, "mos_ss", "mos_sf", -40, *supplies)
    summary = judge(replaced(outcomes(), point, {"levels": dict(flipped(point), y_high=high), "seconds": 1.0}))
    assert (not summary.rated[point]) == flips
    assert summary.fraction(supplies) == (1.0 if flips else 74 / 75)


@pytest.mark.parametrize("levels", [None, {}, {"y_start": 0.0}, "y_high = 3.6",
                                    {"y_start": 0.0, "y_high": math.nan, "y_low": 0.0, "i_high": 0.0, "i_low": 0.0},
                                    {"y_start": 0.0, "y_high": "3.6", "y_low": 0.0, "i_high": 0.0, "i_low": 0.0}])
def test_garbled_levels_fail(levels):
    point = rated_points(CELL)[7]
    with pytest.raises(SweepError, match="levels|y_start|y_high|y_low"):
        judge(replaced(outcomes(), point, {"levels": levels, "seconds": 1.0}))


@pytest.mark.parametrize("result", [None, {"levels": None}, {"seconds": 1.0}])
def test_garbled_result_fails(result):
    with pytest.raises(SweepError):
        judge(replaced(outcomes(), rated_points(CELL)[0], result))


@pytest.mark.parametrize("seconds", [None, -1.0, math.inf, "1.0"])
def test_garbled_cpu_time_fails(seconds):
    point = rated_points(CELL)[0]
    with pytest.raises(SweepError, match="CPU time"):
        judge(replaced(outcomes(), point, {"levels": flipped(point), "seconds": seconds}))


def test_missing_result_fails():
    point = rated_points(CELL)[-1]
    found = [(task, result) for task, result in outcomes() if not (task.kind == "rated" and task.point == point)]
    with pytest.raises(SweepError, match="no rated result"):
        judge(found)


def test_missing_mismatch_sample_fails():
    found = [(task, result) for task, result in outcomes() if not (task.kind == "mismatch" and task.point.seed == 2)]
    with pytest.raises(SweepError, match="seed 2: no mismatch result"):
        judge(found)


def test_repeated_or_foreign_result_fails():
    found = outcomes()
    task, result = next((task, result) for task, result in found if task.kind == "rated")
    with pytest.raises(SweepError, match="two rated results"):
        judge(found + [(task, result)])
    stranger = Task("rated", Point(CELL, "mos_tt", "mos_tt", 60, 1.2, 3.3), "cell.spice", "runs")
    with pytest.raises(SweepError, match="outside the sweep"):
        judge(found + [(stranger, result)])
    with pytest.raises(SweepError, match="another cell"):
        judge(found + outcomes(cell="lsup_x4")[:1])


@pytest.mark.parametrize("start, flips", [(0.359, True), (0.361, False)])
def test_latch_that_starts_high_is_a_miss(start, flips):
    point = rated_points(CELL)[5]
    summary = judge(replaced(outcomes(), point, {"levels": dict(flipped(point), y_start=start), "seconds": 1.0}))
    assert (not summary.rated[point]) == flips
    if not flips:
        assert summary.rated[point] == ["Y started at 0.361 V with A low"]


def test_empty_sweep_fails():
    with pytest.raises(SweepError, match="no result"):
        judge([])
    with pytest.raises(SweepError, match="no task"):
        execute([])
    with pytest.raises(SweepError, match="no cell"):
        sweep.study([], {}, "runs")
    with pytest.raises(SweepError):
        share({})


# lowest VDD

def test_highest_lowest_vdd_in_either_order():
    assert highest({("mos_tt", "mos_tt"): 0.81, ("mos_ss", "mos_sf"): 0.86}) == (("mos_ss", "mos_sf"), 0.86)
    assert highest({("mos_ss", "mos_sf"): 0.86, ("mos_tt", "mos_tt"): 0.81}) == (("mos_ss", "mos_sf"), 0.86)


def test_a_pairing_that_does_not_flip_has_the_least_margin_in_either_order():
    assert highest({("mos_ss", "mos_sf"): None, ("mos_tt", "mos_tt"): 1.07}) == (("mos_ss", "mos_sf"), None)
    assert highest({("mos_tt", "mos_tt"): 1.07, ("mos_ss", "mos_sf"): None}) == (("mos_ss", "mos_sf"), None)
    with pytest.raises(SweepError):
        highest({})


def test_lowest_vdd_of_a_pairing_that_misses_at_the_top():
    point = lowest_points(CELL)[-1]
    result = {"lowest_vdd": None, "steps": [{"vdd": 1.08, "flips": False, "seconds": 1.0}], "seconds": 1.0}
    summary = judge(replaced(outcomes(), point, result, "lowest"))
    assert summary.lowest[("mos_fs", "mos_fs")] is None
    assert highest(summary.lowest) == (("mos_fs", "mos_fs"), None)


@pytest.mark.parametrize("value, steps, match", [
    (0.4999, flip.BISECTION_STEPS + 1, "outside"),
    (1.0801, flip.BISECTION_STEPS + 1, "outside"),
    (0.85, flip.BISECTION_STEPS, "steps"),
    (None, flip.BISECTION_STEPS + 1, "no lowest VDD"),
    (math.nan, flip.BISECTION_STEPS + 1, "not a number"),
    ("absent", flip.BISECTION_STEPS + 1, "not a number"),
])
def test_garbled_lowest_vdd_fails(value, steps, match):
    point = lowest_points(CELL)[0]
    result = {"steps": [{"vdd": 1.0, "flips": True, "seconds": 1.0}] * steps, "seconds": 1.0}
    if value != "absent":
        result["lowest_vdd"] = value
    with pytest.raises(SweepError, match=match):
        judge(replaced(outcomes(), point, result, "lowest"))


def test_lowest_vdd_at_the_limits_passes():
    for value in (flip.VDD_FLOOR, 1.08):
        summary = judge(replaced(outcomes(), lowest_points(CELL)[0],
                                           {"lowest_vdd": value, "steps": [{}] * 9, "seconds": 1.0}, "lowest"))
        assert summary.lowest[("mos_tt", "mos_tt")] == value


@pytest.mark.parametrize("values", [None, {"lv_worst_v": 1.32}, {"lv_worst_v": 1.32, "hv_gate_worst_v": math.nan}])
def test_garbled_stress_figures_fail(values):
    with pytest.raises(SweepError):
        judge(replaced(outcomes(), stress_points(CELL)[0], {"values": values, "seconds": 1.0}, "stress"))


# report and map

def test_report_names_its_command_and_lists_the_misses():
    points = rated_points(CELL)
    summary = judge(outcomes(lambda point: missed(point) if point == points[0] else flipped(point)))
    text = report(summary, "make sweep JOBS=3", "build/extracted/lsup_x1.spice")
    lines = text.splitlines()
    assert lines[0] == "generated by benches/sweep.py, run from the project root as: make sweep JOBS=3"
    assert "| 1.08 | 3.6 | 75 | 74 | 0.9867 |" in lines
    assert "| 1.32 | 3 | 75 | 75 | 1 |" in lines
    assert f"- {points[0].label}: Y reached 1.800 V after the rising edge" in lines
    assert "| mos_ss | 0.850 | 0.850 | 0.850 | 0.850 | 0.850 |" in lines
    assert "| -40 | 1.320 | 1.65 (within) | 3.600 | 3.3 (beyond, not bound) |" in lines
    assert ("Beyond the rating: -55, 150 and 175 C at every pairing. These points are reported and bind "
            "nothing.") in lines
    assert "Misses beyond the rating: none" in lines


@pytest.mark.parametrize("temp", [-55, 150, 175])
def test_miss_beyond_the_rating_is_listed_and_binds_nothing(temp):
    point = Point(CELL, "mos_ss", "mos_ss", temp, 1.08, 3.6)
    found = replaced(outcomes(), point, {"levels": missed(point), "seconds": 1.0}, "beyond")
    summary = judge(found)
    assert sweep.misses(summary.beyond) == [(point, ["Y reached 1.800 V after the rising edge"])]
    assert [summary.fraction(supplies) for supplies in SUPPLIES] == [1.0, 1.0]
    lines = report(summary, "make sweep", "build/extracted/lsup_x1.spice").splitlines()
    assert "| 1.08 | 3.6 | 75 | 74 | 0.9867 |" in lines
    assert "| 1.32 | 3 | 75 | 75 | 1 |" in lines
    assert "Misses beyond the rating: 1" in lines
    assert f"- {point.label}: Y reached 1.800 V after the rising edge" in lines


def test_missing_result_beyond_the_rating_fails():
    point = Point(CELL, "mos_tt", "mos_tt", 175, 1.32, 3.0)
    found = [(task, result) for task, result in outcomes() if not (task.kind == "beyond" and task.point == point)]
    with pytest.raises(SweepError, match="175 C.*no beyond result"):
        judge(found)


def test_temperatures_listed_as_a_sentence():
    assert sweep._listed((-55, 150, 175)) == "-55, 150 and 175"
    assert sweep._listed((-55, 150)) == "-55 and 150"
    assert sweep._listed((150,)) == "150"


def test_flip_map_is_small(tmp_path):
    points = rated_points(CELL)
    summary = judge(outcomes(lambda point: missed(point) if point == points[-1] else flipped(point)))
    out = tmp_path / "map.png"
    flip_map(summary, out, "make sweep")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000


# runs

def broken_netlist(folder):
    path = folder / "broken.spice"
    path.write_text(".subckt lsup_x1 A Y IOVDD VDD VSS\nxbad Y A VSS VSS nokit_nmos w=1u l=1u\n.ends\n")
    return path


def test_failed_run_fails_the_sweep(tmp_path):
    point = Point(CELL, "mos_tt", "mos_tt", 27, 1.08, 3.6)
    good = Task("rated", point, str(EXTRACTED), str(tmp_path / "good"))
    bad = Task("rated", point, str(broken_netlist(tmp_path)), str(tmp_path / "bad"))
    with pytest.raises(SweepError, match="ngspice failed"):
        execute([good, bad], jobs=2)
    with pytest.raises(SweepError, match="ngspice failed"):
        sweep.bisect(point, broken_netlist(tmp_path), tmp_path / "bisect")


def test_sweep_point_matches_the_flip_bench(tmp_path):
    point = Point(CELL, "mos_ss", "mos_sf", -40, 1.08, 3.6)
    assert point in rated_points(CELL)
    [(_, result)] = execute([Task("rated", point, str(EXTRACTED), str(tmp_path / "sweep"))], jobs=1)
    verdict = summarise_one(point, result)
    bench = flip.measure(EXTRACTED, flip.CONTENTION, flip.CONTENTION["vdd"], CELL).values
    assert verdict == flip.run(EXTRACTED, flip.CONTENTION, flip.CONTENTION["vdd"], CELL)
    for name in ("y_start", "y_high", "y_low"):
        assert result["levels"][name] == pytest.approx(bench[name], abs=1e-3)
    assert result["seconds"] > 0


def summarise_one(point, result):
    return sweep.verdicts([point], [(Task("rated", point, "", ""), result)], "rated")[point]


def test_dask_client_runs_the_points(tmp_path):
    distributed = pytest.importorskip("dask.distributed")
    points = [Point(CELL, "mos_tt", "mos_tt", 27, 1.32, 3.0), Point(CELL, "mos_ss", "mos_sf", -40, 1.08, 3.6)]
    tasks = [Task("rated", point, str(EXTRACTED), str(tmp_path / "dask" / point.name)) for point in points]
    with distributed.LocalCluster(n_workers=1, threads_per_worker=1, processes=False,
                                  dashboard_address=None) as cluster, distributed.Client(cluster) as client:
        found = execute(tasks[:1], client) + execute(tasks[1:], client.get_executor())
    local = execute([Task(task.kind, task.point, task.netlist, str(tmp_path / "local" / task.point.name))
                     for task in tasks], jobs=2)
    assert [task for task, _ in found] == tasks
    for (_, remote), (_, near) in zip(found, local):
        assert remote["levels"] == near["levels"]
        assert remote["seconds"] > 0
    assert (tmp_path / "dask" / points[0].name / "flip.log").is_file()


def test_mismatch_samples_differ_and_repeat(tmp_path):
    # the share of samples that flip is a score, so only the draws are checked here
    first, second = mismatch_points(CELL, 2)
    runs = [sweep.simulate(point, EXTRACTED, tmp_path / name)["levels"]
            for point, name in ((first, "a"), (second, "b"), (first, "c"))]
    assert runs[0] == runs[2]
    assert abs(runs[0]["y_rising"] - runs[1]["y_rising"]) > 1e-3
    assert ".option seed=1" in (tmp_path / "a" / "flip.sp").read_text()


def test_bisection_counts_a_latch_that_starts_high_as_no_flip(monkeypatch, tmp_path):
    def measure(netlist, point, vdd, cell, folder=None, expected=()):
        levels = {"y_start": 0.0, "y_high": 3.6, "y_low": 0.0, "i_high": 0.0, "i_low": 0.0}
        if vdd < 0.8:
            levels["y_start"] = levels["y_low"] = 3.6
        elif vdd < 0.85:
            levels["y_high"] = 0.0
        return spice.Result(levels, "", 1.0)

    monkeypatch.setattr(flip, "measure", measure)
    result = sweep.bisect(lowest_points(CELL)[0], "cell.spice", tmp_path)
    assert 0.85 <= result["lowest_vdd"] < 0.85 + (1.08 - flip.VDD_FLOOR) / 2 ** flip.BISECTION_STEPS
    assert len(result["steps"]) == flip.BISECTION_STEPS + 1
    assert result["seconds"] == flip.BISECTION_STEPS + 1
    assert [step["vdd"] < 0.8 for step in result["steps"]][:2] == [False, True]
    assert [step["flips"] for step in result["steps"]][:3] == [True, False, True]
