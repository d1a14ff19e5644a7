import hdl21 as h

from talshift.hdl import hv_nmos, hv_pmos, lv_nmos, lv_pmos

# sizes in um; pull-down and load chosen by benches/size_lsup.py at the contention point
PULL_DOWN_W = 3.0
PULL_DOWN_FINGERS = 2
LOAD_W = 0.3
LOAD_L = 1.0

# VDD-off detector (W, L): two diode-connected PMOS drop the source of sense_p about two thresholds below IOVDD,
# so that with VDD on it passes about a nanoampere; with VDD at 0 V it lifts VDD_OFF and the clamp holds LATCH low
DETECTOR = {"drop": (0.3, 1.0), "sense_p": (0.3, 1.0), "sense_n": (0.5, 0.45), "clamp": (1.0, 0.6)}

# output inverter (P W, fingers, N W, fingers) and the taper inverters before it, sized into the pad load
DRIVES = {
    1: {"output": (6.0, 3, 2.94, 2), "taper": ()},
    4: {"output": (24.0, 12, 12.0, 6), "taper": ((1.0, 1, 1.4, 1), (8.0, 8, 1.82, 1))},
}


def lsup(drive):
    """The DCVS level shifter at one drive; Y = A, from VDD to IOVDD, and Y low while VDD is at 0 V."""
    if drive not in DRIVES:
        raise ValueError(f"lsup has no drive {drive}; it has {sorted(DRIVES)}")
    sizes = DRIVES[drive]
    m = h.Module(name=f"lsup_x{drive}")
    for port in ("A", "Y", "IOVDD", "VDD", "VSS"):
        setattr(m, port, h.Port())
    for signal in ("A_N", "Y_N", "LATCH", "DROP_1", "DROP_2", "VDD_OFF"):
        setattr(m, signal, h.Signal())

    # input inverter on VDD
    m.input_n = lv_nmos(0.5)(d=m.A_N, g=m.A, s=m.VSS, b=m.VSS)
    m.input_p = lv_pmos(1.0)(d=m.A_N, g=m.A, s=m.VDD, b=m.VDD)

    # DCVS latch on IOVDD
    m.pull_down_a = hv_nmos(PULL_DOWN_W, 0.45, PULL_DOWN_FINGERS)(d=m.Y_N, g=m.A, s=m.VSS, b=m.VSS)
    m.pull_down_b = hv_nmos(PULL_DOWN_W, 0.45, PULL_DOWN_FINGERS)(d=m.LATCH, g=m.A_N, s=m.VSS, b=m.VSS)
    m.load_a = hv_pmos(LOAD_W, LOAD_L)(d=m.Y_N, g=m.LATCH, s=m.IOVDD, b=m.IOVDD)
    m.load_b = hv_pmos(LOAD_W, LOAD_L)(d=m.LATCH, g=m.Y_N, s=m.IOVDD, b=m.IOVDD)

    # VDD-off detector and the clamp that gives the latch Y low while VDD is at 0 V
    m.drop_1 = hv_pmos(*DETECTOR["drop"])(d=m.DROP_1, g=m.DROP_1, s=m.IOVDD, b=m.IOVDD)
    m.drop_2 = hv_pmos(*DETECTOR["drop"])(d=m.DROP_2, g=m.DROP_2, s=m.DROP_1, b=m.IOVDD)
    m.sense_p = hv_pmos(*DETECTOR["sense_p"])(d=m.VDD_OFF, g=m.VDD, s=m.DROP_2, b=m.IOVDD)
    m.sense_n = hv_nmos(*DETECTOR["sense_n"])(d=m.VDD_OFF, g=m.VDD, s=m.VSS, b=m.VSS)
    m.clamp = hv_nmos(*DETECTOR["clamp"])(d=m.LATCH, g=m.VDD_OFF, s=m.VSS, b=m.VSS)

    # taper on IOVDD; an even count keeps Y = A
    gate = m.Y_N
    for stage, (p_w, p_fingers, n_w, n_fingers) in enumerate(sizes["taper"], 1):
        out = h.Signal(name=f"TAPER_{stage}")
        setattr(m, f"TAPER_{stage}", out)
        setattr(m, f"taper_{stage}_p", hv_pmos(p_w, 0.5, p_fingers)(d=out, g=gate, s=m.IOVDD, b=m.IOVDD))
        setattr(m, f"taper_{stage}_n", hv_nmos(n_w, 0.6, n_fingers)(d=out, g=gate, s=m.VSS, b=m.VSS))
        gate = out

    # output inverter on IOVDD, in the output block
    p_w, p_fingers, n_w, n_fingers = sizes["output"]
    m.output_p = hv_pmos(p_w, 0.5, p_fingers)(d=m.Y, g=gate, s=m.IOVDD, b=m.IOVDD)
    m.output_n = hv_nmos(n_w, 0.6, n_fingers)(d=m.Y, g=gate, s=m.VSS, b=m.VSS)
    return m


