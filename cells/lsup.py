import hdl21 as h

from talshift.hdl import hv_nmos, hv_pmos, lv_nmos, lv_pmos

# sizes in um; pull-down and load chosen by benches/size_lsup.py at the contention point
PULL_DOWN_W = 3.0
PULL_DOWN_FINGERS = 2
LOAD_W = 0.3
LOAD_L = 1.0

# output inverter (P W, fingers, N W, fingers) and the taper inverters before it, sized into the pad load
DRIVES = {
    1: {"output": (6.0, 3, 3.0, 2), "taper": ()},
    4: {"output": (24.0, 12, 12.0, 6), "taper": ((1.0, 1, 1.4, 1), (8.0, 8, 1.82, 1))},
}


def lsup(drive):
    """The DCVS level shifter at one drive; Y = A, from VDD to IOVDD."""
    if drive not in DRIVES:
        raise ValueError(f"lsup has no drive {drive}; it has {sorted(DRIVES)}")
    sizes = DRIVES[drive]
    m = h.Module(name=f"lsup_x{drive}")
    for port in ("A", "Y", "IOVDD", "VDD", "VSS", "POC"):
        setattr(m, port, h.Port())
    for signal in ("A_N", "Y_N", "LATCH"):
        setattr(m, signal, h.Signal())

    # input inverter on VDD
    m.input_n = lv_nmos(0.5)(d=m.A_N, g=m.A, s=m.VSS, b=m.VSS)
    m.input_p = lv_pmos(1.0)(d=m.A_N, g=m.A, s=m.VDD, b=m.VDD)

    # DCVS latch on IOVDD
    m.pull_down_a = hv_nmos(PULL_DOWN_W, 0.45, PULL_DOWN_FINGERS)(d=m.Y_N, g=m.A, s=m.VSS, b=m.VSS)
    m.pull_down_b = hv_nmos(PULL_DOWN_W, 0.45, PULL_DOWN_FINGERS)(d=m.LATCH, g=m.A_N, s=m.VSS, b=m.VSS)
    m.load_a = hv_pmos(LOAD_W, LOAD_L)(d=m.Y_N, g=m.LATCH, s=m.IOVDD, b=m.IOVDD)
    m.load_b = hv_pmos(LOAD_W, LOAD_L)(d=m.LATCH, g=m.Y_N, s=m.IOVDD, b=m.IOVDD)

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
