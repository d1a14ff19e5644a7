import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "padring/models/sg13g2_IOPadAnalog.v"
BENCH = ROOT / "tests/cases/pad_loopback_tb.sv"


def verilator():
    path = shutil.which("verilator")
    assert path, "verilator is not on PATH"
    return path


def kit_model():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_io/verilog/sg13g2_io.v")
    assert path.is_file(), f"{path} is missing"
    return path


def analog_pad(text):
    match = re.search(r"module sg13g2_IOPadAnalog\s*\(([^)]*)\);(.*?)endmodule", text, re.S)
    assert match, "no module sg13g2_IOPadAnalog"
    ports = [name.strip() for name in match.group(1).split(",")]
    directions = re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;", match.group(2), re.M)
    return ports, directions


def build(model, folder, *options):
    command = [verilator(), "--binary", "--timing", "-j", "2", "--top", "pad_loopback_tb",
               "-Mdir", str(folder), *options, str(BENCH), str(model)]
    return subprocess.run(command, capture_output=True, text=True)


def run(folder):
    result = subprocess.run([str(folder / "Vpad_loopback_tb")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line for line in result.stdout.splitlines() if line.startswith(("step ", "BENCH"))]


def test_model_has_the_kit_ports_and_one_way_directions():
    ports, directions = analog_pad(kit_model().read_text())
    assert ports == ["iovdd", "iovss", "vdd", "vss", "pad", "padres"]
    assert directions == [("inout", port) for port in ports]
    # pad is an input and padres an output, so the chip's input ports can drive pad without ASSIGNIN
    one_way = [("inout", port) for port in ports[:4]] + [("input", "pad"), ("output", "padres")]
    assert analog_pad(MODEL.read_text()) == (ports, one_way)


def test_model_lints_clean():
    result = subprocess.run([verilator(), "--lint-only", "-Wall", str(MODEL)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stdout + result.stderr


def test_padres_follows_pad_through_the_model(tmp_path):
    result = build(MODEL, tmp_path / "model")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stdout + result.stderr
    assert run(tmp_path / "model") == [
        "step 0 pad 0 padres 0",
        "step 1 pad 1 padres 1",
        "step 2 pad 0 padres 0",
        "step 3 pad 1 padres 1",
        "BENCH PASS",
    ]


def test_kit_model_is_refused_as_circular_logic(tmp_path):
    kit = kit_model()
    lines = kit.read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("module sg13g2_IOPadAnalog"))
    loop = next(number for number in range(start, len(lines)) if "assign pad = padres;" in lines[number]) + 1

    # verilator stops on the pair of assigns as circular logic, and the SPECIFYIGN warnings that 5.046 adds for the
    # kit's specify blocks are set aside
    result = build(kit, tmp_path / "kit")
    output = result.stdout + result.stderr
    assert result.returncode != 0
    warnings = re.findall(r"^%Warning-(\w+): ([^:\n]+):(\d+):\d+: (.*)$", output, re.M)
    loops = [(kind, path, line, message) for kind, path, line, message in warnings if kind != "SPECIFYIGN"]
    assert [kind for kind, _, _, _ in loops] == ["UNOPTFLAT", "UNOPTFLAT"]
    assert all("Circular combinational logic" in message for _, _, _, message in loops)
    assert (str(kit), str(loop)) in [(path, line) for _, path, line, _ in loops]
    assert re.search(rf"^%Error: Exiting due to {len(warnings)} warning\(s\)$", output, re.M)


def test_kit_model_loses_the_value(tmp_path):
    # built as sign-off builds a bench, with warnings not fatal, padres stays at 0 while the board drives pad high
    result = build(kit_model(), tmp_path / "kit", "-Wno-fatal")
    assert result.returncode == 0, result.stdout + result.stderr
    assert run(tmp_path / "kit") == [
        "step 0 pad 0 padres 0",
        "step 1 pad 1 padres 0",
        "step 2 pad 0 padres 0",
        "step 3 pad 1 padres 0",
        "BENCH FAIL 2 of 4 steps lost",
    ]
