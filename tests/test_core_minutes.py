import math

import pytest

from talshift.characterise import LIMIT_CORE_MINUTES, CharacteriseError, check_core_minutes


def test_limit_is_25_core_minutes():
    assert LIMIT_CORE_MINUTES == 25.0


@pytest.mark.parametrize("total", [25.0, 24.99, 0.0])
def test_at_or_under_the_limit_passes(total):
    check_core_minutes(total)


@pytest.mark.parametrize("total", [25.001, 25.01, 40.0])
def test_just_past_the_limit_fails(total):
    with pytest.raises(CharacteriseError, match=r"core-minutes, past the limit of 25$"):
        check_core_minutes(total)


def test_message_names_the_total():
    with pytest.raises(CharacteriseError) as failure:
        check_core_minutes(25.01)
    assert str(failure.value) == "characterisation took 25.01 core-minutes, past the limit of 25"


@pytest.mark.parametrize("total", [None, math.nan, math.inf, "12.0"])
def test_missing_or_garbled_total_fails(total):
    with pytest.raises(CharacteriseError, match="not a number of core-minutes"):
        check_core_minutes(total)
