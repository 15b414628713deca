# ==============================================================================
# chain.py : codes, ramped transition levels, DNL and SNDR
# ==============================================================================
"""The chain after calibration: the trims held, every half leg on, nothing
steered and cal low.

    decode(bits)                       Gray and binary words, as cmd_gray2bin
    code(chip, vin, trims)             settled binary code at an input
    static_levels(chip, trims)         255 settled transition levels
    transition_levels(chip, trims, r)  255 levels of a two-way ramp, like dc_sweep
    sndr(codes)                        SNDR of a sampled sine, from a sine fit"""

import math

import numpy

from model import stage as equations
from model.parameters import R, STAGES
from model.plant import Plant

CODES = 256

# ------------------------------------------------------------------------------
# Decode
# ------------------------------------------------------------------------------


def decode(bits):
    """(gray, code) from comparator bits b1..b8, b1 first, as cmd_gray2bin:
    gray[7] = b1, gray[i] = not b(8-i), code[7] = b1 and
    code[i] = code[i+1] xnor b(8-i)."""
    bits = list(bits)
    if len(bits) != STAGES or any(b not in (0, 1) for b in bits):
        raise ValueError("chain: expected eight comparator bits of 0 or 1")
    gray = bits[0] << 7
    code = bits[0] << 7
    for i in range(6, -1, -1):
        b = bits[8 - i - 1]
        gray |= (1 - b) << i
        upper = (code >> (i + 1)) & 1
        code |= (1 - (upper ^ b)) << i
    return gray, code


def trimmed_pins(trims):
    trims = tuple(int(t) for t in trims)
    if len(trims) != 3 or any(not 0 <= t < 64 for t in trims):
        raise ValueError(f"chain: trims {trims!r} are not three codes of 0 to 63")
    return {"cal": 0, "steer": 0, "half": 0b111, "trim1": trims[0], "trim2": trims[1],
            "trim3": trims[2], "preset": 0}


# ------------------------------------------------------------------------------
# Settled chain
# ------------------------------------------------------------------------------

def settled_bits(chip, vin, trims):
    """Comparator bits of the settled chain. Each mirror's gain slope reads
    the next summing node's voltage, so the chain is solved twice."""
    pins = trimmed_pins(trims)
    x = chip.follower.current(vin)
    voltages = [0.0] * (STAGES + 1)
    for _ in range(2):
        current, bits, found = x, [], []
        for n in range(1, STAGES + 1):
            stage = chip.stage(n)
            code, half, steer = Plant._trim(n, pins)
            current, bit, voltage = equations.settled(stage, current, code, half, steer,
                                                      voltages[n])
            bits.append(bit)
            found.append(voltage)
        voltages = found + [0.0]
    return bits


def code(chip, vin_volts, trims):
    """Binary output code of the settled chain."""
    if not math.isfinite(vin_volts):
        raise ValueError("chain: input is not finite")
    return decode(settled_bits(chip, vin_volts, trims))[1]


def levels_from_sweep(inputs, codes):
    """Code-density levels of a rising sweep: the start plus the input span
    spent below each code k, each sample holding half of each neighbouring
    interval (tools/measure.py, transition_levels)."""
    inputs = numpy.asarray(inputs, dtype=float)
    codes = numpy.asarray(codes, dtype=int)
    if inputs.ndim != 1 or len(inputs) != len(codes) or len(inputs) < 2:
        raise ValueError("chain: sweep inputs and codes differ or are too few")
    if not numpy.all(numpy.isfinite(inputs)) or numpy.any(numpy.diff(inputs) <= 0):
        raise ValueError("chain: the sweep must rise strictly")
    widths = numpy.diff(inputs)
    levels = []
    for k in range(1, CODES):
        below = (codes < k).astype(float)
        levels.append(inputs[0] + float(numpy.sum((below[:-1] + below[1:]) / 2 * widths)))
    return levels


def static_levels(chip, trims, low=None, high=None, points_per_lsb=32):
    """255 settled transition levels on a fine rising sweep."""
    low = chip.follower.vin[0] - 0.02 if low is None else low
    high = chip.follower.vin[-1] + 0.02 if high is None else high
    count = CODES * points_per_lsb
    inputs = numpy.linspace(low, high, count)
    codes = [code(chip, v, trims) for v in inputs]
    return levels_from_sweep(inputs, codes)


# ------------------------------------------------------------------------------
# Chain in time
# ------------------------------------------------------------------------------

def simulate(chip, trims, times, inputs, start=None):
    """Codes at each of times with the input following inputs (a rising
    time list), from the settled state at start (default the first input)."""
    times = numpy.asarray(times, dtype=float)
    inputs = numpy.asarray(inputs, dtype=float)
    if len(times) != len(inputs) or len(times) < 2 or numpy.any(numpy.diff(times) <= 0):
        raise ValueError("chain: times must rise and match the inputs")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(inputs))):
        raise ValueError("chain: times or inputs are not finite")
    plant = Plant(chip, float(inputs[0] if start is None else start))
    plant.pins = trimmed_pins(trims)
    plant.settle()
    codes = numpy.empty(len(times), dtype=int)
    codes[0] = decode(plant.bits)[1]
    for index in range(1, len(times)):
        plant.vin_volts = float(inputs[index])
        plant.advance(times[index] - times[index - 1])
        codes[index] = decode(plant.bits)[1]
    return codes


