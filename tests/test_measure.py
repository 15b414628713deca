# ==============================================================================
# test_measure.py : known-answer tests of the converter measurements
# ==============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

R = 100e-9


def ideal_sweep(step_lsb=0.05, widen=None):
    """Inputs in LSB and codes of an ideal quantiser; widen = (code, extra LSB)."""
    levels = [k + 0.0 for k in range(1, 256)]
    if widen:
        code, extra = widen
        levels = [v + (extra if k >= code + 1 else 0.0) for k, v in zip(range(1, 256), levels)]
    count = int(round((levels[-1] + 2.0) / step_lsb))
    inputs = [-1.0 + step_lsb * (i + 0.5) for i in range(count)]
    codes = [sum(1 for level in levels if v >= level) for v in inputs]
    return inputs, codes


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("x, code", [(0.0, 0), (R / 2 - R / 512, 127), (R / 2 + R / 512, 128), (R, 255)])
def test_ideal_chain_decodes(x, code):
    assert measure.bits_to_code(measure.ideal_bits(x, R)) == code


def test_every_code_of_ideal_chain():
    codes = [measure.bits_to_code(measure.ideal_bits((c + 0.5) * R / 256, R)) for c in range(256)]
    assert codes == list(range(256))


def test_gray_bits_are_complemented_below_msb():
    # x = 0: b1 low, b2..b8 high, Gray word 0 (R1)
    assert measure.bits_to_gray([0, 1, 1, 1, 1, 1, 1, 1]) == 0
    assert measure.bits_to_gray([0, 0, 1, 1, 1, 1, 1, 1]) == 0b01000000


def test_bits_reject_garbled():
    with pytest.raises(ValueError):
        measure.bits_to_code([0, 1, 2, 1, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        measure.bits_to_code([0, 1])
    with pytest.raises(ValueError):
        measure.voltages_to_bits([0.1, float("nan")], 1.8)


def test_voltages_split_at_half_supply():
    assert measure.voltages_to_bits([0.85, 0.95, 1.7, 0.0], 1.8) == [0, 1, 1, 0]


# ------------------------------------------------------------------------------
# Static linearity
# ------------------------------------------------------------------------------

def test_ideal_quantiser_has_zero_dnl():
    inputs, codes = ideal_sweep()
    levels = measure.transition_levels(inputs, codes)
    assert levels[0] == pytest.approx(1.0, abs=0.03)
    assert levels[-1] == pytest.approx(255.0, abs=0.03)
    assert max(abs(d) for d in measure.dnl(levels)) < 0.01
    assert measure.missing_codes(codes) == []


def test_wide_code_gives_positive_dnl_and_neighbours_negative_lsb_shift():
    inputs, codes = ideal_sweep(widen=(100, 0.6))
    values = measure.dnl(measure.transition_levels(inputs, codes))
    # code 100 is 1.6 LSB wide before the end-point LSB grows by 0.6/254
    assert values[99] == pytest.approx(0.6 - 0.6 / 254 * 1.6, abs=0.06)
    assert measure.worst(values) > 0.5


def test_missing_code_gives_dnl_minus_one():
    inputs, codes = ideal_sweep()
    codes = [c if c != 77 else 78 for c in codes]
    assert measure.missing_codes(codes) == [77]
    values = measure.dnl(measure.transition_levels(inputs, codes))
    assert values[76] == pytest.approx(-1.0, abs=0.01)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.3, -0.7]) == -0.7
    assert measure.worst([-0.7, 0.3]) == -0.7
    assert measure.worst([0.8, -0.2]) == 0.8
    assert measure.worst([-0.2, 0.8]) == 0.8


def test_clean_step_sits_between_its_samples():
    inputs = [float(v) for v in range(10)]
    codes = [0] * 5 + [1] * 5
    assert measure.transition_levels(inputs, codes)[0] == pytest.approx(4.5)
    assert measure.transition_bands(inputs, codes)[0] == 0.0


def test_toggling_code_reads_its_half_time_level():
    inputs = [float(v) for v in range(10)]
    early = [0, 0, 1, 0, 1, 0, 1, 1, 1, 1]
    late = [0, 0, 0, 0, 1, 1, 0, 1, 1, 1]
    assert measure.transition_levels(inputs, early)[0] == pytest.approx(3.5)
    assert measure.transition_levels(inputs, late)[0] == pytest.approx(4.5)
    assert measure.transition_bands(inputs, early)[0] == pytest.approx(3.0)
    assert measure.transition_bands(inputs, late)[0] == pytest.approx(2.0)


def test_bands_reject_bad_input():
    with pytest.raises(ValueError):
        measure.transition_bands([0.0, 1.0], [0])
    with pytest.raises(ValueError):
        measure.transition_bands([1.0, 0.0], [0, 1])
    with pytest.raises(ValueError):
        measure.transition_bands([0.0, float("nan")], [0, 1])


def test_falling_sweep_is_refused():
    inputs, codes = ideal_sweep()
    with pytest.raises(ValueError):
        measure.transition_levels(inputs[::-1], codes[::-1])


