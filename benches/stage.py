#!/usr/bin/env python3
# ==============================================================================
# stage.py : stage fold, threshold, node and decision timing
# ==============================================================================
"""Bench of cmd_stage_trim at trim code 32 and of cmd_stage in the stage 4
role, biased by one cmd_bias. The first run ramps each input slowly through
R/2 in both directions for the fold and the comparator threshold, then reads
the gains at the ends of the range. The second run takes the node's
conductance and capacitance at the threshold from a small-signal analysis,
then plays the controller's trial timing (preset one cycle, hold four) with
a 31 pA overdrive of each sign from each previous state. Prints name = number
figures.

The bench stays a script because the second run's input currents are set
from the thresholds that the first run measures."""

import math
import os
import re
import subprocess
import sys

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

HALF_RANGE_A  = 50e-9        # R/2
IREF_A        = 100e-9       # bench reference
IBIAS_PIN_V   = 0.8          # input follower bias pin
OVERDRIVE_A   = 31e-12       # decision band, 0.25 trim LSB
PARK_A        = 4e-9         # previous trial, far from the fold
DEAD_ZONE_A   = 62e-12       # dead-zone width, each side of the fold
RAMP_SPAN_A   = 300e-12      # slow ramp, each side of R/2
RAMP_RATE     = 30e-9        # A/s, 30 pA per ms
RAMP_STEP_S   = 60e-6
GAIN_SETTLE_S = 200e-6
CYCLE_S       = 1 / 32768    # controller clock period
PRESET_S      = CYCLE_S      # preset, first cycle of a trial
HOLD_S        = 4 * CYCLE_S  # released hold before the read
PARK_S        = 60e-6        # previous state before each trial
EDGE_S        = 1e-9
TRIAL_STEP_S  = 2e-6
KICK_NEAR_S   = 0.5e-6       # kick read-outs after the release
KICK_FAR_S    = 1.5e-6
KICK_BEFORE_S = 0.1e-6
AC_LOW_HZ     = 1.0
AC_HIGH_HZ    = 10e3
AC_HIGH_INDEX = 4            # one point a decade from AC_LOW_HZ
BUFFER        = "sky130_fd_sc_hd__buf_1"
OPTIONS       = ".options gmin=1e-15 abstol=1e-14 klu method=gear"

# gmin and abstol go down to 1e-15 A so that junction gmin does not add
# picoamperes to the summing node. Gear integration, because the trapezoidal
# rule rings on the ammeter currents by half a percent from step to step.

# The ramp spans 300 pA each side, because the fold moves off R/2 with the
# bias ratio at the corners. It lags by C/g times its rate, in opposite
# directions up and down, and the lag cancels between the threshold and the
# fold read on the same ramp. A DC sweep would need gmin stepping at every
# point, which cost minutes per corner.

# previous side of the node, overdrive sign
TRIALS = (("below", +1), ("above", -1), ("below", -1), ("above", +1))
DUTS   = ("trim", "stage4")


class BenchError(Exception):
    """A simulation failed or a figure is missing."""


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_values(text, names):
    """Return {name: float} from 'name = number' lines of ngspice output."""
    values = {}
    for name in names:
        match = re.search(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)", text,
                          re.MULTILINE | re.IGNORECASE)
        if match is None:
            raise BenchError(f"missing value {name}")
        try:
            value = float(match.group(1))
        except ValueError as error:
            raise BenchError(f"unparsable value {name}: {match.group(1)}") from error
        if not math.isfinite(value):
            raise BenchError(f"non-finite value {name}")
        values[name] = value
    return values


