#!/usr/bin/env python3
# ==============================================================================
# model.py : behavioural model fitted, searched and checked
# ==============================================================================
"""Fits the behavioural model of the chain (model/) from block simulations
at this bench's corner, runs the controller's three searches in the model,
and compares the model's transition levels with a transistor sweep that it
runs itself, the calibrated two-way ramp of dc_sweep.

Block simulations, side by side, one ngspice thread each:

    follower  bias bank, follower and stage 1 with a last stage as load,
              the input ramped up and down: the table x(vin)
    trim      cmd_stage_trim: settled steps of its input at code 32, each
              trim leg alone, then a slow ramp through the fold both ways
    stage     cmd_stage in the stage 4 role: settled steps of its input,
              then the same slow ramp through the fold

The transistor sweep stores the trims that the controller found in
d_cosim; the model uses its own search's trims. The model is ramped on
dc_sweep's own segments and knots, so its lag terms match the sweep's.
Prints transition_error_lsb, the largest difference of the 255 levels,
and sndr_db, the model's SNDR of a near-full-scale 31 Hz sine."""

import dataclasses
import json
import math
import os
import sys

import numpy

# Import the package first, because dc_sweep puts benches/ ahead on the
# path, where model would name this file
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import chain, parameters, search  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import board      # noqa: E402
import dc_sweep   # noqa: E402
import measure    # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

FOLLOWER_SPAN_V = (0.25, 1.6)
FOLLOWER_HOLD_S = 200e-6
FOLLOWER_RAMP_S = 10e-3
FOLLOWER_GRID_V = 0.001
LAG_HIGH_X      = (0.3, 0.8)     # of R, the loop's time constant read here
LAG_LOW_X       = (0.005, 0.02)  # of R, its floor read here
STEP_HOLD_S     = 300e-6
LEG_HOLD_S      = 1e-3         # the stacked legs charge their inner nodes slowly
STEP_EDGE_S     = 1e-6
LOWER_LEVELS    = (0.0, 12.5e-9, 25e-9, 37.5e-9)
UPPER_LEVELS    = (62.5e-9, 75e-9, 87.5e-9, 100e-9)
LEG_INPUT_A     = 25e-9
FOLD_SPAN_A     = 300e-12
FOLD_RATE       = 100e-9       # A/s, 100 pA per ms
TRIP_WINDOW_A   = 10e-12
SHAPE_AT_A      = 200e-12
SINE_HZ         = 31.0
SINE_FS         = 0.95         # amplitude over half the range
SINE_SAMPLES    = 4096
SINE_SEED       = 1
TRAN_STEP_S     = 1e-6
OPTIONS         = ".options gmin=1e-15 abstol=1e-14 klu method=gear"
LEGS            = ("t0", "t1", "t2", "t3", "t4", "t5", "half")
BIAS            = "nsink vbn vbp vmid pcas pcomp ninv pinv"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def follower_plan():
    """Corners of the follower's input: a hold, a rise and the mirror fall."""
    low, high = FOLLOWER_SPAN_V
    return [(0.0, low), (FOLLOWER_HOLD_S, low), (FOLLOWER_HOLD_S + FOLLOWER_RAMP_S, high),
            (FOLLOWER_HOLD_S + 2 * FOLLOWER_RAMP_S, low)]


def follower_deck(corner):
    """Bias, follower and stage 1 at code 32 with a last stage as its load,
    as dc_sweep's chain has them, so that x sees the summing node of stage
    1 move between its branches."""
    plan = follower_plan()
    signal = f"vsignal signal 0 dc {plan[0][1]} {pwl(plan)}"
    return f"""* follower into stage 1, the input ramped both ways
{board.includes(corner)}
{board.board(corner, plan[0][1], board.trimmed_levels({1: parameters.MID_CODE}),
             core=board.front_chain(1), signal=signal)}
{OPTIONS}
.control
save vx#branch
tran {TRAN_STEP_S} {plan[-1][0]:.7e} 0 5u
wrdata follower.dat vx#branch
.endc
.end
"""


def step_plan(extra=()):
    """(start, end, input, pins) of each settled step: the input levels at
    trim code 32 with the half leg on, then extra (input, pins) steps."""
    steps, time = [], 0.0
    mid = {"t5": 1, "half": 1}
    for level in LOWER_LEVELS + UPPER_LEVELS:
        steps.append((time, time + STEP_HOLD_S, level, mid))
        time += STEP_HOLD_S
    for level, pins in extra:
        steps.append((time, time + LEG_HOLD_S, level, pins))
        time += LEG_HOLD_S
    return steps


