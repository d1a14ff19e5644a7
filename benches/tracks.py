import os
import sys
from pathlib import Path

from talshift.abutment import arrays
from talshift.cells import CELLS
from talshift.layers import LayerError
from talshift.rules import RuleError, Rules
from talshift.template import TemplateError, derive, read_io_lef
from talshift.tracks import TrackError, broken_tracks, unported_tracks


def main(argv):
    several = argv[:1] == ["--arrays"]
    if several and len(argv) <= 2:
        folder = Path(argv[1] if len(argv) == 2 else "build/gds")
        checked = [(folder / f"{name}.gds", name) for name in arrays()]
        missing = [name for gds, name in checked if not gds.is_file()]
        if missing:
            sys.exit(f"track check: no layout in {folder} of the arrays {', '.join(missing)}")
    elif len(argv) == 2 and not argv[0].startswith("-"):
        checked = [tuple(argv)]
    else:
        sys.exit("usage: tracks.py GDS CELL | tracks.py --arrays [FOLDER]")
    # sign-off puts the extracted netlist of every cell that the bench names in one file, so the bench over the
    # arrays names them all and an array missing from it fails
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        sys.exit("track check: SIGNOFF_NETLIST is not set")
    total = 0
    for gds, name in checked:
        try:
            feed = CELLS[name].feed if name in CELLS else None
            broken = broken_tracks(gds, name, derive(Rules(), read_io_lef()), feed=feed)
            broken += [f"{net} is no port of {netlist}" for net in unported_tracks(netlist, name)]
        except (TrackError, TemplateError, RuleError, LayerError) as error:
            sys.exit(f"track check of {name}: {error}")
        for line in broken:
            print(f"broken track of {name}: {line}", file=sys.stderr)
        if several:
            print(f"{name}: {len(broken)} broken tracks", file=sys.stderr)
        total += len(broken)
    print(f"broken_tracks = {total}")


if __name__ == "__main__":
    main(sys.argv[1:])