def parse_table(path, columns):
    """Read a wrdata file of (x, y) pairs; return one list per column, the
    scale first."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise BenchError(f"{path}: expected {2 * columns} fields, got {len(fields)}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError as error:
                raise BenchError(f"{path}: unparsable line {line.strip()}") from error
            if not all(math.isfinite(number) for number in numbers):
                raise BenchError(f"{path}: non-finite sample")
            rows.append([numbers[0]] + numbers[1::2])
    if len(rows) < 3:
        raise BenchError(f"{path}: too few points")
    return [list(column) for column in zip(*rows)]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def fold_point(inputs, currents):
    """Input of least current, from a least-squares parabola through the
    points within 20 % of the least current."""
    index = min(range(len(currents)), key=lambda i: currents[i])
    if index == 0 or index == len(currents) - 1:
        raise BenchError("fold not inside the sweep")
    floor = currents[index]
    if floor <= 0:
        raise BenchError("bypass current not positive at the fold")
    near = [i for i in range(len(currents)) if currents[i] <= 1.2 * floor]
    if len(near) < 3:
        near = [index - 1, index, index + 1]
    x0 = inputs[index]
    xs = [inputs[i] - x0 for i in near]
    ys = [currents[i] for i in near]
    sums = [sum(x ** k for x in xs) for k in range(5)]
    moments = [sum(y * x ** k for x, y in zip(xs, ys)) for k in range(3)]
    matrix = [[sums[0], sums[1], sums[2]], [sums[1], sums[2], sums[3]],
              [sums[2], sums[3], sums[4]]]
    c, b, a = solve3(matrix, moments)
    if a <= 0:
        return x0
    vertex = -b / (2 * a)
    if not min(xs) <= vertex <= max(xs):
        return x0
    return x0 + vertex


def solve3(matrix, vector):
    """Solve a 3 by 3 linear system by Cramer's rule."""
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    base = determinant(matrix)
    if base == 0:
        raise BenchError("singular fit")
    result = []
    for column in range(3):
        replaced = [row[:] for row in matrix]
        for row in range(3):
            replaced[row][column] = vector[row]
        result.append(determinant(replaced) / base)
    return result


def crossing(inputs, levels, threshold):
    """First input at which levels cross threshold, by linear interpolation."""
    for i in range(1, len(levels)):
        below_before = levels[i - 1] < threshold
        below_after = levels[i] < threshold
        if below_before != below_after:
            fraction = (threshold - levels[i - 1]) / (levels[i] - levels[i - 1])
            return inputs[i - 1] + fraction * (inputs[i] - inputs[i - 1])
    raise BenchError("comparator output never crosses mid-supply")


def interpolate(inputs, values, at):
    """Value at input 'at' by linear interpolation over a monotonic input list."""
    pairs = sorted(zip(inputs, values))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= at <= x1:
            if x1 == x0:
                return y0
            return y0 + (y1 - y0) * (at - x0) / (x1 - x0)
    raise BenchError("interpolation point outside the sweep")


def gain_error(output_a, input_a):
    """|yout| / (2 |yin - R/2|) - 1."""
    return abs(output_a) / (2 * abs(input_a - HALF_RANGE_A)) - 1


def worse(first, second):
    """The value of larger magnitude, sign kept."""
    return first if abs(first) >= abs(second) else second


def ramp_segments(times, inputs):
    """Split a rise-then-fall ramp into its rising and falling index ranges."""
    top = max(range(len(inputs)), key=lambda i: inputs[i])
    bottom = min(range(top, len(inputs)), key=lambda i: inputs[i])
    if top == 0 or bottom == top:
        raise BenchError("ramp has no rising and falling part")
    return range(0, top + 1), range(top, bottom + 1)


def fold_and_threshold(inputs, node, bit, bypass_sum, vdd):
    """Fold, comparator threshold, node at the fold, dead zone and the least
    bypass current along one ramp direction."""
    fold = fold_point(inputs, bypass_sum)
    threshold = crossing(inputs, bit, vdd / 2)
    return {
        "fold": fold,
        "threshold": threshold,
        "node": interpolate(inputs, node, fold),
        "dead_zone": (interpolate(inputs, node, fold + DEAD_ZONE_A)
                      - interpolate(inputs, node, fold - DEAD_ZONE_A)),
        "leak": min(bypass_sum),
    }


def node_admittance(z_low, z_high, high_hz):
    """Conductance from the node impedance at a low frequency, capacitance
    from its imaginary admittance at a high one."""
    if z_low == 0 or z_high == 0:
        raise BenchError("zero node impedance")
    conductance = (1 / z_low).real
    capacitance = (1 / z_high).imag / (2 * math.pi * high_hz)
    if conductance <= 0 or capacitance <= 0:
        raise BenchError("node admittance is not a positive RC")
    return conductance, capacitance


