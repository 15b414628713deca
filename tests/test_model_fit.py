# ==============================================================================
# test_model_fit.py : tests of the model bench's fits and replay
# ==============================================================================

import dataclasses
import importlib.util
import json
import math
import os
import sys

import numpy
import pytest

# Put the project root first, because other tests put benches/ ahead on the
# path, where model names the model bench
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
if not hasattr(sys.modules.get("model"), "__path__"):
    sys.modules.pop("model", None)

from model import parameters  # noqa: E402
from model import stage as equations  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench  = load("model_bench", "benches/model.py")
replay = load("model_replay", "tools/model_replay.py")

R     = parameters.R
FOLD  = 50.1e-9
RATE  = 110.0                  # V/s, as the follower block's ramp


# ------------------------------------------------------------------------------
# Upper branch
# ------------------------------------------------------------------------------

def upper_outputs(gain, slope, offset=-30e-12):
    nets = numpy.array(bench.UPPER_LEVELS) - FOLD
    return list(offset + gain * nets * (1 + slope * numpy.log(nets / R))), offset


@pytest.mark.parametrize("slope", [-0.01, 0.004, 0.0])
def test_fit_upper_returns_a_known_bend(slope):
    outputs, offset = upper_outputs(1.99, slope)
    gain, found, residual = bench.fit_upper(FOLD, offset, outputs)
    assert gain == pytest.approx(1.99, rel=1e-9)
    assert found == pytest.approx(slope, abs=1e-9)
    assert residual < 1e-15


def test_fit_upper_tells_a_bend_from_a_doubled_one():
    outputs, offset = upper_outputs(2.0, -0.01)
    doubled, _ = upper_outputs(2.0, -0.02)
    assert bench.fit_upper(FOLD, offset, doubled)[1] == pytest.approx(
        2 * bench.fit_upper(FOLD, offset, outputs)[1], rel=1e-6)


def test_fit_upper_refuses_a_step_below_the_fold():
    outputs, offset = upper_outputs(2.0, -0.01)
    with pytest.raises(ValueError):
        bench.fit_upper(bench.UPPER_LEVELS[0] + 1e-9, offset, outputs)


def test_upper_copy_vanishes_at_the_fold_and_is_m_at_r():
    stage = dataclasses.replace(parameters.nominal_stage(4), upper_ratio=0.99,
                                upper_log_slope=-0.01)
    assert equations.upper_copy(stage, 0.0) == 0.0
    assert equations.upper_copy(stage, 1e-15) < 2e-15
    assert equations.upper_copy(stage, R) == pytest.approx(0.99 * R)
    # A negative slope lifts the copy below R, by 1 % at R / e
    assert equations.upper_copy(stage, R / math.e) == pytest.approx(0.99 * R / math.e * 1.01)


# ------------------------------------------------------------------------------
# Follower loop
# ------------------------------------------------------------------------------

def follower_ramps(tau_at_r, floor):
    """Both ramps of a follower x = 125 nA/V (v - 0.5) with a first-order
    lag of tau_at_r R / max(x, floor)."""
    grid = numpy.arange(0.4, 1.4, 0.001)
    static = numpy.maximum(125e-9 * (grid - 0.5), 0.0)
    rise = 125e-9 * RATE
    taus = tau_at_r * R / numpy.maximum(static, floor)
    lag = numpy.where(static > 0, taus * rise, 0.0)
    return grid, static - lag, static + lag


def test_fit_follower_loop_returns_a_known_loop():
    grid, up, down = follower_ramps(3e-6, 15e-9)
    tau_at_r, floor = bench.fit_follower_loop(grid, up, down, RATE)
    assert tau_at_r == pytest.approx(3e-6, rel=0.02)
    assert floor == pytest.approx(15e-9, rel=0.05)


def test_fit_follower_loop_tells_a_doubled_lag():
    grid, up, down = follower_ramps(6e-6, 15e-9)
    assert bench.fit_follower_loop(grid, up, down, RATE)[0] == pytest.approx(6e-6, rel=0.02)


def test_fit_follower_loop_refuses_swapped_ramps():
    grid, up, down = follower_ramps(3e-6, 15e-9)
    with pytest.raises(ValueError):
        bench.fit_follower_loop(grid, down, up, RATE)


def test_fit_follower_loop_refuses_a_ramp_that_never_rises():
    grid, up, down = follower_ramps(3e-6, 15e-9)
    with pytest.raises(ValueError):
        bench.fit_follower_loop(grid, up * 0.001, down * 0.001, RATE)


# ------------------------------------------------------------------------------
# Saved sweep
# ------------------------------------------------------------------------------

def sweep_data():
    corners = [[0.001, 0.5], [0.002, 1.3], [0.003, 0.5]]
    return {"codes": {"1": 32, "2": 32, "3": 29}, "lsb": 0.003125,
            "levels": [0.5 + k * 0.003125 for k in range(1, 256)],
            "plans": {"ramp0": [corners, list(range(1, 121))],
                      "ramp1": [corners, list(range(121, 256))]}}


def write(tmp_path, data):
    path = tmp_path / "sweep.json"
    path.write_text(json.dumps(data))
    return str(path)


def test_load_sweep_reads_a_saved_sweep(tmp_path):
    sweep = replay.load_sweep(write(tmp_path, sweep_data()))
    assert sweep.codes == {1: 32, 2: 32, 3: 29}
    assert sweep.plans["ramp1"][1][0] == 121
    assert sweep.plans["ramp0"][0][1] == (0.002, 1.3)


def test_load_sweep_refuses_a_missing_key(tmp_path):
    data = sweep_data()
    del data["plans"]
    with pytest.raises(ValueError):
        replay.load_sweep(write(tmp_path, data))


def test_load_sweep_refuses_a_transition_owned_twice(tmp_path):
    data = sweep_data()
    data["plans"]["ramp1"][1][0] = 120
    with pytest.raises(ValueError):
        replay.load_sweep(write(tmp_path, data))


def test_load_sweep_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "sweep.json"
    path.write_text("{\"codes\": ")
    with pytest.raises(ValueError):
        replay.load_sweep(str(path))
