#!/usr/bin/env python3
"""restref tc sweep with room for the wells' slower settling"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import sweep  # noqa: E402

# allow up to 16 settling runs at each point
# Every stack well adds about 0.3 pF of junction to its node, thirty times the wire load, so a sleep point
# needs more than the five runs of 80 ms that the bare schematic settles in.
sweep.MORE_STEPS = 15

if __name__ == "__main__":
    sys.argv = [sys.argv[0], "tc"]
    sweep.main()
