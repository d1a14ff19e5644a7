import math
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import flip
from .cells import CELLS
from .characterise import Corner, corner_header
from .operating import HV_GATE_LIMIT, LV_LIMIT
from .printed import printed_values

ROOT = Path(__file__).resolve().parents[1]

SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
TEMPERATURES = (-40, 27, 125)
BEYOND_TEMPERATURES = (-55, 150, 175)
# (VDD, IOVDD) in V: the weakest pull-down against the strongest load, then the reverse
SUPPLIES = ((1.08, 3.6), (1.32, 3.0))
LOWEST_TEMP = -40
LOWEST_SUPPLIES = SUPPLIES[0]
MISMATCH = {"lv": "mos_ss_mismatch", "hv": "mos_sf_mismatch"}
SAMPLES = 100
FIRST_SEED = 1
STRESS_TEMPERATURES = (-40, 125)
STRESS_SUPPLIES = (1.32, 3.6)
STRESS_VALUES = ("lv_worst_v", "hv_gate_worst_v")
EXPECTED = flip.LEVELS + flip.EDGE_LEVELS


class SweepError(Exception):
    pass


def cells():
    """The lsup cells: shifters whose Y is the pad pin."""
    return [cell for cell, record in CELLS.items() if record.family == "shifter" and record.pad_pin == "Y"]


