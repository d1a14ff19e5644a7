import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from talshift.cells import CELLS, FAMILIES, family
from talshift.template import TemplateError, io_lef_path, read_io_lef

ANALOG = "sg13g2_IOPadAnalog"
CORNER = "sg13g2_Corner"
SUPPLIES = {"sg13g2_IOPadVdd": "VDD", "sg13g2_IOPadVss": "VSS", "sg13g2_IOPadIOVdd": "IOVDD",
            "sg13g2_IOPadIOVss": "IOVSS"}
ORIENTATION = "R0"

# the kit platform's pad.tcl sets the IO rows IO_BONDPAD_SIZE + IO_SEALRING_OFFSET in from the die edge
IO_BONDPAD_SIZE = 70.0
IO_SEALRING_OFFSET = 70.0

# Eleven positions of pad width are needed (seven analog pads and the four pinless slices of pad width), 880 um,
# and the spacer needs a filler gap, so the die is 1.53 mm rather than the 1.44 mm that ten positions would set.
# The side between the corners is then 1530 - 2 * (140 + 180) = 890 um, with a 5 um gap at each end.
DIE = 1530.0

# analog ports: the pad pin that the slice meets, and the slice
PORTS = {
    "shift_out": ("pad", "lsup_x4"),
    "slow_out": ("pad", "lsup_x1"),
    "held_out": ("pad", "lsup_en_x1"),
    "shift_in": ("padres", "lsdn_x1"),
    "wide_in": ("padres", "lsdn_x4"),
    "iovdd_core": ("pad", "iovdd_feed"),
    "poc": ("padres", "poc_feed"),
}

# a shifter drives the bond pad directly and reads it behind the secondary protection
SHIFTER_PINS = {"OUTPUT": "pad", "INPUT": "padres"}


class PositionError(Exception):
    pass


@dataclass(frozen=True)
class Position:
    ring: tuple
    slices: tuple
    port: str = None
    orientation: str = ORIENTATION


def pad(cell, port, slice_name):
    return Position((cell,), (slice_name,), port)


def gap(fillers, spacers):
    return Position(tuple(fillers), ("spacer",) * spacers)


# the south side, west to east
POSITIONS = (
    gap(["sg13g2_Filler1000"], 5),
    pad("sg13g2_IOPadIOVss", "IOVSS", "tap_slice"),
    pad(ANALOG, "iovdd_core", "iovdd_feed"),
    pad(ANALOG, "poc", "poc_feed"),
    pad(ANALOG, "held_out", "lsup_en_x1"),
    pad(ANALOG, "shift_out", "lsup_x4"),
    pad(ANALOG, "slow_out", "lsup_x1"),
    pad("sg13g2_IOPadVdd", "VDD", "iso_lo_x1"),
    pad(ANALOG, "shift_in", "lsdn_x1"),
    pad(ANALOG, "wide_in", "lsdn_x4"),
    pad("sg13g2_IOPadVss", "VSS", "iso_hi_x1"),
    pad("sg13g2_IOPadIOVdd", "IOVDD", "pitch_filler"),
    gap(["sg13g2_Filler1000"], 5),
)


@dataclass
class Kit:
    path: Path
    pad_width: float
    site_width: float
    pins: dict
    widths: dict
    classes: dict
    sites: dict

    def width(self, cell):
        if cell not in self.widths:
            raise PositionError(f"{cell} is not a macro of {self.path}")
        return self.widths[cell]

    def is_filler(self, cell):
        return self.classes.get(cell) == "PAD SPACER" and self.sites.get(cell) == "sg13g2_ioSite"


@dataclass
class Placed:
    index: int
    position: Position
    x: float
    width: float
    ring: list
    slices: list

    @property
    def end(self):
        return round(self.x + self.width, 3)


