import argparse
import sys
from pathlib import Path

from talshift.cells import CELLS

from .floorplan import FloorplanError, slice_origins
from .ring import ANALOG, POSITIONS, pad_pin
from .top import pad_instance, slice_instances

ORIENTATION = "R0"
FIXED = {"FIRM", "LOCKED"}


class PlacementError(Exception):
    pass


def joins(positions=POSITIONS):
    """For each analog pad of the side: (pad instance, pad pin, slice instance, slice pin) that must meet."""
    found = []
    for position, instances in zip(positions, slice_instances(positions)):
        if position.ring != (ANALOG,):
            continue
        instance, name = instances[0]
        record = CELLS[name]
        slice_pin = record.feed[0] if record.feed else record.pad_pin
        found.append((pad_instance(position), pad_pin(name), instance, slice_pin))
    return found


def meet(first, second):
    """Two boxes (x0, y0, x1, y1) on one layer meet when they overlap or share an edge of some length."""
    across = min(first[2], second[2]) - max(first[0], second[0])
    up = min(first[3], second[3]) - max(first[1], second[1])
    return (across > 0 and up >= 0) or (up > 0 and across >= 0)


def compare_origins(origins, placed, grid):
    """Each slice of the list against the database's (x, y, orientation, status) of its instance."""
    if not grid or grid <= 0:
        raise PlacementError(f"the manufacturing grid {grid!r} is not a positive length")
    problems = []
    for instance, name, x, y in origins:
        if instance not in placed:
            problems.append(f"{instance} ({name}) is not in the database")
            continue
        at_x, at_y, orientation, status = placed[instance]
        off = max(abs(at_x - x), abs(at_y - y))
        if off > grid:
            problems.append(f"{instance} stands at ({at_x:g}, {at_y:g}) um, {off:g} um off its position "
                            f"({x:g}, {y:g}), past the grid of {grid:g} um")
        if orientation != ORIENTATION:
            problems.append(f"{instance} is turned to {orientation}, not {ORIENTATION}")
        if status not in FIXED:
            problems.append(f"{instance} is {status}, not fixed")
    return problems


def compare_pins(pairs, shapes):
    """Each pad pin against its slice pin; shapes maps (instance, pin) to [(layer, box)]."""
    problems = []
    for pad, pad_pin_name, instance, slice_pin in pairs:
        pad_shapes = shapes.get((pad, pad_pin_name))
        slice_shapes = shapes.get((instance, slice_pin))
        if not pad_shapes:
            problems.append(f"{pad}/{pad_pin_name} has no shape in the database")
            continue
        if not slice_shapes:
            problems.append(f"{instance}/{slice_pin} has no shape in the database")
            continue
        if not any(layer == other and meet(box, box_other) for layer, box in pad_shapes
                   for other, box_other in slice_shapes):
            problems.append(f"{pad}/{pad_pin_name} and {instance}/{slice_pin} do not meet on any layer")
    return problems


def read_database(path):
    """The placement and pin shapes of every instance in an OpenROAD database; needs openroad -python."""
    try:
        import odb
    except ImportError:
        raise PlacementError("the odb module is missing; run this under openroad -python") from None
    if not Path(path).is_file():
        raise PlacementError(f"{path} does not exist")
    database = odb.dbDatabase.create()
    if odb.read_db(database, str(path)) is None:
        raise PlacementError(f"{path} does not read as an OpenROAD database")
    block = database.getChip().getBlock()
    tech = database.getTech()
    unit = tech.getDbUnitsPerMicron()
    grid = tech.getManufacturingGrid() / unit if tech.hasManufacturingGrid() else None

    placed, shapes = {}, {}
    for instance in block.getInsts():
        name = instance.getName()
        x, y = instance.getLocation()
        placed[name] = (x / unit, y / unit, instance.getOrient(), instance.getPlacementStatus())
        for term in instance.getITerms():
            boxes = [(layer.getName(), (rect.xMin() / unit, rect.yMin() / unit, rect.xMax() / unit,
                                        rect.yMax() / unit)) for layer, rect in term.getGeometries()]
            shapes[(name, term.getMTerm().getName())] = boxes
    return grid, placed, shapes


def check(path, positions=POSITIONS):
    try:
        origins = slice_origins(positions)
    except FloorplanError as error:
        raise PlacementError(str(error)) from None
    grid, placed, shapes = read_database(path)
    return compare_origins(origins, placed, grid) + compare_pins(joins(positions), shapes), origins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="openroad -python -m padring.placement",
                                     description="Check the slices of the final database against the ring "
                                                 "position list.")
    parser.add_argument("--odb", required=True)
    args = parser.parse_args(argv)
    try:
        problems, origins = check(args.odb)
    except PlacementError as error:
        print(f"padring placement: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"padring placement: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"padring placement: {len(origins)} slices at their positions, {len(joins())} pad pins met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
