# ==============================================================================
# parameters.py : chip parameters and their nominal values
# ==============================================================================
"""Parameters of one chip: the follower and eight stages. Nominal values
are design values of the cells at tt. The model bench replaces them with
figures fitted from its own block simulations (fit.py)."""

import dataclasses
import json
import math

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

R          = 100e-9          # full-scale input current
UNIT       = R / 16          # one sink unit
STAGES     = 8
TRIMMED    = (1, 2, 3)
CLOCK_HZ   = 32768
TRIM_BITS  = 6
MID_CODE   = 32

# Output mirror of cmd_stage_trim, in units of 1/3 against 25 in the diode:
# 46 fixed units, trim bit k adds 2^(k-3) units, the half leg 1/16 unit
DIODE_UNITS = 25
FIXED_UNITS = 46


def leg_gain(units):
    return units / DIODE_UNITS


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Stage:
    """One stage. Currents in A, voltages in V, capacitances in F."""
    gain_base:       float                    # mirror gain, trim legs off
    trim_weights:    tuple = ()               # gain of each trim leg t0..t5
    half_weight:     float = 0.0              # gain of the half-LSB leg
    upper_ratio:     float = 1.0              # upper-branch copy against the lower branch, at R
    upper_log_slope: float = 0.0              # relative change of that copy per e-fold of current
    sink_units:      tuple = (UNIT,) * 8      # the eight R/16 units of the R/2 sink
    standing_in:     float = UNIT             # standing current into the diode
    standing_out:    float = 2 * UNIT         # its doubled copy taken off the output
    threshold:       float = 0.0              # comparator threshold against the fold
    leakage:         float = 0.0              # off-branch leakage into the output
    gain_slope:      float = 0.0              # relative gain per volt of output
    node_c:          float = 65e-15           # summing node capacitance
    node_g:          float = 0.76e-9          # summing node conductance at the trip point
    node_v0:         float = 18e-3            # exponential slope of the bypass pair
    mirror_c:        float = 2e-12            # diode node capacitance
    mirror_v:        float = 36e-3            # n UT of the diode
    switch_v:        float = 15e-3            # comparator switching swing

    def gain(self, code=MID_CODE, half=0):
        """Lower-branch mirror gain at a trim code and half-leg state."""
        total = self.gain_base + (self.half_weight if half else 0.0)
        for bit, weight in enumerate(self.trim_weights):
            if (code >> bit) & 1:
                total += weight
        return total

    @property
    def quiescent(self):
        """Current of each bypass device at the trip point."""
        return self.node_g * self.node_v0 / 2


@dataclasses.dataclass
class Follower:
    """Input follower: x against vin as a table, and its loop."""
    vin:      tuple = (0.4, 1.2)     # table inputs, V
    x:        tuple = (0.0, R)       # table currents, A
    clamp:    float = 1.05 * R       # upper clamp of x
    tau_at_r: float = 1e-6           # loop time constant at x = R
    floor:    float = R / 64         # current below which the loop stops speeding down
    noise_v:  float = 0.24e-3        # input-referred noise, rms over the band

    def current(self, vin):
        """Static x at an input voltage, clamped to 0 and the clamp."""
        points = list(zip(self.vin, self.x))
        if vin <= points[0][0]:
            slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
            value = points[0][1] + slope * (vin - points[0][0])
        elif vin >= points[-1][0]:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
            value = points[-1][1] + slope * (vin - points[-1][0])
        else:
            low = 0
            high = len(points) - 1
            while high - low > 1:
                middle = (low + high) // 2
                if points[middle][0] <= vin:
                    low = middle
                else:
                    high = middle
            (v0, x0), (v1, x1) = points[low], points[high]
            value = x0 + (x1 - x0) * (vin - v0) / (v1 - v0)
        return min(max(value, 0.0), self.clamp)

    def tau(self, x):
        """Loop time constant, falling as its current rises."""
        return self.tau_at_r * R / max(x, self.floor)


@dataclasses.dataclass
class Chip:
    """One chip: its follower and stages 1 to 8 (index 0 is stage 1)."""
    follower: Follower
    stages:   list
    name:     str = "nominal"

    def stage(self, number):
        return self.stages[number - 1]

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_dict(cls, data):
        follower = Follower(**{k: tuple(v) if isinstance(v, list) else v
                               for k, v in data["follower"].items()})
        stages = [Stage(**{k: tuple(v) if isinstance(v, list) else v for k, v in s.items()})
                  for s in data["stages"]]
        if len(stages) != STAGES:
            raise ValueError(f"chip: {len(stages)} stages, not {STAGES}")
        chip = cls(follower, stages, data.get("name", "nominal"))
        chip.check()
        return chip

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls.from_dict(json.load(handle))

    def check(self):
        """Fail on a value that no chip can hold."""
        for number, stage in enumerate(self.stages, 1):
            for field in dataclasses.fields(stage):
                value = getattr(stage, field.name)
                values = value if isinstance(value, tuple) else (value,)
                if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                    raise ValueError(f"chip: stage {number} {field.name} is not finite")
            if stage.gain_base <= 0 or stage.node_c <= 0 or stage.node_g <= 0:
                raise ValueError(f"chip: stage {number} has a non-positive gain, C or g")
            if len(stage.sink_units) != 8:
                raise ValueError(f"chip: stage {number} has {len(stage.sink_units)} sink units")
        if len(self.follower.vin) != len(self.follower.x) or len(self.follower.vin) < 2:
            raise ValueError("chip: follower table is malformed")
        if any(b <= a for a, b in zip(self.follower.vin, self.follower.vin[1:])):
            raise ValueError("chip: follower table inputs do not rise")


# ------------------------------------------------------------------------------
# Nominal chip
# ------------------------------------------------------------------------------

# Summing node capacitance: summing_node_c of the extracted cmd_stage_trim
# (64.4 fF at tt, README Table 1). The y1 net is about 147 fF extracted
# (README, step settling), because it carries stage 1's drawn output, and
# the y2 and y3 nets carry the drawn outputs of stages 2 and 3 alike.
NODE_C = (65e-15, 147e-15, 147e-15, 147e-15, 65e-15, 65e-15, 65e-15, 65e-15)


def nominal_stage(number):
    """Design values of stage number at tt, with no mismatch."""
    if number in TRIMMED:
        weights = tuple(leg_gain(2 ** (bit - 3)) for bit in range(TRIM_BITS))
        return Stage(gain_base=leg_gain(FIXED_UNITS), trim_weights=weights,
                     half_weight=leg_gain(1 / 16), node_c=NODE_C[number - 1])
    # Stages 4 to 8 carry no standing current, and their diode node holds
    # 225 um2 of diode and output gates, about 1.3 pF at 2/3 of Cox
    return Stage(gain_base=2.0, standing_in=0.0, standing_out=0.0, node_c=NODE_C[number - 1],
                 mirror_c=1.3e-12)


def nominal():
    """The nominal chip, an ideal line from 0.4 V to 1.2 V."""
    return Chip(Follower(), [nominal_stage(n) for n in range(1, STAGES + 1)], "nominal")