def read_kit(path=None):
    """The sg13g2_io LEF's pad frame and the width, class and site of each macro."""
    try:
        path = Path(path) if path else io_lef_path()
        frame = read_io_lef(path)
    except TemplateError as error:
        raise PositionError(str(error)) from error

    widths, classes, sites = {}, {}, {}
    macro = re.compile(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\s*$", re.S | re.M)
    for match in macro.finditer(path.read_text()):
        name, body = match.groups()
        lines = re.findall(r"^\s*SIZE\b(.*)$", body, re.M)
        if len(lines) != 1:
            raise PositionError(f"{path}: {name} has {len(lines)} SIZE lines, not one")
        size = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;\s*", lines[0])
        if not size or float(size.group(1)) <= 0:
            raise PositionError(f"{path}: SIZE of {name} does not read as WIDTH BY HEIGHT: {lines[0].strip()}")
        widths[name] = float(size.group(1))
        kind = re.search(r"^\s*CLASS\s+([^;]+);", body, re.M)
        classes[name] = " ".join(kind.group(1).split()) if kind else None
        site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
        sites[name] = site.group(1) if site else None
    if CORNER not in widths:
        raise PositionError(f"{path} has no {CORNER}")
    return Kit(path, frame.pad_width, frame.site_width, frame.pins, widths, classes, sites)


def side_start(kit):
    """The die x of the side's start, at the inner edge of its first corner."""
    return round(IO_BONDPAD_SIZE + IO_SEALRING_OFFSET + kit.width(CORNER), 3)


def side_length(kit, die=DIE):
    return round(die - 2 * side_start(kit), 3)


def slice_width(kit, name):
    if name not in CELLS:
        raise PositionError(f"{name} is not a cell of talshift.cells")
    return kit.site_width if CELLS[name].frame == "site" else kit.pad_width


def pad_pin(name):
    """The pin of sg13g2_IOPadAnalog that a slice meets, or None."""
    record = CELLS[name]
    if record.feed:
        return record.feed[1]
    if record.pad_pin:
        return SHIFTER_PINS[record.signals[record.pad_pin]]
    return None


def place(positions=POSITIONS, kit=None):
    """Each position with its x offset from the side's start, and each of its ring cells and slices with
    theirs."""
    kit = kit or read_kit()
    placed, x = [], 0.0
    for index, position in enumerate(positions, 1):
        ring, cell_x = [], x
        for cell in position.ring:
            ring.append((cell, round(cell_x, 3)))
            cell_x += kit.width(cell)
        slices, slice_x = [], x
        for name in position.slices:
            slices.append((name, round(slice_x, 3)))
            slice_x += slice_width(kit, name)
        placed.append(Placed(index, position, round(x, 3), round(cell_x - x, 3), ring, slices))
        x = cell_x
    return placed


def describe(item):
    return f"position {item.index} ({' '.join(item.position.ring) or 'empty'} at x {item.x:g} um)"


def _check_entry(item, kit):
    position = item.position
    if not position.ring:
        raise PositionError(f"position {item.index} has no ring cell")
    if not position.slices:
        raise PositionError(f"{describe(item)} has no slice under it")
    if position.orientation != ORIENTATION:
        raise PositionError(f"{describe(item)} turns its slices to {position.orientation}; every slice stands in "
                            f"{ORIENTATION}")
    for name in position.slices:
        if name not in CELLS or CELLS[name].family not in FAMILIES:
            raise PositionError(f"{describe(item)}: {name} is not a slice of talshift.cells")

    fillers = [cell for cell in position.ring if kit.is_filler(cell)]
    if fillers and len(fillers) < len(position.ring):
        raise PositionError(f"{describe(item)} mixes a pad with fillers; a pad stands in a position of its own")
    if fillers:
        _check_gap(item, kit)
        return

    if len(position.ring) > 1:
        raise PositionError(f"{describe(item)} holds {len(position.ring)} pads; a position holds one")
    cell = position.ring[0]
    if cell == CORNER:
        raise PositionError(f"{describe(item)}: the corners bound the side and take no position")
    kit.width(cell)
    if not cell.startswith("sg13g2_IOPad"):
        raise PositionError(f"{describe(item)}: {cell} is neither a pad nor a filler")
    if cell != ANALOG and cell not in SUPPLIES:
        raise PositionError(f"{describe(item)}: {cell} is a digital pad, and no digital pad stands on the analog side "
                            "because a slice would cover its core pins")
    if len(position.slices) != 1:
        raise PositionError(f"{describe(item)} has {len(position.slices)} slices under it; a pad takes one slice")
    name = position.slices[0]
    if slice_width(kit, name) != item.width:
        raise PositionError(f"{describe(item)}: {name} is {slice_width(kit, name):g} um wide under a pad of "
                            f"{item.width:g} um")

    pin = pad_pin(name)
    if cell == ANALOG:
        if position.port not in PORTS:
            raise PositionError(f"{describe(item)}: {position.port} is not an analog port of the side "
                                f"({', '.join(PORTS)})")
        wanted_pin, wanted = PORTS[position.port]
        if pin is None:
            raise PositionError(f"{describe(item)}: {name} meets no pad pin, so it cannot serve the analog pad "
                                f"{position.port}")
        if pin != wanted_pin:
            raise PositionError(f"{describe(item)}: {name} meets the pin {pin}, but {position.port} is served at "
                                f"{wanted_pin}")
        if name != wanted:
            raise PositionError(f"{describe(item)}: {position.port} takes {wanted}, not {name}")
    else:
        if position.port != SUPPLIES[cell]:
            raise PositionError(f"{describe(item)}: the port of {cell} is {SUPPLIES[cell]}, not {position.port}")
        if pin is not None:
            raise PositionError(f"{describe(item)}: {name} meets the pin {pin} of an {ANALOG}, but stands under the "
                                f"supply pad {cell}")


def _check_gap(item, kit):
    position = item.position
    if position.port is not None:
        raise PositionError(f"{describe(item)}: a filler gap carries no port, not {position.port}")
    names = set(position.slices)
    if names == {"spacer"}:
        run = round(len(position.slices) * kit.site_width, 3)
        if run != item.width:
            needed = item.width / kit.site_width
            raise PositionError(f"{describe(item)}: {len(position.slices)} spacers ({run:g} um) under a filler gap of "
                                f"{item.width:g} um, which takes {needed:g}")
        return
    if len(position.slices) == 1 and item.width == kit.pad_width:
        name = position.slices[0]
        if slice_width(kit, name) == kit.pad_width and pad_pin(name) is None:
            return
        if pad_pin(name) is not None:
            raise PositionError(f"{describe(item)}: {name} meets the pin {pad_pin(name)} of an {ANALOG}, but stands "
                                "under a filler gap")
    raise PositionError(f"{describe(item)}: a filler gap of {item.width:g} um takes a run of spacers, or one pinless "
                        f"slice where the gap is a pad wide, not {' '.join(position.slices)}")


def _check_span(placed, length):
    end = placed[-1].end
    if end > length:
        over = next(item for item in placed if item.end > length)
        raise PositionError(f"{describe(over)} runs to x {over.end:g} um and overlaps the corner at {length:g} um")
    if end < length:
        raise PositionError(f"the positions end at x {end:g} um, leaving a gap of {length - end:g} um before the "
                            f"corner at {length:g} um")


def _check_poc(placed):
    # the POC track crosses the other slices under their OBS, which the router and the layout checks of the
    # database do not see, so the slices with a POC pin must touch
    row = [(item, name) for item in placed for name in item.position.slices]
    holders = [index for index, (item, name) in enumerate(row) if CELLS[name].poc]
    for before, after in zip(holders, holders[1:]):
        if after != before + 1:
            first, second = row[before], row[after]
            raise PositionError(f"{second[1]} at {describe(second[0])} does not abut {first[1]} at "
                                f"{describe(first[0])}; the slices with a POC pin stand side by side, so that "
                                "their POC pins join with no routed wire")


def check(positions=POSITIONS, lef=None, die=DIE):
    """The placed positions of a list that passes every rule of the analog side; PositionError names the first
    rule broken."""
    kit = read_kit(lef)
    length = side_length(kit, die)
    if length <= 0:
        raise PositionError(f"a die of {die:g} um leaves no side between the corners")
    placed = place(positions, kit)
    if not placed:
        raise PositionError("the list holds no position")

    for item in placed:
        _check_entry(item, kit)
    _check_span(placed, length)

    served = [item.position.port for item in placed if item.position.ring == (ANALOG,)]
    for port in PORTS:
        if served.count(port) != 1:
            raise PositionError(f"the analog port {port} stands at {served.count(port)} positions, not one")

    _check_poc(placed)

    standing = {name for item in placed for name in item.position.slices}
    missing = [name for name in family(*FAMILIES) if name not in standing]
    if missing:
        raise PositionError(f"{', '.join(missing)} stands nowhere on the analog side; every slice of the library "
                            "stands there at least once")
    return placed


def rows(placed):
    table = []
    for item in placed:
        ring = " ".join(item.position.ring)
        names = item.position.slices
        slices = f"{len(names)} x {names[0]}" if len(names) > 1 and len(set(names)) == 1 else " ".join(names)
        table.append((str(item.index), f"{item.x:g}", f"{item.width:g}", ring, item.position.port or "",
                      slices, item.position.orientation))
    return table


HEADER = ("position", "x um", "width um", "ring cell", "port", "slice", "orientation")


def format_table(table, rst=False):
    widths = [max(len(row[column]) for row in [HEADER] + table) for column in range(len(HEADER))]

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    if not rst:
        return "\n".join([line(HEADER)] + [line(row) for row in table])
    rule = "  ".join("=" * width for width in widths)
    return "\n".join([rule, line(HEADER), rule] + [line(row) for row in table] + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padring.ring",
                                     description="The positions of the analog side of padring, checked.")
    parser.add_argument("--lef", help="the sg13g2_io LEF (the kit's under PDK_ROOT unless given)")
    parser.add_argument("--die", type=float, default=DIE, help=f"die side in um ({DIE:g} unless given)")
    parser.add_argument("--rst", action="store_true", help="print the table as reStructuredText")
    args = parser.parse_args(argv)
    try:
        placed = check(lef=args.lef, die=args.die)
    except PositionError as error:
        print(f"padring.ring: {error}", file=sys.stderr)
        return 1
    print(format_table(rows(placed), args.rst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
