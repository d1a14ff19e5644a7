import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from talshift.cells import CELLS
from talshift.layers import Layers
from talshift.render import render_filler, render_passive
from talshift.rules import Rules
from talshift.template import derive, read_io_lef
from talshift.tracks import TrackError, broken_tracks, unported_tracks

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/cases"))

from feed_cases import write_case  # noqa: E402


@pytest.fixture(scope="module")
def template():
    return derive(Rules(), read_io_lef())


def filler_with_cuts(path, template, cuts):
    """The filler with a notch (layer, x, width in um) cut across the full height of each named layer."""
    cell = render_filler(template)
    layers = Layers()
    for layer, x, width in cuts:
        index = cell.layout.find_layer(*layers[layer])
        kept = db.Region(cell.top.shapes(index)) - db.Region(
            db.DBox(x, 0, x + width, template.height).to_itype(cell.layout.dbu))
        cell.top.shapes(index).clear()
        cell.top.shapes(index).insert(kept)
    cell.write(path)
    return path


def test_intact_filler(tmp_path, template):
    assert broken_tracks(filler_with_cuts(tmp_path / "f.gds", template, []), "pitch_filler", template) == []


def test_five_nm_notch(tmp_path, template):
    gds = filler_with_cuts(tmp_path / "f.gds", template, [("Metal3.drawing", 40.0, 0.005)])
    broken = broken_tracks(gds, "pitch_filler", template)
    assert len(broken) == 1
    assert broken[0].startswith("POC on Metal3") and "x 40.000 to 40.005" in broken[0]


def test_short_of_the_slice_edge(tmp_path, template):
    gds = filler_with_cuts(tmp_path / "f.gds", template, [("Metal1.drawing", template.width - 0.005, 0.005)])
    assert len(broken_tracks(gds, "pitch_filler", template)) == 3


@pytest.mark.parametrize("cuts", [
    [("Metal4.drawing", 10.0, 1.0), ("Metal3.drawing", 20.0, 1.0)],
    [("Metal3.drawing", 20.0, 1.0), ("Metal4.drawing", 10.0, 1.0)],
])
def test_counts_every_broken_track(tmp_path, template, cuts):
    assert len(broken_tracks(filler_with_cuts(tmp_path / "f.gds", template, cuts), "pitch_filler", template)) == 4


def test_missing_layout(tmp_path, template):
    with pytest.raises(TrackError, match="not found"):
        broken_tracks(tmp_path / "none.gds", "pitch_filler", template)


def test_garbled_layout(tmp_path, template):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")
    with pytest.raises(TrackError, match="cannot be read"):
        broken_tracks(gds, "pitch_filler", template)


def test_wrong_cell(tmp_path, template):
    with pytest.raises(TrackError, match="no cell"):
        broken_tracks(filler_with_cuts(tmp_path / "f.gds", template, []), "lsup_x1", template)


