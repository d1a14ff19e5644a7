import pytest

from padring.picture import PictureError, draw, main


def small_gds(path):
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell("padring")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 10))
    layout.write(str(path))
    return path


def test_draws_a_png(tmp_path):
    out = tmp_path / "chip.png"
    draw(small_gds(tmp_path / "small.gds"), out, (0.0, 0.0, 20.0, 20.0), 64, 64)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds(tmp_path):
    with pytest.raises(PictureError, match="does not exist"):
        draw(tmp_path / "none.gds", tmp_path / "chip.png", (0.0, 0.0, 20.0, 20.0), 64, 64)


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    with pytest.raises(PictureError, match="does not read as GDS"):
        draw(garbled, tmp_path / "chip.png", (0.0, 0.0, 20.0, 20.0), 64, 64)


def test_missing_layer_properties(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PictureError, match="sg13g2.lyp does not exist"):
        draw(small_gds(tmp_path / "small.gds"), tmp_path / "chip.png", (0.0, 0.0, 20.0, 20.0), 64, 64)


def test_command_fails_on_missing_gds(tmp_path, capsys):
    assert main(["--gds", str(tmp_path / "none.gds"), "--chip", str(tmp_path / "chip.png")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_unset_kit_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PictureError, match="PDK_ROOT is not set"):
        draw(small_gds(tmp_path / "small.gds"), tmp_path / "chip.png", (0.0, 0.0, 20.0, 20.0), 64, 64)
