import os
import re
import resource
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .kit import kit_file
from .printed import printed_values

MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

# ngspice exits 0 after a failed meas or a missing osdi library or include, and a floating node's singular
# matrix still ends in a printed result after gmin stepping, so the log is searched as well
FAILURE = re.compile(r"^\s*(error|fatal)|\b(error|fatal)\b|singular matrix", re.I)
THREADS = re.compile(r"set\s+num_threads\s*=\s*1")


class SpiceError(Exception):
    pass


@dataclass
class Result:
    values: dict
    output: str
    seconds: float


def model_lines(lv, hv=None, temp=None, vdd=None, vddio=None, others=("res_typ", "cap_typ"), error=SpiceError):
    """The kit's .lib lines for a deck: the lv and hv MOS sections apart (hv takes lv's unless given), the
    other sections in order (res_typ, cap_typ, dio_tt and the like), then the temperature and supply params
    where given."""
    root = kit_file(MODELS, error)
    lines = [f".lib {root}/cornerMOSlv.lib {lv}", f".lib {root}/cornerMOShv.lib {hv or lv}"]
    lines += [f".lib {root}/corner{section.split('_')[0].upper()}.lib {section}" for section in others]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    params = [f"{name}={value:g}" for name, value in (("vdd", vdd), ("vddio", vddio)) if value is not None]
    if params:
        lines.append(f".param {' '.join(params)}")
    return lines


def check_threads(deck, where, error=SpiceError):
    """Refuse a deck whose .control section does not begin with set num_threads=1, or sets it again."""
    inside, commands = False, []
    for line in deck.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and word and not word.startswith("*"):
            commands.append(word)
    settings = [command for command in commands if "num_threads" in command]
    if not commands or not THREADS.fullmatch(commands[0]) or len(settings) != 1:
        raise error(f"{where}: the deck does not set num_threads=1 first in its .control section")


TRANSIENT_OP = "Transient op started"


def check_solved(output, where, error=SpiceError):
    """An operating point that ngspice reached only through its transient op is the state after a few
    microseconds of settling, not a DC solution, so it fails."""
    if TRANSIENT_OP in output:
        raise error(f"{where}: Newton found no operating point, and ngspice fell back to its transient op")


def failure(output):
    """The first line of ngspice's output that reports a failure, or None."""
    return next((line.strip() for line in output.splitlines() if FAILURE.search(line)), None)


def run(deck, expected=(), where=None, error=SpiceError, folder=None, name="deck.sp", shown=None):
    """Run one deck with ngspice in a folder of its own and read the values that it must print.

    Without a folder the run takes a temporary one and removes it. The log is written beside the deck, and
    error is the caller's exception class.
    """
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="talshift_") as fresh:
            return run(deck, expected, where, error, fresh, name, shown)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    where = where or f"deck {path}"
    check_threads(deck, where, error)

    # under signoff SPICE_USERINIT_DIR names its own init file, which a local .spiceinit would override
    if not os.environ.get("SPICE_USERINIT_DIR"):
        spiceinit = kit_file(SPICEINIT, error)
        if not spiceinit.is_file():
            raise error(f"{where}: {spiceinit} does not exist")
        shutil.copy(spiceinit, folder)
    path.write_text(deck)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"PDK": "ihp-sg13g2"})
    except FileNotFoundError:
        raise error(f"{where}: ngspice is not on the PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = done.stdout + done.stderr
    path.with_suffix(".log").write_text(output)

    line = failure(output)
    if done.returncode or line:
        raise error(f"{where}: ngspice failed (exit {done.returncode}){': ' + line if line else ''}")
    values = printed_values(done.stdout, list(expected), where, error, shown)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return Result(values, output, seconds)
