import argparse
import os
import shlex
import sys
import time
from pathlib import Path

from talshift.sweep import SAMPLES, SUPPLIES, SweepError, cells, flip_map, highest, misses, report, share, study


def command_line(argv):
    python = os.path.relpath(sys.executable)
    return f"PYTHONPATH=. {python} benches/sweep.py {shlex.join(argv)}".rstrip()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="sweep.py")
    parser.add_argument("--jobs", type=int, default=2, help="local worker processes, one ngspice run each")
    parser.add_argument("--cell", action="append", choices=cells(), help="every lsup cell unless given")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of each cell")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--runs", default="build/sweep", help="run folders")
    parser.add_argument("--reports", default="doc/reports")
    parser.add_argument("--maps", default="doc/datasheets")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.samples < 1:
        parser.error("--jobs and --samples must be at least 1")

    names = args.cell or cells()
    netlists = {cell: Path(args.netlists) / f"{cell}.spice" for cell in names}
    command = command_line(argv)
    started = time.time()
    try:
        summaries = study(names, netlists, args.runs, jobs=args.jobs, samples=args.samples)
    except (SweepError, OSError) as error:
        sys.exit(f"sweep: {error}")
    minutes = (time.time() - started) / 60
    core_minutes = sum(summary.seconds for summary in summaries.values()) / 60
    timing = (f"The sweep of {len(names)} cells took {minutes:.1f} minutes with {args.jobs} jobs and "
              f"{core_minutes:.1f} core-minutes in all.\n")

    for cell, summary in summaries.items():
        Path(args.reports).mkdir(parents=True, exist_ok=True)
        (Path(args.reports) / f"sweep_{cell}.txt").write_text(report(summary, command, netlists[cell]) + timing)
        flip_map(summary, Path(args.maps) / f"{cell}_flip_map.png", command)
        for supplies in SUPPLIES:
            print(f"{cell} at VDD {supplies[0]:g} V, IOVDD {supplies[1]:g} V: flip share "
                  f"{summary.fraction(supplies):.4g}")
        for point, reasons in misses(summary.rated):
            print(f"{cell} misses at {point.label}: {'; '.join(reasons)}")
        pairing, lowest = highest(summary.lowest)
        print(f"{cell} least margin: lv {pairing[0]}, hv {pairing[1]}, lowest VDD "
              f"{'none' if lowest is None else f'{lowest:.3f} V'}")
        print(f"{cell} beyond the rating: flip share {share(summary.beyond):.4g}")
        print(f"{cell} mismatch: flip share {share(summary.mismatch):.4g} of {len(summary.mismatch)} samples")
        for point, reasons in misses(summary.mismatch):
            print(f"{cell} misses at {point.label}: {'; '.join(reasons)}")
    print(f"sweep took {minutes:.1f} minutes with {args.jobs} jobs, {core_minutes:.1f} core-minutes")


if __name__ == "__main__":
    main()
