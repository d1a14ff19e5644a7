from cells.lsdn import lsdn
from talshift.hdl import write

if __name__ == "__main__":
    write(lsdn(4), "cells/lsdn_x4.py")