def test_script_prints_the_count_and_fails_without_layout(tmp_path, template):
    gds = filler_with_cuts(tmp_path / "f.gds", template, [("Metal4.drawing", 10.0, 1.0)])
    environment = {"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin", "PDK_ROOT": os.environ["PDK_ROOT"],
                   "SIGNOFF_NETLIST": str(ROOT / "cells/pitch_filler.spice")}
    done = subprocess.run([sys.executable, "benches/tracks.py", str(gds), "pitch_filler"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.strip() == "broken_tracks = 3"
    assert done.stderr.count("broken track of pitch_filler") == 3
    done = subprocess.run([sys.executable, "benches/tracks.py", str(tmp_path / "none.gds"), "pitch_filler"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "broken_tracks" not in done.stdout


def test_every_track_net_is_a_port():
    assert unported_tracks(ROOT / "cells/pitch_filler.spice", "pitch_filler") == []


def test_track_net_missing_from_ports(tmp_path):
    netlist = tmp_path / "cut.spice"
    netlist.write_text(".subckt pitch_filler IOVDD VDD\n.ends\n.subckt poc_feed IOVDD VDD\n+ VSS\n.ends\n")
    assert unported_tracks(netlist, "pitch_filler") == ["VSS"]
    assert unported_tracks(netlist, "poc_feed") == ["POC"]


def test_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A\n.ends\n")
    with pytest.raises(TrackError, match="no .subckt pitch_filler"):
        unported_tracks(netlist, "pitch_filler")
    with pytest.raises(TrackError, match="not found"):
        unported_tracks(tmp_path / "none.spice", "pitch_filler")


def test_iovdd_strap_may_give_way_inside_the_slice(tmp_path, template):
    gds = filler_with_cuts(tmp_path / "f.gds", template, [("Metal1.drawing", 40.0, 1.0)])
    broken = broken_tracks(gds, "pitch_filler", template)
    assert len(broken) == 2
    assert not any(line.startswith("IOVDD strap") for line in broken)


@pytest.mark.parametrize("x, count", [(0.995, 3), (1.0, 2)])
def test_iovdd_strap_must_reach_its_via_stack(tmp_path, template, x, count):
    gds = filler_with_cuts(tmp_path / "f.gds", template, [("Metal1.drawing", x, 0.5)])
    assert len(broken_tracks(gds, "pitch_filler", template)) == count


@pytest.mark.parametrize("frame", ["taps", "site"])
def test_intact_tap_slice_and_spacer(tmp_path, template, frame):
    cell = render_passive(template, "slice", frame)
    cell.write(tmp_path / "slice.gds")
    assert broken_tracks(tmp_path / "slice.gds", "slice", template) == []


def test_spacer_with_a_cut_strap(tmp_path, template):
    cell = render_passive(template, "slice", "site")
    index = cell.layer("Metal1.drawing")
    kept = db.Region(cell.top.shapes(index)) - db.Region(db.DBox(0.4, 0, 0.45, template.height).to_itype(0.001))
    cell.top.shapes(index).clear()
    cell.top.shapes(index).insert(kept)
    cell.write(tmp_path / "slice.gds")
    assert broken_tracks(tmp_path / "slice.gds", "slice", template)


def test_slice_without_a_boundary_fails(tmp_path, template):
    cell = render_filler(template)
    cell.top.shapes(cell.layer("prBoundary.boundary")).clear()
    cell.write(tmp_path / "f.gds")
    with pytest.raises(TrackError, match="has no prBoundary"):
        broken_tracks(tmp_path / "f.gds", "pitch_filler", template)


# feeds

FEEDS = ["iovdd_feed", "poc_feed"]


def feed_case(tmp_path, template, feed, variant, shift=0.0):
    return broken_tracks(write_case(tmp_path / f"{feed}.gds", template, feed, variant, shift), feed, template,
                         feed=CELLS[feed].feed)


@pytest.mark.parametrize("feed", FEEDS)
def test_intact_feed(tmp_path, template, feed):
    assert feed_case(tmp_path, template, feed, "intact") == []


@pytest.mark.parametrize("feed", FEEDS)
@pytest.mark.parametrize("variant", ["no_vias", "no_via2"])
def test_feed_without_its_vias(tmp_path, template, feed, variant):
    broken = feed_case(tmp_path, template, feed, variant)
    net = CELLS[feed].feed[0]
    assert len(broken) == 1
    assert broken[0].startswith(f"{net} feed: stub at x") and "not joined to the" in broken[0]


def test_labels_join_nothing(tmp_path, template):
    # the stub and the track both carry the label IOVDD, and still count as apart without their vias
    gds = write_case(tmp_path / "f.gds", template, "iovdd_feed", "no_vias")
    assert broken_tracks(gds, "iovdd_feed", template) == []
    assert len(broken_tracks(gds, "iovdd_feed", template, feed=("IOVDD", "pad"))) == 1


@pytest.mark.parametrize("feed", FEEDS)
@pytest.mark.parametrize("shift, count", [(-0.005, 1), (0.005, 1), (-30.0, 1)])
def test_feed_stub_outside_the_pad_pin(tmp_path, template, feed, shift, count):
    broken = feed_case(tmp_path, template, feed, "stub_shifted", shift)
    assert len(broken) == count
    assert f"is not inside the pad pin {CELLS[feed].feed[1]}" in broken[0]


@pytest.mark.parametrize("feed", FEEDS)
def test_feed_stub_on_the_pad_pin_edges(tmp_path, template, feed):
    assert feed_case(tmp_path, template, feed, "stub_shifted", 0.0) == []


@pytest.mark.parametrize("feed", FEEDS)
def test_feed_without_a_stub(tmp_path, template, feed):
    broken = feed_case(tmp_path, template, feed, "no_stub")
    assert broken == [f"{CELLS[feed].feed[0]} feed: no Metal2 pin {CELLS[feed].feed[0]} at the pad edge"]


def test_filler_is_no_feed(tmp_path, template):
    gds = filler_with_cuts(tmp_path / "f.gds", template, [])
    assert broken_tracks(gds, "pitch_filler", template, feed=("POC", "padres")) == [
        "POC feed: no Metal2 pin POC at the pad edge"]


def test_feed_to_an_unknown_pad_pin_or_track(tmp_path, template):
    gds = write_case(tmp_path / "f.gds", template, "poc_feed", "intact")
    with pytest.raises(TrackError, match="has no pin iovdd"):
        broken_tracks(gds, "poc_feed", template, feed=("POC", "iovdd"))
    with pytest.raises(TrackError, match="SUPPLY is not a track"):
        broken_tracks(gds, "poc_feed", template, feed=("SUPPLY", "padres"))


def test_feed_without_layout(tmp_path, template):
    with pytest.raises(TrackError, match="not found"):
        broken_tracks(tmp_path / "none.gds", "iovdd_feed", template, feed=CELLS["iovdd_feed"].feed)


@pytest.mark.parametrize("feed", FEEDS)
def test_script_checks_the_feed_by_its_record(tmp_path, template, feed):
    gds = write_case(tmp_path / f"{feed}.gds", template, feed, "no_vias")
    environment = {"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin", "PDK_ROOT": os.environ["PDK_ROOT"],
                   "SIGNOFF_NETLIST": str(ROOT / f"cells/{feed}.spice")}
    done = subprocess.run([sys.executable, "benches/tracks.py", str(gds), feed], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "broken_tracks = 1"
    assert f"broken track of {feed}: {CELLS[feed].feed[0]} feed: stub at" in done.stderr


@pytest.fixture(scope="module")
def passive_array(tmp_path_factory, template):
    """abut_passive drawn from the passive slices in a folder of its own, the hub arrays left out."""
    from talshift.abutment import arrays
    from talshift.array import render_array
    folder = tmp_path_factory.mktemp("arrays")
    for name in ("pitch_filler", "tap_slice", "spacer", "iovdd_feed", "poc_feed"):
        render_passive(template, name, CELLS[name].frame).write(folder / f"{name}.gds")
    layout, _, _, _ = render_array("abut_passive", arrays()["abut_passive"], folder)
    layout.write(str(folder / "abut_passive.gds"))
    return folder


def test_array_bench_fails_naming_every_missing_array(passive_array):
    from talshift.abutment import arrays
    environment = {"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin", "PDK_ROOT": os.environ["PDK_ROOT"],
                   "SIGNOFF_NETLIST": str(ROOT / "cells/pitch_filler.spice")}
    done = subprocess.run([sys.executable, "benches/tracks.py", "--arrays", str(passive_array)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "broken_tracks" not in done.stdout
    hubs = [name for name in arrays() if name != "abut_passive"]
    assert f"no layout in {passive_array} of the arrays {', '.join(hubs)}" in done.stderr


def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("tracks_bench", ROOT / "benches/tracks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("ports, broken", [("IOVDD VDD VSS", 0), ("IOVDD VDD", 1), (None, None)])
def test_array_bench_reads_the_ports_of_every_array_in_the_netlist(passive_array, tmp_path, monkeypatch, capsys,
                                                                   ports, broken):
    from talshift.abutment import arrays
    bench = bench_module()
    monkeypatch.setattr(bench, "arrays", lambda: {"abut_passive": arrays()["abut_passive"]})
    extracted = tmp_path / "extracted.spice"
    # the netlist of the cells that the bench names; an array missing from it fails the bench
    text = ".subckt abut_iso_hi_x1 IOVDD VDD VSS\n.ends\n"
    if ports is not None:
        text += f".subckt abut_passive {ports}\n.ends\n"
    extracted.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted))
    if ports is None:
        with pytest.raises(SystemExit, match="has no .subckt abut_passive"):
            bench.main(["--arrays", str(passive_array)])
        return
    bench.main(["--arrays", str(passive_array)])
    out, err = capsys.readouterr()
    assert out.strip() == f"broken_tracks = {broken}"
    assert ("VSS is no port of" in err) == bool(broken)
    assert "abut_passive: " in err
