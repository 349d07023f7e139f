#!/usr/bin/env python3
import sys
from pathlib import Path

# Stands in for ngspice: a deck whose title line says "fails" exits 1 part way, any other
# deck prints one measured point and ends.

deck = Path(sys.argv[-1]).read_text()
if deck.splitlines()[0].endswith("fails"):
    print("Error: no such vector delay_first", file=sys.stderr)
    sys.exit(1)
print("POINT 0 0")
print("delay_first = 1.0e-10")
print("DONE")
