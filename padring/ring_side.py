import argparse
import sys
from pathlib import Path

from talshift.cells import CELLS, RAILS

from .ring import POSITIONS, PositionError, check
from .top import SLICE_NETS

NAME = "ring_side"
SOURCE = "padring.ring_side"


class RingSideError(Exception):
    pass


def order(positions=POSITIONS):
    """(cell, orientation) of each slice of the side, west to east, after checking the list."""
    try:
        check(positions)
    except PositionError as error:
        raise RingSideError(str(error)) from None
    return [(name, position.orientation) for position in positions for name in position.slices]


def labels(positions=POSITIONS):
    """(slice index, pin) to port for every pin of the side that a pad or the core meets, in the array's port
    order after the supplies. POC comes first, labelled at the feed slice that meets it, since the poc pad's padres
    lands there and the track carries it on to lsup_en_x1. A pad pin takes the chip's net (the analog port, or
    PORT_res behind the secondary protection), and a core pin CELL_PIN, because the chip joins some core pins by
    routing that the side does not hold."""
    slices = [name for position in positions for name in position.slices]
    feeds = [(index, "POC") for index, name in enumerate(slices) if CELLS[name].feed
             and CELLS[name].feed[0] == "POC"]
    if len(feeds) != 1:
        raise RingSideError(f"the side holds {len(feeds)} feed slices of POC, not one")
    found = {feeds[0]: "POC"}
    for index, name in enumerate(slices):
        pad_pin = CELLS[name].pad_pin
        if pad_pin:
            found[index, pad_pin] = SLICE_NETS[name][pad_pin]
    for index, name in enumerate(slices):
        for pin in CELLS[name].signals:
            if pin != CELLS[name].pad_pin:
                found[index, pin] = f"{name}_{pin}"
    if len(set(found.values())) != len(found):
        raise RingSideError("two pins of the side would take one port")
    return found


def ports(found):
    return list(RAILS) + list(found.values())


def render(out):
    from talshift.array import ArrayError, array_netlist, render_array

    slices, found = order(), labels()
    try:
        layout, top, slices, drawn = render_array(NAME, slices, Path(out) / "gds", labels=found)
    except ArrayError as error:
        raise RingSideError(str(error)) from None
    wanted = ports(found)
    if sorted(drawn) != sorted(wanted):
        raise RingSideError(f"the layout labels {' '.join(drawn)}, the ports are {' '.join(wanted)}")
    layout.write(str(Path(out) / "gds" / f"{NAME}.gds"))
    path = Path(out) / "cells" / f"{NAME}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(array_netlist(NAME, slices, wanted, SOURCE, found, "the analog side of the pad ring"))
    return slices, wanted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padring.ring_side")
    parser.add_argument("--out", default="build")
    parser.add_argument("--ports", action="store_true", help="print the ports and stop")
    args = parser.parse_args(argv)
    try:
        if args.ports:
            print(" ".join(ports(labels())))
            return 0
        slices, wanted = render(args.out)
    except RingSideError as error:
        print(f"ring_side: {error}", file=sys.stderr)
        return 1
    print(f"{NAME}: {len(slices)} slices, ports {' '.join(wanted)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
