from cells.lsup import lsup
from talshift.hdl import write

if __name__ == "__main__":
    write(lsup(1), "cells/lsup_x1.py")
