# ==============================================================================
# test_ramp_profile.py : input profile of the DC sweep ramps
# ==============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dc_sweep  # noqa: E402

LOW, LSB = 0.4, 0.003
START, STOP = LOW - 4 * LSB, LOW + 260 * LSB


@pytest.fixture
def stage_one_only(monkeypatch):
    monkeypatch.setattr(dc_sweep, "FOLD_STAGES", 1)
    monkeypatch.setattr(dc_sweep, "BASE_TIME", 20e-6)
    monkeypatch.setattr(dc_sweep, "FOLD_TIME", 256e-6)


# ------------------------------------------------------------------------------
# Rate
# ------------------------------------------------------------------------------

def test_time_per_lsb_grows_as_the_inverse_distance(stage_one_only):
    assert dc_sweep.lsb_time(124.0) == pytest.approx(20e-6 + 64e-6)
    assert dc_sweep.lsb_time(136.0) == pytest.approx(20e-6 + 32e-6)
    assert dc_sweep.lsb_time(128.2) == pytest.approx(20e-6 + 512e-6)


def test_folds_of_the_first_three_stages():
    codes = sorted(code for code, _ in dc_sweep.folds())
    assert codes == [32, 64, 96, 128, 160, 192, 224]
    weights = dict(dc_sweep.folds())
    assert weights[128] == weights[64] == weights[32] == 1.0


def test_rate_changes_gradually_everywhere():
    positions = [k * 0.01 for k in range(-400, 26000)]
    times = [dc_sweep.lsb_time(p) for p in positions]
    assert max(b / a for a, b in zip(times, times[1:])) < 1.05
    assert max(a / b for a, b in zip(times, times[1:])) < 1.05


def test_rate_is_symmetric_about_the_stage_one_fold():
    for distance in (0.3, 2.0, 7.5, 40.0, 100.0):
        assert dc_sweep.lsb_time(128 - distance) == pytest.approx(dc_sweep.lsb_time(128 + distance))
    for fold in (32, 64, 128):
        assert dc_sweep.lsb_time(fold) > 4 * dc_sweep.lsb_time(fold + 16)


# ------------------------------------------------------------------------------
# Ramps
# ------------------------------------------------------------------------------

def test_rise_time_is_the_integral_of_the_rate(stage_one_only):
    start, stop = LOW + 100 * LSB, LOW + 110 * LSB
    knots = dc_sweep.ramp_knots(start, stop, LOW, LSB)
    expected = 10 * 20e-6 + 256e-6 * math.log(28 / 18)
    assert knots[-1][0] == pytest.approx(expected, rel=1e-3)
    assert knots[0] == (0.0, start) and knots[-1][1] == pytest.approx(stop)


def test_falling_ramp_mirrors_the_rising_one():
    knots = dc_sweep.ramp_knots(START, STOP, LOW, LSB)
    corners = dc_sweep.both_ramps(knots, 1e-3)
    rise = knots[-1][0]
    top = 1e-3 + rise
    for offset in (10e-6, 0.4 * rise, 0.9 * rise):
        assert dc_sweep.input_at(corners, top - offset) == pytest.approx(
            dc_sweep.input_at(corners, top + offset))
    assert dc_sweep.input_at(corners, top) == pytest.approx(STOP)
    assert dc_sweep.input_at(corners, 0.0) == pytest.approx(START)
    assert dc_sweep.input_at(corners, 1e-3 + 2 * rise + 1e-3) == pytest.approx(START)


def test_rising_ramp_rises():
    knots = dc_sweep.ramp_knots(START, STOP, LOW, LSB)
    assert all(b[0] > a[0] and b[1] > a[1] for a, b in zip(knots, knots[1:]))


def test_pieces_are_long_only_where_the_rate_is_flat():
    knots = dc_sweep.ramp_knots(START, STOP, LOW, LSB)
    assert len(knots) < 0.5 * (STOP - START) / LSB / dc_sweep.KNOT_LSB
    rates = [(b[0] - a[0]) / (b[1] - a[1]) for a, b in zip(knots, knots[1:])]
    distance = [min(abs((v - LOW) / LSB - fold) for fold, _ in dc_sweep.folds())
                for _, v in knots[1:-1]]
    steps = [max(b / a, a / b) for a, b in zip(rates, rates[1:])]
    assert max(s for s, d in zip(steps, distance) if d > 4) < 1.04
    assert max(s for s, d in zip(steps, distance) if d > 1.5) < 1.12
    widths = [(b[1] - a[1]) / LSB for a, b in zip(knots, knots[1:])]
    near = [w for (t, v), w in zip(knots, widths) if 1 < abs((v - LOW) / LSB - 128) < 3]
    far = [w for (t, v), w in zip(knots, widths) if 40 < (v - LOW) / LSB < 50]
    assert max(near) <= 0.25 + 1e-9 and min(far) >= 0.5 - 1e-9 and max(far) >= 2.0 - 1e-9


