# ==============================================================================
# test_trim_mc.py : controller schedule of the stage-one trim bench
# ==============================================================================

import os
import sys
import types

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim_mc  # noqa: E402

PERIOD = 1 / 32768


# ------------------------------------------------------------------------------
# Schedule walk
# ------------------------------------------------------------------------------

def events(text):
    """(time, line) of every control line, time taken from the stop before it."""
    now, found = 0.0, []
    pending = 0.0
    for line in text.splitlines():
        if line.startswith("stop when time > "):
            pending = float(line.split()[-1])
        elif line.startswith(("resume", "tran ")):
            now = pending
        else:
            found.append((now, line.strip()))
    return found


def search_events():
    corner = types.SimpleNamespace(vdd=1.8)
    schedule = trim_mc.Schedule()
    trim_mc.search(corner, schedule)
    schedule.hold(0.0)
    return events("\n".join(schedule.lines))


def test_each_trial_presets_one_cycle_then_holds_four_and_reads():
    found = search_events()
    rises = [t for t, line in found if line == "alter vd_preset2 dc = 1.8"]
    falls = [t for t, line in found if line == "alter vd_preset2 dc = 0.0"]
    reads = [t for t, line in found if line.startswith("let read") and "v(b2)" in line]
    assert len(rises) == len(falls) == len(reads) == 6
    for rise, fall, read in zip(rises, falls, reads):
        assert fall - rise == pytest.approx(PERIOD, abs=1e-9)
        assert read - fall == pytest.approx(4 * PERIOD, abs=1e-9)
    for first, second in zip(rises, rises[1:]):
        assert second - first == pytest.approx(7 * PERIOD, abs=1e-9)


def test_search_starts_after_the_settling_cycles_and_codes_move_with_the_preset():
    found = search_events()
    cal = [t for t, line in found if line == "alter vd_cal dc = 1.8"]
    rises = [t for t, line in found if line == "alter vd_preset2 dc = 1.8"]
    trims = sorted({t for t, line in found if line.startswith("alter vd_trim1_")})
    assert len(cal) == 1
    assert rises[0] - cal[0] == pytest.approx(4 * PERIOD, abs=1e-9)
    assert set(rises) <= set(trims)
    assert not [t for t in trims if t not in rises and 0 < t < rises[-1]]


def test_decision_waits_for_the_synchroniser():
    found = search_events()
    reads = [t for t, line in found if line.startswith("let read") and "v(b2)" in line]
    decisions = [t for t, line in found if line.startswith("if read")]
    assert len(decisions) == 6
    for read, decision in zip(reads, decisions):
        assert decision - read == pytest.approx(2 * PERIOD, abs=1e-9)


# ------------------------------------------------------------------------------
# Branch errors
# ------------------------------------------------------------------------------

R = 100e-9


def readings(low_gain=2.0, high_gain=2.0, fold=0.5 * R, floor=0.0, threshold=0.5 * R):
    """Bench readings of an ideal fold with the given gains."""
    def y1(x):
        return floor + (low_gain * (fold - x) if x < fold else high_gain * (x - fold))

    found = {"threshold_a": threshold, "bracket_low": -0.5, "bracket_high": 0.5,
             "y1_search_a": threshold, "x_cal_a": 2e-12,
             "y1_cal_a": y1(2e-12), "x_raw_a": 1e-12, "y1_raw_a": y1(1e-12),
             "x_raw_top_a": R, "y1_raw_top_a": y1(R)}
    for name, level in trim_mc.LEVELS.items():
        found[f"x_cal_{name}_a"] = level * R
        found[f"y1_cal_{name}_a"] = y1(level * R)
    return found


def test_matched_branches_read_zero_on_both():
    errors = trim_mc.branch_errors(readings())
    assert errors["low"] == pytest.approx(0, abs=1e-9)
    assert errors["high"] == pytest.approx(0, abs=1e-9)
    assert errors["worst"] == pytest.approx(0, abs=1e-9)


def test_upper_gain_error_and_its_sign():
    errors = trim_mc.branch_errors(readings(high_gain=2.0 * 1.012))
    assert errors["high"] == pytest.approx(0.012, rel=1e-6)
    assert errors["low"] == pytest.approx(0, abs=1e-9)
    errors = trim_mc.branch_errors(readings(high_gain=2.0 * 0.99))
    assert errors["high"] == pytest.approx(-0.01, rel=1e-6)


def test_doubled_upper_gain_reads_one():
    errors = trim_mc.branch_errors(readings(high_gain=4.0))
    assert errors["high"] == pytest.approx(1.0, rel=1e-6)


def test_worst_takes_the_larger_branch_in_either_order():
    lower = trim_mc.branch_errors(readings(low_gain=2.0 * 0.995, high_gain=2.0 * 1.002))
    assert lower["worst"] == pytest.approx(0.005, rel=1e-6)
    upper = trim_mc.branch_errors(readings(low_gain=2.0 * 0.998, high_gain=2.0 * 1.005))
    assert upper["worst"] == pytest.approx(0.005, rel=1e-6)


def test_fold_offset_stays_out_of_the_gain_but_shows_at_the_top():
    errors = trim_mc.branch_errors(readings(fold=0.5 * R * 1.004))
    assert errors["fold"] == pytest.approx(0.004, rel=1e-6)
    assert errors["low"] == pytest.approx(0.004, rel=1e-6)
    assert errors["high"] == pytest.approx(0.004, rel=1e-6)
    assert errors["top"] == pytest.approx(-0.004, rel=1e-6)


def test_common_floor_moves_both_branches_alike():
    errors = trim_mc.branch_errors(readings(floor=0.2e-9))
    assert errors["low"] == pytest.approx(0.002, rel=1e-6)
    assert errors["high"] == pytest.approx(0.002, rel=1e-6)


def test_threshold_off_its_range_fails():
    with pytest.raises(trim_mc.BenchError):
        trim_mc.branch_errors(readings(threshold=0.3 * R))


def test_no_fold_fails():
    found = readings()
    found["y1_cal_top_a"], found["y1_cal_high_a"] = found["y1_cal_high_a"], found["y1_cal_top_a"]
    with pytest.raises(trim_mc.BenchError):
        trim_mc.branch_errors(found)


def test_missing_reading_fails():
    found = readings()
    del found["y1_cal_top_a"]
    with pytest.raises(KeyError):
        trim_mc.branch_errors(found)