def test_linearity_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.transition_levels([], [])
    with pytest.raises(ValueError):
        measure.transition_levels([0.0, 1.0], [0])
    with pytest.raises(ValueError):
        measure.dnl([1.0] * 255)
    with pytest.raises(ValueError):
        measure.dnl([1.0, 2.0])


# ------------------------------------------------------------------------------
# Input range
# ------------------------------------------------------------------------------

def test_range_ends_of_a_line_with_clamp_and_floor():
    # x = 125 nA/V * (v - 0.4), floored at 0 and clamped at 1.05 R
    inputs = [0.2 + 0.01 * k for k in range(121)]
    currents = [min(max(125e-9 * (v - 0.4), 0.0), 1.05 * R) for v in inputs]
    low, high = measure.range_ends(inputs, currents, R)
    assert low == pytest.approx(0.4, abs=1e-6)
    assert high == pytest.approx(1.2, abs=1e-6)


def test_range_ends_refuse_falling_current():
    inputs = [0.01 * k for k in range(100)]
    with pytest.raises(ValueError):
        measure.range_ends(inputs, [R * (1 - v) for v in inputs], R)
    with pytest.raises(ValueError):
        measure.range_ends(inputs, [0.0] * 100, R)


# ------------------------------------------------------------------------------
# Dynamics and power
# ------------------------------------------------------------------------------

def test_crossing_time_and_edge_direction():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 1.8, 1.8, 0.0]
    assert measure.crossing_time(times, values, 0.9) == pytest.approx(1.5)
    assert measure.crossing_time(times, values, 0.9, rising=False) == pytest.approx(3.5)
    with pytest.raises(ValueError):
        measure.crossing_time(times, values, 0.9, after=3.6)


def test_settle_error_and_sampling():
    times = [0.0, 1e-4, 2e-4]
    codes = [10, 120, 128]
    assert measure.value_at(times, codes, 1.5e-4) == 120
    assert measure.settle_error(120, 128) == 8
    assert measure.settle_error(128, 120) == 8
    with pytest.raises(ValueError):
        measure.value_at(times, codes, 3e-4)
    with pytest.raises(ValueError):
        measure.settle_error(300, 1)


def test_average_power_of_a_pulse_train_over_whole_periods():
    period = 1.0 / 32768
    times, currents = [], []
    # 1 uA for the first quarter of each period, 0 otherwise
    for n in range(10):
        base = n * period
        for share, value in ((0, 1e-6), (0.25, 1e-6), (0.25 + 1e-6, 0.0), (1 - 1e-6, 0.0)):
            times.append(base + share * period)
            currents.append(value)
    power = measure.average_power(times, currents, 1.8, period, 0.0, 9.7 * period)
    assert power == pytest.approx(1.8 * 0.25e-6, rel=1e-3)
    # a window of 1.5 periods is cut to one whole period, not 1.5
    one = measure.average_power(times, currents, 1.8, period, 0.0, 1.5 * period)
    assert one == pytest.approx(1.8 * 0.25e-6, rel=1e-3)


