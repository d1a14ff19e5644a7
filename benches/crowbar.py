import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from talshift.characterise import CharacteriseError, corner_header, read_corners
from talshift.printed import printed_values
from talshift.spice import run

CELL = "lsup_en_x1"
TITLE = f"Crowbar currents of {CELL}"


class CrowbarError(Exception):
    pass


@dataclass
class Stage:
    name: str
    label: str
    devices: tuple
    ports: tuple
    supply: str
    held: dict
    inner: tuple = ()


NAND = ("nand_a_n", "nand_en_n", "nand_a_p", "nand_en_p")

# each input held at a share of its stage's supply; the output has no source, so it settles where the two
# halves of the stage carry the same current
STAGES = (
    Stage("output", "output inverter", ("output_p", "output_n"), ("Y", "Y_N", "IOVDD", "VSS"), "IOVDD",
          {"Y_N": 0.5}),
    Stage("nand", "NAND, A and EN", NAND, ("D_N", "A", "EN", "VDD", "VSS"), "VDD", {"A": 0.5, "EN": 0.5},
          ("STACK",)),
    Stage("nand_a", "NAND, A", NAND, ("D_N", "A", "EN", "VDD", "VSS"), "VDD", {"A": 0.5, "EN": 1.0},
          ("STACK",)),
    Stage("nand_en", "NAND, EN", NAND, ("D_N", "A", "EN", "VDD", "VSS"), "VDD", {"A": 1.0, "EN": 0.5},
          ("STACK",)),
    Stage("inverter", "inverter", ("inverter_n", "inverter_p"), ("D", "D_N", "VDD", "VSS"), "VDD", {"D_N": 0.5}),
)


def device_lines(text, cell=CELL):
    """The devices of the cell's subcircuit as written, one line each, by lower-case instance name."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    inside, found = False, {}
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and keyword == ".ends":
            return found
        elif inside and keyword.startswith("x"):
            if keyword in found:
                raise CrowbarError(f"{cell}: device {words[0]} is written twice")
            found[keyword] = " ".join(words)
    raise CrowbarError(f"the schematic has no complete .subckt {cell}")


def stage_subckt(stage, devices):
    """A subcircuit of the stage's devices, refusing a missing device or one on a net that the stage lacks."""
    lines = [f".subckt crowbar_{stage.name} {' '.join(stage.ports)}"]
    for device in stage.devices:
        line = devices.get(f"x{device}")
        if line is None:
            raise CrowbarError(f"{stage.label}: the schematic has no device x{device}")
        nets = [word for word in line.split()[1:] if "=" not in word][:4]
        stray = [net for net in nets if net.upper() not in stage.ports + stage.inner]
        if len(nets) != 4 or stray:
            raise CrowbarError(f"{stage.label}: x{device} reaches {' '.join(stray) or 'too few nets'}, "
                               f"outside the stage")
        lines.append(line)
    return lines + [".ends"]