def ramp_samples(corners, step):
    """Times every step along a piecewise-linear source and its inputs."""
    corners = [(float(t), float(v)) for t, v in corners]
    if len(corners) < 3 or any(b[0] <= a[0] for a, b in zip(corners, corners[1:])):
        raise ValueError("chain: ramp corners must rise in time")
    times = numpy.arange(corners[0][0], corners[-1][0], step)
    inputs = numpy.interp(times, [t for t, _ in corners], [v for _, v in corners])
    return times, inputs


def ramp_levels(times, inputs, codes, first, last, falling):
    """Levels of one ramp between times first and last, read as dc_sweep
    reads it: a falling ramp backwards, points where the input did not
    move dropped."""
    chosen = (times >= first) & (times <= last)
    values, words = inputs[chosen], codes[chosen]
    if falling:
        values, words = values[::-1], words[::-1]
    keep = numpy.concatenate(([True], numpy.diff(values) > 0))
    values, words = values[keep], words[keep]
    # Inputs that fall back below an earlier one are dropped too
    running = numpy.maximum.accumulate(values)
    keep = numpy.concatenate(([True], values[1:] > running[:-1]))
    return levels_from_sweep(values[keep], words[keep])


def transition_levels(chip, trims, ramp, step=0.5e-6):
    """255 levels of the chain ramped up and back down along ramp, the
    (time, volts) corners of both ramps as dc_sweep builds them (rising
    corners, its top, then falling): the mean of the rising and falling
    code-density levels, so the first-order lag cancels as it does there."""
    corners = list(ramp)
    top = len(corners) // 2
    times, inputs = ramp_samples(corners, step)
    codes = simulate(chip, trims, times, inputs)
    rising = ramp_levels(times, inputs, codes, corners[0][0], corners[top][0], False)
    falling = ramp_levels(times, inputs, codes, corners[top][0], corners[-1][0], True)
    return [(a + b) / 2 for a, b in zip(rising, falling)]


# ------------------------------------------------------------------------------
# Linearity and SNDR
# ------------------------------------------------------------------------------

def dnl(levels):
    """DNL of codes 1 to 254 with the end-point LSB."""
    levels = numpy.asarray(levels, dtype=float)
    if len(levels) != CODES - 1 or not numpy.all(numpy.isfinite(levels)):
        raise ValueError("chain: expected 255 finite levels")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if lsb <= 0:
        raise ValueError("chain: levels do not rise")
    return numpy.diff(levels) / lsb - 1


def inl(levels):
    """INL of levels 1 to 255 against the end-point line, in LSB."""
    levels = numpy.asarray(levels, dtype=float)
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    line = levels[0] + lsb * numpy.arange(CODES - 1)
    return (levels - line) / lsb


def sndr(samples, cycles):
    """SNDR in dB of samples spanning a whole number of sine cycles, from a
    least-squares fit of the sine at its known frequency and a constant."""
    samples = numpy.asarray(samples, dtype=float)
    if len(samples) < 16 or not numpy.all(numpy.isfinite(samples)):
        raise ValueError("chain: too few or non-finite samples")
    if cycles < 1 or cycles >= len(samples) / 2:
        raise ValueError("chain: cycles out of range")
    phase = 2 * math.pi * cycles * numpy.arange(len(samples)) / len(samples)
    basis = numpy.column_stack((numpy.sin(phase), numpy.cos(phase), numpy.ones_like(phase)))
    fit, *_ = numpy.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ fit
    signal = (fit[0] ** 2 + fit[1] ** 2) / 2
    error = float(numpy.mean(residual ** 2))
    if error <= 0:
        raise ValueError("chain: no quantisation error, the samples are not codes")
    return 10 * math.log10(signal / error)


def range_ends(chip, low=0.1, high=0.9):
    """Inputs at which a straight fit of x between low R and high R reads
    0 and R, as tools/measure.py range_ends reads the sweep's x-line."""
    vins = numpy.linspace(chip.follower.vin[0], chip.follower.vin[-1], 2001)
    table = numpy.array([chip.follower.current(v) for v in vins])
    chosen = (table > low * R) & (table < high * R)
    if numpy.sum(chosen) < 2:
        raise ValueError("chain: the follower table holds too few points in range")
    slope, offset = numpy.polyfit(vins[chosen], table[chosen], 1)
    return -offset / slope, (R - offset) / slope


def sine_codes(chip, trims, frequency, amplitude_fs=0.95, samples=4096, cycles=1,
               steps_per_sample=8, seed=1, noise=True):
    """Codes of the chain sampled while it converts a sine centred in its
    range, amplitude_fs of half the range; the input carries the follower's
    noise, drawn from a fixed seed, at every step."""
    if frequency <= 0:
        raise ValueError("chain: frequency must be positive")
    low, high = range_ends(chip)
    centre, swing = (low + high) / 2, amplitude_fs * (high - low) / 2
    duration = cycles / frequency
    times = numpy.arange(samples * steps_per_sample) * duration / (samples * steps_per_sample)
    inputs = centre + swing * numpy.sin(2 * math.pi * frequency * times)
    if noise and chip.follower.noise_v > 0:
        rng = numpy.random.default_rng(seed)
        inputs = inputs + chip.follower.noise_v * rng.standard_normal(len(inputs))
    # Start one cycle early so the chain is in its running state
    lead = numpy.arange(1, samples * steps_per_sample // 4 + 1)[::-1]
    lead_times = -lead * duration / (samples * steps_per_sample)
    lead_inputs = centre + swing * numpy.sin(2 * math.pi * frequency * lead_times)
    all_times = numpy.concatenate((lead_times, times))
    all_inputs = numpy.concatenate((lead_inputs, inputs))
    codes = simulate(chip, trims, all_times, all_inputs)[len(lead):]
    return codes[::steps_per_sample]
