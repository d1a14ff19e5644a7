from dataclasses import dataclass, field

SUPPLIES = ["IOVDD", "VDD", "VSS", "POC"]


@dataclass
class Cell:
    signals: dict
    pad_pin: str = None
    iovdd_pins: list = field(default_factory=list)

    @property
    def ports(self):
        return list(self.signals) + SUPPLIES

    @property
    def directions(self):
        return dict(self.signals, IOVDD="INOUT", VDD="INOUT", VSS="INOUT", POC="INPUT")


# signal pins in LEF order, then the supplies and POC that every slice carries
CELLS = {
    "pitch_filler": Cell({}, iovdd_pins=["POC"]),
    "lsup_x1": Cell({"A": "INPUT", "Y": "OUTPUT"}, pad_pin="Y", iovdd_pins=["Y", "POC"]),
    "lsdn_x1": Cell({"A": "INPUT", "Y": "OUTPUT"}, pad_pin="A", iovdd_pins=["A", "POC"]),
    "iso_lo_x1": Cell({"A": "INPUT", "ISO": "INPUT", "Y": "OUTPUT"}, iovdd_pins=["POC"]),
    "iso_hi_x1": Cell({"A": "INPUT", "ISO": "INPUT", "Y": "OUTPUT"}, iovdd_pins=["POC"]),
}