def test_average_power_rejects_bad_windows():
    with pytest.raises(ValueError):
        measure.average_power([0.0, 1.0], [1.0, 1.0], 1.8, 2.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.average_power([0.0, 1.0], [1.0, math.inf], 1.8, 0.5, 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.average_power([], [], 1.8, 0.5, 0.0, 1.0)


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def test_read_figures_and_table(tmp_path):
    figures = measure.read_figures("noise\nready_ms = 4.41\nbad line = x\ncode = 37\n")
    assert figures == {"ready_ms": 4.41, "code": 37.0}
    path = tmp_path / "table.dat"
    path.write_text(" 0.1 1.0 0.1 2.0\n 0.2 3.0 0.2 4.0\n")
    assert measure.read_table(str(path), 2) == [[0.1, 0.2], [1.0, 3.0], [2.0, 4.0]]
    path.write_text(" 0.1 1.0 0.1\n")
    with pytest.raises(ValueError):
        measure.read_table(str(path), 2)
    path.write_text("")
    with pytest.raises(ValueError):
        measure.read_table(str(path), 2)


def test_a_blown_up_waveform_fails():
    for text in ("ready_ms = nan\n", "dnl_abs_max_lsb = inf\n", "power_uw = -nan\n"):
        with pytest.raises(ValueError):
            measure.read_figures(text)


def test_a_table_with_nan_fails(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(" 0.1 1.0 0.1 2.0\n 0.2 nan 0.2 4.0\n")
    with pytest.raises(ValueError):
        measure.read_table(str(path), 2)
    path.write_text(" 0.1 1.0 0.1 2.0\n 0.2 3.0 0.2 inf\n")
    with pytest.raises(ValueError):
        measure.read_table(str(path), 2)


def test_value_at_refuses_nan_samples():
    with pytest.raises(ValueError):
        measure.value_at([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 1.5)
    assert measure.value_at([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 1.5) == 0.5


def test_settle_time_of_an_exponential_in_both_directions():
    tau = 10e-6
    times = [k * 1e-7 for k in range(2001)]
    for sign in (+1, -1):
        values = [1.0 + sign * math.exp(-t / tau) for t in times]
        settled = measure.settle_time(times, values, 1.0, 0.01)
        assert settled == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_counts_from_start_and_refuses_unsettled():
    times = [0.0, 1.0, 2.0, 3.0]
    assert measure.settle_time(times, [5.0, 1.0, 1.0, 1.0], 1.0, 0.1, start=1.5) == 1.5
    with pytest.raises(ValueError):
        measure.settle_time(times, [1.0, 1.0, 1.0, 2.0], 1.0, 0.1)
    with pytest.raises(ValueError):
        measure.settle_time(times, [1.0, 1.0], 1.0, 0.1)


def test_ramp_levels_average_out_a_lag():
    # a quantiser that lags its input by 0.3 LSB on the way up and down
    times = [k * 1e-6 for k in range(2 * 5200 + 1)]
    inputs = [-1 + 0.05 * k if k <= 5200 else -1 + 0.05 * (2 * 5200 - k) for k in range(len(times))]
    codes, code = [], 0
    for k, v in enumerate(inputs):
        rising = k <= 5200
        target = v - 0.3 if rising else v + 0.3
        code = max(0, min(255, int(math.floor(target))))
        codes.append(code)
    up, _ = measure.ramp_levels(times, inputs, codes, 0, times[5200], False)
    down, _ = measure.ramp_levels(times, inputs, codes, times[5200], times[-1], True)
    assert up[9] == pytest.approx(10.3, abs=0.05)
    assert down[9] == pytest.approx(9.7, abs=0.05)
    assert (up[9] + down[9]) / 2 == pytest.approx(10.0, abs=0.05)


def test_ramp_levels_refuse_empty_window():
    with pytest.raises(ValueError):
        measure.ramp_levels([0.0, 1.0], [0.0, 1.0], [0, 1], 5.0, 6.0, False)
    with pytest.raises(ValueError):
        measure.ramp_levels([0.0, 1.0], [0.0], [0, 1], 0.0, 1.0, False)


# ------------------------------------------------------------------------------
# Code from comparator columns
# ------------------------------------------------------------------------------

def bit_columns(first, second, vdd=1.8):
    """Time and b1 to b8: code first up to 1 us, code second after it."""
    before = measure.ideal_bits((first + 0.5) * R / 256, R)
    after = measure.ideal_bits((second + 0.5) * R / 256, R)
    columns = [[0.0, 1e-6, 2e-6]]
    for k in range(8):
        columns.append([before[k] * vdd, after[k] * vdd, after[k] * vdd])
    return columns


def test_code_at_reads_known_codes_on_both_sides_of_a_step():
    columns = bit_columns(60, 188)
    assert measure.code_at(columns, 0.5e-6, 1.8) == 60
    assert measure.code_at(columns, 1.5e-6, 1.8) == 188
    reversed_columns = bit_columns(188, 60)
    assert measure.code_at(reversed_columns, 0.5e-6, 1.8) == 188
    assert measure.code_at(reversed_columns, 1.5e-6, 1.8) == 60


def test_code_at_splits_at_half_the_supply():
    columns = bit_columns(255, 255, vdd=1.8)
    assert measure.code_at(columns, 0.5e-6, 1.8) == 255
    # at twice the supply every high bit reads low
    assert measure.code_at(columns, 0.5e-6, 3.6) != 255


def test_code_at_refuses_missing_or_garbled_columns():
    columns = bit_columns(60, 188)
    with pytest.raises(ValueError):
        measure.code_at(columns[:8], 0.5e-6, 1.8)
    columns[3][0] = math.nan
    with pytest.raises(ValueError):
        measure.code_at(columns, 0.5e-6, 1.8)
    with pytest.raises(ValueError):
        measure.code_at(bit_columns(60, 188), 5e-6, 1.8)


# ------------------------------------------------------------------------------
# INL from DNL
# ------------------------------------------------------------------------------

def test_inl_of_one_wide_code_steps_up_then_returns():
    levels = [float(k) for k in range(1, 256)]
    for k in range(100, 255):
        levels[k] += 0.5
    levels = [v * 254 / 254.5 for v in levels]
    inl = measure.inl_from_dnl(measure.dnl(levels))
    assert len(inl) == 255
    assert inl[0] == 0.0 and abs(inl[-1]) < 1e-9
    assert inl[100] > inl[99] + 0.49
    assert abs(max(inl) - 0.5 * (1 - 100 / 254)) < 0.01


def test_inl_sign_follows_dnl_order():
    rising = [0.0] * 254
    rising[10], rising[200] = 0.3, -0.3
    falling = [0.0] * 254
    falling[10], falling[200] = -0.3, 0.3
    assert max(measure.inl_from_dnl(rising)) == pytest.approx(0.3)
    assert min(measure.inl_from_dnl(falling)) == pytest.approx(-0.3)


def test_inl_refuses_short_or_garbled_dnl():
    with pytest.raises(ValueError):
        measure.inl_from_dnl([0.0] * 10)
    with pytest.raises(ValueError):
        measure.inl_from_dnl([0.0] * 253 + [float("nan")])
