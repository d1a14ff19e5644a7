import json
import os
import sys
import tempfile
import tomllib
from pathlib import Path

from pad_node import PadNodeError, largest, measure

from talshift.cells import CELLS, CellError
from talshift.characterise import CharacteriseError, corner_arguments, corner_header, read_corners
from talshift.operating import OperatingError, bench_environment
from talshift.spice import SpiceError, run

BEYOND_PAD_PF = 10.0
RAMP_NS = 0.02
START_NS = 2.0
# each edge gets this long; the slow corner's edges into the pad settle within about 40 ns
EDGE_NS = 150.0
STEP_PS = 20.0
# Y must end each edge within this share of its rail, or the delays are not trusted
SETTLED = 0.1


class PadError(Exception):
    pass


def deck(cell, header, netlist, vdd, vddio, load_pf):
    record = CELLS[cell]
    if record.pad_pin != "Y" or "A" in record.iovdd_pins:
        raise PadError(f"{cell} does not take A from the core to Y on the pad")
    nodes = record.nodes(VSS="0", **record.poc_low)
    rise, fall = START_NS, START_NS + EDGE_NS
    end = fall + EDGE_NS
    return "\n".join([
        f"* {cell} into the pad load of {load_pf:.4g} pF",
        header,
        f'.include "{Path(netlist).resolve()}"',
        record.instance("dut", nodes, cell),
        "vvdd vdd 0 {vdd}",
        "viovdd iovdd 0 {vddio}",
        f"va a 0 pwl(0 0 {rise}n 0 {rise + RAMP_NS}n {vdd:g} {fall}n {vdd:g} {fall + RAMP_NS}n 0)",
        *record.holding("A", vdd),
        f"cpad y 0 {load_pf:.6g}p",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS:g}p {end:g}n",
        f"meas tran tplh trig v(a) val={vdd / 2:.6g} rise=1 targ v(y) val={vddio / 2:.6g} rise=1",
        f"meas tran tphl trig v(a) val={vdd / 2:.6g} fall=1 targ v(y) val={vddio / 2:.6g} fall=1",
        f"meas tran y_high find v(y) at={fall - 0.1:g}n",
        f"meas tran y_low find v(y) at={end - 0.1:g}n",
        ".endc",
        ".end",
        "",
    ])


def pad_node():
    """The pad node's capacitance in pF, at its largest over the bias."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PadError("PDK_ROOT is not set")
    with tempfile.TemporaryDirectory(prefix="pad_node_") as folder:
        return largest(measure(root, folder))[1]


def figures(values, vddio):
    """Larger delay and distortion in ns; an edge that has not settled fails."""
    if values["y_high"] < (1 - SETTLED) * vddio:
        raise PadError(f"Y reached only {values['y_high']:.3f} V by the end of the rising edge")
    if values["y_low"] > SETTLED * vddio:
        raise PadError(f"Y fell only to {values['y_low']:.3f} V by the end of the falling edge")
    rising, falling = values["tplh"] * 1e9, values["tphl"] * 1e9
    for name, value in (("tpLH", rising), ("tpHL", falling)):
        if not 0 < value < EDGE_NS:
            raise PadError(f"{name} of {value:.4g} ns lies outside its edge")
    return max(rising, falling), abs(falling - rising), rising, falling


def library_corners(argv):
    """The sign-off deck at each library corner, written to one results file for the datasheet."""
    cell, netlist, limits, out = corner_arguments("pad.py", argv)

    try:
        if cell not in CELLS:
            raise PadError(f"{cell} is not a cell of the library")
        if not netlist.is_file():
            raise PadError(f"{netlist} does not exist")
        corners = read_corners(limits)
        pad_pf = pad_node()
        load_pf = pad_pf + BEYOND_PAD_PF
        results = {}
        for corner in corners:
            header = corner_header(corner, PadError)
            text = deck(cell, header, netlist, corner.vdd, corner.vddio, load_pf)
            result = run(text, ["tplh", "tphl", "y_high", "y_low"], f"pad deck of {cell} at {corner.name}", PadError,
                         out.parent / cell / corner.name)
            delay, distortion, rising, falling = figures(result.values, corner.vddio)
            results[corner.name] = {"process": corner.process, "vdd": corner.vdd, "vddio": corner.vddio,
                                    "temp": corner.temp, "tplh_ns": rising, "tphl_ns": falling, "delay_ns": delay,
                                    "distortion_ns": distortion}
            print(f"{cell} at {corner.name} into {load_pf:.4g} pF: tpLH {rising:.3f} ns, tpHL {falling:.3f} ns, "
                  f"delay {delay:.3f} ns, distortion {distortion:.3f} ns")
    except (PadError, PadNodeError, CellError, CharacteriseError, SpiceError, tomllib.TOMLDecodeError,
            OSError) as error:
        sys.exit(f"pad bench of {cell}: {error}")

    record = {"tool": "benches/pad.py", "cell": cell, "netlist": str(netlist), "pad_node_pf": pad_pf,
              "beyond_pad_pf": BEYOND_PAD_PF, "load_pf": load_pf, "ramp_ns": RAMP_NS, "corners": results}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")


def main(argv):
    if argv[:1] and argv[0].startswith("-"):
        library_corners(argv)
        return
    if len(argv) != 1:
        sys.exit("usage: pad.py CELL")
    cell = argv[0]
    try:
        if cell not in CELLS:
            raise PadError(f"{cell} is not a cell of the library")
        bench = bench_environment()
        pad_pf = pad_node()
        load_pf = pad_pf + BEYOND_PAD_PF
        text = deck(cell, Path(bench.header).read_text(), bench.netlist, bench.vdd, bench.vddio, load_pf)
        result = run(text, ["tplh", "tphl", "y_high", "y_low"], error=PadError, folder=Path(bench.folder) / "pad")
        delay, distortion, rising, falling = figures(result.values, bench.vddio)
    except (PadError, PadNodeError, CellError, OperatingError, SpiceError, OSError) as error:
        sys.exit(f"pad bench of {cell}: {error}")
    print(f"{cell} into {load_pf:.4g} pF: tpLH {rising:.3f} ns, tpHL {falling:.3f} ns", file=sys.stderr)
    print(f"delay_ns = {delay:.4f}")
    print(f"distortion_ns = {distortion:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
