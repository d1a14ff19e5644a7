import hdl21 as h

from talshift.hdl import hv_nmos, hv_pmos, lv_nmos, lv_pmos, write

# sizes in um; pull-down and load chosen by benches/size_lsup.py at the contention point
PULL_DOWN_W = 3.0
PULL_DOWN_FINGERS = 2
LOAD_W = 0.3
LOAD_L = 1.0


@h.module
class lsup_x1:
    A, Y, IOVDD, VDD, VSS, POC = h.Ports(6)
    A_N, Y_N, LATCH = h.Signals(3)

    # input inverter on VDD
    input_n = lv_nmos(0.5)(d=A_N, g=A, s=VSS, b=VSS)
    input_p = lv_pmos(1.0)(d=A_N, g=A, s=VDD, b=VDD)

    # DCVS latch on IOVDD
    pull_down_a = hv_nmos(PULL_DOWN_W, 0.45, PULL_DOWN_FINGERS)(d=Y_N, g=A, s=VSS, b=VSS)
    pull_down_b = hv_nmos(PULL_DOWN_W, 0.45, PULL_DOWN_FINGERS)(d=LATCH, g=A_N, s=VSS, b=VSS)
    load_a = hv_pmos(LOAD_W, LOAD_L)(d=Y_N, g=LATCH, s=IOVDD, b=IOVDD)
    load_b = hv_pmos(LOAD_W, LOAD_L)(d=LATCH, g=Y_N, s=IOVDD, b=IOVDD)

    # output inverter on IOVDD, in the output block
    output_p = hv_pmos(6.0, 0.5, 3)(d=Y, g=Y_N, s=IOVDD, b=IOVDD)
    output_n = hv_nmos(3.0, 0.6, 2)(d=Y, g=Y_N, s=VSS, b=VSS)


if __name__ == "__main__":
    write(lsup_x1, "cells/lsup_x1.py")
