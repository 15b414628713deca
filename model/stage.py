# ==============================================================================
# stage.py : equations of one current-mode stage
# ==============================================================================
"""One stage n, in the terms of the architecture's model section.

The summing node takes the input y(n-1) and the reference sink r(n), so
the net current into it is i = y(n-1) - r(n). The bypass pair works in
weak inversion: the NMOS draws In = Iq exp(-v/V0) from the PMOS diode into
the node, and the PMOS takes Ip = Iq exp(v/V0) out of it into the NMOS
diode, so that

    C dv/dt = i + In - Ip = i - 2 Iq sinh(v / V0)

whose slope at the trip point is g = 2 Iq / V0. Settled, In Ip = Iq^2, so

    In = (sqrt(i^2 + 4 Iq^2) - i) / 2,   Ip = (sqrt(i^2 + 4 Iq^2) + i) / 2

The PMOS diode carries In + m(Ip) Ip + Is (m the upper-branch copy ratio,
Is the standing current), and the output mirror returns

    y(n) = G (1 + s v(n+1)) (In + m(Ip) Ip + Is) - 2 Is' + leakage

which far from the fold is G |y(n-1) - r(n)| + (G Is - 2 Is') + leakage in
the lower branch and G m |y(n-1) - r(n)| + ... in the upper one. The upper
copy passes a second mirror, whose ratio moves with the log of its current

    m(Ip) = m (1 + k ln(Ip / R))

so the upper branch bends away from a straight line near the fold while
m(Ip) Ip still falls to zero there. The
comparator reads high when v exceeds its trip point, the voltage at which
the settled node carries the threshold current t(n).

The mirror's diode current I follows the current fed into it with a time
constant C_pd n UT / I, so it slows as its present current falls; the
standing current bounds it in stages 1 to 3."""

import math

from model.parameters import MID_CODE, R

# ------------------------------------------------------------------------------
# Settled stage
# ------------------------------------------------------------------------------


def reference(stage, steer=0):
    """Sink current left on the summing node; steer bit u moves unit u away."""
    return sum(unit for u, unit in enumerate(stage.sink_units) if not (steer >> u) & 1)


def bypass_split(stage, net):
    """Settled (In, Ip) of the bypass pair at a net node current."""
    quiescent = stage.quiescent
    root = math.sqrt(net * net + 4 * quiescent * quiescent)
    return (root - net) / 2, (root + net) / 2


def node_voltage(stage, net):
    """Settled summing-node voltage against vmid."""
    return stage.node_v0 * math.asinh(net / (2 * stage.quiescent))


def trip_voltage(stage):
    """Node voltage against vmid at which the comparator switches."""
    return node_voltage(stage, stage.threshold)


def upper_copy(stage, upper):
    """Upper-branch current as it reaches the diode, m(Ip) Ip."""
    if upper <= 0:
        return 0.0
    return stage.upper_ratio * upper * (1 + stage.upper_log_slope * math.log(upper / R))


def diode_current(stage, lower, upper):
    return lower + upper_copy(stage, upper) + stage.standing_in


def output(stage, diode, code=MID_CODE, half=0, next_voltage=0.0):
    """Output current of the mirror for a diode current."""
    gain = stage.gain(code, half) * (1 + stage.gain_slope * next_voltage)
    return gain * diode - stage.standing_out + stage.leakage


def settled(stage, y_in, code=MID_CODE, half=0, steer=0, next_voltage=0.0):
    """(output, bit, node voltage) of a stage settled at input y_in."""
    net = y_in - reference(stage, steer)
    lower, upper = bypass_split(stage, net)
    y_out = output(stage, diode_current(stage, lower, upper), code, half, next_voltage)
    return y_out, int(net > stage.threshold), node_voltage(stage, net)


# ------------------------------------------------------------------------------
# Dynamics
# ------------------------------------------------------------------------------

def node_step(stage, voltage, net, duration, substeps=None):
    """Summing-node voltage after duration with a constant net current.

    Backward Euler, because the node's time constant falls from C/g (about
    100 us) at the trip point to tens of nanoseconds far from it. Each step
    solves its implicit equation by Newton's method kept inside the bracket
    between the previous and the settled voltage, where the root lies."""
    if duration <= 0:
        return voltage
    quiescent, slope = stage.quiescent, stage.node_v0
    count = substeps or max(1, min(400, int(math.ceil(duration / 1e-6))))
    rate = duration / count / stage.node_c
    target = slope * math.asinh(net / (2 * quiescent))
    for _ in range(count):
        previous = voltage
        low, high = min(previous, target), max(previous, target)
        for _ in range(60):
            ratio = max(min(voltage / slope, 80.0), -80.0)
            residual = voltage - previous - rate * (net - 2 * quiescent * math.sinh(ratio))
            if residual > 0:
                high = voltage
            else:
                low = voltage
            derivative = 1 + rate * 2 * quiescent * math.cosh(ratio) / slope
            guess = voltage - residual / derivative
            if not low <= guess <= high:
                guess = (low + high) / 2
            if abs(guess - voltage) < 1e-7 * slope:
                voltage = guess
                break
            voltage = guess
    return voltage


def node_currents(stage, voltage):
    """(In, Ip) of the bypass pair at a node voltage."""
    ratio = max(min(voltage / stage.node_v0, 60.0), -60.0)
    return stage.quiescent * math.exp(-ratio), stage.quiescent * math.exp(ratio)


def mirror_tau(stage, diode):
    """Mirror time constant C_pd n UT / I at the diode's present current."""
    return stage.mirror_c * stage.mirror_v / max(diode, 1e-15)


def mirror_step(stage, diode, feed, duration):
    """Diode current after duration with the current feed into the diode.

    The diode's gate charges with C_pd dV/dt = feed - I and I grows as
    exp(V / n UT), so dI/dt = I (feed - I) / (C_pd n UT). Its solution for
    a constant feed is logistic: it starts slowly from a small present
    current, which is why the mirror lags most just after a fold."""
    rate = feed * duration / (stage.mirror_c * stage.mirror_v)
    if rate > 50:
        return feed
    return feed / (1 + (feed / max(diode, 1e-15) - 1) * math.exp(-rate))


def comparator(stage, voltage, previous):
    """Comparator bit: it switches only once the node has moved the
    switching swing past its trip point, and holds its state inside."""
    offset = voltage - trip_voltage(stage)
    if offset > stage.switch_v:
        return 1
    if offset < -stage.switch_v:
        return 0
    return previous
