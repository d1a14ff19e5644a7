import hdl21 as h

from talshift.hdl import lv_nmos, lv_pmos, write


@h.module
class iso_hi_x1:
    A, ISO, Y, IOVDD, VDD, VSS = h.Ports(6)
    Y_N, STACK = h.Signals(2)

    # Y_N = !(A | ISO); the series stack opens while ISO is high
    nor_iso_p = lv_pmos(1.1)(d=STACK, g=ISO, s=VDD, b=VDD)
    nor_a_p = lv_pmos(1.1)(d=Y_N, g=A, s=STACK, b=VDD)
    nor_a_n = lv_nmos(0.5)(d=Y_N, g=A, s=VSS, b=VSS)
    nor_iso_n = lv_nmos(0.5)(d=Y_N, g=ISO, s=VSS, b=VSS)

    # Y = !Y_N
    output_n = lv_nmos(0.7)(d=Y, g=Y_N, s=VSS, b=VSS)
    output_p = lv_pmos(1.1)(d=Y, g=Y_N, s=VDD, b=VDD)


if __name__ == "__main__":
    write(iso_hi_x1, "cells/iso_hi_x1.py")
