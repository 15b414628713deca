# ==============================================================================
# measure.py : converter measurements from simulated waveforms
# ==============================================================================
"""Transition levels, DNL, missing codes, Gray decoding, settling error,
supply power and operating points, computed from ngspice results. Every
function rejects empty, mismatched or non-finite input with a ValueError."""

import math

BITS  = 8
CODES = 1 << BITS


def _finite(values, name):
    values = [float(v) for v in values]
    if not values:
        raise ValueError(f"{name} is empty")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"{name} holds a non-finite value")
    return values


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def bits_to_gray(bits):
    """Comparator bits b1..b8 (b1 first) to the reflected Gray word."""
    bits = list(bits)
    if len(bits) != BITS or any(b not in (0, 1) for b in bits):
        raise ValueError("expected eight comparator bits of 0 or 1")
    gray = bits[0]
    for b in bits[1:]:
        gray = (gray << 1) | (1 - b)
    return gray


def gray_to_code(gray):
    """Reflected Gray word to binary."""
    if not 0 <= gray < CODES:
        raise ValueError("Gray word out of range")
    code = 0
    while gray:
        code ^= gray
        gray >>= 1
    return code


def bits_to_code(bits):
    """Comparator bits to the binary code: code[7] = b1, code[i] = code[i+1] xnor b(8-i)."""
    return gray_to_code(bits_to_gray(bits))


def voltages_to_bits(voltages, vdd):
    """Logic levels of the comparator outputs, split at half the supply."""
    voltages = _finite(voltages, "comparator voltages")
    if vdd <= 0:
        raise ValueError("supply must be positive")
    return [1 if v > vdd / 2 else 0 for v in voltages]


def ideal_bits(x, reference):
    """Comparator bits of an ideal CMD chain for input current x."""
    if reference <= 0:
        raise ValueError("reference must be positive")
    bits = []
    y = float(x)
    for _ in range(BITS):
        bits.append(1 if y > reference / 2 else 0)
        y = 2 * abs(y - reference / 2)
    return bits


# ------------------------------------------------------------------------------
# Static linearity
# ------------------------------------------------------------------------------

def transition_levels(inputs, codes):
    """Input at which the code reaches k, for k = 1 .. 255.

    The sweep must rise. Each level is the code-density (histogram) level:
    the start of the sweep plus the input span spent below k, each sample's
    code holding for half of the interval on either side. Where the code
    toggles across k for a while, this is the level at which it reads k or
    more half the time; for a clean step it is the midpoint between the last
    input below the transition and the first at or above it. A code the
    sweep never reaches leaves its level at the end of the sweep."""
    inputs, codes = _sweep(inputs, codes)
    levels = []
    for k in range(1, CODES):
        below = inputs[0]
        for i in range(len(inputs) - 1):
            share = ((codes[i] < k) + (codes[i + 1] < k)) / 2
            below += share * (inputs[i + 1] - inputs[i])
        levels.append(below)
    return levels


def transition_bands(inputs, codes):
    """Input span over which the code toggles across k, for k = 1 .. 255:
    from the first sample at or above k to the last sample below it after
    that, or 0 where the code crosses k once."""
    inputs, codes = _sweep(inputs, codes)
    bands = []
    for k in range(1, CODES):
        first = next((i for i, c in enumerate(codes) if c >= k), None)
        last = max((i for i, c in enumerate(codes) if c < k), default=None)
        if first is None or last is None or last < first:
            bands.append(0.0)
        else:
            bands.append(inputs[last] - inputs[first])
    return bands


def _sweep(inputs, codes):
    inputs = _finite(inputs, "inputs")
    if len(codes) != len(inputs):
        raise ValueError("inputs and codes differ in length")
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise ValueError("the sweep must rise strictly")
    codes = [int(c) for c in codes]
    if any(not 0 <= c < CODES for c in codes):
        raise ValueError("code out of range")
    return inputs, codes


def missing_codes(codes):
    """Codes of 0 .. 255 that never appear."""
    seen = {int(c) for c in codes}
    if not seen:
        raise ValueError("no codes")
    return [c for c in range(CODES) if c not in seen]


def dnl(levels):
    """DNL of codes 1 .. 254 in LSB, with the end-point LSB."""
    levels = _finite(levels, "transition levels")
    if len(levels) != CODES - 1:
        raise ValueError("expected 255 transition levels")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if lsb <= 0:
        raise ValueError("transition levels do not rise")
    return [(levels[k] - levels[k - 1]) / lsb - 1 for k in range(1, CODES - 1)]


def inl_from_dnl(errors):
    """End-point INL of transitions 1 .. 255 in LSB, from the DNL of codes
    1 .. 254. Transition k sits sum(DNL of codes 1 .. k-1) from its ideal
    place on the line through the first and last transitions."""
    errors = _finite(errors, "DNL")
    if len(errors) != CODES - 2:
        raise ValueError("expected the DNL of 254 codes")
    total, inl = 0.0, [0.0]
    for error in errors:
        total += error
        inl.append(total)
    return inl


