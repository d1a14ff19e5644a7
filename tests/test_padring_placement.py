import os
import shutil
import subprocess
from pathlib import Path

import pytest

from padring.floorplan import slice_origins
from padring.placement import PlacementError, compare_origins, compare_pins, joins, meet

ROOT = Path(__file__).resolve().parents[1]
FINAL = ROOT / "build/padring/results/ihp-sg13g2/padring/base/6_final.odb"
GRID = 0.005


def placed_as_listed():
    return {instance: (x, y, "R0", "FIRM") for instance, _, x, y in slice_origins()}


def test_joins_of_the_side():
    assert joins() == [
        ("pad_iovdd_core", "pad", "slice_03_iovdd_feed", "IOVDD"),
        ("pad_poc", "padres", "slice_04_poc_feed", "POC"),
        ("pad_held_out", "pad", "slice_05_lsup_en_x1", "Y"),
        ("pad_shift_out", "pad", "slice_06_lsup_x4", "Y"),
        ("pad_slow_out", "pad", "slice_07_lsup_x1", "Y"),
        ("pad_shift_in", "padres", "slice_09_lsdn_x1", "A"),
        ("pad_wide_in", "padres", "slice_10_lsdn_x4", "A"),
    ]


def test_boxes_that_meet():
    assert meet((0, 0, 2, 1), (1, 0.5, 3, 2))
    assert meet((0, 0, 2, 1), (1, 1, 3, 2))
    assert meet((1, 1, 3, 2), (0, 0, 2, 1))
    assert meet((0, 0, 1, 2), (1, 1, 2, 3))


def test_boxes_that_do_not_meet():
    assert not meet((0, 0, 1, 1), (1, 1, 2, 2))
    assert not meet((0, 0, 1, 1), (1.001, 0, 2, 1))
    assert not meet((1.001, 0, 2, 1), (0, 0, 1, 1))


def test_origins_as_listed():
    assert compare_origins(slice_origins(), placed_as_listed(), GRID) == []


def test_slice_on_the_grid_passes():
    placed = placed_as_listed()
    x, y, orientation, status = placed["slice_06_lsup_x4"]
    placed["slice_06_lsup_x4"] = (x + GRID, y, orientation, status)
    assert compare_origins(slice_origins(), placed, GRID) == []


@pytest.mark.parametrize("dx, dy", [(GRID + 0.001, 0), (0, GRID + 0.001), (-GRID - 0.001, 0), (0, -GRID - 0.001)])
def test_slice_just_off_fails(dx, dy):
    placed = placed_as_listed()
    x, y, orientation, status = placed["slice_09_lsdn_x1"]
    placed["slice_09_lsdn_x1"] = (x + dx, y + dy, orientation, status)
    problems = compare_origins(slice_origins(), placed, GRID)
    assert len(problems) == 1 and "slice_09_lsdn_x1" in problems[0] and "off its position" in problems[0]


def test_turned_or_loose_slice_fails():
    placed = placed_as_listed()
    x, y, _, _ = placed["slice_05_lsup_en_x1"]
    placed["slice_05_lsup_en_x1"] = (x, y, "MY", "FIRM")
    placed["slice_07_lsup_x1"] = placed["slice_07_lsup_x1"][:3] + ("PLACED",)
    problems = compare_origins(slice_origins(), placed, GRID)
    assert any("turned to MY" in problem for problem in problems)
    assert any("slice_07_lsup_x1 is PLACED" in problem for problem in problems)


def test_missing_slice_fails():
    placed = placed_as_listed()
    del placed["slice_12_pitch_filler"]
    assert compare_origins(slice_origins(), placed, GRID) == ["slice_12_pitch_filler (pitch_filler) is not in the "
                                                              "database"]


@pytest.mark.parametrize("grid", [None, 0, -0.005])
def test_missing_grid_fails(grid):
    with pytest.raises(PlacementError):
        compare_origins(slice_origins(), placed_as_listed(), grid)


def test_pins_that_meet_and_pins_that_miss():
    pairs = [("pad_a", "pad", "slice_a", "Y")]
    touching = {("pad_a", "pad"): [("Metal2", (26.1, 319.0, 50.9, 320.0))],
                ("slice_a", "Y"): [("Metal2", (29.7, 320.0, 37.1, 320.29))]}
    assert compare_pins(pairs, touching) == []

    other_layer = dict(touching)
    other_layer[("slice_a", "Y")] = [("Metal3", (29.7, 320.0, 37.1, 320.29))]
    assert compare_pins(pairs, other_layer) == ["pad_a/pad and slice_a/Y do not meet on any layer"]

    apart = dict(touching)
    apart[("slice_a", "Y")] = [("Metal2", (29.7, 320.01, 37.1, 320.3))]
    assert compare_pins(pairs, apart) == ["pad_a/pad and slice_a/Y do not meet on any layer"]

    assert compare_pins(pairs, {("pad_a", "pad"): touching[("pad_a", "pad")]}) == ["slice_a/Y has no shape in the "
                                                                                   "database"]
    assert compare_pins(pairs, {}) == ["pad_a/pad has no shape in the database"]


def run_check(odb):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    return subprocess.run([openroad, "-python", "-exit", "-m", "padring.placement", "--odb", str(odb)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600, env=dict(os.environ, PYTHONPATH=str(ROOT)))


def test_final_database():
    assert FINAL.is_file(), f"{FINAL} is not built; make padring builds it"
    result = run_check(FINAL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "21 slices at their positions, 7 pad pins met" in result.stdout


def test_garbled_database(tmp_path):
    garbled = tmp_path / "garbled.odb"
    garbled.write_bytes(b"not a database")
    result = run_check(garbled)
    assert result.returncode != 0


def test_final_database_with_a_slice_moved(tmp_path):
    assert FINAL.is_file(), f"{FINAL} is not built; make padring builds it"
    moved = tmp_path / "moved.odb"
    script = tmp_path / "move.py"
    script.write_text(f"""import odb
database = odb.dbDatabase.create()
odb.read_db(database, "{FINAL}")
instance = database.getChip().getBlock().findInst("slice_09_lsdn_x1")
x, y = instance.getLocation()
instance.setPlacementStatus("PLACED")
instance.setLocation(x + 10, y)
instance.setPlacementStatus("FIRM")
odb.write_db(database, "{moved}")
""")
    subprocess.run([shutil.which("openroad"), "-python", "-exit", str(script)], check=True, capture_output=True,
                   timeout=600)
    result = run_check(moved)
    assert result.returncode != 0
    assert "slice_09_lsdn_x1 stands at (885.01, 320) um, 0.01 um off its position (885, 320)" in result.stderr