def value_at(times, values, when):
    """Value at time 'when' by linear interpolation."""
    if not times[0] <= when <= times[-1]:
        raise BenchError(f"time {when:.4e} outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    fraction = (when - times[low]) / (times[high] - times[low])
    return values[low] + fraction * (values[high] - values[low])


def release_kick(times, node, release):
    """Step of the node at the release, the drift after it taken out by a
    straight line through two later read-outs."""
    before = value_at(times, node, release - KICK_BEFORE_S)
    near = value_at(times, node, release + KICK_NEAR_S)
    far = value_at(times, node, release + KICK_FAR_S)
    slope = (far - near) / (KICK_FAR_S - KICK_NEAR_S)
    return near - slope * KICK_NEAR_S - before


def decision_time(times, bit, release, window, level, rising):
    """Time from the release to the last crossing of level into the correct
    side within the window; None when the bit ends the window wrong."""
    start = next(i for i, t in enumerate(times) if t >= release)
    stop = max(i for i, t in enumerate(times) if t <= release + window)
    if stop <= start:
        raise BenchError("decision window holds no samples")

    def right(value):
        return value > level if rising else value < level

    if not right(bit[stop]):
        return None
    last = 0.0
    for i in range(start + 1, stop + 1):
        if right(bit[i]) and not right(bit[i - 1]):
            fraction = (level - bit[i - 1]) / (bit[i] - bit[i - 1])
            last = times[i - 1] + fraction * (times[i] - times[i - 1]) - release
    return max(last, 0.0)


def decision_summary(times, hold):
    """Worst decision time, the count of trials that ended wrong, and the
    hold over the worst time (0 when any trial ended wrong)."""
    if not times:
        raise BenchError("no trials")
    failures = sum(1 for time in times if time is None)
    if failures:
        return hold, failures, 0.0
    worst = max(times)
    if worst <= 0:
        raise BenchError("no trial crossed mid-supply")
    return worst, 0, hold / worst


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def kit_buffer(directory):
    """Copy the kit buffer subcircuit next to the decks."""
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                           "spice", "sky130_fd_sc_hd.spice")
    with open(library) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt " + BUFFER + r" .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise BenchError(f"{BUFFER} not found in the kit library")
    path = os.path.join(directory, "kit_cells.spice")
    with open(path, "w") as handle:
        handle.write(match.group(0) + "\n")
    return path


def pwl(points):
    """Source text of a piecewise-linear waveform."""
    return "pwl(" + " ".join(f"{t:.9e} {v:.9e}" for t, v in points) + ")"


def device_name(netlist, cell, model, gate, ends):
    """Instance name of the one device of cell with this model, gate, drain
    and source. Look it up, because an extracted cell numbers its devices."""
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt " + cell + r" .*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise BenchError(f"{cell} not found in {netlist}")
    found = [fields[0].lower() for fields in map(str.split, match.group(0).splitlines())
             if len(fields) > 5 and fields[5].lower() == model and fields[2] == gate
             and {fields[1], fields[3]} == set(ends)]
    if len(found) != 1:
        raise BenchError(f"{cell}: {len(found)} devices {model} with gate {gate}")
    return found[0]


def probe(netlist, dut, model, gate, ends, value):
    """Device probe inside one stage of the bench."""
    instance, cell = {"trim": ("xtrim", "cmd_stage_trim"), "stage4": ("xstage4", "cmd_stage")}[dut]
    model = "sky130_fd_pr__" + model
    return f"@m.{instance}.{device_name(netlist, cell, model, gate, ends)}.m{model}[{value}]"


def bypass_probes(netlist, dut):
    """Drain currents of the two bypass devices."""
    return (probe(netlist, dut, "nfet_01v8", "vbn", ("pd", "yin"), "id"),
            probe(netlist, dut, "pfet_01v8", "vbp", ("nd", "yin"), "id"))


def preset_probes(netlist, dut):
    """Output conductance of the two open preset switches."""
    return (probe(netlist, dut, "nfet_01v8", "preset", ("yin", "vmid"), "gds"),
            probe(netlist, dut, "pfet_01v8", "presetb", ("yin", "vmid"), "gds"))