def worst(values):
    """Value of largest magnitude, keeping its sign."""
    values = _finite(values, "values")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Input range
# ------------------------------------------------------------------------------

def range_ends(inputs, currents, reference, low=0.1, high=0.9):
    """Inputs where a straight fit of the x-line current reads 0 and R.

    The fit uses the points between low * R and high * R, away from the
    follower's bottom and the output clamp."""
    inputs = _finite(inputs, "inputs")
    currents = _finite(currents, "currents")
    if len(inputs) != len(currents):
        raise ValueError("inputs and currents differ in length")
    points = [(v, i) for v, i in zip(inputs, currents)
              if low * reference <= i <= high * reference]
    if len(points) < 3:
        raise ValueError("too few points inside the range for a fit")
    count = len(points)
    mean_v = sum(p[0] for p in points) / count
    mean_i = sum(p[1] for p in points) / count
    slope = (sum((v - mean_v) * (i - mean_i) for v, i in points)
             / sum((v - mean_v) ** 2 for v, _ in points))
    if slope <= 0:
        raise ValueError("the x-line current does not rise with the input")
    offset = mean_i - slope * mean_v
    return (0.0 - offset) / slope, (reference - offset) / slope


# ------------------------------------------------------------------------------
# Dynamics and power
# ------------------------------------------------------------------------------

def value_at(times, values, when):
    """Sample of a staircase waveform at time when (last point at or before)."""
    times = _finite(times, "times")
    values = _finite(values, "values")
    if len(values) != len(times):
        raise ValueError("times and values differ in length")
    if when < times[0] or when > times[-1]:
        raise ValueError("time outside the waveform")
    chosen = values[0]
    for t, v in zip(times, values):
        if t > when:
            break
        chosen = v
    return chosen


def code_at(columns, when, vdd):
    """Output code at time when, from a table of time and the eight
    comparator voltages b1 to b8."""
    if len(columns) != BITS + 1:
        raise ValueError("code_at needs time and eight comparator columns")
    voltages = [value_at(columns[0], columns[k], when) for k in range(1, BITS + 1)]
    return bits_to_code(voltages_to_bits(voltages, vdd))


def settle_error(code_after, final_code):
    """Distance of a code from its final value, in LSB."""
    for code in (code_after, final_code):
        if not 0 <= int(code) < CODES:
            raise ValueError("code out of range")
    return abs(int(code_after) - int(final_code))


