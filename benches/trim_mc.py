#!/usr/bin/env python3
# ==============================================================================
# trim_mc.py : stage-one gain error before and after calibration
# ==============================================================================
"""One mismatch sample. Runs search 1 in a transient on the controller's own
schedule, on the smallest circuit that search 1 needs: the bias bank, the
follower (cal asserted, so x = 0), stage 1, stage 2 whose comparator the
search reads, and a last stage as stage 2's load. Each trial applies its code
while stage 2's summing node is preset for one clock cycle, holds four
cycles, reads b2 at the end of the hold, and waits the two cycles of the
controller's synchroniser before the next trial.

It then reads the stage-two threshold, found at the search level by
bisecting a bench sink on the stage-two input within 1 % of R/2, each step
starting from a preset, and the stage-one output on the y1 ammeter with cal
asserted and nothing steered, at x = 0 and with a bench source into the x
line at 0.4 R, 0.6 R and R. Each branch is the line through its two
readings, and the fold is where the lines meet. The lower branch ends at
x = 0, and the upper branch is read as far above the fold. The error of
each branch is its end output against twice the threshold, less one, after
calibration and with trim1 at mid-code, and the row takes the worse branch.
The lower branch's error is split into the array term (y1 with nothing
steered against twice y1 at the search level) and the residue (y1 at the
search level, half-LSB leg on, against the threshold). The upper output at
x = R is printed too, which adds the fold's offset from R/2."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import board      # noqa: E402

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

PERIOD        = 1 / 32768
WAIT_CYCLES   = 2
SETTLE_CYCLES = 4
PRESET_CYCLES = 1
HOLD_CYCLES   = 4
READ_CYCLES   = 2
FIRST_BIT     = 32

# Readings after the search, settled, with a preset before each bisection
# step. The threshold is bisected at the search level, where stage 2 sees
# y1 less a bench sink of at most WINDOW of R/2 either way.
SETTLE        = 300e-6
BISECT_HOLD   = 3 * PERIOD
BISECTIONS    = 8
WINDOW        = 0.01
STEP          = 5e-6
STAGE1        = (0, 3, 4, 7)

# Bench source levels into the x line, as fractions of R
LEVELS        = {"low": 0.4, "high": 0.6, "top": 1.0}


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

def circuit(corner):
    vdd = corner.vdd
    bus = "nsink vbn vbp vmid pcas pcomp ninv pinv"
    pins = ([f"trim1_{b}" for b in range(6)] + ["half1", "cal"] + [f"steer{u}" for u in range(8)]
            + ["preset2"])
    lines = [f"vsupply vdd 0 {vdd}", f"vlogic vddl 0 {vdd}", f"iref vdd iref {board.R}",
             "vsignal signal 0 0.8", f"rsource signal vin {board.SOURCE_OHM}"]
    for pin in pins:
        lines.append(f"vd_{pin} d_{pin} 0 0")
        lines.append(f"xd_{pin} d_{pin} 0 0 vddl vddl {pin} sky130_fd_sc_hd__buf_1")
    for k in range(1, 4):
        lines.append(f"xl_b{k} b{k} 0 0 vddl vddl l_b{k} sky130_fd_sc_hd__buf_1")
    mid = " ".join(["0"] * 5 + ["vdd"])
    lines += [
        f"xbias vdd 0 iref {bus} ibias_in cmd_bias",
        "xinput vdd 0 vin x_out ibias_in cal cmd_input",
        "vx x_out x_in 0",
        "ix vdd x_in 0",
        f"xstage1 vdd 0 x_in y1_out b1 {bus} " + " ".join(pins[:7])
        + " " + " ".join(f"steer{u}" for u in range(8)) + " 0 cmd_stage_trim",
        "vy1 y1_out y1_in 0",
        "isink y1_in 0 0",
        f"xstage2 vdd 0 y1_in y2 b2 {bus} {mid} 0 " + " ".join(["0"] * 8) + " preset2 cmd_stage_trim",
        "xstage3 vdd 0 y2 b3 nsink vbn vbp vmid pcomp ninv pinv cmd_stage_last",
        "* wire loads as in cmd_core",
    ]
    lines += [f"cw_{net:6s} {net:6s} 0 3f" for net in ("x_out", "x_in", "y1_out", "y1_in")]
    lines += ["cw_y2     y2     0 5f"]
    lines += [f"cw_{net:6s} {net:6s} 0 30f" for net in bus.split()]
    return "\n".join(lines)


class Schedule:
    """Control code that holds the transient between settings."""

    def __init__(self):
        self.time = 0.0
        self.lines = []
        self.started = False

    def hold(self, duration):
        self.time += duration
        self.lines.append("delete all")
        self.lines.append(f"stop when time > {self.time:.7e}")
        if self.started:
            self.lines.append("resume")
        else:
            self.lines.append("tran {STEP} {STOP}")
            self.started = True
        self.lines.append("let last = length(time) - 1")

    def add(self, *lines):
        self.lines.extend(lines)


def set_pin(corner, pin, value):
    return f"alter vd_{pin} dc = {corner.vdd if value else 0.0}"


def set_trim(corner, variable):
    lines = []
    for bit in range(6):
        lines.append(f"let level = {corner.vdd} * (floor({variable} / {2 ** bit})"
                     f" - 2 * floor({variable} / {2 ** (bit + 1)}))")
        lines.append(f"alter vd_trim1_{bit} dc = level")
    return lines


# ------------------------------------------------------------------------------
# Control
# ------------------------------------------------------------------------------

def search(corner, s):
    """Search 1 on the controller's schedule, from the power-up wait.

    The operating point holds the wait: cal low, nothing steered, trims at
    mid-code, which is also the first trial code."""
    half = corner.vdd / 2
    s.add(set_pin(corner, "trim1_5", 1))
    s.hold(WAIT_CYCLES * PERIOD)
    s.add(set_pin(corner, "cal", 1), *[set_pin(corner, f"steer{u}", u in STAGE1) for u in range(8)])
    s.add("let code = 0")
    s.hold(SETTLE_CYCLES * PERIOD)
    for trial, bit in enumerate([FIRST_BIT >> n for n in range(6)], 1):
        s.add(f"let trial = code + {bit}", *set_trim(corner, "trial"), set_pin(corner, "preset2", 1))
        s.hold(PRESET_CYCLES * PERIOD)
        s.add(set_pin(corner, "preset2", 0))
        s.hold(HOLD_CYCLES * PERIOD)
        s.add(f"let read{trial} = v(b2)[last]")
        s.hold(READ_CYCLES * PERIOD)
        s.add(f"if read{trial} < {half}", "  let code = trial", "end",
              f'echo "trial{trial}_b2_v = $&read{trial}"')
    s.add(*set_trim(corner, "code"), set_pin(corner, "half1", 1))


def readings(corner, s):
    """Settled readings after the search: the stage-two threshold at the
    search level, stage 1 at both ends of the range and at the slope
    levels, then stage 1 at mid-code."""
    half = corner.vdd / 2
    span = WINDOW * board.R / 2
    s.hold(SETTLE)
    s.add("let y1_search = vy1#branch[last]")
    s.add(f"let low = {-span}", f"let high = {span}")
    for _ in range(BISECTIONS):
        s.add("let middle = (low + high) / 2", "alter isink dc = middle",
              set_pin(corner, "preset2", 1))
        s.hold(PRESET_CYCLES * PERIOD)
        s.add(set_pin(corner, "preset2", 0))
        s.hold(BISECT_HOLD)
        s.add(f"if v(b2)[last] > {half}", "  let low = middle", "else", "  let high = middle", "end")
    s.add("let threshold = vy1#branch[last] - (low + high) / 2",
          f"let bracket_low = low / {span}", f"let bracket_high = high / {span}")
    s.add("alter isink dc = 0", *[set_pin(corner, f"steer{u}", 0) for u in range(8)])
    s.hold(SETTLE)
    s.add("let y1_cal = vy1#branch[last]", "let x_cal = vx#branch[last]")
    range_points(s, "cal")
    s.add("let mid_code = 32", *set_trim(corner, "mid_code"), set_pin(corner, "half1", 0))
    s.hold(SETTLE)
    s.add("let y1_raw = vy1#branch[last]", "let x_raw = vx#branch[last]")
    range_points(s, "raw", ("top",))
    s.add('echo "search_code1 = $&code"', 'echo "y1_search_a = $&y1_search"',
          'echo "threshold_a = $&threshold"', 'echo "bracket_low = $&bracket_low"',
          'echo "bracket_high = $&bracket_high"')
    for state in ("cal", "raw"):
        s.add(f'echo "y1_{state}_a = $&y1_{state}"', f'echo "x_{state}_a = $&x_{state}"')
    for state, names in (("cal", LEVELS), ("raw", ("top",))):
        for name in names:
            s.add(f'echo "y1_{state}_{name}_a = $&y1_{state}_{name}"',
                  f'echo "x_{state}_{name}_a = $&x_{state}_{name}"')


def range_points(s, state, names=tuple(LEVELS)):
    """y1 and the whole x-line current at each bench source level, then the
    source off again. The follower's share, read on the x ammeter, is added
    to the source's."""
    for name in names:
        s.add(f"alter ix dc = {LEVELS[name] * board.R:.6e}")
        s.hold(SETTLE)
        s.add(f"let y1_{state}_{name} = vy1#branch[last]",
              f"let x_{state}_{name} = vx#branch[last] + {LEVELS[name] * board.R:.6e}")
    s.add("alter ix dc = 0")


