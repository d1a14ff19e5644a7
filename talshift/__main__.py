import argparse
import json
import sys
import time
from pathlib import Path

from .abstract import write_lef
from .abutment import arrays
from .array import array_netlist, render_array
from .characterise import (CHIP_LOADS_PF, LIMIT_CORE_MINUTES, LOADS_PF, SLEWS_NS, CharacteriseError, characterise,
                           check_core_minutes, loads, gate_table, passive_table, read_corners, shifter_table)
from .datasheet import DatasheetError, lef_size
from .liberty import isolation_cell, library_text, passive_cell, shifter_cell
from .verilog import VerilogError, write_model
from .cells import CELLS, family
from .draw import draw
from .netlist import write_deviceless
from .render import render_passive
from .rules import Rules
from .stick import build as build_stick
from .stick import check_fit, describe
from .template import derivation_rst, derive, read_io_lef

def build(out):
    start = time.process_time()
    out = Path(out)
    template = derive(Rules(), read_io_lef())

    (out / "doc").mkdir(parents=True, exist_ok=True)
    (out / "doc" / "template_derivation.rst").write_text(derivation_rst(template))

    (out / "gds").mkdir(parents=True, exist_ok=True)
    passive = family("passive")
    for name in passive:
        write_deviceless(name, CELLS[name].ports, out / "cells" / f"{name}.spice")
        render_passive(template, name, CELLS[name].frame).write(out / "gds" / f"{name}.gds")
        write_lef(out / "gds" / f"{name}.gds", name, CELLS[name].directions, out / "lef" / f"{name}.lef")

    print(f"slice height {template.height:.3f} um, {', '.join(passive)} built in {time.process_time() - start:.1f} s of CPU")


def layout(name, out):
    start = time.process_time()
    out = Path(out)
    template = derive(Rules(), read_io_lef())
    result = build_stick(out / "cells" / f"{name}.spice", name)
    check_fit(result, template)
    cell, _ = draw(name, template, result, CELLS[name].floorplan, CELLS[name])
    (out / "gds").mkdir(parents=True, exist_ok=True)
    cell.write(out / "gds" / f"{name}.gds")
    write_lef(out / "gds" / f"{name}.gds", name, CELLS[name].directions, out / "lef" / f"{name}.lef")
    print(f"{name} drawn in {time.process_time() - start:.1f} s of CPU")


# the abutment arrays, each its slices left to right; together they set every drawn cell beside every other
ARRAYS = arrays()


def array(name, out):
    out = Path(out)
    if name not in ARRAYS:
        raise SystemExit(f"{name} is none of the arrays {' '.join(ARRAYS)}")
    layout, top, order, ports = render_array(name, ARRAYS[name], out / "gds")
    layout.write(str(out / "gds" / f"{name}.gds"))
    path = out / "cells" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(array_netlist(name, order, ports, "talshift.array"))
    print(f"{name}: {len(order)} slices, ports {' '.join(ports)}")


SHIFTERS = family("shifter")
GATES = family("gate")
PASSIVE = family("passive")


def characterise_library(out):
    out = Path(out)
    corners = read_corners()
    measured = family("shifter", "gate", "passive")
    netlists = {cell: out / "extracted" / f"{cell}.spice" for cell in measured}
    for cell, path in netlists.items():
        if not path.is_file():
            raise SystemExit(f"{path} is missing: signoff extract writes it")
    # a passive slice need not be a pad pitch wide
    try:
        widths = {cell: lef_size(out / "lef" / f"{cell}.lef", cell)[0] for cell in PASSIVE}
    except DatasheetError as error:
        raise SystemExit(str(error)) from None
    jobs, seconds = characterise(measured, corners, netlists)
    minutes = {cell: sum(job.seconds for job in jobs if job.cell == cell) / 60 for cell in measured}
    for cell, value in minutes.items():
        print(f"characterise {cell}: {value:.2f} core-minutes at {len(corners)} corners")
    total = sum(minutes.values())
    print(f"characterise total: {total:.2f} core-minutes, limit {LIMIT_CORE_MINUTES:g}, {seconds:.0f} s of wall time")

    template = derive(Rules(), read_io_lef())
    area = template.width * template.height
    widths.update({cell: template.width for cell in SHIFTERS + GATES})
    (out / "lib").mkdir(parents=True, exist_ok=True)
    (out / "characterise").mkdir(parents=True, exist_ok=True)
    records = {cell: {} for cell in SHIFTERS + GATES + PASSIVE}
    for corner in corners:
        at = [job for job in jobs if job.corner == corner.name]
        tables = {cell: shifter_table([job for job in at if job.cell == cell], corner, cell) for cell in SHIFTERS}
        gates = {cell: gate_table([job for job in at if job.cell == cell], corner, cell) for cell in GATES}
        passive = {cell: passive_table([job for job in at if job.cell == cell], corner, cell) for cell in PASSIVE}
        measured_tables = {**tables, **gates, **passive}
        cells = [shifter_cell(cell, area, corner, tables[cell], SLEWS_NS, loads(cell)) for cell in SHIFTERS]
        cells += [isolation_cell(cell, area, corner, gates[cell], SLEWS_NS, loads(cell)) for cell in GATES]
        cells += [passive_cell(cell, widths[cell] * template.height,
                               passive[cell]["capacitance"]["POC"] if CELLS[cell].poc else None) for cell in PASSIVE]
        # an array's area is that of its slices; POC is an inner net of the array, so it has no POC pin
        cells += [passive_cell(array_name, sum(widths[name] for name, _ in order) * template.height)
                  for array_name, order in ARRAYS.items()]
        name = f"talshift_{corner.name}"
        grids = [LOADS_PF, CHIP_LOADS_PF]
        (out / "lib" / f"{name}.lib").write_text(library_text(name, corner, SLEWS_NS, grids, cells))
        for cell, table in measured_tables.items():
            records[cell][corner.name] = dict(table, vdd=corner.vdd, vddio=corner.vddio, temp=corner.temp)
    (out / "verilog").mkdir(parents=True, exist_ok=True)
    typical = out / "lib" / f"talshift_{next(corner for corner in corners if corner.process == 'tt').name}.lib"
    for cell in SHIFTERS + GATES:
        summary = {"slews_ns": SLEWS_NS, "loads_pf": loads(cell), "core_minutes": minutes, "corners": records[cell]}
        (out / "characterise" / f"{cell}.json").write_text(json.dumps(summary, indent=1))
    for cell in PASSIVE:
        summary = {"core_minutes": minutes, "corners": records[cell]}
        (out / "characterise" / f"{cell}.json").write_text(json.dumps(summary, indent=1))
    try:
        for cell in SHIFTERS + GATES + PASSIVE:
            write_model(cell, typical, out / "verilog")
    except VerilogError as error:
        raise SystemExit(str(error)) from None
    try:
        check_core_minutes(total)
    except CharacteriseError as error:
        raise SystemExit(str(error)) from None


def stick(name, out):
    result = build_stick(Path(out) / "cells" / f"{name}.spice", name)
    check_fit(result, derive(Rules(), read_io_lef()))
    text = describe(result)
    path = Path(out) / "doc" / "cells" / f"{name}_stick.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="talshift")
    parser.add_argument("command", choices=["build", "stick", "layout", "array", "characterise"])
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    if args.command == "build":
        build(args.out)
    elif args.command == "layout":
        layout(args.cell, args.out)
    elif args.command == "array":
        array(args.cell, args.out)
    elif args.command == "characterise":
        characterise_library(args.out)
    else:
        stick(args.cell, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
