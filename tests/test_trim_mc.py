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