@dataclass(frozen=True)
class Point:
    cell: str
    lv: str
    hv: str
    temp: float
    vdd: float
    vddio: float
    seed: int = None

    @property
    def bench(self):
        """The point as the flip bench's POINTS give one."""
        return {"lv": self.lv, "hv": self.hv, "temp": self.temp, "vdd": self.vdd, "vddio": self.vddio}

    @property
    def supplies(self):
        return self.vdd, self.vddio

    @property
    def name(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        sections = f"{self.lv.removeprefix('mos_')}_{self.hv.removeprefix('mos_')}"
        text = f"{sections}_{temp}C_{volts(self.vdd)}_{volts(self.vddio)}"
        return text if self.seed is None else f"{text}_seed{self.seed}"

    @property
    def label(self):
        text = f"{self.cell} lv {self.lv}, hv {self.hv}, {self.temp:g} C, VDD {self.vdd:g} V, IOVDD {self.vddio:g} V"
        return text if self.seed is None else f"{text}, seed {self.seed}"


def volts(value):
    return f"{value:g}V".replace(".", "p")


# points of one cell

def rated_points(cell):
    return [Point(cell, lv, hv, temp, vdd, vddio) for vdd, vddio in SUPPLIES for lv in SECTIONS for hv in SECTIONS
            for temp in TEMPERATURES]


def beyond_points(cell):
    return [Point(cell, lv, hv, temp, vdd, vddio) for vdd, vddio in SUPPLIES for lv in SECTIONS for hv in SECTIONS
            for temp in BEYOND_TEMPERATURES]


def lowest_points(cell):
    return [Point(cell, lv, hv, LOWEST_TEMP, *LOWEST_SUPPLIES) for lv in SECTIONS for hv in SECTIONS]


def mismatch_points(cell, samples=SAMPLES):
    point = flip.CONTENTION
    return [Point(cell, MISMATCH["lv"], MISMATCH["hv"], point["temp"], point["vdd"], point["vddio"], seed)
            for seed in range(FIRST_SEED, FIRST_SEED + samples)]


def stress_points(cell):
    return [Point(cell, "mos_tt", "mos_tt", temp, *STRESS_SUPPLIES) for temp in STRESS_TEMPERATURES]


def classify(levels, vddio, vdd):
    """The flip bench's misses, with a latch that starts high counted as a miss and not as a bench error.

    Below its working VDD the input inverter turns neither pull-down on at the start, so the latch settles
    either way and the cell holds no state. The flip bench refuses such a run, which would end the whole sweep
    at the first low bisection step of a slow pairing.
    """
    if not flip.started_low(levels, vddio):
        return [f"Y started at {levels['y_start']:.3f} V with A low"]
    return flip.classify(levels, vddio, vdd)


# runs, each in a worker

def simulate(point, netlist, folder):
    """One flip deck at the point: its levels and ngspice's CPU seconds."""
    try:
        result = flip.measure(netlist, point.bench, point.vdd, point.cell, seed=point.seed, folder=folder,
                              expected=EXPECTED)
    except flip.FlipError as error:
        raise SweepError(f"{point.label}: {error}") from None
    return {"levels": result.values, "seconds": result.seconds}


def bisect(point, netlist, folder):
    """The lowest VDD that flips at the point's sections, temperature and IOVDD, by the flip bench's bisection
    from the point's VDD down. Every step runs in a folder of its own."""
    steps = []

    def flips_at(vdd):
        try:
            result = flip.measure(netlist, point.bench, vdd, point.cell, folder=Path(folder) / f"vdd_{vdd:.6f}",
                                  expected=EXPECTED)
            misses = classify(result.values, point.vddio, vdd)
        except flip.FlipError as error:
            raise SweepError(f"{point.label}, bisection step at VDD {vdd:.4f} V: {error}") from None
        steps.append({"vdd": vdd, "flips": not misses, "seconds": result.seconds})
        return not misses

    lowest = flip.bisect(flips_at, point.vdd)
    return {"lowest_vdd": lowest, "steps": steps, "seconds": sum(step["seconds"] for step in steps)}


def stress(point, netlist, folder):
    """The stress bench at the point's temperature and supplies, with the tt sections, as sign-off runs it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = Corner(point.name, point.lv.removeprefix("mos_"), point.vdd, point.temp, point.vddio)
    header = folder / "header.spice"
    header.write_text(corner_header(corner, SweepError) + "\n")
    environment = os.environ | {
        "PYTHONPATH": str(ROOT), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(Path(netlist).resolve()),
        "SIGNOFF_DIR": str(folder.resolve()), "SIGNOFF_VDD": f"{point.vdd:g}", "SIGNOFF_VDDIO": f"{point.vddio:g}"}

    # the bench runs ngspice below a Python of its own, so its CPU time is taken for the whole process tree
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run([sys.executable, str(ROOT / "benches/stress.py"), point.cell], cwd=ROOT,
                          capture_output=True, text=True, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "stress.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        reason = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise SweepError(f"{point.label}: the stress bench failed (exit {done.returncode}): {reason}")
    values = printed_values(done.stdout, list(STRESS_VALUES), f"stress bench at {point.label}", SweepError)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return {"values": values, "seconds": seconds}


@dataclass(frozen=True)
class Task:
    kind: str
    point: Point
    netlist: str
    folder: str


RUNNERS = {"rated": simulate, "beyond": simulate, "mismatch": simulate, "lowest": bisect, "stress": stress}


def tasks_for(cell, netlist, folder, samples=SAMPLES):
    """Every task of one cell's study, each with a run folder of its own under folder/CELL/KIND/POINT."""
    points = {"lowest": lowest_points(cell), "stress": stress_points(cell), "rated": rated_points(cell),
              "beyond": beyond_points(cell), "mismatch": mismatch_points(cell, samples)}
    return [Task(kind, point, str(netlist), str(Path(folder) / cell / kind / point.name))
            for kind, found in points.items() for point in found]


def execute(tasks, executor=None, jobs=2):
    """Run the tasks on any concurrent.futures.Executor, or on a pool of jobs local processes; a dask
    distributed Client serves as well, since only submit and result are used. The results come back in the
    order of the tasks, and the first failed run fails the whole call.

    A threaded executor must give each worker process one thread, because the CPU seconds of a run are taken
    from the process's children and would take in a neighbour's run."""
    if not tasks:
        raise SweepError("the sweep has no task")
    own = executor is None
    if own:
        executor = ProcessPoolExecutor(jobs)
    futures = [executor.submit(RUNNERS[task.kind], task.point, task.netlist, task.folder) for task in tasks]
    try:
        return [(task, future.result()) for task, future in zip(tasks, futures)]
    except BaseException:
        for future in futures:
            future.cancel()
        raise
    finally:
        if own:
            executor.shutdown(cancel_futures=True)


def study(cell_names, netlists, folder, executor=None, jobs=2, samples=SAMPLES):
    """Every cell's corner study, the runs of all cells on one executor. Each cell's folder is emptied first, so
    no log of an earlier sweep stays beside the new ones."""
    if not cell_names:
        raise SweepError("no cell to sweep")
    tasks = []
    for cell in cell_names:
        netlist = Path(netlists[cell])
        if not netlist.is_file():
            raise SweepError(f"{cell}: netlist not found: {netlist}")
        shutil.rmtree(Path(folder) / cell, ignore_errors=True)
        tasks += tasks_for(cell, netlist, folder, samples)

    # a bisection takes BISECTION_STEPS + 1 runs in a row, so those go first and the pool stays full
    order = {"lowest": 0, "stress": 1, "rated": 2, "beyond": 3, "mismatch": 4}
    tasks.sort(key=lambda task: order[task.kind])
    outcomes = execute(tasks, executor, jobs)
    return {cell: summarise(cell, [(task, result) for task, result in outcomes if task.point.cell == cell], samples)
            for cell in cell_names}


# reduction

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"{what} is {value!r}, not a number")
    return float(value)