def circuit(header, netlist, buffer_path, sources, presets, extra=""):
    """Bias bank, trimmed stage at code 32 with its next-stage loads, and
    cmd_stage in the stage 4 role with a last stage as its load."""
    return f"""* stage bench
.include {header}
.include {netlist}
.include {buffer_path}
{OPTIONS}

* supply and bench reference
vdd        vdd          0      {{vdd}}
iref       vdd          iref   {IREF_A}
vibias     ibias        0      {IBIAS_PIN_V}
xbias      vdd 0 iref nsink vbn vbp vmid pcas pcomp ninv pinv ibias cmd_bias

* previous-stage outputs, high-impedance currents into each yin
iin_trim   vdd          yin_trim    {sources['trim']}
iin_stage4 vdd          yin_stage4  {sources['stage4']}
{extra}
* preset pins through kit buffers
vd_trim    d_trim       0      {presets['trim']}
xd_trim    d_trim 0 0 vdd vdd preset_trim {BUFFER}
vd_stage4  d_stage4     0      {presets['stage4']}
xd_stage4  d_stage4 0 0 vdd vdd preset_stage4 {BUFFER}

* trimmed stage at trim code 32, half leg off, no unit steered
vtrim5     t5           0      {{vdd}}
xtrim      vdd 0 yin_trim yout_trim b_trim nsink vbn vbp vmid pcas pcomp ninv pinv
+ 0 0 0 0 0 t5 0 0 0 0 0 0 0 0 0 preset_trim cmd_stage_trim
vmeter_trim yout_trim   ynext_trim  0
xnext_trim vdd 0 ynext_trim ylast_trim bnext_trim nsink vbn vbp vmid pcas pcomp ninv pinv 0 cmd_stage
xlast_trim vdd 0 ylast_trim blast_trim nsink vbn vbp vmid pcomp ninv pinv cmd_stage_last
xl_trim    b_trim 0 0 vdd vdd l_trim {BUFFER}

* untrimmed stage in the stage 4 role, next-stage input as its load
xstage4    vdd 0 yin_stage4 yout_stage4 b_stage4 nsink vbn vbp vmid pcas pcomp ninv pinv
+ preset_stage4 cmd_stage
vmeter_stage4 yout_stage4 ynext_stage4 0
xlast_stage4 vdd 0 ynext_stage4 blast_stage4 nsink vbn vbp vmid pcomp ninv pinv cmd_stage_last
xl_stage4  b_stage4 0 0 vdd vdd l_stage4 {BUFFER}
"""


def ramp_profile():
    """Rise and fall through R/2, then the two ends of the range."""
    low = HALF_RANGE_A - RAMP_SPAN_A
    high = HALF_RANGE_A + RAMP_SPAN_A
    turn = 2 * RAMP_SPAN_A / RAMP_RATE
    end = 2 * turn
    gain_low = end + GAIN_SETTLE_S
    gain_high = gain_low + GAIN_SETTLE_S
    points = [(0, low), (turn, high), (end, low), (end + EDGE_S, 0.0),
              (gain_low, 0.0), (gain_low + EDGE_S, 2 * HALF_RANGE_A),
              (gain_high + EDGE_S, 2 * HALF_RANGE_A)]
    return points, end, gain_low, gain_high


def ramp_deck(header, netlist, buffer_path, table):
    """Slow ramp of both inputs, then the gains at the two range ends."""
    points, end, gain_low, gain_high = ramp_profile()
    source = pwl(points)
    text = circuit(header, netlist, buffer_path, {dut: source for dut in DUTS},
                   {dut: "0" for dut in DUTS})
    vectors = []
    for dut in DUTS:
        vectors += [f"v(yin_{dut})", f"v(b_{dut})", *bypass_probes(netlist, dut)]
    saved = " ".join(vectors + [f"i(vmeter_{dut})" for dut in DUTS])
    measures = []
    for dut in DUTS:
        for name, when in (("low", gain_low), ("high", gain_high)):
            measures.append(f"meas tran gain_{name}_{dut} find i(vmeter_{dut}) at={when:.9e}")
            measures.append(f'echo "gain_{name}_{dut} = $&gain_{name}_{dut}"')
    return text + f"""
.control
save {saved}
tran 1u {gain_high + 2 * EDGE_S:.9e} 0 {RAMP_STEP_S}
{chr(10).join(measures)}
wrdata {table} {" ".join(vectors)}
.endc
.end
"""


