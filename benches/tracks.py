import os
import sys

from talshift.cells import CELLS
from talshift.layers import LayerError
from talshift.rules import RuleError, Rules
from talshift.template import TemplateError, derive, read_io_lef
from talshift.tracks import TrackError, broken_tracks, unported_tracks


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: tracks.py GDS CELL")
    gds, name = argv
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist:
            raise TrackError("SIGNOFF_NETLIST is not set")
        feed = CELLS[name].feed if name in CELLS else None
        broken = broken_tracks(gds, name, derive(Rules(), read_io_lef()), feed=feed)
        broken += [f"{net} is no port of {netlist}" for net in unported_tracks(netlist, name)]
    except (TrackError, TemplateError, RuleError, LayerError) as error:
        sys.exit(f"track check of {name}: {error}")
    for line in broken:
        print(f"broken track of {name}: {line}", file=sys.stderr)
    print(f"broken_tracks = {len(broken)}")


if __name__ == "__main__":
    main(sys.argv[1:])
