import pytest

from talshift.printed import printed_values


class DeckError(Exception):
    pass


def test_values_by_lower_case_name():
    text = "TPLH = 1.5e-10\nnoise = 3\ntphl              =  2.0e-10\n"
    assert printed_values(text, ["tplh", "tphl"], "deck", DeckError) == {"tplh": 1.5e-10, "tphl": 2e-10}


@pytest.mark.parametrize("text, message", [
    ("tplh = 1e-10\ntplh = 2e-10\ntphl = 1e-10\n", "tplh is printed twice"),
    ("tplh = failed\ntphl = 1e-10\n", "tplh = failed is not a number"),
    ("tplh = inf\ntphl = 1e-10\n", "is not a number"),
    ("tplh = nan\ntphl = 1e-10\n", "is not a number"),
    ("tphl = 1e-10\n", "no value for tplh"),
    ("", "no value for tplh, tphl"),
])
def test_bad_output_raises_the_callers_error(text, message):
    with pytest.raises(DeckError, match=f"^deck at typ: .*{message}"):
        printed_values(text, ["tplh", "tphl"], "deck at typ", DeckError)


def test_missing_names_are_cut_to_the_number_shown():
    with pytest.raises(DeckError) as caught:
        printed_values("", ["a", "b", "c"], "deck", DeckError, shown=2)
    assert str(caught.value) == "deck: no value for a, b"


def test_name_without_a_value_does_not_take_the_next_line():
    with pytest.raises(ValueError, match="no value for a"):
        printed_values("a =\n5\n", ["a"], "deck", ValueError)
