# ==============================================================================
# test_bias_loop.py : known-answer tests of the bias loop bench
# ==============================================================================

import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bias_loop                      # noqa: E402
from follower_loop import BenchError  # noqa: E402

POLE_HZ = 1e3


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

def three_poles(gain):
    """T = gain / (1 + s/p)^3, 40 points a decade from 1 Hz to 1 MHz."""
    frequencies = [10 ** (k / 40) for k in range(241)]
    return frequencies, [gain / (1 + 1j * f / POLE_HZ) ** 3 for f in frequencies]


def integrator_two_poles(frequency):
    """T = K / (s (1 + s/p)^2) with K = p/2, through a transconductor with
    two poles into a large R || C. Phase -180 deg at p with |T| = 1/4."""
    s = 2j * math.pi * frequency
    pole = 2 * math.pi * POLE_HZ
    capacitance = 1e-9
    resistance = 1e15
    gm = (pole / 2) * capacitance / (1 + s / pole) ** 2
    return gm, resistance, capacitance


def injection_rows(frequencies):
    """Both Middlebrook runs of the integrator loop, as wrdata rows.

    The load side holds a third of the capacitance, so both runs carry
    current and a sign or a swapped side changes the answer."""
    voltage, current, exact = [], [], []
    for f in frequencies:
        s = 2j * math.pi * f
        gm, resistance, capacitance = integrator_two_poles(f)
        z1 = 1 / (1 / resistance + s * capacitance * 2 / 3)
        z2 = 1 / (1 / resistance + s * capacitance / 3)
        v_load = 1 / (1 + z1 * gm + z1 / z2)
        v_driver = v_load - 1
        z_node = 1 / (1 / z1 + 1 / z2)
        i_source = -(z_node / (1 + gm * z_node)) / z2
        voltage.append([f, v_driver.real, v_driver.imag, f, v_load.real, v_load.imag])
        current.append([f, i_source.real, i_source.imag])
        exact.append(gm * z1 * z2 / (z1 + z2))
    return voltage, current, exact


def crossing(function, low, high):
    """Root of a monotonic function by bisection in log frequency."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


# ------------------------------------------------------------------------------
# Gain margin
# ------------------------------------------------------------------------------

def test_gain_margin_of_three_poles():
    frequencies, gains = three_poles(4)
    margin_db, where = bias_loop.gain_margin(frequencies, gains)
    assert margin_db == pytest.approx(20 * math.log10(2), abs=0.05)
    assert where == pytest.approx(math.sqrt(3) * POLE_HZ, rel=0.01)


def test_gain_margin_scales_with_gain():
    frequencies, gains = three_poles(2)
    margin_db, _ = bias_loop.gain_margin(frequencies, gains)
    assert margin_db == pytest.approx(20 * math.log10(4), abs=0.05)


def test_gain_above_one_at_phase_crossing_fails():
    frequencies, gains = three_poles(16)
    with pytest.raises(BenchError):
        bias_loop.gain_margin(frequencies, gains)


def test_phase_that_never_crosses_fails():
    frequencies = [10 ** (k / 40) for k in range(241)]
    gains = [1e3 / (1 + 1j * f / POLE_HZ) for f in frequencies]
    with pytest.raises(BenchError):
        bias_loop.gain_margin(frequencies, gains)


@pytest.mark.parametrize("frequencies, gains", [([], []), ([1.0], [2.0]), ([1.0, 2.0], [2.0])])
def test_short_input_fails(frequencies, gains):
    with pytest.raises(BenchError):
        bias_loop.gain_margin(frequencies, gains)


# ------------------------------------------------------------------------------
# Both runs to margins
# ------------------------------------------------------------------------------

def test_margins_of_known_loop():
    frequencies = [10 ** (k / 40) for k in range(241)]
    voltage, current, exact = injection_rows(frequencies)
    for got, want in zip((bias_loop.loop_gain(complex(v[1], v[2]), complex(v[4], v[5]), complex(i[1], i[2]))
                          for v, i in zip(voltage, current)), exact):
        assert abs(got - want) < 1e-6 * abs(want)

    def gain(f):
        return abs(integrator_two_poles(f)[0] / (2j * math.pi * f * 1e-9))
    unity = crossing(lambda f: gain(f) - 1, 1.0, 1e6)
    expected_margin = 90 - 2 * math.degrees(math.atan(unity / POLE_HZ))

    figures = bias_loop.margins(voltage, current)
    assert figures["unity_gain_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(expected_margin, abs=0.5)
    assert figures["gain_margin_db"] == pytest.approx(20 * math.log10(4), abs=0.1)


def test_swapped_sides_change_the_answer():
    frequencies = [10 ** (k / 40) for k in range(241)]
    voltage, current, _ = injection_rows(frequencies)
    swapped = [[v[0], v[4], v[5], v[3], v[1], v[2]] for v in voltage]
    try:
        figures = bias_loop.margins(swapped, current)
    except BenchError:
        return
    assert abs(figures["phase_margin_deg"] - bias_loop.margins(voltage, current)["phase_margin_deg"]) > 5


def test_runs_of_unequal_length_fail():
    frequencies = [10 ** (k / 40) for k in range(241)]
    voltage, current, _ = injection_rows(frequencies)
    with pytest.raises(BenchError):
        bias_loop.margins(voltage, current[:-1])


# ------------------------------------------------------------------------------
# Output files
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        bias_loop.read_columns(tmp_path / "voltage.dat", 6)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "current.dat"
    path.write_text("\n")
    with pytest.raises(BenchError):
        bias_loop.read_columns(path, 3)


@pytest.mark.parametrize("row", ["1 2", "1 2 3 4", "1 nan 3", "1 2 x"])
def test_garbled_row_fails(tmp_path, row):
    path = tmp_path / "current.dat"
    path.write_text(f"1 0.5 0.25\n{row}\n")
    with pytest.raises((BenchError, ValueError)):
        bias_loop.read_columns(path, 3)


def test_good_file_reads(tmp_path):
    path = tmp_path / "current.dat"
    path.write_text(" 1.0e+00  5.0e-01  2.5e-01\n 1.0e+01 -1.0e-01  0.0e+00\n")
    assert bias_loop.read_columns(path, 3) == [[1.0, 0.5, 0.25], [10.0, -0.1, 0.0]]


# ------------------------------------------------------------------------------
# Netlist cut
# ------------------------------------------------------------------------------

CELL = """.subckt cmd_bias vdd vss iref nsink
xmshift  iref iref master vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmdrive1 vdd  iref nsink  vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmdrive2 vdd  iref nsink  vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends cmd_bias"""


def test_cut_moves_only_the_follower_gates():
    text = bias_loop.loop_copy(CELL)
    assert ".subckt cmd_bias_loop" in text
    assert "xmshift  iref iref master" in text
    assert text.count("vdd  iref_load nsink") == 2
    assert "vloop_inject iref_load iref" in text
    assert "iloop_inject 0 iref" in text
    assert text.rstrip().endswith(".ends cmd_bias_loop")


def test_cut_without_a_follower_fails():
    with pytest.raises(BenchError):
        bias_loop.loop_copy(CELL.replace("xmdrive2", "xmother2"))


def test_core_copy_uses_the_cut_bank():
    core = ".subckt cmd_core vdd vss iref\nxbias  vdd vss iref nsink cmd_bias\n.ends cmd_core"
    text = bias_loop.core_copy(core)
    assert "xbias  vdd vss iref nsink cmd_bias_loop" in text
    assert text.startswith(".subckt cmd_core_loop")
    with pytest.raises(BenchError):
        bias_loop.core_copy(core.replace("xbias", "xother"))
