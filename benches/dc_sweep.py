#!/usr/bin/env python3
# ==============================================================================
# dc_sweep.py : calibrated transfer, missing codes and DNL
# ==============================================================================
"""Lets the controller calibrate in d_cosim on the calibration circuit from its
operating point, then ramps the input of the whole chain slowly up and back
down with the stored trims held static by kit buffers, with no clock and no
co-simulation. Transition levels are the mean of the rising and falling
ramps, which cancels the chain's first-order lag; the hysteresis between the
two is printed. DNL uses the end-point LSB over the 254 inner codes.

Near a fold of stage n the mirrors of stages 1 to n carry little current
and follow slowly, with a lag that grows as the inverse of the distance from
the fold. The ramp therefore slows as that inverse too, so the lag in LSB
stays nearly constant and changes gradually from code to code; a step in
the ramp rate would put a step in lag onto one code.

The sweep is split into two segments run side by side, each from its own
operating point, a hold of 1 ms before the ramps and a lead-in of a few
LSB at both ends. The hold is as long as the start-up row allows, because
an operating point of the whole chain may be a false state from which the
bias bank starts up as at power-up. After its
ramps each segment moves to one of the headroom codes and holds there, and
Vds - Vdsat of every transistor is printed from that settled state.

An operating point of the whole chain needs gmin stepping and costs
minutes, and a .dc sweep of it falls back to gmin stepping at most points,
so the quasi-static ramp is the DC sweep here."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import board      # noqa: E402
import measure    # noqa: E402

BASE_TIME   = 20e-6
FOLD_TIME   = 64e-6
FOLD_STAGES = 3
NEAREST_LSB = 0.5
KNOT_LSB    = 0.25
KNOT_MAX    = 2.0
RATE_STEP   = 0.02
LEAD_LSB    = 4
BOTTOM_LSB  = 16
CUT_LSB     = 8
STEP        = 5e-6
HEADROOM_AT = (16, 240)
START_HOLD  = 1e-3
TAIL_MOVE   = 200e-6
TAIL_HOLD   = 200e-6


def follower_range(corner):
    """Inputs where x reads 0 and R, from a DC sweep of the bias bank and the
    follower alone into a summing node held at 0.6 V; only sets the span."""
    text = f"""* follower range
{board.includes(corner)}
vsupply vdd 0 {corner.vdd}
iref vdd iref {board.R}
xbias vdd 0 iref nsink vbn vbp vmid pcas pcomp ninv pinv ibias_in cmd_bias
xinput vdd 0 vin x_out ibias_in 0 cmd_input
vx x_out summing 0
vsumming summing 0 0.6
vsignal vin 0 0.8
.options gmin=1e-15 klu
.control
dc vsignal 0.2 {min(1.7, corner.vdd)} 0.04
wrdata range.dat i(vx)
.endc
.end
"""
    board.run(corner, "range", text)
    inputs, currents = measure.read_table(os.path.join(corner.folder, "range.dat"), 1)
    return measure.range_ends(inputs, currents, board.R)


# ------------------------------------------------------------------------------
# Ramp profile
# ------------------------------------------------------------------------------

def folds():
    """(code, weight) of the folds of stages 1 to FOLD_STAGES. A stage-n fold
    sits at odd multiples of 256 / 2^n. Every trimmed stage keeps the same
    standing R/16 in its mirror near its fold, so the lag there is alike for
    each stage and every fold has the same weight.

    A fold's lag has the same sign on both ramps, because either ramp first
    nears the fold and then leaves it, so averaging the ramps does not
    cancel it."""
    found = []
    for stage in range(1, FOLD_STAGES + 1):
        spacing = 256 >> stage
        found += [(spacing * odd, 1.0) for odd in range(1, 2 ** stage, 2)]
    return found


def lsb_time(position):
    """Time per LSB at a code position, a continuous function of it."""
    time = BASE_TIME
    for fold, weight in folds():
        time += FOLD_TIME * weight / max(abs(position - fold), NEAREST_LSB)
    return time


def piece_width(position, last):
    """Width in LSB of the ramp piece from position: KNOT_LSB, doubled up to
    KNOT_MAX while the rate stays within RATE_STEP across the piece.

    Every knot is a breakpoint after which ngspice restarts from a short
    step, so far from the folds, where the rate hardly changes, the pieces
    are long."""
    width = KNOT_LSB
    while width * 2 <= KNOT_MAX and position + 2 * width <= last:
        here = lsb_time(position)
        across = [lsb_time(position + 2 * width * f) for f in (0.25, 0.5, 0.75, 1.0)]
        if max(abs(t - here) for t in across) > RATE_STEP * here:
            break
        width *= 2
    if last - position - width < KNOT_LSB / 2:
        width = last - position
    return width


def ramp_knots(start, stop, low, lsb):
    """(time, input) corners of the rising ramp from start to stop, each
    piece taking the time of its middle."""
    position, last = (start - low) / lsb, (stop - low) / lsb
    knots, time = [(0.0, start)], 0.0
    while position < last - 1e-9:
        width = piece_width(position, last)
        time += width * lsb_time(position + width / 2)
        position += width
        knots.append((time, low + position * lsb))
    return knots


def both_ramps(knots, begin):
    """Corners of the rising ramp from begin and of its mirror falling back."""
    rise = knots[-1][0]
    up = [(begin + t, v) for t, v in knots]
    down = [(begin + 2 * rise - t, v) for t, v in reversed(knots)][1:]
    return up + down


def input_at(corners, time):
    """Input of the piecewise-linear source at a time."""
    if time <= corners[0][0]:
        return corners[0][1]
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return corners[-1][1]


def segment_cuts(count):
    """Transitions that end each segment; each segment owns the transitions
    above the previous cut up to its own. Each cut lies at least CUT_LSB
    from every fold of stages 1 to FOLD_STAGES, where the lag is small, and
    is the one of those nearest to an equal share of the ramp time."""
    spent = [0.0]
    for k in range(256):
        spent.append(spent[-1] + lsb_time(k + 0.5))
    quiet = [k for k in range(1, 255)
             if all(abs(k - fold) >= CUT_LSB for fold, _ in folds())]
    cuts = []
    for share in range(1, count):
        target = spent[-1] * share / count
        cuts.append(min(quiet, key=lambda k: abs(spent[k] - target)))
    return sorted(set(cuts)) + [255]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def ramp_deck(corner, codes, start, corners, settle, names, code):
    """Both ramps, then a move to the input settle and a hold there, where
    the headroom of every transistor is printed under the tag code."""
    end = corners[-1][0]
    tail = [(end + TAIL_MOVE, settle), (end + TAIL_MOVE + TAIL_HOLD, settle)]
    points = " ".join(f"{t:.7e} {v:.6f}" for t, v in [(0.0, start)] + corners + tail)
    bits = " ".join(f"v(b{k})" for k in range(1, 9))
    signal = f"vsignal signal 0 dc {start:.6f} pwl({points})"
    return f"""* slow ramps with the trims held static, then headroom
{board.includes(corner)}
{board.board(corner, start, board.trimmed_levels(codes), signal=signal)}
.options gmin=1e-15 klu
.control
save {bits} vx#branch
tran {STEP} {tail[-1][0]:.7e}
wrdata ramp.dat {bits} vx#branch
{board.print_headroom(names, code)}
.endc
.end
"""


def short(name):
    """xstage1.xmma1_01 from m.xcore.xstage1.xmma1_01.msky130_fd_pr__nfet_01v8"""
    return ".".join(name.split(".")[2:-1])


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def segment_levels(corner, path, corners, owned):
    """Rising and falling levels of the transitions a segment owns, the codes
    each ramp reached, the x-line samples of the rising ramp, and the wider
    of the two ramps' toggling bands at each transition."""
    columns = measure.read_table(path, 9)
    times = columns[0]
    inputs = [input_at(corners, t) for t in times]
    words = [measure.bits_to_code(measure.voltages_to_bits([columns[k][i] for k in range(1, 9)],
                                                           corner.vdd))
             for i in range(len(times))]
    top = corners[len(corners) // 2][0]
    rising, seen_up = measure.ramp_levels(times, inputs, words, corners[0][0], top, False)
    falling, seen_down = measure.ramp_levels(times, inputs, words, top, corners[-1][0], True)
    bands = [max(a, b) for a, b in
             zip(measure.ramp_bands(times, inputs, words, corners[0][0], top, False),
                 measure.ramp_bands(times, inputs, words, top, corners[-1][0], True))]
    x_line = [(inputs[i], columns[9][i]) for i in range(len(times))
              if corners[0][0] <= times[i] <= top]
    # A level at either end of its ramp means the code was already past it
    # when the ramp began, or never reached it.
    for k in owned:
        for level in (rising[k - 1], falling[k - 1]):
            if not corners[0][1] < level < corners[len(corners) // 2][1]:
                raise ValueError(f"transition {k} lies at an end of its ramp")
    return ({k: rising[k - 1] for k in owned}, {k: falling[k - 1] for k in owned},
            set(seen_up), set(seen_down), x_line, {k: bands[k - 1] for k in owned})


class Sweep:
    """Figures of one calibrated two-way sweep, kept for the benches that
    compare against it."""


def transistor_sweep(corner):
    """Calibrate, then ramp the whole chain both ways in segments side by
    side; returns a Sweep with the trims, the range, the levels of both
    ramps, the segment plans and the logs."""
    found = Sweep()
    found.codes, _ = board.calibrate(corner, from_supply=False)
    low, high = follower_range(corner)
    found.low, found.high = low, high
    lsb = (high - low) / 256

    groups = board.transistor_groups([corner.netlist,
                                      os.path.join(board.ROOT, "cells", "cmd_core.spice")])
    names = [n for group in groups for n in group]
    decks, plans, first = {}, {}, 1
    for index, cut in enumerate(segment_cuts(len(HEADROOM_AT))):
        # Start well below the range, because the follower cuts off there
        # and the falling ramp lags about 5 LSB at code 1.
        start = low + (first - (BOTTOM_LSB if first == 1 else LEAD_LSB)) * lsb
        stop = low + (cut + LEAD_LSB) * lsb
        corners = both_ramps(ramp_knots(start, stop, low, lsb), START_HOLD)
        settle = board.code_centre(low, high, HEADROOM_AT[index])
        decks[f"ramp{index}"] = ramp_deck(corner, found.codes, start, corners, settle, names,
                                          HEADROOM_AT[index])
        plans[f"ramp{index}"] = (corners, range(first, cut + 1))
        first = cut + 1
    found.plans, found.groups = plans, groups
    found.logs = board.run_all(corner, decks, minutes=80)

    rising, falling, seen_up, seen_down, x_line, bands = {}, {}, set(), set(), [], {}
    for name, (corners, owned) in plans.items():
        up, down, reached_up, reached_down, samples, toggles = segment_levels(
            corner, os.path.join(corner.folder, name, "ramp.dat"), corners, owned)
        rising.update(up)
        falling.update(down)
        bands.update(toggles)
        seen_up |= reached_up
        seen_down |= reached_down
        x_line += samples
    found.rising = [rising[k] for k in range(1, 256)]
    found.falling = [falling[k] for k in range(1, 256)]
    found.levels = [(a + b) / 2 for a, b in zip(found.rising, found.falling)]
    found.bands, found.seen_up, found.seen_down = bands, seen_up, seen_down
    found.x_line = sorted(x_line)
    found.lsb = lsb
    return found


def main():
    corner = board.Corner()
    found = transistor_sweep(corner)
    codes, lsb, groups, logs = found.codes, found.lsb, found.groups, found.logs
    rising, falling, levels, bands = found.rising, found.falling, found.levels, found.bands
    seen_up, seen_down, x_line = found.seen_up, found.seen_down, found.x_line
    errors = measure.dnl(levels)
    # A code is missing where the averaged ramps give it no width, or where
    # neither ramp reached it; a glitch on one ramp alone does not count.
    unseen = set(measure.missing_codes(seen_up)) & set(measure.missing_codes(seen_down))
    missing = sorted(unseen | {code for code, error in enumerate(errors, 1) if error <= -1})
    range_low, range_high = measure.range_ends([v for v, _ in x_line], [i for _, i in x_line], board.R)
    hysteresis = [abs(a - b) / lsb for a, b in zip(rising, falling)]
    order = sorted(range(len(errors)), key=lambda k: -abs(errors[k]))

    for stage in (1, 2, 3):
        print(f"trim{stage}_code = {codes[stage]}")
    print(f"range_low_v = {range_low:.5f}")
    print(f"range_high_v = {range_high:.5f}")
    print(f"lsb_mv = {(levels[-1] - levels[0]) / 254 * 1e3:.4f}")
    print(f"hysteresis_lsb = {max(hysteresis):.4f}")
    print(f"hysteresis_worst_code = {hysteresis.index(max(hysteresis)) + 1}")
    widest = max(bands, key=bands.get)
    print(f"toggle_band_lsb = {bands[widest] / lsb:.4f}")
    print(f"toggle_band_code = {widest}")
    print(f"missing_codes = {len(missing)}")
    print(f"dnl_abs_max_lsb = {abs(errors[order[0]]):.4f}")
    print(f"dnl_worst_lsb = {errors[order[0]]:.4f}")
    print(f"dnl_worst_code = {order[0] + 1}")
    print("worst codes: " + "  ".join(f"{k + 1} {errors[k]:+.3f}" for k in order[:6]))
    print("missing: " + (" ".join(str(c) for c in missing[:40]) or "none"))

    margins, switches = {}, 0
    for index, code in enumerate(HEADROOM_AT):
        found, count = board.read_headroom(logs[f"ramp{index}"], groups, code)
        switches = max(switches, count)
        for name, margin in found.items():
            margins[name] = min(margins.get(name, margin), margin)
    ranked = sorted(margins, key=margins.get)
    print(f"headroom_min_mv = {margins[ranked[0]] * 1e3:.1f}")
    print(f"least headroom in {short(ranked[0])}")
    print(f"headroom_triode = {sum(1 for n in ranked if margins[n] < 0)}")
    print(f"headroom_idle = {switches}")
    print("Vds - Vdsat (mV), least of codes " + " and ".join(str(c) for c in HEADROOM_AT))
    for name in ranked:
        print(f"  {short(name):28s} {margins[name] * 1e3:8.1f}")
    with open(os.path.join(corner.folder, "dnl.csv"), "w") as handle:
        handle.write("code,dnl_lsb,rising_v,falling_v\n")
        for code, error in enumerate(errors, 1):
            handle.write(f"{code},{error:.5f},{rising[code]:.6f},{falling[code]:.6f}\n")
    board.print_cpu()


if __name__ == "__main__":
    main()
