import math
import re

VALUE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)", re.M)


def printed_values(text, expected, where, error, shown=None):
    """The values that a deck must print, by lower-case name; a missing, repeated or garbled one raises error,
    naming the deck and at most shown of the missing names."""
    found = {}
    for name, value in VALUE.findall(text):
        key = name.lower()
        if key not in expected:
            continue
        if key in found:
            raise error(f"{where}: {key} is printed twice")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise error(f"{where}: {key} = {value} is not a number")
        found[key] = number
    missing = [name for name in expected if name not in found]
    if missing:
        raise error(f"{where}: no value for {', '.join(missing[:shown])}")
    return found


def number(values, name, error):
    """A value that a deck printed, as a float; a missing or non-finite one raises error."""
    if name not in values:
        raise error(f"no value for {name}")
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{name} is {value!r}, not a number")
    return float(value)
