# ==============================================================================
# test_stage_timing.py : known-answer tests of the stage bench measurements
# ==============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stage           # noqa: E402
import stage_mc_post   # noqa: E402

VDD = 1.8


# ------------------------------------------------------------------------------
# Synthetic stage
# ------------------------------------------------------------------------------

def synthetic_ramp(fold, threshold, points=801, span=150e-12, slope=0.75e-9):
    """Rising then falling ramp through a fold with a bypass sum of cosh
    shape, a linear node and a comparator that trips at threshold."""
    rising = [50e-9 - span + 2 * span * i / (points - 1) for i in range(points)]
    inputs = rising + rising[::-1][1:]
    node = [0.84 + (x - fold) / slope for x in inputs]
    bypass = [7e-12 * math.cosh((x - fold) / 40e-12) * 2 for x in inputs]
    bit = [VDD if x > threshold else 0.0 for x in inputs]
    times = [1e-6 * i for i in range(len(inputs))]
    return times, inputs, node, bit, bypass


def write_table(path, columns):
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) + "\n")


# ------------------------------------------------------------------------------
# Fold and threshold
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vertex", [-3.3e-12, 0.0, 7.1e-12])
def test_fold_point_finds_parabola_vertex(vertex):
    inputs = [i * 10e-12 for i in range(-15, 16)]
    currents = [14e-12 + 1e10 * (x - vertex) ** 2 for x in inputs]
    assert stage.fold_point(inputs, currents) == pytest.approx(vertex, abs=0.05e-12)


def test_fold_point_rejects_edge_minimum():
    inputs = [i * 10e-12 for i in range(10)]
    with pytest.raises(stage.BenchError):
        stage.fold_point(inputs, [1e-12 * (i + 1) for i in range(10)])


def test_crossing_both_edges_and_missing():
    inputs = [0.0, 1.0, 2.0, 3.0]
    assert stage.crossing(inputs, [0.0, 0.0, 1.8, 1.8], 0.9) == pytest.approx(1.5)
    assert stage.crossing(inputs, [1.8, 1.8, 1.8, 0.0], 0.9) == pytest.approx(2.5)
    with pytest.raises(stage.BenchError):
        stage.crossing(inputs, [0.0] * 4, 0.9)


@pytest.mark.parametrize("fold, threshold", [(50.012e-9, 50.020e-9), (49.990e-9, 49.973e-9)])
def test_fold_and_threshold_on_both_ramp_directions(fold, threshold):
    times, inputs, node, bit, bypass = synthetic_ramp(fold, threshold)
    rising, falling = stage.ramp_segments(times, inputs)
    for span in (rising, falling):
        found = stage.fold_and_threshold([inputs[i] for i in span], [node[i] for i in span],
                                         [bit[i] for i in span], [bypass[i] for i in span], VDD)
        assert found["fold"] == pytest.approx(fold, abs=0.05e-12)
        assert found["threshold"] - found["fold"] == pytest.approx(threshold - fold, abs=0.5e-12)
        assert found["dead_zone"] == pytest.approx(2 * stage.DEAD_ZONE_A / 0.75e-9, rel=1e-6)
        assert found["leak"] == pytest.approx(14e-12, rel=1e-3)


def test_ramp_segments_need_a_fall():
    with pytest.raises(stage.BenchError):
        stage.ramp_segments([0, 1, 2], [1.0, 2.0, 3.0])


def test_gain_error_of_both_range_ends():
    assert stage.gain_error(100e-9, 0.0) == pytest.approx(0.0)
    assert stage.gain_error(99e-9, 100e-9) == pytest.approx(-0.01)
    assert stage.gain_error(-102e-9, 0.0) == pytest.approx(0.02)


# ------------------------------------------------------------------------------
# Node, kick and decision
# ------------------------------------------------------------------------------

