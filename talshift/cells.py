from dataclasses import dataclass, field

from .floorplan import (After, Against, Block, Centred, Channel, DrainJoin, DrainToGate, Floorplan, GateJoin, Over,
                        Pin, Row, Strap)

SUPPLIES = ["IOVDD", "VDD", "VSS", "POC"]


@dataclass(frozen=True)
class Arc:
    """A timing arc to Y from pin, with the other inputs held at a share of their rail."""
    pin: str
    sense: str
    held: tuple = ()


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

    @property
    def ports(self):
        return list(self.signals) + SUPPLIES

    @property
    def directions(self):
        return dict(self.signals, IOVDD="INOUT", VDD="INOUT", VSS="INOUT", POC="INPUT")

    @property
    def edges(self):
        """The edge that each signal pin leaves by."""
        return {pin: "pad" if pin == self.pad_pin else "core" for pin in self.signals}

    def instance(self, name, nodes, subcircuit=None):
        """A deck's instance line, its nodes taken from a port-to-node map in the port order."""
        missing = [port for port in self.ports if port not in nodes]
        if missing:
            raise KeyError(f"no node for port {', '.join(missing)} of {subcircuit or name}")
        return f"x{name} " + " ".join(nodes[port] for port in self.ports) + f" {subcircuit or name}"


# the latch stands against the output block, since wire on Y_N slows the falling edge
LSUP = Floorplan(
    block=Block(),
    rows=(
        Row("latch_p", "pad_p", Against("block", 2.0)),
        Row("latch_n", "pad_n", Against("latch_p", 1.0)),
        Row("input_n", "core_n", Against("latch_n", 1.0), contact="source"),
        Row("input_p", "core_p", Over("input_n"), contact="source"),
    ),
    routes=(
        Strap("VSS", ("input_n",)),
        Strap("VDD", ("input_p",)),
        Strap("IOVDD", ("latch_p",)),
        Strap("VSS", ("latch_n",), metal="Metal2"),
        DrainJoin("input_n", "input_p"),
        Pin("A", "core"),
        Channel("channel_pad", ("Y_N", "LATCH")),
        Channel("channel_core", ("A_N",)),
        Pin("Y", "pad"),
    ))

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

# signal pins in LEF order, then the supplies and POC that every slice carries; kit_pins maps each pin of
# the datasheet's kit cell to the port that it takes
CELLS = {
    "pitch_filler": Cell("passive", {}, iovdd_pins=["POC"]),
    "lsup_x1": Cell("shifter", {"A": "INPUT", "Y": "OUTPUT"}, pad_pin="Y", iovdd_pins=["Y", "POC"], function="A",
                    arcs=SHIFT, kit="sg13g2_LevelUp",
                    kit_pins={"I": "A", "O": "Y", "IOVDD": "IOVDD", "VDD": "VDD", "VSS": "VSS"}, floorplan=LSUP),
    "lsdn_x1": Cell("shifter", {"A": "INPUT", "Y": "OUTPUT"}, pad_pin="A", iovdd_pins=["A", "POC"], function="A",
                    arcs=SHIFT, floorplan=LSDN),
    "iso_lo_x1": Cell("gate", {"A": "INPUT", "ISO": "INPUT", "Y": "OUTPUT"}, iovdd_pins=["POC"], function="A & !ISO",
                      arcs=(Arc("A", "positive_unate", (("ISO", 0.0),)), Arc("ISO", "negative_unate", (("A", 1.0),))),
                      kit="sg13g2_nor2b_1", kit_pins={"Y": "Y", "A": "ISO", "B_N": "A", "VDD": "VDD", "VSS": "VSS"},
                      floorplan=ISOLATION),
    "iso_hi_x1": Cell("gate", {"A": "INPUT", "ISO": "INPUT", "Y": "OUTPUT"}, iovdd_pins=["POC"], function="A | ISO",
                      arcs=(Arc("A", "positive_unate", (("ISO", 0.0),)), Arc("ISO", "positive_unate", (("A", 0.0),))),
                      kit="sg13g2_or2_1", kit_pins={"X": "Y", "A": "A", "B": "ISO", "VDD": "VDD", "VSS": "VSS"},
                      floorplan=ISOLATION),
}


def family(name):
    """The library's cells of one family, in the order of CELLS."""
    return [cell for cell, record in CELLS.items() if record.family == name]
