import shutil
from pathlib import Path

import pytest

from padring.wells import WellsError, check, markers

ROOT = Path(__file__).resolve().parents[1]
CLEAN = ROOT / "tests/cases/wells_clean.lyrdb"
FINAL = ROOT / "build/padring/results/ihp-sg13g2/padring/base/6_final.gds"

ITEM = """  <item>
   <tags/>
   <category>'{rule}'</category>
   <cell>padring</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>polygon: (679.17,324.4;679.17,325.18;686.08,325.18;686.08,324.4)</value>
   </values>
  </item>
"""


def report(tmp_path, text):
    path = tmp_path / "wells.lyrdb"
    path.write_text(text)
    return path


def with_item(rule):
    return CLEAN.read_text().replace(" <items>\n", " <items>\n" + ITEM.format(rule=rule))


def test_clean_report():
    assert markers(CLEAN) == []


def test_one_marker(tmp_path):
    found = markers(report(tmp_path, with_item("NBL.d")))
    assert [rule for rule, _ in found] == ["NBL.d"]
    assert found[0][1].startswith("polygon: (679.17,324.4")


def test_marker_of_an_unknown_rule(tmp_path):
    with pytest.raises(WellsError, match="no rule of the two tables"):
        markers(report(tmp_path, with_item("M1.a")))


def test_rule_that_did_not_run(tmp_path):
    text = CLEAN.read_text().replace("<name>NBL.d</name>", "<name>NBL.x</name>")
    with pytest.raises(WellsError, match="lacks the rules NBL.d"):
        markers(report(tmp_path, text))


def test_missing_report(tmp_path):
    with pytest.raises(WellsError, match="does not exist"):
        markers(tmp_path / "none.lyrdb")


def test_garbled_report(tmp_path):
    with pytest.raises(WellsError, match="does not read as a marker database"):
        markers(report(tmp_path, CLEAN.read_text()[:500]))


def test_report_without_items(tmp_path):
    text = CLEAN.read_text().replace(" <items>\n </items>\n", "")
    with pytest.raises(WellsError, match="no list of markers"):
        markers(report(tmp_path, text))


def test_missing_gds(tmp_path):
    with pytest.raises(WellsError, match="does not exist"):
        check(tmp_path / "none.gds", tmp_path)


def test_final_gds_flat(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    if not FINAL.is_file():
        pytest.fail(f"{FINAL} does not exist: run make padring")
    assert check(FINAL, tmp_path) == []


def test_unset_kit_root(monkeypatch):
    from padring.wells import deck_path

    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(WellsError, match="PDK_ROOT is not set"):
        deck_path()
