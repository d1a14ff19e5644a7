from cells.lsup import lsup_en
from talshift.hdl import write

if __name__ == "__main__":
    write(lsup_en(1), "cells/lsup_en_x1.py")