def _seconds(result, what):
    seconds = _number(result.get("seconds") if isinstance(result, dict) else None, f"{what}: the CPU time")
    if seconds < 0:
        raise SweepError(f"{what}: the CPU time is {seconds} s")
    return seconds


def by_point(points, outcomes, kind):
    """The result of each expected point of one kind; a missing, repeated or unexpected point fails."""
    if not points:
        raise SweepError(f"no {kind} point to judge")
    found = {}
    for task, result in outcomes:
        if task.kind != kind:
            continue
        if task.point in found:
            raise SweepError(f"{task.point.label}: two {kind} results")
        found[task.point] = result
    unexpected = [point for point in found if point not in points]
    if unexpected:
        raise SweepError(f"{unexpected[0].label}: a {kind} result for a point outside the sweep")
    missing = [point for point in points if point not in found]
    if missing:
        raise SweepError(f"{missing[0].label}: no {kind} result ({len(missing)} of {len(points)} missing)")
    return {point: found[point] for point in points}


def verdicts(points, outcomes, kind):
    """Each point's misses by the flip bench's criterion, in the order of points."""
    judged = {}
    for point, result in by_point(points, outcomes, kind).items():
        levels = result.get("levels") if isinstance(result, dict) else None
        if not isinstance(levels, dict):
            raise SweepError(f"{point.label}: the result has no levels")
        for name in flip.LEVELS:
            _number(levels.get(name), f"{point.label}: {name}")
        _seconds(result, point.label)
        judged[point] = classify(levels, point.vddio, point.vdd)
    return judged


def share(judged):
    """The share of the points that flip."""
    if not judged:
        raise SweepError("no point to take a share of")
    return sum(1 for misses in judged.values() if not misses) / len(judged)


def misses(judged):
    return [(point, found) for point, found in judged.items() if found]


def by_supplies(judged):
    """The points grouped by supply setting, in the order of SUPPLIES."""
    groups = {supplies: {} for supplies in SUPPLIES}
    for point, found in judged.items():
        if point.supplies not in groups:
            raise SweepError(f"{point.label}: no supply setting of the sweep")
        groups[point.supplies][point] = found
    return groups


def lowest_vdds(points, outcomes):
    """The lowest VDD that flips at each pairing, None where the pairing misses at its top VDD."""
    found = {}
    for point, result in by_point(points, outcomes, "lowest").items():
        value = result.get("lowest_vdd", "absent") if isinstance(result, dict) else "absent"
        steps = result.get("steps") if isinstance(result, dict) else None
        if not isinstance(steps, list):
            raise SweepError(f"{point.label}: the bisection has no steps")
        _seconds(result, point.label)
        if value is None:
            if len(steps) != 1:
                raise SweepError(f"{point.label}: no lowest VDD after {len(steps)} steps")
        else:
            value = _number(value, f"{point.label}: the lowest VDD")
            if not flip.VDD_FLOOR <= value <= point.vdd:
                raise SweepError(f"{point.label}: the lowest VDD {value:g} V is outside {flip.VDD_FLOOR:g} V to "
                                 f"{point.vdd:g} V")
            if len(steps) != flip.BISECTION_STEPS + 1:
                raise SweepError(f"{point.label}: the bisection took {len(steps)} steps, not "
                                 f"{flip.BISECTION_STEPS + 1}")
        found[(point.lv, point.hv)] = value
    return found


def highest(lowest):
    """The pairing with the least margin: the highest lowest VDD, and any pairing that misses at its top VDD
    before that."""
    if not lowest:
        raise SweepError("no pairing to compare")
    return max(lowest.items(), key=lambda item: (item[1] is None, item[1] or 0.0))


