import argparse
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from talshift.kit import kit_file

DECK = "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
TABLES = "nwell nbulay"
RULES = ("NW.b", "NW.b1", "NW.f1", "NW.f1.digibnd", "NBL.b", "NBL.c", "NBL.d", "NBL.e", "NBL.f")
TOP = "padring"
TIMEOUT_S = 600


class WellsError(Exception):
    pass


def deck_path():
    path = kit_file(DECK, WellsError)
    if not path.is_file():
        raise WellsError(f"{path} does not exist")
    return path


def command(gds, report, deck):
    # the kit deck's NWell and nBuLay tables alone, flat and with every net traced through the slices' contacts
    return ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
            "-rd", f"topcell={TOP}", "-rd", "run_mode=deep", "-rd", "threads=1", "-rd", "no_feol=true",
            "-rd", "no_beol=true", "-rd", "no_offgrid=true", "-rd", "no_angle=true", "-rd", "no_pin=true",
            "-rd", "no_forbidden=true", "-rd", f"tables={TABLES}"]


def markers(report):
    """Each marker of the report as (rule, first value), after checking that every rule of the two tables ran."""
    path = Path(report)
    if not path.is_file():
        raise WellsError(f"{report} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise WellsError(f"{report} does not read as a marker database: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise WellsError(f"{report} has no list of markers")
    ran = {category.findtext("name") for category in root.iter("category")}
    missing = [rule for rule in RULES if rule not in ran]
    if missing:
        raise WellsError(f"{report} lacks the rules {', '.join(missing)}")
    found = []
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in RULES:
            raise WellsError(f"{report} holds a marker of {rule!r}, which is no rule of the two tables")
        found.append((rule, item.findtext("values/value") or ""))
    return found


def check(gds, folder):
    if not Path(gds).is_file():
        raise WellsError(f"{gds} does not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "wells.lyrdb"
    report.unlink(missing_ok=True)
    try:
        result = subprocess.run(command(Path(gds).resolve(), report.resolve(), deck_path()), cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise WellsError("klayout is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise WellsError(f"the deck ran past {TIMEOUT_S} s") from None
    (folder / "wells.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WellsError(f"klayout exited with {result.returncode}; see {folder / 'wells.log'}")
    return markers(report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padring.wells")
    parser.add_argument("--gds", required=True, help="the merged GDS of the flow")
    parser.add_argument("--folder", default="build/padring/wells")
    args = parser.parse_args(argv)
    try:
        found = check(args.gds, args.folder)
    except WellsError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    for rule, where in found:
        print(f"{rule}: {where}")
    print(f"{len(found)} markers of the NWell and nBuLay rules in {args.gds}, slices flat")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
