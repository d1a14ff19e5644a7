import re
from pathlib import Path

from .kit import kit_file


class LayerError(Exception):
    pass


def lyp_path():
    return kit_file("libs.tech/klayout/tech/sg13g2.lyp", LayerError)


def read_layers(path=None):
    """Layer and datatype by the kit's name, such as 'Metal1.pin'."""
    path = Path(path) if path else lyp_path()
    if not path.is_file():
        raise LayerError(f"layer properties not found: {path}")
    layers = {}
    for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", path.read_text()):
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise LayerError(f"{path} names no layer")
    return layers


class Layers:
    def __init__(self, path=None):
        self.table = read_layers(path)

    def __getitem__(self, name):
        if name not in self.table:
            raise LayerError(f"layer {name} is not in the kit's layer properties")
        return self.table[name]
