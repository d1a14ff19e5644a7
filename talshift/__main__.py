import argparse
import sys
import time
from pathlib import Path

from .abstract import write_lef
from .array import array_netlist, render_array
from .cells import CELLS
from .layouts import render_lsup_x1
from .netlist import FILLER_PORTS, write_deviceless
from .render import render_filler
from .rules import Rules
from .stick import build as build_stick
from .stick import check_fit, describe
from .template import derivation_rst, derive, read_io_lef

LAYOUTS = {"lsup_x1": render_lsup_x1}


def build(out):
    start = time.process_time()
    out = Path(out)
    template = derive(Rules(), read_io_lef())

    (out / "doc").mkdir(parents=True, exist_ok=True)
    (out / "doc" / "template_derivation.rst").write_text(derivation_rst(template))

    write_deviceless("pitch_filler", FILLER_PORTS, out / "cells" / "pitch_filler.spice")
    (out / "gds").mkdir(parents=True, exist_ok=True)
    render_filler(template).write(out / "gds" / "pitch_filler.gds")
    write_lef(out / "gds" / "pitch_filler.gds", "pitch_filler", CELLS["pitch_filler"].directions,
              out / "lef" / "pitch_filler.lef")

    print(f"slice height {template.height:.3f} um, pitch_filler built in {time.process_time() - start:.1f} s of CPU")


def layout(name, out):
    start = time.process_time()
    out = Path(out)
    template = derive(Rules(), read_io_lef())
    result = build_stick(out / "cells" / f"{name}.spice", name)
    check_fit(result, template)
    cell, _ = LAYOUTS[name](template, result)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    cell.write(out / "gds" / f"{name}.gds")
    write_lef(out / "gds" / f"{name}.gds", name, CELLS[name].directions, out / "lef" / f"{name}.lef")
    print(f"{name} drawn in {time.process_time() - start:.1f} s of CPU")


ARRAYS = {"abut_lsup_filler": ["lsup_x1", "pitch_filler"]}


def array(name, out):
    out = Path(out)
    template = derive(Rules(), read_io_lef())
    layout, top, order, ports = render_array(name, ARRAYS[name], out / "gds", template.width)
    layout.write(str(out / "gds" / f"{name}.gds"))
    path = out / "cells" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(array_netlist(name, order, ports, "talshift.array"))
    print(f"{name}: {len(order)} slices, ports {' '.join(ports)}")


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
    parser.add_argument("command", choices=["build", "stick", "layout", "array"])
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    if args.command == "build":
        build(args.out)
    elif args.command == "layout":
        layout(args.cell, args.out)
    elif args.command == "array":
        array(args.cell, args.out)
    else:
        stick(args.cell, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
