#!/usr/bin/env python3
import sys

from kitdraw import draw_coil

# coil sizes, the same in xl of cells/gurla_ld.sp
COIL = {"w": 14.0, "s": 2.1, "d": 278.4, "nr_r": 2}

if __name__ == "__main__":
    draw_coil("gurla_ld", COIL, sys.argv)