def trial_profile(threshold, start, vdd):
    """Input current and preset drive of one stage's four trials; returns
    the points, the release times and the end time."""
    current = [(0, threshold), (start, threshold)]
    preset = [(0, 0.0), (start, 0.0)]
    releases = []
    t = start
    for side, sign in TRIALS:
        park = threshold + (PARK_A if side == "above" else -PARK_A)
        current += [(t + EDGE_S, park), (t + PARK_S, park)]
        t += PARK_S
        level = threshold + sign * OVERDRIVE_A
        current += [(t + EDGE_S, level)]
        preset += [(t, 0.0), (t + EDGE_S, vdd), (t + PRESET_S, vdd), (t + PRESET_S + EDGE_S, 0.0)]
        release = t + PRESET_S + EDGE_S
        releases.append(release)
        t = release + HOLD_S
        current += [(t, level)]
    current += [(t + EDGE_S, threshold)]
    return current, preset, releases, t + EDGE_S


def trial_deck(header, netlist, buffer_path, thresholds, vdd, table):
    """Node admittance at each threshold, then each stage's four trials in
    turn while the other stage rests at its threshold."""
    sources, presets, releases = {}, {}, {}
    start = EDGE_S
    for dut in DUTS:
        current, preset, release, start = trial_profile(thresholds[dut], start, vdd)
        releases[dut] = release
        sources[dut] = pwl(current + [(start + 10 * EDGE_S, thresholds[dut])])
        presets[dut] = pwl(preset + [(start + 10 * EDGE_S, 0.0)])
    stop = start + 20 * EDGE_S
    extra = "\n".join(f"iac_{dut}   0            yin_{dut}   dc 0 ac 1" for dut in DUTS)
    text = circuit(header, netlist, buffer_path, sources, presets, extra)
    lines = []
    for dut in DUTS:
        lines += [f"let z_{dut} = v(yin_{dut})",
                  f"let z_low_re_{dut} = real(z_{dut}[0])",
                  f"let z_low_im_{dut} = imag(z_{dut}[0])",
                  f"let z_high_re_{dut} = real(z_{dut}[{AC_HIGH_INDEX}])",
                  f"let z_high_im_{dut} = imag(z_{dut}[{AC_HIGH_INDEX}])"]
        for part in ("low_re", "low_im", "high_re", "high_im"):
            lines.append(f'echo "z_{part}_{dut} = $&z_{part}_{dut}"')
        switch_n, switch_p = preset_probes(netlist, dut)
        lines += [f"let preset_off_{dut} = {switch_n} + {switch_p}",
                  f'echo "preset_off_{dut} = $&preset_off_{dut}"']
    vectors = " ".join(f"v(yin_{dut}) v(b_{dut})" for dut in DUTS)
    return text + f"""
.control
save yin_trim yin_stage4 b_trim b_stage4 vmid
ac dec 1 {AC_LOW_HZ} {AC_HIGH_HZ}
{chr(10).join(lines)}
tran 0.1u {stop:.9e} 0 {TRIAL_STEP_S}
wrdata {table} {vectors} v(vmid)
.endc
.end
""", releases


