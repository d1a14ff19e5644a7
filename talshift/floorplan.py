from dataclasses import dataclass

# anchors


@dataclass(frozen=True)
class After:
    """Starts gap um right of the rightmost of the named rows; "edge" is the slice's left edge, "block" the output
    block's right edge."""
    rows: tuple
    gap: float


@dataclass(frozen=True)
class Against:
    """Ends gap um left of the named row, or of the output block as "block"."""
    row: str
    gap: float


@dataclass(frozen=True)
class Centred:
    """The first gate stands over the middle of a core-edge pin of sg13g2_IOPadAnalog."""
    pin: str


@dataclass(frozen=True)
class Over:
    """Starts where the named row starts, one band up."""
    row: str


# rows


@dataclass(frozen=True)
class Row:
    """The stick's devices of one band, drawn as one diffusion row.

    oxide picks one oxide of the band; without it every oxide of the band is drawn, hv first, with
    oxide_gap between them so that each keeps its own ThickGateOx. contact places the gate contacts:
    "line" on the band's gate-contact line, "source" on that line over the source column, "below" under
    the row, "none" for a row whose gates are contacted from the row below. pitch "metal2" spaces gate and
    diffusion one Metal2 pitch apart, so every terminal can rise on a Metal2 column of its own; pitch "pad" spaces
    them so that a gate-contact pad on the line also clears the Metal1 of the stripes beside it.
    """
    name: str
    band: str
    anchor: object
    oxide: str = None
    contact: str = "line"
    pitch: str = "contacted"
    oxide_gap: float = None


@dataclass(frozen=True)
class Block:
    """The output block of the template, with the stick's output_p and output_n devices in it."""
    pmos: str = "output_p"
    nmos: str = "output_n"


# routes


@dataclass(frozen=True)
class Strap:
    """Each diffusion of net in the rows runs straight to its supply strap, on Metal1 or on Metal2."""
    net: str
    rows: tuple
    metal: str = "Metal1"


@dataclass(frozen=True)
class GateStrap:
    """Every gate contact of net in the rows rises or drops on Metal2 to the net's supply strap."""
    net: str
    rows: tuple


@dataclass(frozen=True)
class DrainJoin:
    """Drains of one net that stand in line in the two rows join on Metal1 through the gap."""
    lower: str
    upper: str


@dataclass(frozen=True)
class GateJoin:
    """The gates of the two rows are lined up and joined by one poly line through the gap."""
    lower: str
    upper: str


@dataclass(frozen=True)
class DrainToGate:
    """A drain joins a gate contact along the gate-contact line on Metal1, rising to the line from its stripe
    where no DrainJoin carries it there; the gate may stand in the drain's own row, as a diode's does. The net
    stays out of a channel that names no nets."""
    net: str
    drain: str
    gate: str


@dataclass(frozen=True)
class Channel:
    """Nets on Metal1 tracks assigned by the left-edge algorithm, with Metal2 drops to their terminals.

    tracks names a channel of the template, or a band that holds no devices and gives its own tracks.
    Without nets, every inner net with two terminals or more that no other channel names is routed. via_end sets the end of a diffusion
    stripe that a row's drops start from, where the end nearer the channel would crowd the gate contacts. metal
    "Metal3" lays the tracks over the same band on Metal3, reached through Via2, as many as keep the Metal3 space,
    for a net that passes over the Metal1 tracks of the others.
    """
    tracks: str
    nets: tuple = None
    via_end: tuple = ()
    metal: str = "Metal1"


@dataclass(frozen=True)
class Jumper:
    """The diffusion stripes of net in one row join on Metal3 over the row, each through a Via1 and Via2
    stack, where Metal1 would cross the stripes between them and a channel has no track to spare."""
    net: str
    row: str


@dataclass(frozen=True)
class TrackDrop:
    """Every gate contact of net in the rows drops on Metal2 to the net's Metal3 track (POC) through Via2."""
    net: str
    rows: tuple


@dataclass(frozen=True)
class Pin:
    """A signal's pin on Metal2 at the core edge or the pad edge, with drops from its terminals."""
    net: str
    edge: str


@dataclass(frozen=True)
class Floorplan:
    rows: tuple
    routes: tuple
    block: Block = None
