# ==============================================================================
# search.py : the controller's three searches on its own schedule
# ==============================================================================
"""A cycle model of cmd_ctrl driving the Plant, and the ready edge.

The controller counts clock edges from the release of por_n. Two edges
fill the reset synchroniser, the wait ends at edge WAIT_CYCLES, and each
search then settles 4 cycles and makes six trials of 1 + HOLD_CYCLES + 2
cycles. A trial raises the read stage's preset for its first cycle,
releases it for the hold, and samples the comparator HOLD_CYCLES after
the release through two flops. The stored bit is cleared when the
comparator read high. Three cycles after the last search ready rises."""

from model.parameters import CLOCK_HZ, MID_CODE
from model.plant import Plant

SYNC_CYCLES   = 2
SETTLE_CYCLES = 4
PRESET_CYCLES = 1
READ_CYCLES   = 2
FINISH_CYCLES = 3
TRIALS        = 6
FIRST_BIT     = 0b100000
WAIT_CYCLES   = 37
HOLD_CYCLES   = 4

# Steered units, comparator read and preset line of each search
STEER  = (0b1001_1001, 0b1101_1011, 0b1001_1011)
READS  = (2, 3, 4)
PRESET = (0b001, 0b010, 0b100)

WAIT, SETTLE, TRIAL, FINISH, DONE = range(5)


class Controller:
    """cmd_ctrl at the level of its registers, one call per rising edge."""

    def __init__(self, wait_cycles=WAIT_CYCLES, hold_cycles=HOLD_CYCLES):
        if wait_cycles <= SYNC_CYCLES or hold_cycles < 1:
            raise ValueError("controller: wait or hold too short")
        self.wait_cycles = wait_cycles
        self.trial_cycles = PRESET_CYCLES + hold_cycles + READ_CYCLES
        self.edges = 0
        self.reset_sync = 0
        self.sample_meta = 0
        self.sample = 0
        self.state = WAIT
        self.timer = 0
        self.search = 0
        self.trial_bit = 0
        self.trims = [MID_CODE, MID_CODE, MID_CODE]
        self.half = 0
        self.steer = 0
        self.preset = 0
        self.cal = 0
        self.ready = 0

    def pins(self):
        return {"cal": self.cal, "steer": self.steer, "half": self.half,
                "trim1": self.trims[0], "trim2": self.trims[1], "trim3": self.trims[2],
                "preset": self.preset}

    def edge(self, bits):
        """One rising clock edge; bits are the comparator bits just before it."""
        self.edges += 1
        running = self.reset_sync >> 1 & 1
        self.reset_sync = ((self.reset_sync << 1) | 1) & 0b11
        if not running:
            return
        comparator = bits[f"b{READS[min(self.search, 2)]}"]
        trim_kept = self.trims[self.search]
        if self.sample:
            trim_kept &= ~self.trial_bit & 0x3F
        self.sample, self.sample_meta = self.sample_meta, self.cal & comparator
        self.preset = 0
        if self.state == WAIT:
            if self.timer == self.wait_cycles - SYNC_CYCLES - 1:
                self.state, self.timer, self.search = SETTLE, 0, 0
                self.trial_bit = FIRST_BIT
                self.trims[0] = FIRST_BIT
                self.steer, self.cal = STEER[0], 1
            else:
                self.timer += 1
        elif self.state == SETTLE:
            if self.timer == SETTLE_CYCLES - 1:
                self.state, self.timer = TRIAL, 0
                self.preset = PRESET[self.search]
            else:
                self.timer += 1
        elif self.state == TRIAL:
            if self.timer == self.trial_cycles - 1:
                self.timer = 0
                if self.trial_bit & 1:
                    self.trims[self.search] = trim_kept
                    self.half |= 1 << self.search
                    if self.search == 2:
                        self.state, self.steer, self.cal = FINISH, 0, 0
                    else:
                        self.search += 1
                        self.state, self.trial_bit = SETTLE, FIRST_BIT
                        self.steer = STEER[self.search]
                        self.trims[self.search] = FIRST_BIT
                else:
                    self.preset = PRESET[self.search]
                    self.trims[self.search] = trim_kept | (self.trial_bit >> 1)
                    self.trial_bit >>= 1
            else:
                self.timer += 1
        elif self.state == FINISH:
            if self.timer == FINISH_CYCLES - 1:
                self.state, self.ready = DONE, 1
            else:
                self.timer += 1


def ready_cycle(wait_cycles=WAIT_CYCLES, hold_cycles=HOLD_CYCLES):
    """Clock edge after the release of por_n at which ready rises."""
    controller = Controller(wait_cycles, hold_cycles)
    idle = {f"b{n}": 0 for n in range(1, 9)}
    limit = wait_cycles + 3 * (SETTLE_CYCLES + TRIALS * controller.trial_cycles) + 100
    while not controller.ready:
        if controller.edges > limit:
            raise RuntimeError("controller: ready never rose")
        controller.edge(idle)
    return controller.edges


def timed_search(chip, vin_volts, hold_cycles=HOLD_CYCLES, clock_hz=CLOCK_HZ,
                 wait_cycles=WAIT_CYCLES):
    """The controller's searches on chip, stepping the Plant between edges;
    returns the stored (trim1, trim2, trim3)."""
    plant = Plant(chip, vin_volts)
    controller = Controller(wait_cycles, hold_cycles)
    period = 1.0 / clock_hz
    last = ready_cycle(wait_cycles, hold_cycles)
    while not controller.ready:
        if controller.edges > last:
            raise RuntimeError("controller: ready never rose")
        bits = plant.step(period, controller.pins())
        controller.edge(bits)
    return tuple(controller.trims)


def trace(chip, vin_volts, hold_cycles=HOLD_CYCLES, clock_hz=CLOCK_HZ,
          wait_cycles=WAIT_CYCLES):
    """(edge, pins, bits) of every cycle of a search, for records and tests."""
    plant = Plant(chip, vin_volts)
    controller = Controller(wait_cycles, hold_cycles)
    rows = []
    while not controller.ready:
        pins = controller.pins()
        bits = plant.step(1.0 / clock_hz, pins)
        rows.append((controller.edges + 1, pins, bits))
        controller.edge(bits)
    return rows
