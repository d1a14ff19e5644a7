import argparse
import math
import os
import re
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from talshift.flip import CONTENTION, POINTS, instance, lowest_vdd
from talshift.flip import run as flip_run
from talshift.spice import model_lines, run
from talshift.template import CHOICES


class SizingError(Exception):
    pass


def replaced(text, name, key, value):
    """The schematic with one parameter of instance x<name> set to value, as written."""
    pattern = rf"(x{name}\n(?:\+[^\n]*\n)*?\+[^\n]*\b{key}=)[^\s]+"
    text, count = re.subn(pattern, lambda match: match.group(1) + value, text)
    if count != 1:
        raise SizingError(f"x{name} has no {key}= in the schematic")
    return text


def sized_netlist(text, pull_down_w, load_l):
    """The schematic with the pull-down width and the load length replaced."""
    for name in ("pull_down_a", "pull_down_b"):
        text = replaced(text, name, "w", f"{pull_down_w}u")
    for name in ("load_a", "load_b"):
        text = replaced(text, name, "l", f"{load_l}u")
    return text


ROW_PAD_N = CHOICES["row_pad_n"][0]


def fingers(width):
    """The fewest fingers that keep each one within the pad-side N row."""
    if not (isinstance(width, (int, float)) and math.isfinite(width) and width > 0):
        raise SizingError(f"a width of {width!r} um cannot be split into fingers")
    return math.ceil(round(width / ROW_PAD_N, 9))


def sized_enabled_netlist(text, opener_w, pull_down_w):
    """The enabled schematic with the opener and both pull-downs at the given widths, each split into
    fingers that fit the pad-side N row."""
    sizes = {"opener": opener_w, "pull_down_a": pull_down_w, "pull_down_b": pull_down_w}
    for name, width in sizes.items():
        count = fingers(width)
        text = replaced(text, name, "w", f"{width}u")
        text = replaced(text, name, "ng", str(count))
    return text