def test_node_admittance_of_known_rc():
    conductance, capacitance = 0.75e-9, 70e-15

    def impedance(frequency):
        return 1 / complex(conductance, 2 * math.pi * frequency * capacitance)

    g, c = stage.node_admittance(impedance(1.0), impedance(10e3), 10e3)
    assert g == pytest.approx(conductance, rel=1e-6)
    assert c == pytest.approx(capacitance, rel=1e-6)


def test_node_admittance_rejects_negative():
    with pytest.raises(stage.BenchError):
        stage.node_admittance(complex(-1e9, 0), complex(1e6, -1e8), 10e3)


@pytest.mark.parametrize("kick, slope", [(0.7e-3, 400.0), (-0.4e-3, -300.0), (2e-3, 0.0)])
def test_release_kick_removes_drift(kick, slope):
    release = 30e-6
    times = [i * 0.05e-6 for i in range(2000)]
    node = [0.84 if t < release else 0.84 + kick + slope * (t - release) for t in times]
    assert stage.release_kick(times, node, release) == pytest.approx(kick, abs=1e-6)


def bit_wave(times, edges, start):
    """A bit that starts at 'start' and toggles at each edge time."""
    wave = []
    for t in times:
        level = start
        for edge in edges:
            if t >= edge:
                level = VDD - level
        wave.append(level)
    return wave


def test_decision_time_takes_last_correct_crossing():
    times = [i * 0.1e-6 for i in range(3000)]
    release = 10e-6
    rising = bit_wave(times, [17.05e-6], 0.0)
    assert stage.decision_time(times, rising, release, 122e-6, 0.9, True) == pytest.approx(
        7e-6, abs=0.1e-6)
    glitch = bit_wave(times, [12.05e-6, 15.05e-6, 40.05e-6], 0.0)
    assert stage.decision_time(times, glitch, release, 122e-6, 0.9, True) == pytest.approx(
        30e-6, abs=0.1e-6)
    falling = bit_wave(times, [25.05e-6], VDD)
    assert stage.decision_time(times, falling, release, 122e-6, 0.9, False) == pytest.approx(
        15e-6, abs=0.1e-6)


def test_decision_time_right_from_release_and_wrong_at_end():
    times = [i * 0.1e-6 for i in range(3000)]
    low = bit_wave(times, [], 0.0)
    assert stage.decision_time(times, low, 10e-6, 122e-6, 0.9, False) == 0.0
    assert stage.decision_time(times, low, 10e-6, 122e-6, 0.9, True) is None


def test_decision_summary_picks_worst_in_both_orders():
    for times in ([7e-6, 0.0, 40e-6, 4e-6], [40e-6, 4e-6, 0.0, 7e-6]):
        worst, failures, margin = stage.decision_summary(times, 122.07e-6)
        assert worst == pytest.approx(40e-6)
        assert failures == 0
        assert margin == pytest.approx(122.07 / 40)


def test_decision_summary_fails_wrong_or_empty():
    worst, failures, margin = stage.decision_summary([7e-6, None], 122.07e-6)
    assert failures == 1 and margin == 0.0
    with pytest.raises(stage.BenchError):
        stage.decision_summary([], 122.07e-6)
    with pytest.raises(stage.BenchError):
        stage.decision_summary([0.0, 0.0], 122.07e-6)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_parse_values_rejects_missing_and_garbled():
    assert stage.parse_values("gain_low_trim = 9.97e-08\n", ["gain_low_trim"]) == {
        "gain_low_trim": 9.97e-08}
    with pytest.raises(stage.BenchError):
        stage.parse_values("other = 1\n", ["gain_low_trim"])
    with pytest.raises(stage.BenchError):
        stage.parse_values("gain_low_trim = $&gain_low_trim\n", ["gain_low_trim"])
    with pytest.raises(stage.BenchError):
        stage.parse_values("gain_low_trim = nan\n", ["gain_low_trim"])


