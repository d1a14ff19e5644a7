from collections import Counter
from pathlib import Path

import pytest

from padring.gds_contents import ContentsError, check, compare, read

ROOT = Path(__file__).resolve().parents[1]
FINAL = ROOT / "build/padring/results/ihp-sg13g2/padring/base/6_final.gds"

INVERTER = Counter({(8, 0): 4, (1, 0): 2})
SLICE = Counter({(10, 0): 6, (19, 0): 3})
SOURCES = {"sg13g2_stdcell.gds": {"sg13g2_inv_1": INVERTER}, "slices": {"lsup_x1": SLICE}}


def merged(**cells):
    return dict({"padring": Counter({(8, 0): 1}), "VIA_Via1_XY": Counter({(19, 0): 1}), "sg13g2_inv_1": INVERTER,
                 "lsup_x1": SLICE}, **cells)


def test_cells_from_their_sources():
    assert compare(merged(), ["lsup_x1"], SOURCES) == []


def test_kit_cell_renamed():
    cells = merged(my_inv_1=INVERTER)
    del cells["sg13g2_inv_1"]
    assert compare(cells, ["lsup_x1"], SOURCES) == ["my_inv_1 is in the merged GDS but in none of its sources"]


def test_kit_cell_changed():
    cells = merged(sg13g2_inv_1=Counter({(8, 0): 5, (1, 0): 2}))
    assert compare(cells, ["lsup_x1"], SOURCES) == ["sg13g2_inv_1 in the merged GDS differs from its source "
                                                    "(sg13g2_stdcell.gds)"]


def test_slice_missing():
    cells = merged()
    del cells["lsup_x1"]
    assert compare(cells, ["lsup_x1"], SOURCES) == ["lsup_x1 stands in the position list but not in the merged GDS"]


def test_slice_drawn_otherwise():
    cells = merged(lsup_x1=Counter({(10, 0): 7, (19, 0): 3}))
    assert compare(cells, ["lsup_x1"], SOURCES) == ["lsup_x1 in the merged GDS differs from its source (slices)"]


def test_slice_named_as_a_kit_cell():
    sources = dict(SOURCES, slices={"lsup_x1": SLICE, "sg13g2_inv_1": INVERTER})
    cells = merged()
    assert compare(cells, ["lsup_x1", "sg13g2_inv_1"], sources) == ["sg13g2_inv_1 is a slice of the list and also "
                                                                    "a cell of the kit"]


def test_missing_gds(tmp_path):
    with pytest.raises(ContentsError, match="does not exist"):
        read(tmp_path / "none.gds")


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(ContentsError, match="does not read as GDS"):
        read(garbled)


def test_final_gds():
    assert FINAL.is_file(), f"{FINAL} is not built; make padring builds it"
    problems, names = check(FINAL, ROOT / "build/gds")
    assert problems == []
    assert len(names) == 12
