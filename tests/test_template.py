import pytest

from talshift.template import TemplateError, read_io_lef


def test_kit_lef():
    frame = read_io_lef()
    assert frame.pad_width == 80.0
    assert frame.pad_height == 180.0
    assert frame.site_width == 1.0
    assert frame.pins["pad"] == (26.105, 50.875)
    assert frame.pins["padres"] == (57.46, 57.75)


def test_missing_lef(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        read_io_lef(tmp_path / "none.lef")


def test_no_pad_macros():
    with pytest.raises(TemplateError, match="no sg13g2_IOPad"):
        read_io_lef("tests/cases/io_nopads.lef")


def test_unequal_pads_named():
    with pytest.raises(TemplateError) as error:
        read_io_lef("tests/cases/io_unequal.lef")
    assert "sg13g2_IOPadIn" in str(error.value)
    assert "sg13g2_IOPadOut4mA" in str(error.value)