def test_parse_table_rejects_garbled(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 1 0 2\n1 1 1 nan\n2 1 2 3\n3 1 3 3\n")
    with pytest.raises(stage.BenchError):
        stage.parse_table(str(path), 2)
    path.write_text("0 1 0\n")
    with pytest.raises(stage.BenchError):
        stage.parse_table(str(path), 2)
    with pytest.raises(OSError):
        stage.parse_table(str(tmp_path / "missing.txt"), 2)


def test_mismatch_post_reads_its_ramp(tmp_path):
    fold, threshold = 49.93e-9, 49.945e-9
    times, inputs, node, bit, bypass = synthetic_ramp(fold, threshold, span=800e-12)
    times = [t * 25 for t in times]
    # output of a 1:2 mirror with a standing-current offset of -40 pA
    output = [2 * b - 40e-12 for b in bypass]
    path = tmp_path / "ramp.txt"
    for sign in (1, -1):
        write_table(str(path), [times, inputs, node, bit, [sign * value for value in output]])
        found = stage_mc_post.thresholds(str(path), VDD)
        for direction in ("up", "down"):
            assert found[direction]["fold"] == pytest.approx(fold, abs=0.1e-12)
            assert (found[direction]["threshold"] - found[direction]["fold"]
                    == pytest.approx(threshold - fold, abs=1.1e-12))


def test_mismatch_post_refuses_an_output_with_no_fold(tmp_path):
    fold, threshold = 49.93e-9, 49.945e-9
    times, inputs, node, bit, bypass = synthetic_ramp(fold, threshold, span=800e-12)
    times = [t * 25 for t in times]
    path = tmp_path / "ramp.txt"
    write_table(str(path), [times, inputs, node, bit, [30e-12] * len(times)])
    with pytest.raises(stage.BenchError):
        stage_mc_post.thresholds(str(path), VDD)
    write_table(str(path), [times, inputs, node, bit])
    with pytest.raises(stage.BenchError):
        stage_mc_post.thresholds(str(path), VDD)


# ------------------------------------------------------------------------------
# Device lookup in a schematic or extracted netlist
# ------------------------------------------------------------------------------

NETLIST = """* two cells
.subckt cmd_stage_trim vdd vss yin pd nd vbn vbp vmid preset presetb
XM1 pd vbn yin vss sky130_fd_pr__nfet_01v8 w=1 l=2
XM2 nd vbp yin yin sky130_fd_pr__pfet_01v8 w=1 l=2
XM3 yin preset vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XM4 yin presetb yin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
C1 yin vss 10f
.ends
.subckt cmd_stage vdd vss yin pd vbn
xmn_bypass yin vbn pd vss sky130_fd_pr__nfet_01v8 w=1 l=2
xmn_other  yin vbn pd vss sky130_fd_pr__nfet_01v8 w=1 l=2
.ends
"""


def test_device_name_finds_each_device_by_its_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    name = stage.device_name(str(path), "cmd_stage_trim", "sky130_fd_pr__nfet_01v8", "vbn", ("pd", "yin"))
    assert name == "xm1"
    # drain and source in either order
    name = stage.device_name(str(path), "cmd_stage_trim", "sky130_fd_pr__nfet_01v8", "preset", ("vmid", "yin"))
    assert name == "xm3"
    name = stage.device_name(str(path), "cmd_stage_trim", "sky130_fd_pr__pfet_01v8", "vbp", ("nd", "yin"))
    assert name == "xm2"


def test_device_name_refuses_a_missing_or_doubled_device(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(stage.BenchError):
        stage.device_name(str(path), "cmd_stage_trim", "sky130_fd_pr__pfet_01v8", "vbn", ("pd", "yin"))
    with pytest.raises(stage.BenchError):
        stage.device_name(str(path), "cmd_stage", "sky130_fd_pr__nfet_01v8", "vbn", ("pd", "yin"))
    with pytest.raises(stage.BenchError):
        stage.device_name(str(path), "cmd_stage_last", "sky130_fd_pr__nfet_01v8", "vbn", ("pd", "yin"))
    with pytest.raises(OSError):
        stage.device_name(str(tmp_path / "missing.spice"), "cmd_stage", "sky130_fd_pr__nfet_01v8",
                          "vbn", ("pd", "yin"))