# the enabled shifter's own devices (W, fingers): the lv NAND and inverter that make D = A & EN, the latch's
# pull-downs and the opener in series with pull_down_a (wider than lsup's, chosen by benches/size_lsup.py
# --opener at the contention point), the clamp on LATCH and the IOVDD inverter of POC
ENABLE = {"nand_n": (0.8, 1), "nand_p": (0.7, 1), "inverter_n": (0.5, 1), "inverter_p": (1.0, 1),
          "pull_down": (4.0, 2), "opener": (4.0, 2), "clamp": (1.0, 1), "poc_n": (0.5, 1), "poc_p": (0.5, 1)}
# the enabled shifter's output inverter, sized apart from lsup_x1's, whose NMOS is trimmed to the skew of
# its own latch
ENABLE_OUTPUT = {1: (6.0, 3, 3.0, 2)}


def lsup_en(drive):
    """Y = A & EN from VDD to IOVDD, held low while POC is high whatever VDD and A do.

    The clamp pulls LATCH low and the opener cuts the Y_N pull-down, so load_a lifts Y_N and Y falls. The
    opener stands between Y_N and pull_down_a, whose gate then keeps its source on VSS.
    """
    if drive not in ENABLE_OUTPUT:
        raise ValueError(f"lsup_en has no drive {drive}; it has {sorted(ENABLE_OUTPUT)}")
    m = h.Module(name=f"lsup_en_x{drive}")
    for port in ("A", "EN", "Y", "IOVDD", "VDD", "VSS", "POC"):
        setattr(m, port, h.Port())
    for signal in ("D", "D_N", "STACK", "Y_N", "LATCH", "OPEN", "POC_N"):
        setattr(m, signal, h.Signal())

    # D_N = !(A & EN) and D = !D_N on VDD
    m.nand_a_n = lv_nmos(ENABLE["nand_n"][0])(d=m.D_N, g=m.A, s=m.STACK, b=m.VSS)
    m.nand_en_n = lv_nmos(ENABLE["nand_n"][0])(d=m.STACK, g=m.EN, s=m.VSS, b=m.VSS)
    m.nand_a_p = lv_pmos(ENABLE["nand_p"][0])(d=m.D_N, g=m.A, s=m.VDD, b=m.VDD)
    m.nand_en_p = lv_pmos(ENABLE["nand_p"][0])(d=m.D_N, g=m.EN, s=m.VDD, b=m.VDD)
    m.inverter_n = lv_nmos(ENABLE["inverter_n"][0])(d=m.D, g=m.D_N, s=m.VSS, b=m.VSS)
    m.inverter_p = lv_pmos(ENABLE["inverter_p"][0])(d=m.D, g=m.D_N, s=m.VDD, b=m.VDD)

    # DCVS latch on IOVDD, its Y_N pull-down opened and LATCH clamped while POC is high
    m.opener = hv_nmos(ENABLE["opener"][0], 0.6, ENABLE["opener"][1])(d=m.Y_N, g=m.POC_N, s=m.OPEN, b=m.VSS)
    pull_down_w, pull_down_fingers = ENABLE["pull_down"]
    m.pull_down_a = hv_nmos(pull_down_w, 0.45, pull_down_fingers)(d=m.OPEN, g=m.D, s=m.VSS, b=m.VSS)
    m.pull_down_b = hv_nmos(pull_down_w, 0.45, pull_down_fingers)(d=m.LATCH, g=m.D_N, s=m.VSS, b=m.VSS)
    m.clamp = hv_nmos(ENABLE["clamp"][0], 0.6, ENABLE["clamp"][1])(d=m.LATCH, g=m.POC, s=m.VSS, b=m.VSS)
    m.load_a = hv_pmos(LOAD_W, LOAD_L)(d=m.Y_N, g=m.LATCH, s=m.IOVDD, b=m.IOVDD)
    m.load_b = hv_pmos(LOAD_W, LOAD_L)(d=m.LATCH, g=m.Y_N, s=m.IOVDD, b=m.IOVDD)

    # POC_N = !POC on IOVDD
    m.poc_p = hv_pmos(ENABLE["poc_p"][0], 0.6, ENABLE["poc_p"][1])(d=m.POC_N, g=m.POC, s=m.IOVDD, b=m.IOVDD)
    m.poc_n = hv_nmos(ENABLE["poc_n"][0], 0.6, ENABLE["poc_n"][1])(d=m.POC_N, g=m.POC, s=m.VSS, b=m.VSS)

    # output inverter on IOVDD, in the output block
    p_w, p_fingers, n_w, n_fingers = ENABLE_OUTPUT[drive]
    m.output_p = hv_pmos(p_w, 0.5, p_fingers)(d=m.Y, g=m.Y_N, s=m.IOVDD, b=m.IOVDD)
    m.output_n = hv_nmos(n_w, 0.6, n_fingers)(d=m.Y, g=m.Y_N, s=m.VSS, b=m.VSS)
    return m
