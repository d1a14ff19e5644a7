import json
from pathlib import Path

from .kit import kit_file


class RuleError(Exception):
    pass


def deck_path():
    return kit_file("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", RuleError)


class Rules:
    """Rule values by the kit's rule name, in um."""

    def __init__(self, path=None):
        path = Path(path) if path else deck_path()
        if not path.is_file():
            raise RuleError(f"rule deck values not found: {path}")
        try:
            data = json.loads(path.read_text())
            self.values = data["drc_rules"]
        except (ValueError, KeyError, TypeError) as error:
            raise RuleError(f"{path}: no drc_rules table ({error})") from None
        self.path = path

    def __getitem__(self, name):
        if name not in self.values:
            raise RuleError(f"rule {name} is not in {self.path}")
        value = self.values[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise RuleError(f"rule {name} in {self.path} is not a number: {value!r}")
        return float(value)