def crossing_time(times, values, level, after=0.0, rising=True):
    """First time after `after` at which the waveform crosses level in the
    given direction, linearly interpolated."""
    times = _finite(times, "times")
    values = _finite(values, "values")
    if len(values) != len(times):
        raise ValueError("times and values differ in length")
    for i in range(1, len(times)):
        if times[i] < after:
            continue
        a, b = values[i - 1], values[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return times[i - 1] + (level - a) / (b - a) * (times[i] - times[i - 1])
    raise ValueError("no crossing found")


def average_power(times, currents, supply, period, start, stop):
    """Supply power averaged over whole periods from start, within stop.

    currents is the current drawn from the supply (positive into the
    circuit); the integral is trapezoidal on the simulator's own points."""
    times = _finite(times, "times")
    currents = _finite(currents, "currents")
    if len(currents) != len(times):
        raise ValueError("times and currents differ in length")
    if period <= 0 or supply <= 0:
        raise ValueError("period and supply must be positive")
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 1:
        raise ValueError("the window holds no whole period")
    end = start + periods * period
    if start < times[0] or end > times[-1] * (1 + 1e-12):
        raise ValueError("the window lies outside the waveform")

    def current_at(t):
        for i in range(1, len(times)):
            if times[i] >= t:
                span = times[i] - times[i - 1]
                share = 0.0 if span == 0 else (t - times[i - 1]) / span
                return currents[i - 1] + share * (currents[i] - currents[i - 1])
        return currents[-1]

    points = [(start, current_at(start))]
    points += [(t, i) for t, i in zip(times, currents) if start < t < end]
    points.append((end, current_at(end)))
    charge = sum(0.5 * (points[k][1] + points[k - 1][1]) * (points[k][0] - points[k - 1][0])
                 for k in range(1, len(points)))
    return supply * charge / (end - start)


def band_rms(frequency, density, low, high):
    """rms of a spectral density over [low, high], trapezoids on the points
    inside and on the density interpolated at each edge; the spectrum must
    reach both edges."""
    _finite(frequency, "frequency")
    _finite(density, "density")
    if len(frequency) != len(density):
        raise ValueError("frequency and density differ in length")
    if len(frequency) < 2 or frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise ValueError("spectrum does not span the band")

    def at(f):
        k = next((i for i in range(1, len(frequency)) if frequency[i] >= f), len(frequency) - 1)
        share = (f - frequency[k - 1]) / (frequency[k] - frequency[k - 1])
        return density[k - 1] + share * (density[k] - density[k - 1])

    points = ([(low, at(low))] + [(f, d) for f, d in zip(frequency, density) if low < f < high]
              + [(high, at(high))])
    power = sum(0.5 * (points[k][1] ** 2 + points[k - 1][1] ** 2)
                * (points[k][0] - points[k - 1][0]) for k in range(1, len(points)))
    return math.sqrt(power)


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def read_figures(text):
    """Lines 'name = number' of a simulator log, as a dictionary.

    A figure printed as nan or inf raises, because it comes from a waveform
    that blew up or a measurement that found nothing."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if not name.replace("_", "").isalnum():
            continue
        try:
            number = float(value.split()[0])
        except (ValueError, IndexError):
            continue
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is {value.split()[0]}")
        figures[name] = number
    return figures


def read_table(path, columns):
    """Columns of an ngspice wrdata file (x, y pairs), one list per column.

    wrdata writes each vector as an x, y pair; only the y values are kept,
    with the scale from the first pair."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise ValueError(f"{path}:{number}: expected {2 * columns} fields")
            values = [float(f) for f in fields]
            if not all(math.isfinite(v) for v in values):
                raise ValueError(f"{path}:{number}: non-finite sample")
            rows.append([values[0]] + values[1::2])
    if not rows:
        raise ValueError(f"{path} holds no data")
    return [list(column) for column in zip(*rows)]


def settle_time(times, values, final, tolerance, start=0.0):
    """Time after start at which the waveform last enters final +/- tolerance
    and stays there to the end; start itself if it never leaves."""
    times = _finite(times, "times")
    values = _finite(values, "values")
    if len(values) != len(times):
        raise ValueError("times and values differ in length")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if abs(values[-1] - final) > tolerance:
        raise ValueError("the waveform has not settled by its end")
    settled = start
    for i in range(1, len(times)):
        if times[i] < start:
            continue
        if abs(values[i - 1] - final) > tolerance >= abs(values[i] - final):
            a, b = values[i - 1] - final, values[i] - final
            edge = tolerance if a > 0 else -tolerance
            settled = times[i - 1] + (edge - a) / (b - a) * (times[i] - times[i - 1])
    return max(settled, start)


def ramp_levels(times, inputs, codes, first, last, falling):
    """Transition levels from one ramp of a transient between first and last.

    A falling ramp is read backwards, so its level for k is the input at
    which the code dropped below k. Points where the input did not move are
    dropped."""
    values, words = _ramp_points(times, inputs, codes, first, last, falling)
    return transition_levels(values, words), words


def ramp_bands(times, inputs, codes, first, last, falling):
    """Toggling band of each transition on one ramp, read as ramp_levels."""
    values, words = _ramp_points(times, inputs, codes, first, last, falling)
    return transition_bands(values, words)


def _ramp_points(times, inputs, codes, first, last, falling):
    times = _finite(times, "times")
    inputs = _finite(inputs, "inputs")
    if not len(times) == len(inputs) == len(codes):
        raise ValueError("times, inputs and codes differ in length")
    chosen = [(inputs[i], codes[i]) for i in range(len(times)) if first <= times[i] <= last]
    if len(chosen) < 2:
        raise ValueError("the ramp holds too few points")
    if falling:
        chosen.reverse()
    values, words = [chosen[0][0]], [chosen[0][1]]
    for value, code in chosen[1:]:
        if value > values[-1]:
            values.append(value)
            words.append(code)
    return values, words


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def read_operating_point(path):
    """Node voltages of one ngspice operating point, from an ascii raw file
    written by 'write' after 'op', by node name (v(n) read as n). Device
    inner nodes (m.x1.m0#body) are kept; branch currents are dropped."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if header.get("Flags") != "real" or header.get("No. Points") != "1":
        raise ValueError(f"{path}: not a real operating point of one point")
    if "Variables:" not in lines or "Values:" not in lines:
        raise ValueError(f"{path}: no variables or no values")
    count = int(header.get("No. Variables", "0"))
    start = lines.index("Variables:") + 1
    first = lines.index("Values:") + 1
    names = [line.split() for line in lines[start:start + count]]
    fields = [line.split() for line in lines[first:first + count]]
    if count < 1 or len(names) != count or len(fields) != count:
        raise ValueError(f"{path}: expected {count} variables and values")
    if fields[0][:1] == ["0"]:
        fields[0] = fields[0][1:]
    voltages = {}
    for index, (words, value) in enumerate(zip(names, fields)):
        if len(words) != 3 or words[0] != str(index) or len(value) != 1:
            raise ValueError(f"{path}: unreadable variable {index}")
        number = float(value[0])
        if not math.isfinite(number):
            raise ValueError(f"{path}: {words[1]} is not finite")
        if words[2] == "voltage":
            name = words[1]
            if name.lower().startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            voltages[name] = number
    if not voltages:
        raise ValueError(f"{path}: no node voltage")
    return voltages


def nodeset_text(voltages):
    """A .nodeset line for every circuit node of an operating point, device
    inner nodes left out, since a netlist cannot name them."""
    lines = [f".nodeset v({name})={value:.15e}" for name, value in voltages.items()
             if "#" not in name]
    if not lines:
        raise ValueError("no circuit node to set")
    return "\n".join(lines) + "\n"