def scaled_output(text, factor):
    """The extracted netlist with every finger of the output NMOS widened by factor."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_hv_nmos" and words[2].lower() == "y_n" and \
                {words[1], words[3]} == {"Y", "VSS"}:
            match = re.search(r"\bw=([0-9.]+)u\b", line)
            if not match:
                raise SizingError(f"output finger {words[0]} has no w= in um")
            line = line.replace(match.group(0), f"w={float(match.group(1)) * factor:.4g}u")
            count += 1
        lines.append(line)
    if not count:
        raise SizingError("the netlist has no output NMOS finger (gate y_n, drain Y)")
    return "\n".join(lines) + "\n"


PAD_LOAD_F = 10.30e-12
CORNERS = {
    "typ_1p2V_3p3V_25C": {"lv": "mos_tt", "hv": "mos_tt", "temp": 25, "vdd": 1.2, "vddio": 3.3},
    "slow_1p08V_3p0V_125C": {"lv": "mos_ss", "hv": "mos_ss", "temp": 125, "vdd": 1.08, "vddio": 3.0},
    "fast_1p32V_3p6V_m40C": {"lv": "mos_ff", "hv": "mos_ff", "temp": -40, "vdd": 1.32, "vddio": 3.6},
}


def pad_delays(netlist, point, window_ns=300):
    """Delay from A to Y at 50% of each rail into the pad load, rising and falling, in ns."""
    vdd, vddio = point["vdd"], point["vddio"]
    rise, fall = 2.0, 2.0 + window_ns / 2
    text = "\n".join([
        "* lsup_x1 into the pad load",
        *model_lines(point["lv"], point["hv"], temp=point["temp"], others=(), error=SizingError),
        f'.include "{Path(netlist).resolve()}"',
        f"vdd vdd 0 {vdd}",
        f"viovdd iovdd 0 {vddio}",
        f"va a 0 pwl(0 0 {rise}n 0 {rise + 0.02}n {vdd} {fall}n {vdd} {fall + 0.02}n 0)",
        instance(netlist, "lsup_x1"),
        f"cload y 0 {PAD_LOAD_F}",
        ".control",
        "set num_threads=1",
        f"tran 20p {fall + window_ns / 2}n",
        f"meas tran rise_s trig v(a) val={vdd / 2} rise=1 targ v(y) val={vddio / 2} rise=1",
        f"meas tran fall_s trig v(a) val={vdd / 2} fall=1 targ v(y) val={vddio / 2} fall=1",
        ".endc",
        ".end",
    ]) + "\n"
    where = f"pad delay deck at lv {point['lv']}, hv {point['hv']}, {point['temp']} C"
    found = run(text, ["rise_s", "fall_s"], where, SizingError, name="pad.sp").values
    return found["rise_s"] * 1e9, found["fall_s"] * 1e9


def candidate(arguments):
    schematic, pull_down_w, load_l, folder = arguments
    path = Path(folder) / f"lsup_x1_{pull_down_w}_{load_l}.spice"
    path.write_text(sized_netlist(Path(schematic).read_text(), pull_down_w, load_l))
    return pull_down_w, load_l, lowest_vdd(path, CONTENTION)


def enabled_candidate(arguments):
    schematic, opener_w, pull_down_w, folder = arguments
    path = Path(folder) / f"lsup_en_x1_{opener_w}_{pull_down_w}.spice"
    path.write_text(sized_enabled_netlist(Path(schematic).read_text(), opener_w, pull_down_w))
    nominal = POINTS["tt_tt_27C"]
    misses = flip_run(path, nominal, nominal["vdd"], "lsup_en_x1")
    return opener_w, pull_down_w, lowest_vdd(path, CONTENTION, "lsup_en_x1"), misses


def enabled_sweep(args):
    schematic = args.schematic or "build/cells/lsup_en_x1.spice"
    with tempfile.TemporaryDirectory() as folder:
        jobs = [(schematic, opener_w, pull_down_w, folder) for pull_down_w in args.pull_down
                for opener_w in args.opener]
        with ProcessPoolExecutor(args.jobs) as pool:
            results = list(pool.map(enabled_candidate, jobs))

    print("| opener W (um) | opener fingers | pull-down W (um) | pull-down fingers "
          "| lowest VDD that flips at ss_sf_m40C (V) | tt_tt_27C flip |")
    print("|---|---|---|---|---|---|")
    for opener_w, pull_down_w, vdd, misses in results:
        lowest = "does not flip at 1.08" if vdd is None else f"{vdd:.3f}"
        nominal = "pass" if not misses else "miss: " + ", ".join(misses)
        print(f"| {opener_w} | {fingers(opener_w)} | {pull_down_w} | {fingers(pull_down_w)} | {lowest} | {nominal} |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", help="build/cells/lsup_x1.spice, or lsup_en_x1.spice with --opener")
    parser.add_argument("--pull-down", type=float, nargs="+", default=[0.8, 1.2, 1.6, 2.0, 2.4, 3.0, 4.0])
    parser.add_argument("--load-l", type=float, nargs="+", default=[0.5, 0.7, 1.0])
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--extracted", default="build/extracted/lsup_x1.spice")
    parser.add_argument("--output-n", type=float, nargs="*", default=[],
                        help="widths of the output NMOS to try on the extracted netlist, as shares of today's")
    parser.add_argument("--opener", type=float, nargs="*", default=[],
                        help="widths of the opener to try on lsup_en_x1, in um, against each pull-down width")
    args = parser.parse_args()
    if args.output_n:
        output_sweep(args)
        return
    if args.opener:
        enabled_sweep(args)
        return
    args.schematic = args.schematic or "build/cells/lsup_x1.spice"

    with tempfile.TemporaryDirectory() as folder:
        jobs = [(args.schematic, w, l, folder) for l in args.load_l for w in args.pull_down]
        with ProcessPoolExecutor(args.jobs) as pool:
            results = list(pool.map(candidate, jobs))

    print("| corner | A to Y rising, ns | A to Y falling, ns |")
    print("|---|---|---|")
    for name, point in CORNERS.items():
        rise, fall = pad_delays(args.schematic, point)
        print(f"| {name} | {rise:.2f} | {fall:.2f} |")
    print()
    print("| pull-down W (um) | load L (um) | lowest VDD that flips (V) |")
    print("|---|---|---|")
    for w, l, vdd in results:
        print(f"| {w} | {l} | {'does not flip at 1.08' if vdd is None else f'{vdd:.3f}'} |")


def output_point(arguments):
    extracted, factor, name, folder = arguments
    path = Path(folder) / f"lsup_x1_{factor}_{name}.spice"
    path.write_text(scaled_output(Path(extracted).read_text(), factor))
    return factor, name, pad_delays(path, CORNERS[name])


def output_sweep(args):
    with tempfile.TemporaryDirectory() as folder:
        jobs = [(args.extracted, factor, name, folder) for factor in args.output_n for name in CORNERS]
        with ProcessPoolExecutor(args.jobs) as pool:
            results = list(pool.map(output_point, jobs))
    print("| output NMOS, share of today's | corner | rising, ns | falling, ns | falling minus rising, ns |")
    print("|---|---|---|---|---|")
    for factor, name, (rise, fall) in results:
        print(f"| {factor:g} | {name} | {rise:.2f} | {fall:.2f} | {fall - rise:+.2f} |")


if __name__ == "__main__":
    main()
