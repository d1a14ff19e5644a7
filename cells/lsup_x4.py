from cells.lsup import lsup
from talshift.hdl import write

if __name__ == "__main__":
    write(lsup(4), "cells/lsup_x4.py")
