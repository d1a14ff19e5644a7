import argparse

from .cells import CELLS, family

ORIENTATIONS = ("R0", "MY")
# make reads this module with python3 before .venv exists, so it needs the standard library alone; a cell stands
# in its own hub array and in the hubs of the cells before it, so the cells that a fault rebuilds come first
FIRST = ("iso_lo_x1", "lsup_en_x1", "lsup_x1")
PASSIVE_ARRAY = "abut_passive"


class AbutmentError(Exception):
    pass


def every_pair(count):
    """Symbols 0..count-1 in an order where every ordered pair, a symbol beside itself too, is adjacent once."""
    if count < 1:
        raise AbutmentError("an array needs at least one slice")
    sequence, word = [], [0] * (2 + 1)

    def search(t, p):
        # Lyndon words of the de Bruijn sequence of order two
        if t > 2:
            if 2 % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        search(t + 1, p)
        for symbol in range(word[t - p] + 1, count):
            word[t] = symbol
            search(t + 1, t)

    search(1, 1)
    return sequence + sequence[:1]


def variants(names):
    return [(name, orientation) for name in names for orientation in ORIENTATIONS]


def slots(names):
    """(cell, orientation) for each slice of an array of every ordered pair among the cells, left to right."""
    found = variants(names)
    return [found[index] for index in every_pair(len(found))]


def hub_pairs(names):
    """The ordered pairs of (cell, orientation) that the hub array of names[0] holds: names[0] beside itself, and
    beside each later cell on either side, in every orientation."""
    if not names:
        raise AbutmentError("a hub array needs a cell")
    if len(set(names)) != len(names):
        raise AbutmentError(f"a hub array names a cell twice: {' '.join(names)}")
    centre, spokes = variants(names[:1]), variants(names[1:])
    pairs = [(left, right) for left in centre for right in centre]
    for spoke in spokes:
        pairs += [(left, spoke) for left in centre] + [(spoke, right) for right in centre]
    return pairs


def row(pairs, start):
    """One row that sets each ordered pair side by side once: an Eulerian circuit of the pairs as directed edges
    (Hierholzer's), from start, taking each slice's pairs in the order given, so the row is always the same."""
    following = {}
    for left, right in pairs:
        following.setdefault(left, []).append(right)
    for ahead in following.values():
        ahead.reverse()
    stack, walk = [start], []
    while stack:
        ahead = following.get(stack[-1])
        if ahead:
            stack.append(ahead.pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    if len(walk) != len(pairs) + 1:
        raise AbutmentError(f"the pairs from {start[0]} {start[1]} make no single row: {len(walk) - 1} of "
                            f"{len(pairs)} placed")
    return walk


def hub(names):
    """(cell, orientation) for each slice of the hub array of names[0], left to right."""
    return row(hub_pairs(names), (names[0], ORIENTATIONS[0]))


def order():
    """The drawn cells in the order of the hubs: FIRST, the other cells with devices, then the passive slices."""
    devices = family("shifter", "gate")
    missing = [cell for cell in FIRST if cell not in devices]
    if missing:
        raise AbutmentError(f"{', '.join(missing)} of FIRST are no drawn cells with devices")
    return list(FIRST) + [cell for cell in devices if cell not in FIRST] + family("passive")


def arrays():
    """Every abutment array, name to its slices left to right: the hub array abut_CELL of each cell with devices,
    then abut_passive of the pairs among the passive slices."""
    cells, passive = order(), family("passive")
    found = {f"abut_{cell}": hub(cells[index:]) for index, cell in enumerate(cells) if cell not in passive}
    if passive:
        found[PASSIVE_ARRAY] = slots(passive)
    return found


def held(slices):
    """The cells of an array, in the order they first stand in it."""
    return list(dict.fromkeys(name for name, _ in slices))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m talshift.abutment",
                                     description="The abutment arrays, as the Makefile lists them.")
    parser.add_argument("--cells", metavar="ARRAY", help="the cells that one array holds")
    parser.add_argument("--slices", action="store_true", help="each array with its count of slices")
    args = parser.parse_args(argv)
    found = arrays()
    if args.cells:
        if args.cells not in found:
            parser.error(f"{args.cells} is none of the arrays {' '.join(found)}")
        print(" ".join(held(found[args.cells])))
    elif args.slices:
        for name, slices in found.items():
            print(f"{name} {len(slices)}")
    else:
        print(" ".join(found))


if __name__ == "__main__":
    main()