def control(corner):
    s = Schedule()
    search(corner, s)
    readings(corner, s)
    text = "\n".join(s.lines)
    return text.replace("{STEP}", str(STEP)).replace("{STOP}", f"{s.time + 10e-6:.7e}")


def deck(corner):
    return f"""* trim_mc stage-one gain error
{board.includes(corner)}
{circuit(corner)}
.options gmin=1e-15 klu
.control
save vy1#branch vx#branch v(b2)
{control(corner)}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

class BenchError(Exception):
    pass


def line(first, second):
    """Offset and slope of the line through two (x, y1) points."""
    (x0, y0), (x1, y1) = first, second
    if x1 == x0:
        raise BenchError("two readings at the same x")
    slope = (y1 - y0) / (x1 - x0)
    return y0 - slope * x0, slope


def branch_errors(found, reference=board.R):
    """Errors of both branches from the bench's readings, in fractions.

    Each branch is the line through its two readings, and the fold is where
    the two lines meet. The lower branch ends at x = 0. The upper branch is
    read at the same distance above the fold, at twice the fold's x, so
    that the fold's own offset from R/2, a reference error of the sink
    array, stays out of both. Each error is the end output over twice the
    stage-two threshold, less one. The raw upper end is carried from its
    x = R reading along the calibrated upper line, and the raw lower end
    from its x = 0 reading along the calibrated lower line, since the
    carries are short."""
    threshold = found["threshold_a"]
    if not 0.45 * reference < threshold < 0.55 * reference:
        raise BenchError(f"stage-two threshold {threshold:.4e} A is off its range")
    if found["bracket_low"] <= -0.999 or found["bracket_high"] >= 0.999:
        raise BenchError(f"stage-two threshold beyond {WINDOW * 100:.1f} % of the search level")
    point = {name: (found[f"x_cal_{name}_a"], found[f"y1_cal_{name}_a"]) for name in LEVELS}
    offset_low, slope_low = line((found["x_cal_a"], found["y1_cal_a"]), point["low"])
    offset_high, slope_high = line(point["high"], point["top"])
    if not slope_low < 0 < slope_high:
        raise BenchError(f"branch slopes {slope_low:.4g} and {slope_high:.4g} show no fold")
    fold = (offset_low - offset_high) / (slope_high - slope_low)
    if not 0.4 * reference < fold < 0.6 * reference:
        raise BenchError(f"fold at {fold:.4e} A is off its range")
    end_low = offset_low
    end_high = offset_high + slope_high * 2 * fold
    raw_low = found["y1_raw_a"] - slope_low * found["x_raw_a"]
    raw_high = (found["y1_raw_top_a"]
                + slope_high * (2 * fold - found["x_raw_top_a"]))
    top = offset_high + slope_high * reference
    errors = {
        "low":      end_low / (2 * threshold) - 1,
        "high":     end_high / (2 * threshold) - 1,
        "raw_low":  raw_low / (2 * threshold) - 1,
        "raw_high": raw_high / (2 * threshold) - 1,
        "top":      top / (2 * threshold) - 1,
        "fold":     fold / (reference / 2) - 1,
        "residue":  found["y1_search_a"] / threshold - 1,
        "array":    end_low / (2 * found["y1_search_a"]) - 1,
    }
    errors["worst"] = max(abs(errors["low"]), abs(errors["high"]))
    return errors


def main():
    corner = board.Corner()
    log = board.run(corner, "trim_mc", deck(corner), minutes=40)
    names = (["search_code1", "y1_search_a", "threshold_a", "bracket_low", "bracket_high"]
             + [f"{q}_{s}_a" for q in ("y1", "x") for s in ("cal", "raw")]
             + [f"{q}_cal_{n}_a" for q in ("y1", "x") for n in LEVELS]
             + ["y1_raw_top_a", "x_raw_top_a"] + [f"trial{n}_b2_v" for n in range(1, 7)])
    found = board.figures(log, names)
    try:
        errors = branch_errors(found)
    except BenchError as error:
        sys.exit(f"trim_mc: {error}")

    print(f"trim1_code = {int(found['search_code1'])}")
    print(f"threshold_na = {found['threshold_a'] * 1e9:.5f}")
    print(f"gain_error_pct = {errors['worst'] * 100:.4f}")
    print(f"gain_error_low_pct = {errors['low'] * 100:.4f}")
    print(f"gain_error_high_pct = {errors['high'] * 100:.4f}")
    print(f"raw_gain_error_pct = {errors['raw_low'] * 100:.4f}")
    print(f"raw_gain_error_high_pct = {errors['raw_high'] * 100:.4f}")
    print(f"array_term_pct = {errors['array'] * 100:.4f}")
    print(f"residue_pct = {errors['residue'] * 100:.4f}")
    print(f"top_error_pct = {errors['top'] * 100:.4f}")
    print(f"fold_offset_pct = {errors['fold'] * 100:.4f}")
    board.print_cpu()


if __name__ == "__main__":
    main()
