import hdl21 as h

from talshift.hdl import hv_nmos, hv_pmos, lv_nmos, lv_pmos, write


@h.module
class lsdn_x1:
    A, Y, IOVDD, VDD, VSS, POC = h.Ports(6)
    A_N = h.Signal()

    # thick-oxide input inverter on VDD; both gates see the full IOVDD swing of A, and one length lets
    # the N and P fingers share their gates
    input_n = hv_nmos(0.8, 0.6, 2)(d=A_N, g=A, s=VSS, b=VSS)
    input_p = hv_pmos(1.2, 0.6, 2)(d=A_N, g=A, s=VDD, b=VDD)

    # output inverter on VDD
    output_n = lv_nmos(0.7)(d=Y, g=A_N, s=VSS, b=VSS)
    output_p = lv_pmos(1.1)(d=Y, g=A_N, s=VDD, b=VDD)


if __name__ == "__main__":
    write(lsdn_x1, "cells/lsdn_x1.py")
