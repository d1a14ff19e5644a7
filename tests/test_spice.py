import os
import tempfile

import pytest

from talshift.spice import SpiceError, check_threads, failure, model_lines, run

MODELS = f"{os.environ.get('PDK_ROOT', '/nonexistent')}/ihp-sg13g2/libs.tech/ngspice/models"


def divider(*control):
    return "\n".join(["* divider", "v1 a 0 1", "r1 a b 1k", "r2 b 0 3k", ".control", "set num_threads=1", "op",
                      *control, ".endc", ".end", ""])


# model lines

def test_equal_sections():
    assert model_lines("mos_tt", temp=25.0, vdd=1.2, vddio=3.3) == [
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        ".temp 25",
        ".param vdd=1.2 vddio=3.3",
    ]


def test_different_sections():
    assert model_lines("mos_ss", "mos_sf", temp=-40) == [
        f".lib {MODELS}/cornerMOSlv.lib mos_ss",
        f".lib {MODELS}/cornerMOShv.lib mos_sf",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        ".temp -40",
    ]


def test_other_sections_in_order():
    lines = model_lines("mos_tt", others=("res_typ", "dio_tt", "cap_typ"))
    assert lines[2:] == [f".lib {MODELS}/cornerRES.lib res_typ", f".lib {MODELS}/cornerDIO.lib dio_tt",
                         f".lib {MODELS}/cornerCAP.lib cap_typ"]
    assert len(model_lines("mos_tt", others=())) == 2


def test_model_lines_need_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        model_lines("mos_tt")


# runs

def test_divider(tmp_path):
    result = run(divider("let half = v(b)", "print half"), ["half"], folder=tmp_path)
    assert result.values == {"half": pytest.approx(0.75)}
    assert result.seconds > 0
    assert (tmp_path / "deck.sp").is_file() and (tmp_path / "deck.log").is_file()
    assert (tmp_path / ".spiceinit").is_file()


def test_temporary_folder_is_removed(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    result = run(divider("print v(b)"), where="divider")
    assert result.values == {}
    assert "v(b) = 7.5" in result.output
    assert list(tmp_path.iterdir()) == []


def test_value_not_printed(tmp_path):
    with pytest.raises(SpiceError, match="divider: no value for half"):
        run(divider("let half = v(b)"), ["half"], "divider", folder=tmp_path)


def test_error_line(tmp_path):
    deck = divider("let half = v(b)", "print half", "dc v1 0 1 0.5", "meas dc never when v(b)=2")
    with pytest.raises(SpiceError, match=r"divider: ngspice failed \(exit 0\): Error: measure"):
        run(deck, ["half"], "divider", folder=tmp_path)
    assert "Error" in (tmp_path / "deck.log").read_text()


def test_non_zero_exit(tmp_path):
    deck = divider("print v(b)").replace("r2 b 0 3k", "x2 b 0 no_such_cell")
    with pytest.raises(SpiceError, match=r"deck .*deck\.sp: ngspice failed \(exit 1\)"):
        run(deck, folder=tmp_path)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xpad 0 vdd 0 iovdd pad padres sg13g2_iopadanalogx",
    "ERROR: fatal error in ngspice, exit(1)",
    "Warning: singular matrix:  check node xpad.xpclamp.sub!",
    "Error opening osdi lib \"/nonexistent/psp103.osdi\": No such file or directory!",
    "doAnalyses: fatal: timestep too small",
])
def test_failure_lines(line):
    assert failure(f"half = 0.75\n{line}\nNote: Simulation executed from .control section\n") == line.strip()


def test_clean_output_has_no_failure():
    assert failure("Note: No compatibility mode selected!\n\nhalf = 0.75\nvector_error = 1\n") is None


def test_missing_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match="ngspice is not on the PATH"):
        run(divider("print v(b)"), folder=tmp_path)


def test_missing_spiceinit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(SpiceError, match=r"\.spiceinit does not exist"):
        run(divider("print v(b)"), folder=tmp_path)


def test_spiceinit_left_to_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "none"))
    result = run(divider("let half = v(b)", "print half"), ["half"], folder=tmp_path)
    assert result.values == {"half": pytest.approx(0.75)}
    assert not (tmp_path / ".spiceinit").exists()


# threads

@pytest.mark.parametrize("deck", [
    divider("print v(b)").replace("set num_threads=1\n", ""),
    divider("print v(b)").replace("set num_threads=1", "set num_threads=4"),
    divider("set num_threads=4", "print v(b)"),
    divider("print v(b)").replace("set num_threads=1\nop", "op\nset num_threads=1"),
    "* divider\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n",
])
def test_deck_without_one_thread_is_refused(tmp_path, deck):
    with pytest.raises(SpiceError, match="does not set num_threads=1"):
        run(deck, folder=tmp_path)
    assert not (tmp_path / "deck.log").exists()


def test_one_thread_with_spaces():
    check_threads(divider().replace("set num_threads=1", "  set num_threads = 1"), "divider")
