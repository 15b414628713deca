#!/usr/bin/env python3
# ==============================================================================
# powerup.py : ready time with the controller acting
# ==============================================================================
"""Ramps the supply from 0 in 10 us, releases por_n 0.2 ms after the supply
crosses 1.6 V, and runs the whole core with the controller in d_cosim until
ready rises. Prints the ready time from the crossing and the trim codes that
the controller stored."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import board      # noqa: E402


def main():
    corner = board.Corner()
    codes, ready = board.calibrate(corner, core=board.core_instance())
    for stage in (1, 2, 3):
        print(f"trim{stage}_code = {codes[stage]}")
    print(f"ready_ms = {ready * 1e3:.4f}")
    board.print_cpu()


if __name__ == "__main__":
    main()
