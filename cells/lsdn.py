import hdl21 as h

from talshift.hdl import hv_nmos, hv_pmos, lv_nmos, lv_pmos

# input inverter (N W, P W, fingers) and output inverter (N W, P W, fingers) of each drive, in um
DRIVES = {
    1: {"input": (0.8, 1.2, 2), "output": (0.7, 1.1, 1)},
    4: {"input": (1.6, 2.4, 4), "output": (2.8, 4.4, 4)},
}


def lsdn(drive):
    """The down shifter at one drive; Y = A, from IOVDD to VDD."""
    if drive not in DRIVES:
        raise ValueError(f"lsdn has no drive {drive}; it has {sorted(DRIVES)}")
    m = h.Module(name=f"lsdn_x{drive}")
    for port in ("A", "Y", "IOVDD", "VDD", "VSS"):
        setattr(m, port, h.Port())
    m.A_N = h.Signal()

    # thick-oxide input inverter on VDD; both gates see the full IOVDD swing of A, and one length lets
    # the N and P fingers share their gates
    n_w, p_w, fingers = DRIVES[drive]["input"]
    m.input_n = hv_nmos(n_w, 0.6, fingers)(d=m.A_N, g=m.A, s=m.VSS, b=m.VSS)
    m.input_p = hv_pmos(p_w, 0.6, fingers)(d=m.A_N, g=m.A, s=m.VDD, b=m.VDD)

    # output inverter on VDD
    n_w, p_w, fingers = DRIVES[drive]["output"]
    m.output_n = lv_nmos(n_w, 0.13, fingers)(d=m.Y, g=m.A_N, s=m.VSS, b=m.VSS)
    m.output_p = lv_pmos(p_w, 0.13, fingers)(d=m.Y, g=m.A_N, s=m.VDD, b=m.VDD)
    return m
