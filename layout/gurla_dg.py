#!/usr/bin/env python3
import sys

from kitdraw import draw_coil

# coil sizes, the same in xl of cells/gurla_dg.sp
COIL = {"w": 10.0, "s": 4.0, "d": 202.8, "nr_r": 4}

if __name__ == "__main__":
    draw_coil("gurla_dg", COIL, sys.argv)