def stress_figures(points, outcomes):
    found = {}
    for point, result in by_point(points, outcomes, "stress").items():
        values = result.get("values") if isinstance(result, dict) else None
        if not isinstance(values, dict):
            raise SweepError(f"{point.label}: the stress result has no values")
        _seconds(result, point.label)
        found[point] = {name: _number(values.get(name), f"{point.label}: {name}") for name in STRESS_VALUES}
    return found


@dataclass
class Summary:
    cell: str
    rated: dict
    beyond: dict
    lowest: dict
    mismatch: dict
    stress: dict
    seconds: float

    def fraction(self, supplies):
        return share(by_supplies(self.rated)[supplies])


def summarise(cell, outcomes, samples=SAMPLES):
    """One cell's study from its results: every expected point must have exactly one well-formed result."""
    if not outcomes:
        raise SweepError(f"{cell}: the sweep has no result")
    seconds = 0.0
    for task, result in outcomes:
        if task.point.cell != cell:
            raise SweepError(f"{task.point.label}: a result of another cell than {cell}")
        seconds += _seconds(result, task.point.label)
    return Summary(cell, verdicts(rated_points(cell), outcomes, "rated"),
                   verdicts(beyond_points(cell), outcomes, "beyond"), lowest_vdds(lowest_points(cell), outcomes),
                   verdicts(mismatch_points(cell, samples), outcomes, "mismatch"),
                   stress_figures(stress_points(cell), outcomes), seconds)


# report

def _setting(supplies):
    return f"VDD {supplies[0]:g} V, IOVDD {supplies[1]:g} V"


def _listed(values):
    """The values as a sentence names them: -55, 150 and 175."""
    names = [f"{value:g}" for value in values]
    return " and ".join(filter(None, (", ".join(names[:-1]), names[-1])))


def _miss_lines(found):
    return [f"- {point.label}: {'; '.join(reasons)}" for point, reasons in found]


def report(summary, command, netlist):
    """The text of doc/reports/sweep_CELL.txt."""
    cell = summary.cell
    lines = [f"generated by benches/sweep.py, run from the project root as: {command}",
             f"{cell} on {netlist}, each point judged by the flip bench's criterion (Y within 10% of each rail "
             f"within {flip.EDGE_NS} ns of each edge of A, IOVDD current back below {flip.QUIESCENT_A * 1e6:g} uA)",
             "",
             f"Rated points: {len(SECTIONS)} lv by {len(SECTIONS)} hv sections at "
             f"{', '.join(f'{temp:g}' for temp in TEMPERATURES)} C.",
             "",
             "| VDD (V) | IOVDD (V) | points | flip | share |",
             "|---|---|---|---|---|"]
    groups = by_supplies(summary.rated)
    for supplies, judged in groups.items():
        flipped = sum(1 for found in judged.values() if not found)
        lines.append(f"| {supplies[0]:g} | {supplies[1]:g} | {len(judged)} | {flipped} | {share(judged):.4g} |")
    found = misses(summary.rated)
    lines += ["", f"Misses at the rated points: {len(found) or 'none'}", *_miss_lines(found)]

    top = highest(summary.lowest)
    lines += ["", f"Lowest VDD that flips (V) at {LOWEST_TEMP:g} C and IOVDD {LOWEST_SUPPLIES[1]:g} V, bisected "
              f"from {LOWEST_SUPPLIES[0]:g} V in {flip.BISECTION_STEPS} steps (lv section by row, hv by column):",
              "", "| lv \\ hv | " + " | ".join(SECTIONS) + " |", "|---" * (len(SECTIONS) + 1) + "|"]
    for lv in SECTIONS:
        cells_text = [f"{summary.lowest[(lv, hv)]:.3f}" if summary.lowest[(lv, hv)] is not None
                      else f"no flip at {LOWEST_SUPPLIES[0]:g}" for hv in SECTIONS]
        lines.append(f"| {lv} | " + " | ".join(cells_text) + " |")
    value = f"{top[1]:.3f} V" if top[1] is not None else f"no flip at {LOWEST_SUPPLIES[0]:g} V"
    lines += ["", f"Least margin: lv {top[0][0]}, hv {top[0][1]} at {value}."]

    lines += ["", f"Beyond the rating: {_listed(BEYOND_TEMPERATURES)} C at every pairing. These points are reported "
              "and bind nothing.", "",
              "| VDD (V) | IOVDD (V) | points | flip | share |", "|---|---|---|---|---|"]
    for supplies, judged in by_supplies(summary.beyond).items():
        flipped = sum(1 for found in judged.values() if not found)
        lines.append(f"| {supplies[0]:g} | {supplies[1]:g} | {len(judged)} | {flipped} | {share(judged):.4g} |")
    found = misses(summary.beyond)
    lines += ["", f"Misses beyond the rating: {len(found) or 'none'}", *_miss_lines(found)]

    lines += ["", f"Stress bench, tt sections, {_setting(STRESS_SUPPLIES)}. IOVDD {STRESS_SUPPLIES[1]:g} V is "
              f"beyond the hv gate rating of {HV_GATE_LIMIT:g} V (Process Specification), so the hv figure is "
              "reported and not bound.", "",
              "| temperature (C) | lv worst (V) | lv rating (V) | hv gate worst (V) | hv gate rating (V) |",
              "|---|---|---|---|---|"]
    for point, values in summary.stress.items():
        lv_state = "within" if values["lv_worst_v"] <= LV_LIMIT else "over"
        lines.append(f"| {point.temp:g} | {values['lv_worst_v']:.3f} | {LV_LIMIT:g} ({lv_state}) | "
                     f"{values['hv_gate_worst_v']:.3f} | {HV_GATE_LIMIT:g} (beyond, not bound) |")

    seeds = [point.seed for point in summary.mismatch]
    contention = flip.CONTENTION
    found = misses(summary.mismatch)
    lines += ["", f"Mismatch at the contention point (lv {MISMATCH['lv']}, hv {MISMATCH['hv']}, "
              f"{contention['temp']:g} C, {_setting((contention['vdd'], contention['vddio']))}), "
              f"{len(seeds)} samples with the seeds {min(seeds)} to {max(seeds)}: share that flips "
              f"{share(summary.mismatch):.4g}. The share is a score and not a limit."]
    if found:
        lines += ["", "Mismatch misses:", *_miss_lines(found)]
    lines += ["", f"CPU time of this cell's runs: {summary.seconds / 60:.1f} core-minutes.", ""]
    return "\n".join(lines)


