import hdl21 as h

from talshift.hdl import lv_nmos, lv_pmos, write


@h.module
class iso_lo_x1:
    A, ISO, Y, IOVDD, VDD, VSS = h.Ports(6)
    ISO_N, Y_N, STACK = h.Signals(3)

    # ISO_N = !ISO
    enable_n = lv_nmos(0.5)(d=ISO_N, g=ISO, s=VSS, b=VSS)
    enable_p = lv_pmos(0.8)(d=ISO_N, g=ISO, s=VDD, b=VDD)

    # Y_N = !(A & ISO_N); the series stack opens while ISO is high
    nand_a_n = lv_nmos(0.8)(d=Y_N, g=A, s=STACK, b=VSS)
    nand_iso_n = lv_nmos(0.8)(d=STACK, g=ISO_N, s=VSS, b=VSS)
    nand_a_p = lv_pmos(0.8)(d=Y_N, g=A, s=VDD, b=VDD)
    nand_iso_p = lv_pmos(0.8)(d=Y_N, g=ISO_N, s=VDD, b=VDD)

    # Y = !Y_N
    output_n = lv_nmos(0.7)(d=Y, g=Y_N, s=VSS, b=VSS)
    output_p = lv_pmos(1.1)(d=Y, g=Y_N, s=VDD, b=VDD)


if __name__ == "__main__":
    write(iso_lo_x1, "cells/iso_lo_x1.py")
