import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

from .floorplan import FloorplanError, slice_origins

KIT_GDS = ["ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
           "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"]
PLATFORM_GDS = ["platforms/ihp-sg13g2/gds/bondpad_70x70.gds"]
TOP = "padring"

# the flow's stream-out writes each via of the routing as a cell of its own
VIA = re.compile(r"VIA_\w+")


class ContentsError(Exception):
    pass


def shapes(cell):
    """The shape count of a cell on each layer, its own shapes only."""
    counts = Counter()
    layout = cell.layout()
    for index in layout.layer_indexes():
        count = cell.shapes(index).size()
        if count:
            info = layout.get_info(index)
            counts[(info.layer, info.datatype)] = count
    return counts


def read(path):
    import klayout.db as db

    if not Path(path).is_file():
        raise ContentsError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ContentsError(f"{path} does not read as GDS: {error}") from None
    return {cell.name: shapes(cell) for cell in layout.each_cell()}


def compare(merged, slices, sources):
    """merged and each source map cell names to shape counts; slices are the cell names that the list places.
    A cell of the merged GDS is the top, a via of the flow, or a cell of one source with its shapes unchanged."""
    problems = []
    for name in sorted(set(slices)):
        if name not in merged:
            problems.append(f"{name} stands in the position list but not in the merged GDS")
    owners = {}
    for source, cells in sources.items():
        for name, counts in cells.items():
            owners.setdefault(name, []).append((source, counts))
    for name, counts in sorted(merged.items()):
        if name == TOP or VIA.fullmatch(name):
            continue
        if name not in owners:
            problems.append(f"{name} is in the merged GDS but in none of its sources")
            continue
        if not any(counts == source_counts for _, source_counts in owners[name]):
            problems.append(f"{name} in the merged GDS differs from its source "
                            f"({', '.join(source for source, _ in owners[name])})")
    for name in sorted(set(slices)):
        if name in owners and any(source != "slices" for source, _ in owners[name]):
            problems.append(f"{name} is a slice of the list and also a cell of the kit")
    return problems


def check(gds, slice_gds="build/gds"):
    root, flow = os.environ.get("PDK_ROOT"), os.environ.get("FLOW_HOME")
    if not root or not flow:
        raise ContentsError("PDK_ROOT and FLOW_HOME must be set")
    try:
        names = sorted({name for _, name, _, _ in slice_origins()})
    except FloorplanError as error:
        raise ContentsError(str(error)) from None
    sources = {}
    for path in [Path(root, kit) for kit in KIT_GDS] + [Path(flow, platform) for platform in PLATFORM_GDS]:
        sources[path.name] = read(path)
    slices = {}
    for name in names:
        slices.update(read(Path(slice_gds, f"{name}.gds")))
    sources["slices"] = slices
    return compare(read(gds), names, sources), names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padring.gds_contents",
                                     description="Check the cells of the pad ring's merged GDS.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--slices", default="build/gds", help="the folder of the slices' own GDS")
    args = parser.parse_args(argv)
    try:
        problems, names = check(args.gds, args.slices)
    except ContentsError as error:
        print(f"padring gds: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"padring gds: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"padring gds: {len(names)} slices by their own names, every other cell the kit's or a via")
    return 0


if __name__ == "__main__":
    sys.exit(main())