def test_piece_straddling_a_fold_stays_short(stage_one_only):
    assert dc_sweep.piece_width(127.0, 200.0) == pytest.approx(0.25)
    assert dc_sweep.piece_width(60.0, 200.0) == pytest.approx(dc_sweep.KNOT_MAX)


# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

def test_segments_own_every_transition_once_in_equal_times():
    cuts = dc_sweep.segment_cuts(2)
    assert len(cuts) == 2 and cuts[-1] == 255
    assert all(b > a for a, b in zip(cuts, cuts[1:]))
    firsts = [1] + [cut + 1 for cut in cuts[:-1]]
    spans = [sum(dc_sweep.lsb_time(k - 0.5) for k in range(first, cut + 1))
             for first, cut in zip(firsts, cuts)]
    assert max(spans) / min(spans) < 1.5
    assert all(min(abs(cut - fold) for fold, _ in dc_sweep.folds()) >= 8 for cut in cuts[:-1])


def test_one_segment_owns_all():
    assert dc_sweep.segment_cuts(1) == [255]


# ------------------------------------------------------------------------------
# Levels of one segment
# ------------------------------------------------------------------------------

class Corner:
    vdd = 1.8


def write_segment(path, corners, lag_lsb, count=6000):
    """wrdata file of an ideal chain whose code lags the input by lag_lsb on
    both ramps, with the x-line current beside the bits."""
    reference = 100e-9
    top = corners[len(corners) // 2][0]
    rows = []
    for i in range(count + 1):
        time = corners[-1][0] * i / count
        value = dc_sweep.input_at(corners, time)
        shifted = value - lag_lsb * LSB if time <= top else value + lag_lsb * LSB
        current = (shifted - LOW) / (256 * LSB) * reference
        bits = dc_sweep.measure.ideal_bits(min(max(current, 0.0), reference * 0.99999), reference)
        fields = []
        for bit in bits:
            fields += [f"{time:.9e}", f"{1.8 * bit:.3f}"]
        fields += [f"{time:.9e}", f"{(value - LOW) / (256 * LSB) * reference:.6e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def test_segment_levels_average_out_the_lag(tmp_path):
    start, stop = LOW + 96 * LSB, LOW + 144 * LSB
    corners = dc_sweep.both_ramps(dc_sweep.ramp_knots(start, stop, LOW, LSB), 0.0)
    path = tmp_path / "ramp.dat"
    write_segment(path, corners, 0.4)
    owned = range(100, 141)
    up, down, seen_up, seen_down, x_line, bands = dc_sweep.segment_levels(
        Corner(), str(path), corners, owned)
    assert sorted(up) == list(owned) and sorted(down) == list(owned)
    assert sorted(bands) == list(owned) and max(bands.values()) == 0.0
    for k in (100, 128, 140):
        assert (up[k] - LOW) / LSB == pytest.approx(k + 0.4, abs=0.05)
        assert (down[k] - LOW) / LSB == pytest.approx(k - 0.4, abs=0.05)
        assert ((up[k] + down[k]) / 2 - LOW) / LSB == pytest.approx(k, abs=0.05)
    assert {99, 128, 143} <= seen_up and {99, 128, 143} <= seen_down
    assert x_line[0][0] == pytest.approx(start) and x_line[-1][0] == pytest.approx(stop, abs=LSB)


def test_segment_levels_refuse_a_garbled_file(tmp_path):
    start, stop = LOW + 96 * LSB, LOW + 144 * LSB
    corners = dc_sweep.both_ramps(dc_sweep.ramp_knots(start, stop, LOW, LSB), 0.0)
    path = tmp_path / "ramp.dat"
    path.write_text("0 1.8 0 0.0\n")
    with pytest.raises(ValueError):
        dc_sweep.segment_levels(Corner(), str(path), corners, range(100, 141))
    with pytest.raises(FileNotFoundError):
        dc_sweep.segment_levels(Corner(), str(tmp_path / "none.dat"), corners, range(100, 141))


def test_segment_levels_refuse_a_code_already_past_its_transition(tmp_path):
    start, stop = LOW + 96 * LSB, LOW + 144 * LSB
    corners = dc_sweep.both_ramps(dc_sweep.ramp_knots(start, stop, LOW, LSB), 0.0)
    path = tmp_path / "ramp.dat"
    write_segment(path, corners, -8.0)
    with pytest.raises(ValueError):
        dc_sweep.segment_levels(Corner(), str(path), corners, range(100, 141))
