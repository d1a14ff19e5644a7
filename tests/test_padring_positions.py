import subprocess
import sys
from pathlib import Path

import pytest

from padring.ring import DIE, POSITIONS, PositionError, check, main, read_kit, side_length

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/cases"))

from side_cases import FAILING, PASSING  # noqa: E402


def test_committed_list():
    placed = check()
    assert [item.x for item in placed] == [0, 5, 85, 165, 245, 325, 405, 485, 565, 645, 725, 805, 885]
    assert placed[-1].end == side_length(read_kit(), DIE) == 890
    assert placed[0].slices == [("spacer", float(x)) for x in range(5)]


@pytest.mark.parametrize("variant", sorted(FAILING))
def test_failing_list(variant):
    positions, message = FAILING[variant]
    with pytest.raises(PositionError) as error:
        check(positions)
    assert message in str(error.value)


@pytest.mark.parametrize("variant", sorted(PASSING))
def test_passing_list(variant):
    check(PASSING[variant])


def test_die_a_site_short():
    with pytest.raises(PositionError, match="runs to x 890 um and overlaps the corner at 889 um"):
        check(die=DIE - 1)


def test_die_a_site_long():
    with pytest.raises(PositionError, match="leaving a gap of 1 um before the corner at 891 um"):
        check(die=DIE + 1)


def test_missing_lef(tmp_path):
    with pytest.raises(PositionError, match="not found"):
        check(lef=tmp_path / "none.lef")


def test_garbled_lef():
    with pytest.raises(PositionError, match="SIZE of sg13g2_Filler1000 does not read as WIDTH BY HEIGHT"):
        check(lef="tests/cases/io_ring_garbled.lef")


def test_lef_without_pads():
    with pytest.raises(PositionError, match="no sg13g2_IOPad"):
        check(lef="tests/cases/io_nopads.lef")


def test_no_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(PositionError, match="PDK_ROOT is not set"):
        check()


def test_kit_of_wrong_name(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PositionError, match="not found"):
        check()


def test_command_fails_on_a_bad_lef(capsys):
    assert main(["--lef", "tests/cases/io_ring_garbled.lef"]) == 1
    assert "sg13g2_Filler1000" in capsys.readouterr().err


def test_command_with_the_standard_library_alone():
    result = subprocess.run([sys.executable, "-S", "-m", "padring.ring"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == len(POSITIONS) + 1


def test_doc_table():
    table = subprocess.run([sys.executable, "-m", "padring.ring", "--rst"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout
    assert table in (ROOT / "doc/padring.rst").read_text()
