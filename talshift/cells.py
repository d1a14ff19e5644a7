import argparse
import re
from dataclasses import dataclass, field

from .floorplan import (After, Against, Block, Centred, Channel, DrainJoin, DrainToGate, Floorplan, GateJoin,
                        GateStrap, Jumper, Over, Pin, Row, Strap, TrackDrop)

RAILS = ["IOVDD", "VDD", "VSS"]
FAMILIES = ("shifter", "gate", "passive")


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    """A timing arc to Y from pin, with the other inputs held at a share of their rail."""
    pin: str
    sense: str
    held: tuple = ()

    @property
    def polarity(self):
        """positive or negative, as the decks and tables name the sense."""
        return self.sense.removesuffix("_unate")


def parse_function(text, pins):
    """A Liberty function of the pins as a tree: a pin, ("!", operand), or ("&" or "|", left, right), with !
    binding tightest and | loosest. Any other token fails."""
    tokens = re.findall(r"\w+|\S", text or "")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position == len(tokens):
            raise CellError(f"the function {text!r} ends early")
        position += 1
        return tokens[position - 1]

    def either():
        tree = both()
        while peek() == "|":
            take()
            tree = ("|", tree, both())
        return tree

    def both():
        tree = single()
        while peek() == "&":
            take()
            tree = ("&", tree, single())
        return tree

    def single():
        token = take()
        if token == "!":
            return ("!", single())
        if token == "(":
            tree = either()
            if take() != ")":
                raise CellError(f"the function {text!r} leaves a bracket open")
            return tree
        if token not in pins:
            raise CellError(f"{token} in the function {text!r} is not one of the inputs {', '.join(pins)}")
        return token

    tree = either()
    if position < len(tokens):
        raise CellError(f"the function {text!r} goes on after its end at {tokens[position]}")
    return tree


def _evaluate(tree, levels):
    if isinstance(tree, str):
        return bool(levels[tree])
    if tree[0] == "!":
        return not _evaluate(tree[1], levels)
    left, right = _evaluate(tree[1], levels), _evaluate(tree[2], levels)
    return (left and right) if tree[0] == "&" else (left or right)


def _verilog(tree, outer=None):
    if isinstance(tree, str):
        return tree
    if tree[0] == "!":
        return "~" + _verilog(tree[1], "!")
    text = f"{_verilog(tree[1], tree[0])} {tree[0]} {_verilog(tree[2], tree[0])}"
    return text if outer in (None, tree[0]) else f"({text})"


@dataclass
class Cell:
    family: str
    signals: dict
    pad_pin: str = None
    iovdd_pins: list = field(default_factory=list)
    function: str = None
    arcs: tuple = ()
    kit: str = None
    kit_pins: dict = field(default_factory=dict)
    floorplan: Floorplan = None
    frame: str = None
    poc_holds: float = None
    feed: tuple = None
    poc: bool = False
    detector: tuple = ()
    vdd_off_holds: float = None

    @property
    def ports(self):
        return list(self.signals) + RAILS + (["POC"] if self.poc else [])

    @property
    def directions(self):
        return dict(self.signals, IOVDD="INOUT", VDD="INOUT", VSS="INOUT", **({"POC": "INPUT"} if self.poc else {}))

    @property
    def poc_low(self):
        """The tie of POC to 0 V for nodes(), empty where the cell has no POC pin."""
        return {"POC": "0"} if self.poc else {}

    @property
    def edges(self):
        """The edge that each signal pin leaves by."""
        return {pin: "pad" if pin == self.pad_pin else "core" for pin in self.signals}

    @property
    def inputs(self):
        return [pin for pin, direction in self.signals.items() if direction == "INPUT"]

    @property
    def verilog(self):
        """The function as a Verilog expression."""
        return _verilog(parse_function(self.function, self.inputs))

    def evaluate(self, levels):
        """The level of Y, true for high, with each input at the level given."""
        if sorted(levels) != sorted(self.inputs):
            raise CellError(f"the function {self.function!r} takes {', '.join(self.inputs)}, not "
                            f"{', '.join(levels) or 'nothing'}")
        return _evaluate(parse_function(self.function, self.inputs), levels)

    def holding(self, pin, vdd):
        """Deck sources for the inputs that the arc from pin holds, each at its share of VDD."""
        arc = next((arc for arc in self.arcs if arc.pin == pin), None)
        if arc is None:
            raise CellError(f"the cell has no arc from {pin}")
        return [f"v{other.lower()} {other.lower()} 0 {share * vdd:.6g}" for other, share in arc.held]

    def nodes(self, **tied):
        """Each port on a bench node named after it in lower case, except those tied to the node given."""
        unknown = sorted(set(tied) - set(self.ports))
        if unknown:
            raise CellError(f"{', '.join(unknown)} is not a port of {', '.join(self.ports)}")
        return {port: tied.get(port, port.lower()) for port in self.ports}

    def instance(self, name, nodes, subcircuit=None):
        """A deck's instance line, its nodes taken from a port-to-node map in the port order."""
        missing = [port for port in self.ports if port not in nodes]
        if missing:
            raise CellError(f"no node for port {', '.join(missing)} of {subcircuit or name}")
        return f"x{name} " + " ".join(nodes[port] for port in self.ports) + f" {subcircuit or name}"

    def kit_instance(self, name, nodes, order):
        """The kit cell's instance line, its pins in order (the kit's own, from its .subckt line), each on the node
        of the port that kit_pins gives it."""
        if sorted(order) != sorted(self.kit_pins):
            raise CellError(f"{self.kit} has the pins {' '.join(order)}, but talshift.cells maps "
                            f"{' '.join(self.kit_pins)}")
        missing = [port for port in self.kit_pins.values() if port not in nodes]
        if missing:
            raise CellError(f"no node for port {', '.join(missing)} of {self.kit}")
        return f"x{name} " + " ".join(nodes[self.kit_pins[pin]] for pin in order) + f" {self.kit}"