def flip_map(summary, out, command):
    """A panel per temperature, lv section by hv section, each square a flip or a miss; a row per supply
    setting."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import ListedColormap

    groups = by_supplies(summary.rated)
    names = [section.removeprefix("mos_") for section in SECTIONS]
    figure, panels = plt.subplots(len(SUPPLIES), len(TEMPERATURES), figsize=(7.6, 5.4), squeeze=False,
                                  layout="constrained")
    colours = ListedColormap(["#d73027", "#a6d96a"])
    for row, (supplies, judged) in enumerate(groups.items()):
        for column, temp in enumerate(TEMPERATURES):
            axes = panels[row][column]
            grid = [[0 if judged[Point(summary.cell, lv, hv, temp, *supplies)] else 1 for hv in SECTIONS]
                    for lv in SECTIONS]
            axes.imshow(grid, cmap=colours, vmin=0, vmax=1)
            for y, values in enumerate(grid):
                for x, flipped in enumerate(values):
                    axes.text(x, y, "flip" if flipped else "miss", ha="center", va="center", fontsize=6.5)
            axes.set_xticks(range(len(SECTIONS)), names, fontsize=8)
            axes.set_yticks(range(len(SECTIONS)), names, fontsize=8)
            axes.set_xticks([index + 0.5 for index in range(len(SECTIONS) - 1)], minor=True)
            axes.set_yticks([index + 0.5 for index in range(len(SECTIONS) - 1)], minor=True)
            axes.grid(which="minor", color="white", linewidth=1.5)
            axes.tick_params(which="minor", length=0)
            axes.set_title(f"{temp:g} C", fontsize=9)
            if row == len(SUPPLIES) - 1:
                axes.set_xlabel("hv section", fontsize=8)
            if column == 0:
                axes.set_ylabel(f"{_setting(supplies)}\nlv section", fontsize=8)
    figure.suptitle(f"{summary.cell} flip map", fontsize=10)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)

    # no software tag, so the same results give the same file
    figure.savefig(out, dpi=90, metadata={"Software": None,
                                         "Description": f"generated by benches/sweep.py, run as: {command}"})
    plt.close(figure)
