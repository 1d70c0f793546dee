#!/usr/bin/env python3
import sys

from kitdraw import CoilDrawing, load_pcells

# coil sizes, the same in xl of cells/gurla_dg.sp
COIL = {"w": 10.0, "s": 4.0, "d": 202.8, "nr_r": 4}

# leads run this far below the marker, past the tap ring
LEAD_LENGTH = 30.0

# tap ring around the marker, cut at the top
RING_GAP = 10.0
RING_WIDTH = 1.0
RING_SLIT = 4.0


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: gurla_dg.py OUTPUT.gds")

    load_pcells()

    drawing = CoilDrawing("gurla_dg", COIL)
    marker, pins = drawing.coil()
    drawing.leads(marker, pins, LEAD_LENGTH)
    drawing.ring(marker, RING_GAP, RING_WIDTH, RING_SLIT)
    drawing.finish(sys.argv[1])


if __name__ == "__main__":
    main()