def lsup_floorplan(drive):
    """The lsup floorplan at a drive; above x1 a taper of IOVDD inverters stands between latch and output block.

    The latch stands as near the output block as it can, since wire on Y_N slows the falling edge. Rows that
    share x would cross their Metal2 drops, so each row has an x range of its own.

    The VDD-off detector and its clamp stand in two rows of their own, the clamp nearer the latch: left of the
    input inverter at x1, and right of the output block above x1, where the taper fills the left. LATCH runs out
    to the clamp on Metal3 over the pad-side tracks, so that it keeps off the Metal1 tracks of Y_N and the taper.
    """
    taper = drive > 1
    rows = [Row("taper_p", "buffer_p", Against("block", 2.0)), Row("taper_n", "buffer_n", Against("taper_p", 1.0))] \
        if taper else []
    rows += [
        Row("latch_p", "pad_p", Against("taper_n" if taper else "block", 1.0 if taper else 2.0)),
        Row("latch_n", "pad_n", Against("latch_p", 1.0)),
        Row("input_n", "core_n", Against("latch_n", 1.0), contact="source"),
        Row("input_p", "core_p", Over("input_n"), contact="source"),
        Row("detector_n", "detector_n", After(("block",), 2.0) if taper else Against("input_n", 1.0)),
        Row("detector_p", "detector_p", After(("detector_n",), 1.0) if taper else Against("detector_n", 1.0)),
    ]
    routes = [
        Strap("VSS", ("input_n",)),
        Strap("VDD", ("input_p",)),
        Strap("IOVDD", ("latch_p", "taper_p", "detector_p") if taper else ("latch_p", "detector_p")),
        Strap("VSS", ("latch_n", "taper_n", "detector_n") if taper else ("latch_n", "detector_n"), metal="Metal2"),
        GateStrap("VDD", ("detector_p", "detector_n")),
        DrainToGate("DROP_1", "detector_p", "detector_p"),
        DrainToGate("DROP_2", "detector_p", "detector_p"),
        DrainJoin("input_n", "input_p"),
        Pin("A", "core"),
        Channel("channel_core", ("A_N", "Y_N") if taper else ("A_N",)),
        Channel("channel_pad", ("LATCH",), metal="Metal3"),
        # a drop from the upper end of a taper P stripe would crowd the gate contacts of its 0.5 um gates
        Channel("channel_pad", via_end=(("taper_p", "low"),) if taper else ()),
        Pin("Y", "pad"),
    ]
    return Floorplan(tuple(rows), tuple(routes), block=Block())