def run(directory, name, text):
    """Write one deck, run ngspice on it, return its output."""
    deck = os.path.join(directory, name + ".spice")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", output,
                                           re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return output


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def ramp_results(table, vdd):
    """Fold and threshold of each stage in each ramp direction."""
    columns = parse_table(table, 4 * len(DUTS))
    times = columns[0]
    points, end, _, _ = ramp_profile()
    keep = [i for i, t in enumerate(times) if t <= end]
    profile_times = [point[0] for point in points]
    profile_values = [point[1] for point in points]
    inputs = [value_at(profile_times, profile_values, times[i]) for i in keep]
    results = {}
    for index, dut in enumerate(DUTS):
        node, bit, bypass_n, bypass_p = (
            [columns[1 + 4 * index + k][i] for i in keep] for k in range(4))
        bypass_sum = [abs(n) + abs(p) for n, p in zip(bypass_n, bypass_p)]
        rising, falling = ramp_segments([times[i] for i in keep], inputs)
        results[dut] = {}
        for direction, span in (("up", rising), ("down", falling)):
            results[dut][direction] = fold_and_threshold(
                [inputs[i] for i in span], [node[i] for i in span], [bit[i] for i in span],
                [bypass_sum[i] for i in span], vdd)
    return results


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    buffer_path = kit_buffer(directory)

    ramp_table = os.path.join(directory, "ramp.txt")
    output = run(directory, "stage_ramp", ramp_deck(header, netlist, buffer_path, ramp_table))
    gains = parse_values(output, [f"gain_{end}_{dut}" for end in ("low", "high") for dut in DUTS])
    ramps = ramp_results(ramp_table, vdd)

    thresholds = {dut: 0.5 * (ramps[dut]["up"]["threshold"] + ramps[dut]["down"]["threshold"])
                  for dut in DUTS}
    trial_table = os.path.join(directory, "trials.txt")
    text, releases = trial_deck(header, netlist, buffer_path, thresholds, vdd, trial_table)
    output = run(directory, "stage_trials", text)
    impedances = parse_values(output, [f"z_{part}_{dut}" for dut in DUTS
                                       for part in ("low_re", "low_im", "high_re", "high_im")])
    switches = parse_values(output, [f"preset_off_{dut}" for dut in DUTS])
    columns = parse_table(trial_table, 2 * len(DUTS) + 1)
    times = columns[0]

    figures = []
    decisions = []
    for index, dut in enumerate(DUTS):
        prefix = "" if dut == "trim" else "stage4_"
        up, down = ramps[dut]["up"], ramps[dut]["down"]
        threshold_up = (up["threshold"] - up["fold"]) * 1e12
        threshold_down = (down["threshold"] - down["fold"]) * 1e12
        error_low = gain_error(gains[f"gain_low_{dut}"], 0.0)
        error_high = gain_error(gains[f"gain_high_{dut}"], 2 * HALF_RANGE_A)
        fold = 0.5 * (up["fold"] + down["fold"])
        conductance, capacitance = node_admittance(
            complex(impedances[f"z_low_re_{dut}"], impedances[f"z_low_im_{dut}"]),
            complex(impedances[f"z_high_re_{dut}"], impedances[f"z_high_im_{dut}"]),
            AC_HIGH_HZ)
        node = columns[1 + 2 * index]
        bit = columns[2 + 2 * index]
        kicks = [release_kick(times, node, release) for release in releases[dut]]
        figures += [
            (f"{prefix}threshold_pa", max(abs(threshold_up), abs(threshold_down))),
            (f"{prefix}threshold_up_pa", threshold_up),
            (f"{prefix}threshold_down_pa", threshold_down),
            (f"{prefix}leak_pa", max(up["leak"], down["leak"]) * 1e12),
            (f"{prefix}gain_error_pct", worse(error_low, error_high) * 100),
            (f"{prefix}gain_error_low_pct", error_low * 100),
            (f"{prefix}gain_error_high_pct", error_high * 100),
            (f"{prefix}fold_offset_pa", (fold - HALF_RANGE_A) * 1e12),
            (f"{prefix}fold_node_v", 0.5 * (up["node"] + down["node"])),
            (f"{prefix}dead_zone_mv", 0.5 * (up["dead_zone"] + down["dead_zone"]) * 1e3),
            (f"{prefix}node_c_ff", capacitance * 1e15),
            (f"{prefix}node_g_ns", conductance * 1e9),
            (f"{prefix}node_tau_us", capacitance / conductance * 1e6),
            (f"{prefix}preset_off_ns", switches[f"preset_off_{dut}"] * 1e9),
            (f"{prefix}kick_mv", max(abs(kick) for kick in kicks) * 1e3),
            (f"{prefix}kick_signed_mv", max(kicks, key=abs) * 1e3),
        ]
        for (side, sign), release in zip(TRIALS, releases[dut]):
            found = decision_time(times, bit, release, HOLD_S, vdd / 2, sign > 0)
            decisions.append(found)
            if found is not None:
                name = f"{prefix}decision_{side}_{'up' if sign > 0 else 'down'}_us"
                figures.append((name, found * 1e6))
    worst, failures, margin = decision_summary(decisions, HOLD_S)
    figures += [
        ("decision_failures", failures),
        ("decision_us", worst * 1e6),
        ("decision_margin", margin),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, StopIteration, ValueError) as error:
        print(f"stage bench failed: {error}", file=sys.stderr)
        sys.exit(1)
