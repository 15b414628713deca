#!/usr/bin/env python3
# ==============================================================================
# logic_reset.py : outputs of the logic unknown after reset
# ==============================================================================
"""Runs the reset testbench on the RTL and on the synthesised netlist. It
checks all 50 outputs of cmd_logic for X or Z from the first reset on, at
every falling clock edge and after each reset, through the reset
synchroniser and after ready. Prints unknown_outputs = N, the outputs
found unknown in either run; exits non-zero when a run could not be built,
did not run or left a log that cannot be read."""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "logic"))

import icarus  # noqa: E402

TEST    = "cmd_reset_tb"
OUTPUTS = 50

UNKNOWN = re.compile(r"^UNKNOWN (\S+) ")
COUNT   = re.compile(r"^(\d+) of (\d+) outputs unknown$")


def unknown_outputs(log, code=None):
    """Names of the outputs that one reset log found unknown.

    The log must hold one count line that agrees with its UNKNOWN lines
    and with its summary."""
    passed, failed = icarus.summary(log, code)
    lines = [line.rstrip() for line in log.splitlines()]
    names = [match.group(1) for match in map(UNKNOWN.match, lines) if match]
    counts = [match for match in map(COUNT.match, lines) if match]
    if len(counts) != 1:
        raise icarus.TestError("no single count of unknown outputs")
    count, outputs = int(counts[0].group(1)), int(counts[0].group(2))
    if outputs != OUTPUTS:
        raise icarus.TestError(f"the test checked {outputs} outputs, not {OUTPUTS}")
    if len(set(names)) != len(names) or len(names) != count:
        raise icarus.TestError(f"{count} outputs counted but {len(names)} named")
    if count > 0 and failed == 0:
        raise icarus.TestError("unknown outputs without a failed check")
    return set(names)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    runs = [("rtl", icarus.rtl_image(TEST)), ("gates", icarus.gate_image(TEST))]
    icarus.build([image for _, image in runs])

    folder = icarus.log_folder()
    unknown = set()
    for level, image in runs:
        code, log = icarus.run(image, os.path.join(folder, f"{TEST}.{level}.log"))
        names = unknown_outputs(log, code)
        print(f"{TEST} {level:<6} {len(names):3d} of {OUTPUTS} unknown  {' '.join(sorted(names))}")
        unknown |= names
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except icarus.TestError as error:
        sys.exit(f"logic_reset: {error}")
