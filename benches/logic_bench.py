#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py : cmd_logic in Icarus around the chain model
# ==============================================================================
"""Builds cmd_logic with cocotb's runner for Icarus into build/cocotb/ and
runs the cocotb test of benches/logic/chain_test.py, which drives the
ports of cmd_logic from the chain model (model/) for a fixed-seed set of
chips. Each chip's stored trims must equal the model's own timed search,
ready must rise at the model's ready cycle, the decoded code must match
the model's chain at each input level after ready, and every trial must
keep its cycle pattern (one preset cycle on the read stage's line only,
the hold, the read) with every preset open while cal is low. Prints one
line per check group and failures = N, the sum of failed checks; exits
non-zero when the test could not be built or run, or left a report or
result that cannot be read."""

import argparse
import fcntl
import os
import subprocess
import sys
from xml.etree import ElementTree

LOGIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "logic")
sys.path.insert(0, LOGIC)

import board         # noqa: E402
import chain_checks  # noqa: E402
import icarus        # noqa: E402

TOP         = "cmd_logic"
TEST_MODULE = "chain_test"
SOURCES     = ("rtl/cmd_ctrl.sv", "rtl/cmd_gray2bin.sv", "rtl/cmd_logic.sv")
BUILD_DIR   = os.path.join(icarus.ROOT, "build", "cocotb", "logic_bench")
MODEL_FILES = ("__init__.py", "chips.py", "plant.py", "search.py", "chain.py")

ABOUT = {
    "trims":   "stored trims against the model's timed search",
    "ready":   "ready edge against the model's ready cycle",
    "codes":   "decoded code against the model's chain after ready",
    "pattern": "preset, hold and read of every trial, presets open outside cal",
}


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def check_model(root):
    """Fail unless root holds the model package with its four modules."""
    missing = [name for name in MODEL_FILES if not os.path.isfile(os.path.join(root, "model", name))]
    if missing:
        raise icarus.TestError(f"no model/{' model/'.join(missing)} under {root}")


def simulate(model_root, folder):
    """Build and run the cocotb test; return the text of its report."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise icarus.TestError("cocotb is not installed (make setup)") from error

    # The runner hands its own sys.path to the simulator as PYTHONPATH
    sys.path[:0] = [LOGIC, os.path.abspath(model_root)]

    report = os.path.join(folder, "logic_bench.report")
    results = os.path.join(folder, "logic_bench.results.xml")
    for stale in (report, results):
        if os.path.exists(stale):
            os.remove(stale)

    os.makedirs(BUILD_DIR, exist_ok=True)
    with open(os.path.join(BUILD_DIR, ".lock"), "w") as lock:
        # Hold a lock because two runs of the bench would share one image
        fcntl.flock(lock, fcntl.LOCK_EX)
        runner = get_runner("icarus")
        try:
            runner.build(sources=[os.path.join(icarus.ROOT, path) for path in SOURCES],
                         hdl_toplevel=TOP, build_dir=BUILD_DIR, always=True,
                         log_file=os.path.join(folder, "logic_bench.build.log"))
        except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
            raise icarus.TestError(f"build failed ({error}), "
                                   f"see {folder}/logic_bench.build.log") from error
        try:
            runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=BUILD_DIR,
                        test_dir=BUILD_DIR, results_xml=results,
                        extra_env={"LOGIC_BENCH_REPORT": report},
                        log_file=os.path.join(folder, "logic_bench.sim.log"))
        except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
            # The runner exits when the simulator fails
            raise icarus.TestError(f"simulator failed ({error}), "
                                   f"see {folder}/logic_bench.sim.log") from error

    try:
        outcome(results)
    except icarus.TestError as error:
        raise icarus.TestError(f"{error}, see {folder}/logic_bench.sim.log") from error
    if not os.path.isfile(report):
        raise icarus.TestError("the cocotb test wrote no report")
    with open(report) as handle:
        return handle.read()


def outcome(path):
    """Fail unless the cocotb result holds one test that ran to its end."""
    try:
        suites = list(ElementTree.parse(path).getroot().iter("testsuite"))
        counts = [sum(int(suite.get(name, 0)) for suite in suites)
                  for name in ("tests", "failures", "errors", "skipped")]
    except (OSError, ElementTree.ParseError, ValueError) as error:
        raise icarus.TestError(f"no readable cocotb result: {error}") from error
    tests, failed = counts[0], sum(counts[1:])
    if tests != 1 or failed != 0:
        raise icarus.TestError(f"{failed} of {tests} cocotb tests crashed or were skipped")


def groups(text):
    """Passed and failed checks of each group of one report."""
    try:
        return chain_checks.read_report(text)
    except chain_checks.ReportError as error:
        raise icarus.TestError(f"report: {error}") from error


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model-root", default=icarus.ROOT,
                        help="folder holding the model package (default: the repository)")
    arguments = parser.parse_args()

    check_model(arguments.model_root)
    folder = os.path.abspath(icarus.log_folder())
    counts = groups(simulate(arguments.model_root, folder))

    total = 0
    for group, (passed, failed) in counts.items():
        print(f"{group:<8} {passed:4d} passed {failed:4d} failed  {ABOUT[group]}")
        total += failed
    print(f"chips = {chain_checks.CHIPS}")
    board.print_cpu()
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except icarus.TestError as error:
        sys.exit(f"logic_bench: {error}")
