import os
import re
from dataclasses import dataclass
from pathlib import Path


class TemplateError(Exception):
    pass


def io_lef_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef"


@dataclass
class IoFrame:
    pad_width: float
    pad_height: float
    site_width: float
    pins: dict


def _blocks(text, keyword):
    pattern = re.compile(rf"^\s*{keyword}\s+(\S+)(.*?)^\s*END\s+\1\s*$", re.S | re.M)
    return {match.group(1): match.group(2) for match in pattern.finditer(text)}


def _size(body, where):
    match = re.search(r"^\s*SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;", body, re.M)
    if not match:
        raise TemplateError(f"{where} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def _metal2_at_edge(body, edge_y):
    rects = []
    for layer, coords in re.findall(r"LAYER\s+(\S+)\s*;\s*((?:RECT[^;]*;\s*)+)", body):
        if layer != "Metal2":
            continue
        for rect in re.findall(r"RECT\s+([-\d.\s]+);", coords):
            x1, y1, x2, y2 = (float(value) for value in rect.split())
            if abs(max(y1, y2) - edge_y) < 1e-6:
                rects.append((min(x1, x2), max(x1, x2)))
    return rects


def read_io_lef(path=None):
    path = Path(path) if path else io_lef_path()
    if not path.is_file():
        raise TemplateError(f"sg13g2_io LEF not found: {path}")
    text = path.read_text()

    macros = _blocks(text, "MACRO")
    pads = {name: _size(body, name) for name, body in macros.items() if name.startswith("sg13g2_IOPad")}
    if not pads:
        raise TemplateError(f"{path} has no sg13g2_IOPad* macro")
    sizes = sorted(set(pads.values()))
    if len(sizes) > 1:
        groups = {size: sorted(name for name, value in pads.items() if value == size) for size in sizes}
        listing = "; ".join(f"{w} x {h}: {', '.join(names)}" for (w, h), names in groups.items())
        raise TemplateError(f"sg13g2_IOPad macros differ in SIZE: {listing}")
    pad_width, pad_height = sizes[0]

    sites = _blocks(text, "SITE")
    if "sg13g2_ioSite" not in sites:
        raise TemplateError(f"{path} has no SITE sg13g2_ioSite")
    site_width, _ = _size(sites["sg13g2_ioSite"], "sg13g2_ioSite")

    analog = macros.get("sg13g2_IOPadAnalog")
    if analog is None:
        raise TemplateError(f"{path} has no sg13g2_IOPadAnalog")
    pins = {}
    for name, body in _blocks(analog, "PIN").items():
        if name in ("pad", "padres"):
            spans = _metal2_at_edge(body, pad_height)
            if not spans:
                raise TemplateError(f"sg13g2_IOPadAnalog pin {name} has no Metal2 at the core edge")
            pins[name] = spans[0]
    for name in ("pad", "padres"):
        if name not in pins:
            raise TemplateError(f"sg13g2_IOPadAnalog has no pin {name}")
    return IoFrame(pad_width, pad_height, site_width, pins)
