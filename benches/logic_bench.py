#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py : self-checking controller and translator tests
# ==============================================================================
"""Runs every Icarus testbench of tests/rtl on the RTL, and the testbenches
of the top on the synthesised netlist. The tests check the logic against an
ideal CMD chain and a threshold model of each trimmed stage that answers
truly only at the end of the hold after its own preset, and check every
trial's preset, hold and read cycles and the ready edge. Prints
failures = N, the sum of failed checks; exits non-zero when a test could not
be built or run, or left a log that cannot be read."""

import glob
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "logic"))

import icarus  # noqa: E402

GATE_TESTS = ("cmd_sequence_tb", "cmd_reset_tb")


def rtl_tests():
    paths = sorted(glob.glob(os.path.join(icarus.ROOT, "tests", "rtl", "*_tb.sv")))
    if not paths:
        raise icarus.TestError("no testbench in tests/rtl")
    return [os.path.basename(path)[:-3] for path in paths]


def failures(log, code=None):
    """Failed checks of one test log."""
    return icarus.summary(log, code)[1]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    runs = [(name, "rtl", icarus.rtl_image(name)) for name in rtl_tests()]
    runs += [(name, "gates", icarus.gate_image(name)) for name in GATE_TESTS]
    icarus.build([image for _, _, image in runs])

    folder = icarus.log_folder()
    total = 0
    for name, level, image in runs:
        code, log = icarus.run(image, os.path.join(folder, f"{name}.{level}.log"))
        passed, failed = icarus.summary(log, code)
        print(f"{name:<18} {level:<6} {passed:4d} passed {failed:4d} failed")
        total += failed
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except icarus.TestError as error:
        sys.exit(f"logic_bench: {error}")
