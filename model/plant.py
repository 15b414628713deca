# ==============================================================================
# plant.py : the analog chain as the controller sees it
# ==============================================================================
"""Plant(chip, vin_volts) holds the state of the chain: the follower's x,
every summing-node voltage, every mirror output and every comparator bit.
step(duration_s, pins) holds the controller's pins for duration_s and
returns the comparator bits at its end.

Pins, as integers:

    cal      0 or 1, x off the chain when 1
    steer    steer[7:0], bit u moves sink unit u of stage 1 away
    half     half[3:1], bit 0 is half[1]
    trim1    0 to 63, likewise trim2 and trim3
    preset   preset[4:2], bit 0 is preset[2]

A preset line that is high pins its summing node to vmid; once released
the node integrates C dv/dt = i - 2 Iq sinh(v / V0), which near the trip
point is (i - g v) / C. So a short hold, a wrong preset line or an early
read returns other bits."""

import math

from model import stage as equations
from model.parameters import MID_CODE, STAGES

PINS      = ("cal", "steer", "half", "trim1", "trim2", "trim3", "preset")
WIDTHS    = {"cal": 1, "steer": 8, "half": 3, "trim1": 6, "trim2": 6, "trim3": 6, "preset": 3}
SUBSTEP_S = 1e-6
PRESET    = {2: 0, 3: 1, 4: 2}          # stage: bit of preset[4:2]


def check_pins(pins):
    """Fail on a missing, unknown or out-of-range pin."""
    if not isinstance(pins, dict):
        raise TypeError("plant: pins must be a dict")
    missing = [p for p in PINS if p not in pins]
    unknown = [p for p in pins if p not in PINS]
    if missing or unknown:
        raise ValueError(f"plant: missing pins {missing}, unknown pins {unknown}")
    for name in PINS:
        value = pins[name]
        if isinstance(value, bool) or not isinstance(value, int):
            raise TypeError(f"plant: pin {name} is {value!r}, not an integer")
        if not 0 <= value < 2 ** WIDTHS[name]:
            raise ValueError(f"plant: pin {name} = {value} out of range")


def reset_pins():
    """The controller's pins during reset: mid-code trims, all else low."""
    return {"cal": 0, "steer": 0, "half": 0, "trim1": MID_CODE, "trim2": MID_CODE,
            "trim3": MID_CODE, "preset": 0}


class Plant:
    """The chain of one chip at an input voltage, stepped in time."""

    def __init__(self, chip, vin_volts):
        chip.check()
        if not math.isfinite(vin_volts):
            raise ValueError("plant: input is not finite")
        self.chip = chip
        self.vin_volts = float(vin_volts)
        self.time = 0.0
        self.pins = reset_pins()
        self.x = chip.follower.current(self.vin_volts)
        self.voltages = [0.0] * STAGES
        self.outputs = [0.0] * STAGES
        self.diodes = [0.0] * STAGES
        self.bits = [0] * STAGES
        self.settle()

    # ------------------------------------------------------------------------------
    # Settled state
    # ------------------------------------------------------------------------------

    def settle(self):
        """Put every state at its settled value for the present pins."""
        pins = self.pins
        self.x = 0.0 if pins["cal"] else self.chip.follower.current(self.vin_volts)
        current = self.x
        for n in range(1, STAGES + 1):
            stage = self.chip.stage(n)
            code, half, steer = self._trim(n, pins)
            y_out, bit, voltage = equations.settled(stage, current, code, half, steer)
            if n in PRESET and (pins["preset"] >> PRESET[n]) & 1:
                voltage = 0.0
            lower, upper = equations.node_currents(stage, voltage)
            self.diodes[n - 1] = equations.diode_current(stage, lower, upper)
            y_out = equations.output(stage, self.diodes[n - 1], code, half)
            self.voltages[n - 1] = voltage
            self.outputs[n - 1] = y_out
            self.bits[n - 1] = bit
            current = y_out

    @staticmethod
    def _trim(n, pins):
        if n <= 3:
            code = pins[f"trim{n}"]
            half = (pins["half"] >> (n - 1)) & 1
        else:
            code, half = MID_CODE, 0
        steer = pins["steer"] if n == 1 else 0
        return code, half, steer

    # ------------------------------------------------------------------------------
    # Time step
    # ------------------------------------------------------------------------------

    def step(self, duration_s: float, pins: dict) -> dict:
        """Hold pins for duration_s; return the bits b1 to b8 at the end."""
        check_pins(pins)
        if not (isinstance(duration_s, (int, float)) and math.isfinite(duration_s)
                and duration_s >= 0):
            raise ValueError(f"plant: duration {duration_s!r} is not a time")
        self.pins = dict(pins)
        count = max(1, int(math.ceil(duration_s / SUBSTEP_S))) if duration_s > 0 else 0
        for _ in range(count):
            self.advance(duration_s / count)
        self.time += duration_s
        return {f"b{n}": self.bits[n - 1] for n in range(1, STAGES + 1)}

    def advance(self, step):
        """Move every state on by one short step with the present pins."""
        pins, chip = self.pins, self.chip
        follower = chip.follower
        if pins["cal"]:
            self.x = 0.0
            current = 0.0
        else:
            target = follower.current(self.vin_volts)
            self.x = target + (self.x - target) * math.exp(-step / follower.tau(target))
            current = self.x
        for n in range(1, STAGES + 1):
            stage = chip.stage(n)
            code, half, steer = self._trim(n, pins)
            net = current - equations.reference(stage, steer)
            if n in PRESET and (pins["preset"] >> PRESET[n]) & 1:
                voltage = 0.0
            else:
                voltage = equations.node_step(stage, self.voltages[n - 1], net, step, substeps=1)
            self.voltages[n - 1] = voltage
            lower, upper = equations.node_currents(stage, voltage)
            feed = equations.diode_current(stage, lower, upper)
            self.diodes[n - 1] = equations.mirror_step(stage, self.diodes[n - 1], feed, step)
            self.outputs[n - 1] = equations.output(stage, self.diodes[n - 1], code, half)
            self.bits[n - 1] = equations.comparator(stage, voltage, self.bits[n - 1])
            current = self.outputs[n - 1]
