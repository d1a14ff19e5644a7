import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CELLS = ("lsdn_x1", "lsup_x1")
SLEW_NS = 0.05


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_delay.py")
    parser.add_argument("--cell", choices=CELLS, default="lsup_x1")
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

    figure, axes = plt.subplots(figsize=(7, 4.5))
    colours = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange"]
    for colour, (corner, tables) in zip(colours, data["corners"].items()):
        for key, style, edge in (("delay_rise", "-", "rising"), ("delay_fall", "--", "falling")):
            delays = [value * 1e9 for value in tables[key][row]]
            axes.plot(loads, delays, style, marker="o", markersize=3, color=colour, label=f"{corner}, {edge}")
    axes.set_xscale("log")
    axes.set_xlabel("load on Y (pF)")
    axes.set_ylabel("delay from A to Y (ns)")
    axes.set_title(f"{args.cell}, input slew {SLEW_NS:g} ns")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # no software tag, so the same tables give the same file
    figure.savefig(out, dpi=120, metadata={"Software": None})
    print(f"delay plot of {args.cell} written to {out}")


if __name__ == "__main__":
    main()