def lsup_en_floorplan(drive):
    """The enabled lsup: latch against the output block, the POC inverter left of it with its gates on one
    poly line, then the lv NAND and inverter.

    The POC inverter stands left of the latch, so POC_N reaches the opener's gates without crossing LATCH in
    the channel. OPEN joins its two stripes on Metal3, because the channel has two tracks and Y_N crosses.
    """
    rows = (
        Row("latch_p", "pad_p", Against("block", 2.0)),
        Row("latch_n", "pad_n", Against("latch_p", 1.0)),
        Row("poc_p", "buffer_p", Against("latch_n", 1.0)),
        Row("poc_n", "buffer_n", Over("poc_p"), contact="none"),
        Row("input_n", "core_n", Against("poc_p", 1.0), pitch="pad"),
        Row("input_p", "core_p", Over("input_n"), pitch="pad"),
    )
    routes = (
        GateJoin("poc_p", "poc_n"),
        # the NAND's VSS stripe stands inside the channel tracks' span, so it drops on Metal2
        Strap("VSS", ("input_n",), metal="Metal2"),
        Strap("VDD", ("input_p",)),
        Strap("IOVDD", ("latch_p", "poc_p")),
        Strap("VSS", ("latch_n", "poc_n"), metal="Metal2"),
        DrainJoin("input_n", "input_p"),
        DrainJoin("poc_p", "poc_n"),
        TrackDrop("POC", ("poc_p", "latch_n")),
        Jumper("OPEN", "latch_n"),
        Pin("A", "core"),
        Pin("EN", "core"),
        Channel("channel_core", ("D", "D_N")),
        Channel("channel_pad"),
        Pin("Y", "pad"),
    )
    return Floorplan(rows, routes, block=Block())


# the thick-oxide inverter stands under padres, so A drops straight to the pad edge
LSDN = Floorplan(
    rows=(
        Row("thick_n", "core_n", Centred("padres"), oxide="hv"),
        Row("thick_p", "core_p", Over("thick_n"), oxide="hv"),
        Row("thin_n", "core_n", After(("thick_n", "thick_p"), 1.0), oxide="lv", contact="source"),
        Row("thin_p", "core_p", Over("thin_n"), oxide="lv", contact="source"),
    ),
    routes=(
        Strap("VSS", ("thick_n", "thin_n")),
        Strap("VDD", ("thick_p", "thin_p")),
        DrainJoin("thick_n", "thick_p"),
        DrainJoin("thin_n", "thin_p"),
        DrainToGate("A_N", "thick_n", "thin_n"),
        Pin("A", "pad"),
        Pin("Y", "core"),
    ))

# every terminal rises on a Metal2 column of its own; inner nets use the empty pad-side N band
ISOLATION = Floorplan(
    rows=(
        Row("lower", "core_n", After(("edge",), 3.0), contact="below", pitch="metal2"),
        Row("upper", "core_p", Over("lower"), contact="none", pitch="metal2"),
    ),
    routes=(
        GateJoin("lower", "upper"),
        Strap("VSS", ("lower",)),
        Strap("VDD", ("upper",)),
        DrainJoin("lower", "upper"),
        Pin("A", "core"),
        Pin("ISO", "core"),
        Pin("Y", "core"),
        Channel("band_pad_n", via_end=(("lower", "high"),)),
    ))

SHIFT = (Arc("A", "positive_unate"),)
ENABLED = (Arc("A", "positive_unate", (("EN", 1.0),)), Arc("EN", "positive_unate", (("A", 1.0),)))
# the VDD-off detector of cells/lsup.py and the clamp that it drives, drawn in rows of their own
DETECTOR = ("drop_1", "drop_2", "sense_p", "sense_n", "clamp")

