import re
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


import dataclasses

from talshift.rules import Rules
from talshift.template import Span, derive, validate


@pytest.fixture(scope="module")
def template():
    return derive(Rules(), read_io_lef())


def narrowed(template, name, low=0.0, high=0.0):
    spans = dict(template.spans)
    span = spans[name]
    spans[name] = Span(span.low + low, span.high + high)
    return dataclasses.replace(template, spans=spans)


def test_height_within_limit(template):
    assert template.height <= 12.0
    assert template.spans["band_core_p"].high == template.height
    assert template.spans["nwell_vdd"].low - template.spans["nwell_iovdd"].high >= 1.8


def test_band_order(template):
    s = template.spans
    order = ["band_pad_p", "band_pad_n", "band_ground", "band_core_n", "band_core_p"]
    for lower, upper in zip(order, order[1:]):
        assert s[lower].high == pytest.approx(s[upper].low)
    assert s["band_pad_p"].low == 0.0


def test_on_grid(template):
    for name, span in template.spans.items():
        for value in (span.low, span.high):
            assert abs(round(value / 0.005) * 0.005 - value) < 1e-9, name


@pytest.mark.parametrize("name, low, high, rule", [
    ("nwell_iovdd", 0.0, -0.005, "NW.c1"),
    ("row_pad_n", -0.005, 0.0, "NW.d1"),
    ("nwell_vdd", 0.0, -0.005, "NW.e"),
    ("row_core_p_hv", -0.005, 0.0, "NW.c1"),
    ("row_pad_p", -0.005, 0.0, "TGO.c + TGO.b"),
    ("ntap_iovdd", -0.005, 0.0, "NW.e"),
    ("row_core_n", 0.0, 0.005, "NW.d"),
    ("row_core_n_hv", 0.0, 0.005, "NW.d1"),
    ("row_core_p", -0.005, 0.0, "NW.c"),
    ("ntap_vdd", -0.005, 0.0, "pSD.d1"),
    ("row_core_p_hv", 0.0, 0.005, "TGO.c + TGO.b"),
    ("psd_core", 0.0, 0.005, "pSD.d1"),
    ("via_vdd", 0.0, 0.0, None),
    ("ptap_vss", 0.0, 0.0, None),
])
def test_five_nm_short_names_the_rule(template, name, low, high, rule):
    changed = narrowed(template, name, low, high)
    if rule is None:
        validate(changed, Rules())
        return
    with pytest.raises(TemplateError, match=re.escape(rule)):
        validate(changed, Rules())


class WiderRule(Rules):
    def __init__(self, name, value):
        super().__init__()
        self.values = dict(self.values, **{name: value})


def test_nwell_gap_against_nw_b1(template):
    gap = template.spans["nwell_vdd"].low - template.spans["nwell_iovdd"].high
    validate(template, WiderRule("NW_b1", gap))
    with pytest.raises(TemplateError, match="NW.b1"):
        validate(template, WiderRule("NW_b1", gap + 0.005))


def test_pad_edge_keepout(template):
    changed = narrowed(template, "via_iovdd", -0.005, -0.005)
    with pytest.raises(TemplateError, match="keep-out"):
        validate(changed, Rules())


def test_output_block_under_pad(template):
    block = template.block
    assert (block["x"].low, block["x"].high) == template.pins["pad"]
    assert block["height"] <= template.spans["band_pad_n"].high
    assert block["device_room"] > 0
    assert block["ring_overhead"] + block["device_room"] == pytest.approx(block["x"].width)


def test_rule_missing_from_deck():
    with pytest.raises(Exception, match="TGO_a|Cnt_a|NW_e"):
        derive(Rules("tests/cases/rules_small.json"), read_io_lef())


def test_height_limit(template):
    with pytest.raises(TemplateError, match="limit"):
        derive(Rules(), read_io_lef(), height_limit=template.height - 0.005)


class Fixed:
    def __init__(self, values):
        self.values = values

    def __getitem__(self, name):
        return self.values[name]


@pytest.mark.parametrize("first, second, expected, named", [
    (0.30, 0.20, 0.30, "A.a"),
    (0.20, 0.30, 0.30, "B.b"),
])
def test_gap_takes_the_larger_rule_in_either_order(first, second, expected, named):
    from talshift.template import _Builder
    builder = _Builder(Fixed({"A_a": first, "B_b": second}))
    assert builder.gap("test", ("A_a",), ("B_b",)) == expected
    assert builder.rows[-1] == ("test", named, expected)


def test_gap_snaps_up_to_grid():
    from talshift.template import _Builder
    builder = _Builder(Fixed({"A_a": 0.2001}))
    assert builder.gap("test", ("A_a",)) == 0.205
