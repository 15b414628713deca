#!/usr/bin/env python3
# ==============================================================================
# bias_loop.py : bias bank iref loop gain and phase margin
# ==============================================================================
"""Break the iref loop of cmd_bias at the follower gates and print its margins.

The loop runs from iref through the nsink follower (xmdrive1, xmdrive2), the
master stacks and the level shift back to iref. It is cut between iref
(driver side: shift, master drains, compensation) and the two follower gates
(load side), and opened by Middlebrook's double injection with the arithmetic
of follower_loop.py. The bias bank sits in the whole chain of cmd_core, so
nsink and every other line carry the cells that hang on them. The input rests
at mid range and the control pins at their reset levels.

The operating point is the settled one, after release. Where gmin and
source stepping fail, the operating point by transient runs 2 ms, past the
start-up, and the bench fails if the start-up timer node of cmd_bias is not
high.

tests/test_bias_loop.py checks the arithmetic on loops with known answers.
"""

import cmath
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import board                                                         # noqa: E402
from follower_loop import BenchError, cut_loop, loop_gain, phase_margin, subcircuit  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

VIN         = 0.8
AC_POINTS   = "dec 40 1 1e9"
LOOP_GATES  = ("xmdrive1", "xmdrive2")
CORE_FILE   = Path(board.ROOT) / "cells" / "cmd_core.spice"
OPTRAN_STEP = "10u"
OPTRAN_STOP = "2m"


# ------------------------------------------------------------------------------
# Gain margin
# ------------------------------------------------------------------------------

def unwrapped_phases(gains):
    """Phase of each point in degrees, continuous from the first point."""
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    return phases


def gain_margin(frequencies, gains):
    """Gain margin (dB) and its frequency (Hz) at the first phase crossing.

    The phase is counted from the first point, as in phase_margin, and the
    crossing is where it first falls 180 degrees below its low-frequency
    multiple of 360 with the loop gain under 1."""
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise BenchError("loop gain has no usable points")
    phases = unwrapped_phases(gains)
    base = 360 * round(phases[0] / 360)
    for k in range(1, len(gains)):
        before, after = phases[k - 1] - base + 180, phases[k] - base + 180
        if before > 0 >= after:
            share = before / (before - after)
            log_f = math.log(frequencies[k - 1]) + share * (math.log(frequencies[k]) - math.log(frequencies[k - 1]))
            log_t = math.log(abs(gains[k - 1])) + share * (math.log(abs(gains[k])) - math.log(abs(gains[k - 1])))
            if log_t >= 0:
                raise BenchError(f"phase reaches -180 deg at {math.exp(log_f):.4g} Hz with the loop gain above 1")
            return -20 * log_t / math.log(10), math.exp(log_f)
    raise BenchError("phase never reaches -180 deg within the sweep")


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def loop_copy(cell):
    """cmd_bias with the follower gates cut from iref and the injectors placed."""
    return cut_loop(cell, "cmd_bias", "iref", LOOP_GATES)


def core_copy(core):
    """cmd_core with its bias bank replaced by the cut copy."""
    text = re.sub(r"(?im)^\.subckt\s+cmd_core\b", ".subckt cmd_core_loop", core)
    text, count = re.subn(r"(?im)^(xbias\s.*\s)cmd_bias\s*$", r"\1cmd_bias_loop", text)
    if count != 1:
        raise BenchError("cmd_core has no single xbias line ending in cmd_bias")
    return re.sub(r"(?im)^\.ends\b.*$", ".ends cmd_core_loop", text)


def deck(corner, bias, core):
    """Whole chain on the bench board, both injections in turn."""
    instance = board.core_instance().replace(" cmd_core", " cmd_core_loop")
    text = board.board(corner, VIN, board.reset_levels(), core=instance)
    timer = "@m.xcore.xbias.xmn_ready.msky130_fd_pr__nfet_01v8[vds]"
    follower = "@m.xcore.xbias.xmdrive1.msky130_fd_pr__nfet_01v8[id]"
    return f"""* bias loop
{board.includes(corner)}
{bias}
{core}
{text}
.param va=1 ia=0
.options gmin=1e-15 klu
.control
* Run the fallback transient past release, since its default 10 us stops
* in the unreleased state where gmin and source stepping fail.
optran 1 1 1 {OPTRAN_STEP} {OPTRAN_STOP} 0
ac {AC_POINTS}
wrdata voltage.dat v(iref) v(xcore.xbias.iref_load)
echo "timer_v = $&{timer}"
echo "follower_a = $&{follower}"
alterparam va=0
alterparam ia=1
reset
optran 1 1 1 {OPTRAN_STEP} {OPTRAN_STOP} 0
ac {AC_POINTS}
wrdata current.dat i(v.xcore.xbias.vloop_inject)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def read_columns(path, width):
    """wrdata rows of a complex pair of columns, each a frequency, real, imaginary."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        row = [float(word) for word in line.split()]
        if len(row) != width or not all(math.isfinite(v) for v in row):
            raise BenchError(f"{path.name}: unreadable row {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise BenchError(f"{path.name} is empty")
    return rows


def margins(voltage, current):
    """Loop gain from the two runs, then phase margin, crossing and gain margin."""
    if len(voltage) != len(current):
        raise BenchError("the two runs differ in length")
    if any(abs(v[0] - i[0]) > 1e-6 * v[0] for v, i in zip(voltage, current)):
        raise BenchError("the two runs differ in frequency")
    frequencies = [row[0] for row in voltage]
    gains = [loop_gain(complex(v[1], v[2]), complex(v[4], v[5]), complex(i[1], i[2]))
             for v, i in zip(voltage, current)]
    margin, crossing = phase_margin(frequencies, gains)
    gain_db, _ = gain_margin(frequencies, gains)
    return {"phase_margin_deg": margin, "unity_gain_hz": crossing, "gain_margin_db": gain_db}


def measure(corner):
    netlist = Path(corner.netlist).read_text()
    cell = subcircuit(netlist, "cmd_bias")
    if not cell:
        raise BenchError("the netlist has no .subckt cmd_bias")
    core = subcircuit(CORE_FILE.read_text(), "cmd_core")
    if not core:
        raise BenchError(f"{CORE_FILE.name} has no .subckt cmd_core")
    log = board.run(corner, "bias_loop", deck(corner, loop_copy(cell), core_copy(core)))
    found = board.figures(log, ["timer_v", "follower_a"])
    if found["timer_v"] < corner.vdd / 2:
        raise BenchError(f"start-up timer at {found['timer_v']:.3g} V, the bank is not released")
    folder = Path(corner.folder)
    figures = margins(read_columns(folder / "voltage.dat", 6), read_columns(folder / "current.dat", 3))
    figures["follower_na"] = found["follower_a"] * 1e9
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = board.Corner()
    try:
        figures = measure(corner)
    except (BenchError, OSError, ValueError) as error:
        print(f"bias_loop failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    board.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