# signal pins in LEF order, then the supplies; POC is a pin only of the cells that read or feed it, and every
# other slice carries its track as plain metal; kit_pins maps each pin of the datasheet's kit cell to the port
# that it takes; vdd_off_holds is the level of Y while VDD is at 0 V and IOVDD is on, where the cell sets one
CELLS = {
    "pitch_filler": Cell("passive", {}, frame="plain"),
    "tap_slice": Cell("passive", {}, frame="taps"),
    "spacer": Cell("passive", {}, frame="site"),
    # a feed joins a track to the pad pin above it: (track net, pin of sg13g2_IOPadAnalog)
    "iovdd_feed": Cell("passive", {}, frame="iovdd_feed", feed=("IOVDD", "pad")),
    "poc_feed": Cell("passive", {}, iovdd_pins=["POC"], frame="poc_feed", feed=("POC", "padres"),
                     poc=True),
    "lsup_x1": Cell("shifter", {"A": "INPUT", "Y": "OUTPUT"}, pad_pin="Y", iovdd_pins=["Y"], function="A",
                    arcs=SHIFT, kit="sg13g2_LevelUp",
                    kit_pins={"I": "A", "O": "Y", "IOVDD": "IOVDD", "VDD": "VDD", "VSS": "VSS"},
                    floorplan=lsup_floorplan(1), detector=DETECTOR, vdd_off_holds=0.0),
    "lsup_x4": Cell("shifter", {"A": "INPUT", "Y": "OUTPUT"}, pad_pin="Y", iovdd_pins=["Y"], function="A",
                    arcs=SHIFT, floorplan=lsup_floorplan(4), detector=DETECTOR, vdd_off_holds=0.0),
    "lsup_en_x1": Cell("shifter", {"A": "INPUT", "EN": "INPUT", "Y": "OUTPUT"}, pad_pin="Y", iovdd_pins=["Y", "POC"],
                       function="A & EN", arcs=ENABLED, floorplan=lsup_en_floorplan(1), poc_holds=0.0, poc=True),
    # sg13g2_LevelDown stands beside no bench: the dantenna diode of its secondary protection stops the
    # comparison deck's transient at every corner (timestep too small)
    "lsdn_x1": Cell("shifter", {"A": "INPUT", "Y": "OUTPUT"}, pad_pin="A", iovdd_pins=["A"], function="A",
                    arcs=SHIFT, floorplan=LSDN),
    "lsdn_x4": Cell("shifter", {"A": "INPUT", "Y": "OUTPUT"}, pad_pin="A", iovdd_pins=["A"], function="A",
                    arcs=SHIFT, floorplan=LSDN),
    # sg13g2_nor2b_1 gives Y = !(A + !B_N), so its A takes ISO and B_N the data
    "iso_lo_x1": Cell("gate", {"A": "INPUT", "ISO": "INPUT", "Y": "OUTPUT"}, function="A & !ISO",
                      arcs=(Arc("A", "positive_unate", (("ISO", 0.0),)), Arc("ISO", "negative_unate", (("A", 1.0),))),
                      kit="sg13g2_nor2b_1", kit_pins={"Y": "Y", "A": "ISO", "B_N": "A", "VDD": "VDD", "VSS": "VSS"},
                      floorplan=ISOLATION),
    "iso_hi_x1": Cell("gate", {"A": "INPUT", "ISO": "INPUT", "Y": "OUTPUT"}, function="A | ISO",
                      arcs=(Arc("A", "positive_unate", (("ISO", 0.0),)), Arc("ISO", "positive_unate", (("A", 0.0),))),
                      kit="sg13g2_or2_1", kit_pins={"X": "Y", "A": "A", "B": "ISO", "VDD": "VDD", "VSS": "VSS"},
                      floorplan=ISOLATION),
}


def family(*names):
    """The library's cells of the named families, family by family in the order named, each in the order of
    CELLS."""
    unknown = [name for name in names if name not in FAMILIES]
    if unknown or not names:
        raise CellError(f"the families are {', '.join(FAMILIES)}, not {', '.join(unknown) or 'none'}")
    return [cell for name in names for cell, record in CELLS.items() if record.family == name]


def owner(name):
    """Our cell that a benched cell stands for: the cell itself, or the one whose kit cell it is."""
    if name in CELLS:
        return name
    found = [cell for cell, record in CELLS.items() if record.kit == name]
    if len(found) != 1:
        raise CellError(f"{name} is neither a cell of talshift.cells nor the kit cell of one")
    return found[0]


def bench_instance(name, order, **tied):
    """The line xdut of one of our cells, or of the kit cell beside one, on the bench nodes of our ports (see
    Cell.nodes). order is the subcircuit's port order from its .subckt line: ours must keep the record's."""
    cell = owner(name)
    record = CELLS[cell]
    nodes = record.nodes(**tied)
    if name != cell:
        return record.kit_instance("dut", nodes, order)
    if list(order) != record.ports:
        raise CellError(f"the netlist gives {name} the ports {' '.join(order)}, talshift.cells "
                        f"{' '.join(record.ports)}")
    return record.instance("dut", nodes, name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m talshift.cells",
                                     description="The cells of the named families, as the Makefile lists them.")
    parser.add_argument("families", nargs="+", choices=FAMILIES)
    print(" ".join(family(*parser.parse_args(argv).families)))


if __name__ == "__main__":
    main()
