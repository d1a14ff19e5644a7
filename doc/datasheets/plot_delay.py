import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from talshift.cells import CELLS, family  # noqa: E402

SLEW_NS = 0.05
COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange"]
EDGES = (("delay_rise", "-", "rising"), ("delay_fall", "--", "falling"))


def plot_arcs(cell, data, row, out):
    """Each arc of a cell with more than one (an isolation cell, or a shifter with an enable), side by side on
    one delay axis."""
    loads = data["loads_pf"]
    pins = [arc.pin for arc in CELLS[cell].arcs]
    figure, panels = plt.subplots(1, len(pins), figsize=(9, 4.5), sharey=True)
    for axes, pin in zip(panels, pins):
        for colour, (corner, tables) in zip(COLOURS, data["corners"].items()):
            for key, style, edge in EDGES:
                delays = [value * 1e9 for value in tables["arcs"][pin][key][row]]
                axes.plot(loads, delays, style, marker="o", markersize=3, color=colour, label=f"{corner}, Y {edge}")
        axes.set_xscale("log")
        axes.set_xlabel("load on Y (pF)")
        axes.set_title(f"{pin} to Y")
        axes.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel("delay to Y (ns)")
    panels[1].legend(fontsize=7)
    figure.suptitle(f"{cell}, input slew {SLEW_NS:g} ns")
    figure.tight_layout()
    figure.savefig(out, dpi=120, metadata={"Software": None})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_delay.py")
    parser.add_argument("--cell", choices=sorted(family("shifter", "gate")), default="lsup_x1")
    parser.add_argument("--characterised", help="build/characterise/CELL.json unless given")
    parser.add_argument("--out", help="build/doc/datasheets/CELL_delay.png unless given")
    args = parser.parse_args(argv)
    args.characterised = args.characterised or f"build/characterise/{args.cell}.json"
    args.out = args.out or f"build/doc/datasheets/{args.cell}_delay.png"

    data = json.loads(Path(args.characterised).read_text())
    slews, loads = data["slews_ns"], data["loads_pf"]
    if SLEW_NS not in slews:
        sys.exit(f"{args.characterised}: {SLEW_NS} ns is not a slew of the grid")
    row = slews.index(SLEW_NS)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if len(CELLS[args.cell].arcs) > 1:
        plot_arcs(args.cell, data, row, out)
        print(f"delay plot of {args.cell} written to {out}")
        return

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for colour, (corner, tables) in zip(COLOURS, data["corners"].items()):
        for key, style, edge in EDGES:
            delays = [value * 1e9 for value in tables[key][row]]
            axes.plot(loads, delays, style, marker="o", markersize=3, color=colour, label=f"{corner}, {edge}")
    axes.set_xscale("log")
    axes.set_xlabel("load on Y (pF)")
    axes.set_ylabel("delay from A to Y (ns)")
    axes.set_title(f"{args.cell}, input slew {SLEW_NS:g} ns")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()

    # no software tag, so the same tables give the same file
    figure.savefig(out, dpi=120, metadata={"Software": None})
    print(f"delay plot of {args.cell} written to {out}")


if __name__ == "__main__":
    main()