def deck(stages, devices, corner):
    """One operating point of every stage at a corner, each stage on a supply of its own."""
    levels = {"VDD": corner.vdd, "IOVDD": corner.vddio}
    lines = [f"* {CELL} crowbar currents at {corner.name}", corner_header(corner, CrowbarError)]
    for stage in stages:
        lines += stage_subckt(stage, devices)

    for stage in stages:
        supply = levels[stage.supply]
        nodes = []
        for port in stage.ports:
            if port == "VSS":
                nodes.append("0")
            elif port == stage.supply:
                nodes.append(f"{stage.name}_supply")
            elif port in stage.held:
                nodes.append(f"{stage.name}_{port.lower()}")
                lines.append(f"v{stage.name}_{port.lower()} {stage.name}_{port.lower()} 0 "
                             f"{stage.held[port] * supply:.6g}")
            else:
                nodes.append(f"{stage.name}_{port.lower()}")
        lines.append(f"v{stage.name}_supply {stage.name}_supply 0 {supply:.6g}")
        lines.append(f"x{stage.name} {' '.join(nodes)} crowbar_{stage.name}")

    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {stage.name}_ua = -i(v{stage.name}_supply) * 1e6" for stage in stages]
    lines += ["print " + " ".join(f"{stage.name}_ua" for stage in stages), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(text, stages, where):
    """Each stage's supply current in uA, as the deck prints it; a missing, garbled or repeated value, or a
    supply that does not source current, fails."""
    names = [f"{stage.name}_ua" for stage in stages]
    found = printed_values(text, names, where, CrowbarError)
    for stage in stages:
        value = found[f"{stage.name}_ua"]
        if value <= 0:
            raise CrowbarError(f"{where}: the {stage.supply} supply of the {stage.label} stage sources "
                               f"{value:g} uA, not a positive current")
    return {stage.name: found[f"{stage.name}_ua"] for stage in stages}


def least(table, stages, supply):
    """The least current drawn from supply over its stages and the corners, with its stage and corner."""
    try:
        points = [(row[stage.name], stage.name, corner) for corner, row in table.items() for stage in stages
                  if stage.supply == supply]
    except KeyError as error:
        raise CrowbarError(f"the table has no current for stage {error}") from None
    if not points:
        raise CrowbarError(f"no stage draws from {supply}")
    return min(points)


def measure(schematic, corners):
    """Every stage's current at each corner, in uA: {corner name: {stage name: uA}}."""
    devices = device_lines(Path(schematic).read_text())
    table = {}
    for corner in corners:
        where = f"{CELL} crowbar deck at {corner.name}"
        output = run(deck(STAGES, devices, corner), where=where, error=CrowbarError, name="crowbar.sp").output
        table[corner.name] = currents(output, STAGES, where)
    return table


def sizes(stage, devices):
    described = []
    for device in stage.devices:
        params = dict(word.split("=", 1) for word in devices[f"x{device}"].split() if "=" in word)
        if not {"w", "l", "ng"} <= set(params):
            raise CrowbarError(f"x{device} lacks w=, l= or ng= in the schematic")
        described.append(f"{device} {params['w'].removesuffix('u')}/{params['l'].removesuffix('u')}"
                         f" x{params['ng']}")
    return ", ".join(described)


def held(stage):
    shares = {0.5: f"{stage.supply}/2", 1.0: stage.supply}
    return ", ".join(f"{port} at {shares.get(share, f'{share:g} of {stage.supply}')}"
                     for port, share in stage.held.items())


def report(table, schematic, limits, command):
    devices = device_lines(Path(schematic).read_text())
    corners = list(table)
    lines = [f"generated by benches/crowbar.py, run from the project root as: {command}", TITLE,
             f"DC operating points of the stages of {schematic}, each alone on a supply of its own with its inputs "
             f"held and its output free, at the library corners of {limits}.", "",
             "| stage | devices (W/L in um, fingers) | supply | inputs | "
             + " | ".join(f"{corner} (uA)" for corner in corners) + " |",
             "|---|---|---|---|" + "---|" * len(corners)]
    for stage in STAGES:
        lines.append(f"| {stage.label} | {sizes(stage, devices)} | {stage.supply} | {held(stage)} | "
                     + " | ".join(f"{table[corner][stage.name]:.4g}" for corner in corners) + " |")
    lines.append("")
    for supply in ("IOVDD", "VDD"):
        value, name, corner = least(table, STAGES, supply)
        label = next(stage.label for stage in STAGES if stage.name == name)
        lines.append(f"least {supply} current: {value:.3g} uA ({label} at {corner})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default=f"cells/{CELL}.spice")
    parser.add_argument("--limits", default="signoff/talshift.limits.toml", help="the library corners")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.unlink(missing_ok=True)

    python = os.path.relpath(sys.executable)
    path = os.environ.get("PYTHONPATH")
    command = " ".join(([f"PYTHONPATH={path}"] if path else []) + [python, "benches/crowbar.py",
                                                                     *(argv if argv is not None else sys.argv[1:])])
    try:
        table = measure(args.schematic, read_corners(args.limits))
        text = report(table, args.schematic, args.limits, command)
    except (CrowbarError, CharacteriseError, OSError) as error:
        sys.exit(f"crowbar bench of {CELL}: {error}")
    out.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