def fold_plan(start):
    """Corners of the slow ramp through R/2 and back, from start."""
    half = board.R / 2
    span = FOLD_SPAN_A / FOLD_RATE
    return [(start, half - FOLD_SPAN_A), (start + 2 * span, half + FOLD_SPAN_A),
            (start + 4 * span, half - FOLD_SPAN_A)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.7e} {v:.7e}" for t, v in points) + ")"


def source_points(steps, value):
    """PWL corners of a stepped source, with STEP_EDGE_S edges."""
    points = []
    for start, end, level, pins in steps:
        points.append((start + (STEP_EDGE_S if start > 0 else 0.0), value(level, pins)))
        points.append((end, value(level, pins)))
    return points


def stage_deck(corner, trimmed):
    """Steps and fold ramp of one stage, loaded by a last stage."""
    extra = []
    if trimmed:
        extra.append((LEG_INPUT_A, {}))
        extra += [(LEG_INPUT_A, {leg: 1}) for leg in LEGS]
    steps = step_plan(extra)
    # Move to the ramp's start, then hold there one step before it begins
    ramp = fold_plan(steps[-1][1] + STEP_HOLD_S)
    inputs = (source_points(steps, lambda level, pins: level)
              + [(steps[-1][1] + STEP_EDGE_S, ramp[0][1])] + ramp)
    stop = ramp[-1][0]
    lines = [f"* {'cmd_stage_trim' if trimmed else 'cmd_stage'}: settled steps, then the fold",
             board.includes(corner),
             f"vsupply vdd 0 {corner.vdd}",
             f"iref vdd iref {board.R}",
             "vibias ibias 0 0.8",
             f"xbias vdd 0 iref {BIAS} ibias cmd_bias",
             f"iin vdd yin {pwl(inputs)}"]
    if trimmed:
        for leg in LEGS:
            level = source_points(steps, lambda _, pins, leg=leg: corner.vdd * pins.get(leg, 0))
            level.append((stop, level[-1][1]))
            lines.append(f"v{leg} {leg} 0 {pwl(level)}")
        lines.append(f"xs vdd 0 yin yout b {BIAS} t0 t1 t2 t3 t4 t5 half"
                     " 0 0 0 0 0 0 0 0 0 cmd_stage_trim")
    else:
        lines.append(f"xs vdd 0 yin yout b {BIAS} 0 cmd_stage")
    lines += ["vmeter yout ynext 0",
              "xl vdd 0 ynext bl nsink vbn vbp vmid pcomp ninv pinv cmd_stage_last",
              OPTIONS,
              ".control",
              "save yin b vmid i(vmeter)",
              f"tran {TRAN_STEP_S} {stop:.7e} 0 10u",
              "wrdata stage.dat i(vmeter) v(yin) v(b) v(vmid)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", steps, ramp


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def line(xs, ys):
    """Least-squares (intercept, slope)."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if count < 2 or spread <= 0:
        raise ValueError("fit: too few distinct points for a line")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def settled_at(times, values, end):
    """Value 10 us before the end of a hold."""
    return measure.value_at(times, values, end - 10e-6)


def fit_follower(corner):
    """x(vin) as the mean of the rising and falling ramps, which cancels
    the loop's first-order lag, on a grid of FOLLOWER_GRID_V."""
    times, currents = measure.read_table(os.path.join(corner.folder, "follower", "follower.dat"), 1)
    times, currents = numpy.asarray(times), numpy.asarray(currents)
    if numpy.sum(currents) < 0:
        currents = -currents
    plan = follower_plan()
    inputs = numpy.interp(times, [p[0] for p in plan], [p[1] for p in plan])
    top = plan[2][0]
    rising = (times >= plan[1][0]) & (times <= top)
    falling = times >= top
    grid = numpy.arange(FOLLOWER_SPAN_V[0] + 0.02, FOLLOWER_SPAN_V[1] - 0.02, FOLLOWER_GRID_V)
    up = numpy.interp(grid, inputs[rising], currents[rising])
    down = numpy.interp(grid, inputs[falling][::-1], currents[falling][::-1])
    table = (up + down) / 2
    if table.max() < 0.9 * board.R or numpy.sum(rising) < 100 or numpy.sum(falling) < 100:
        raise ValueError("fit: the follower never reaches R")
    print(f"fit_follower_lag_pa = {numpy.max(numpy.abs(up - down)) / 2 * 1e12:.2f}")
    rate = (plan[2][1] - plan[1][1]) / (plan[2][0] - plan[1][0])
    tau_at_r, floor = fit_follower_loop(grid, up, down, rate)
    print(f"fit_follower_tau_at_r_us = {tau_at_r * 1e6:.3f}")
    print(f"fit_follower_floor_na = {floor * 1e9:.3f}")
    return parameters.Follower(vin=tuple(float(v) for v in grid),
                               x=tuple(float(x) for x in table), clamp=float(table.max()),
                               tau_at_r=tau_at_r, floor=floor)


def fit_follower_loop(grid, up, down, rate):
    """(tau_at_r, floor) of the loop's time constant tau_at_r R / max(x,
    floor), from the lag of each ramp, half their difference, over the
    table's rate of rise: tau_at_r from mid-range x, the floor from the
    least x, where the loop stops speeding down."""
    table = (up + down) / 2
    rise = numpy.gradient(table, grid) * rate
    taus = (down - up) / 2 / numpy.maximum(rise, 1e-15)
    high = (table > LAG_HIGH_X[0] * board.R) & (table < LAG_HIGH_X[1] * board.R)
    low = (table > LAG_LOW_X[0] * board.R) & (table < LAG_LOW_X[1] * board.R)
    if numpy.sum(high) < 10 or numpy.sum(low) < 3:
        raise ValueError("fit: the follower ramp holds too few points to read its lag")
    tau_at_r = float(numpy.median(taus[high] * table[high] / board.R))
    tau_low = float(numpy.median(taus[low]))
    if not (0 < tau_at_r < tau_low < 1e-3):
        raise ValueError(f"fit: follower lag {tau_at_r:.3e} s at R and {tau_low:.3e} s"
                         " at the floor are not a loop's")
    return tau_at_r, tau_at_r * board.R / tau_low


def fit_stage(corner, name, steps, ramp, trimmed):
    """Gains, reference, offset, threshold, g and V0 of one stage."""
    columns = measure.read_table(os.path.join(corner.folder, name, "stage.dat"), 4)
    times, output, node, bit, vmid = columns
    if sum(output) < 0:
        output = [-o for o in output]
    settled = [settled_at(times, output, end) for _, end, _, _ in steps]
    count = len(LOWER_LEVELS)
    lower = line(list(LOWER_LEVELS), settled[:count])
    gain_lower = -lower[1]
    if not 1.5 < gain_lower < 2.5:
        raise ValueError(f"fit: {name} lower gain {gain_lower:.4f} is not a stage's")

    # Fold ramp: rising then falling half
    top = ramp[1][0]
    trips, slopes, swings, floors = [], [], [], []
    for first, last in ((ramp[0][0], top), (top, ramp[2][0])):
        chosen = [i for i, t in enumerate(times) if first <= t <= last]
        current = numpy.interp([times[i] for i in chosen], [p[0] for p in ramp],
                               [p[1] for p in ramp])
        voltage = [node[i] for i in chosen]
        high = [c for c, i in zip(current, chosen) if bit[i] > corner.vdd / 2]
        low = [c for c, i in zip(current, chosen) if bit[i] <= corner.vdd / 2]
        if not high or not low:
            raise ValueError(f"fit: {name} comparator never switched on the fold ramp")
        trip = (min(high) + max(low)) / 2
        trips.append(trip)
        near = [(c, v) for c, v in zip(current, voltage) if abs(c - trip) < TRIP_WINDOW_A]
        slopes.append(line([c for c, _ in near], [v for _, v in near])[1])
        above = [v for c, v in zip(current, voltage) if c > trip + SHAPE_AT_A]
        below = [v for c, v in zip(current, voltage) if c < trip - SHAPE_AT_A]
        if not above or not below:
            raise ValueError(f"fit: {name} fold ramp too short for the node's shape")
        swings.append((min(above), max(below)))
        floors.append(min(zip([output[i] for i in chosen], current))[1])
    # Take the reference at the fold, where the output is least, because the
    # upper branch bends and its straight line meets the lower one 0.1 nA early
    fold = sum(floors) / 2
    offset = lower[0] - gain_lower * fold
    gain_upper, log_slope, residual = fit_upper(fold, offset, settled[count:2 * count])
    if not 1.0 < gain_upper < 3.0 or abs(log_slope) > 0.05:
        raise ValueError(f"fit: {name} upper gain {gain_upper:.4f} or log slope"
                         f" {log_slope:.4f} is not a stage's")
    found = {"gain_lower": gain_lower, "gain_upper": gain_upper, "upper_log_slope": log_slope,
             "upper_residual": residual, "reference": fold, "offset": offset}
    if trimmed:
        base = settled[2 * count]
        diode = fold - LEG_INPUT_A + parameters.UNIT
        found["legs"] = [(value - base) / diode for value in settled[2 * count + 1:]]
    conductance = 1 / (sum(slopes) / 2)
    if not 0.05e-9 < conductance < 20e-9:
        raise ValueError(f"fit: {name} node conductance {conductance:.3e} S is implausible")
    swing = sum((a - b) for a, b in swings) / 4
    # V0 asinh(I / (g V0)) = swing at I = SHAPE_AT_A, solved by bisection
    low_v0, high_v0 = 1e-3, 0.2
    for _ in range(60):
        v0 = (low_v0 + high_v0) / 2
        if v0 * math.asinh(SHAPE_AT_A / (conductance * v0)) > swing:
            high_v0 = v0
        else:
            low_v0 = v0
    found.update({"threshold": sum(trips) / 2 - fold, "fold": fold, "node_g": conductance,
                  "node_v0": v0})
    return found


def fit_upper(fold, offset, outputs):
    """(gain at R, log slope k, worst residual) of the upper branch's
    settled steps, y - offset = G m net (1 + k ln(net / R)) with net the
    input above the fold, by least squares in G m and G m k."""
    nets = numpy.array(UPPER_LEVELS) - fold
    if numpy.any(nets <= 0):
        raise ValueError("fit: an upper step lies below the fold")
    basis = numpy.column_stack((nets, nets * numpy.log(nets / board.R)))
    values = numpy.array(outputs) - offset
    (gain, bend), *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    residual = float(numpy.max(numpy.abs(values - basis @ (gain, bend))))
    return float(gain), float(bend / gain), residual


def fitted_chip(follower, trim, untrimmed):
    """The nominal chip with every fitted figure put in."""
    chip = parameters.nominal()
    chip.follower = dataclasses.replace(follower, noise_v=chip.follower.noise_v)
    for number, stage in enumerate(chip.stages, 1):
        found = trim if number in parameters.TRIMMED else untrimmed
        unit = found["reference"] / 8
        changes = {"sink_units": (unit,) * 8, "upper_ratio": found["gain_upper"] / found["gain_lower"],
                   "upper_log_slope": found["upper_log_slope"],
                   "threshold": found["threshold"], "node_g": found["node_g"],
                   "node_v0": found["node_v0"]}
        if number in parameters.TRIMMED:
            weights = tuple(found["legs"][:6])
            base = found["gain_lower"] - weights[5] - found["legs"][6]
            changes.update(gain_base=base, trim_weights=weights, half_weight=found["legs"][6])
        else:
            changes.update(gain_base=found["gain_lower"])
        staged = dataclasses.replace(stage, **changes)
        systematic = staged.gain(parameters.MID_CODE, 1) * staged.standing_in - staged.standing_out
        chip.stages[number - 1] = dataclasses.replace(staged, leakage=found["offset"] - systematic)
    chip.name = "fitted"
    chip.check()
    return chip


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def model_levels(chip, trims, sweep):
    """The model ramped on each of the sweep's segments, each keeping the
    transitions that its segment owns."""
    levels = {}
    for name, (corners, owned) in sweep.plans.items():
        found = chain.transition_levels(chip, trims, corners)
        for k in owned:
            levels[k] = found[k - 1]
    return [levels[k] for k in range(1, 256)]


def save_sweep(corner, sweep):
    """Keep the sweep's levels and plans beside the bench's other files."""
    data = {"codes": sweep.codes, "low": sweep.low, "high": sweep.high, "lsb": sweep.lsb,
            "rising": sweep.rising, "falling": sweep.falling, "levels": sweep.levels,
            "plans": {n: (c, list(o)) for n, (c, o) in sweep.plans.items()}}
    with open(os.path.join(corner.folder, "sweep.json"), "w") as handle:
        json.dump(data, handle)


def compare(chip, trims, sweep):
    """(largest difference in LSB, per-code differences, model levels)."""
    levels = model_levels(chip, trims, sweep)
    differences = [(m - t) / sweep.lsb for m, t in zip(levels, sweep.levels)]
    if not all(math.isfinite(d) for d in differences):
        raise ValueError("compare: a level is not finite")
    return max(abs(d) for d in differences), differences, levels


def fit(corner):
    """Block simulations at the corner, then the chip fitted to them."""

    # block simulations
    trim_text, trim_steps, trim_ramp = stage_deck(corner, True)
    stage_text, stage_steps, stage_ramp = stage_deck(corner, False)
    board.run_all(corner, {"trim": trim_text, "follower": follower_deck(corner)}, minutes=20)
    board.run_all(corner, {"stage": stage_text}, minutes=20)
    print(f"block_cpu_minutes = {board.cpu_minutes():.2f}")
    follower = fit_follower(corner)
    trim = fit_stage(corner, "trim", trim_steps, trim_ramp, True)
    untrimmed = fit_stage(corner, "stage", stage_steps, stage_ramp, False)
    chip = fitted_chip(follower, trim, untrimmed)
    with open(os.path.join(corner.folder, "chip.json"), "w") as handle:
        handle.write(chip.to_json())
    for label, found in (("trim", trim), ("stage4", untrimmed)):
        for key in ("gain_lower", "gain_upper"):
            print(f"fit_{label}_{key} = {found[key]:.5f}")
        print(f"fit_{label}_upper_log_slope = {found['upper_log_slope']:.5f}")
        print(f"fit_{label}_upper_residual_pa = {found['upper_residual'] * 1e12:.2f}")
        print(f"fit_{label}_reference_na = {found['reference'] * 1e9:.4f}")
        print(f"fit_{label}_offset_pa = {found['offset'] * 1e12:.2f}")
        print(f"fit_{label}_threshold_pa = {found['threshold'] * 1e12:.2f}")
        print(f"fit_{label}_fold_na = {found['fold'] * 1e9:.4f}")
        print(f"fit_{label}_node_g_ns = {found['node_g'] * 1e9:.4f}")
        print(f"fit_{label}_node_v0_mv = {found['node_v0'] * 1e3:.3f}")
    print("fit trim legs (gain): " + "  ".join(f"{leg} {w:.5f}" for leg, w in zip(LEGS, trim["legs"])))
    return chip


def blocks_only(chip):
    """The model alone, from the block simulations: its own searches, then
    its static transfer. Prints the model's DNL and missing codes."""
    trims = search.timed_search(chip, 0.8)
    for stage, code in enumerate(trims, 1):
        print(f"model_trim{stage}_code = {code}")
    levels = chain.static_levels(chip, trims)
    errors = chain.dnl(levels)
    order = sorted(range(len(errors)), key=lambda k: -abs(errors[k]))
    print("model static transfer from the block simulations:")
    print(f"dnl_abs_max_lsb = {abs(errors[order[0]]):.4f}")
    print(f"missing_codes = {sum(1 for e in errors if e <= -1)}")
    print("worst codes (model): " + "  ".join(f"{k + 1} {errors[k]:+.3f}" for k in order[:6]))
    board.print_cpu()


def main(argv):
    corner = board.Corner()
    chip = fit(corner)
    if argv == ["--blocks"]:
        blocks_only(chip)
        return
    if argv:
        raise ValueError(f"unknown arguments {argv}")

    # the model's own searches
    trims = search.timed_search(chip, 0.8)
    for stage, code in enumerate(trims, 1):
        print(f"model_trim{stage}_code = {code}")

    # transistor sweep
    sweep = dc_sweep.transistor_sweep(corner)
    save_sweep(corner, sweep)
    for stage in (1, 2, 3):
        print(f"sweep_trim{stage}_code = {sweep.codes[stage]}")

    worst, differences, levels = compare(chip, trims, sweep)
    order = sorted(range(255), key=lambda k: -abs(differences[k]))
    print("model against the transistor sweep, 255 transition levels:")
    print(f"transition_error_lsb = {worst:.4f}")
    print("worst transitions (model - sweep, LSB): "
          + "  ".join(f"{k + 1} {differences[k]:+.3f}" for k in order[:6]))
    model_dnl = chain.dnl(levels)
    print(f"model_dnl_abs_max_lsb = {max(abs(d) for d in model_dnl):.4f}")

    codes = chain.sine_codes(chip, trims, SINE_HZ, SINE_FS, SINE_SAMPLES, seed=SINE_SEED)
    print(f"model SNDR, {SINE_HZ:.0f} Hz sine at {SINE_FS:.2f} of full scale:")
    print(f"sndr_db = {chain.sndr(codes, 1):.3f}")
    with open(os.path.join(corner.folder, "levels.csv"), "w") as handle:
        handle.write("transition,model_v,sweep_v,difference_lsb\n")
        for k in range(255):
            handle.write(f"{k + 1},{levels[k]:.6f},{sweep.levels[k]:.6f},{differences[k]:.4f}\n")
    board.print_cpu()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, KeyError, IndexError, ZeroDivisionError, OSError) as error:
        sys.exit(f"model bench failed: {error}")
