# ==============================================================================
# test_follower_loop.py : target walk and operating-point check
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import follower_loop                  # noqa: E402
from follower_loop import BenchError  # noqa: E402

VDD    = 1.9
R      = follower_loop.FULL_SCALE
TRUE   = (0.5, 1.0, 1.3)
FALSE  = (-25200.9, 6e-6, -23975.7)


# ------------------------------------------------------------------------------
# Known transfers
# ------------------------------------------------------------------------------

def transfer(false_at=()):
    """x = 146.5 nA/V above 0.41 V, clamped at 112 nA, in 20 mV steps from
    0.1 V; points at the inputs in false_at read 112 nA with false nodes."""
    points = []
    for k in range(86):
        vin = round(0.1 + 0.02 * k, 2)
        x = min(max(0.0, 146.5e-9 * (vin - 0.41)), 112e-9)
        points.append((vin, 112e-9, FALSE) if vin in false_at else (vin, x, TRUE))
    return points


# ------------------------------------------------------------------------------
# Walk to the target
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target, vin", [(R / 32, 0.41 + R / 32 / 146.5e-9),
                                         (R / 2,  0.41 + R / 2 / 146.5e-9),
                                         (0.999 * R, 0.41 + 0.999 * R / 146.5e-9)])
def test_walk_finds_known_inputs(target, vin):
    assert follower_loop.input_for(transfer(), target, VDD) == pytest.approx(vin, abs=1e-9)


def test_false_point_below_range_is_never_reached():
    """The sweep of the fast_hot failure: 112 nA at 0.14 V, below the range."""
    found = follower_loop.input_for(transfer(false_at=(0.14,)), R / 32, VDD)
    assert found == pytest.approx(0.41 + R / 32 / 146.5e-9, abs=1e-9)


def test_false_point_on_the_walk_fails():
    with pytest.raises(BenchError, match="false operating point at vin = 0.500"):
        follower_loop.input_for(transfer(false_at=(0.50,)), R / 32, VDD)


def test_walk_without_true_points_fails():
    points = [(vin, x, FALSE) for vin, x, _ in transfer()]
    with pytest.raises(BenchError, match="no true point"):
        follower_loop.input_for(points, R / 32, VDD)


def test_target_out_of_reach_fails():
    with pytest.raises(BenchError, match="never reaches"):
        follower_loop.input_for(transfer(), 2 * R, VDD)


# ------------------------------------------------------------------------------
# Echo lines and operating point
# ------------------------------------------------------------------------------

def test_lines_parse():
    assert follower_loop.parse_line("POINT 0.44 4.01428E-09 0.2 1.05 1.3", "POINT") == \
        (0.44, 4.01428e-09, (0.2, 1.05, 1.3))
    assert follower_loop.parse_line("OPERATING 3.13106E-09 0.194 1.055 1.308", "OPERATING") == \
        (3.13106e-09, (0.194, 1.055, 1.308))


@pytest.mark.parametrize("line", ["POINT 0.44 4.0E-09 0.2 1.05", "POINT 0.44 4.0E-09 0.2 1.05 x",
                                  "POINT 0.44 nan 0.2 1.05 1.3", "CURRENT 3.1E-09 0.2 1.05 1.3", ""])
def test_garbled_lines_fail(line):
    with pytest.raises(BenchError):
        follower_loop.parse_line(line, "POINT" if line.startswith("POINT") else "OPERATING")


def test_operating_point_on_target_passes():
    follower_loop.check_operating_point("bottom", 3.131e-9, (0.194, 1.055, 1.308), R / 32, VDD)


@pytest.mark.parametrize("x, nodes, match", [(1.48e-12, (0.005, 1.373, 1.391), "against"),
                                             (3.125e-9, FALSE, "false operating point")])
def test_operating_point_off_target_fails(x, nodes, match):
    """The first is the clamped state of vin = 0.12 V, the second a false solution."""
    with pytest.raises(BenchError, match=match):
        follower_loop.check_operating_point("bottom", x, nodes, R / 32, VDD)
