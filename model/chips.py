# ==============================================================================
# chips.py : nominal chip and chips drawn under mismatch
# ==============================================================================
"""draw(seed, count, corner) gives count chips with fixed-seed stage errors.
Chip 0 of every seed is nominal; the others carry the errors below, each
drawn from a block simulation of the project.

    term                      sigma     source
    sink unit, each of 8      0.40 %    trim_mc, 30 samples at tt: array term 0.14 %
                                        = sigma x sqrt(1/4 + 1/4) / 2
    lower-branch gain         1.4 %     stage_mc, 12 samples at tt: 48 stage gains
    upper-branch copy ratio   6.0 %     stage_mc, the same 48 stage gains
    comparator threshold      10 pA     stage_mc, 12 samples at tt: 11 of 12 within 18.5 pA
    standing units            0.40 %    same unit as the sink (cmd_stage_trim.spice)

Stages 1 to 3 carry the lower-branch error of their fixed mirror part,
which their trims take out; stages 4 to 8 keep theirs. The design notes
(Table 1) give the stage_mc and trim_mc figures."""

import copy
import dataclasses
import json
import os

import numpy

from model import parameters

SIGMA_UNIT      = 0.0040
SIGMA_LOWER     = 0.014
SIGMA_UPPER     = 0.060
SIGMA_THRESHOLD = 10e-12
SIGMA_STANDING  = 0.0040

CORNERS = ("tt", "slow_cold", "fast_hot")


def base(corner="tt"):
    """The corner's nominal chip: the chip file that MODEL_CHIP names (the
    model bench leaves chip.json, fitted at its corner), else the design
    values, which are those of tt at every corner."""
    if corner not in CORNERS:
        raise ValueError(f"chips: unknown corner {corner!r}")
    path = os.environ.get("MODEL_CHIP")
    if path:
        chip = parameters.Chip.load(path)
        chip.name = f"{corner} nominal"
        return chip
    chip = parameters.nominal()
    chip.name = f"{corner} nominal"
    return chip


def perturb(chip, rng, name):
    """A copy of chip with one draw of every mismatch term."""
    drawn = copy.deepcopy(chip)
    drawn.name = name
    stages = []
    for number, stage in enumerate(drawn.stages, 1):
        units = tuple(u * (1 + SIGMA_UNIT * rng.standard_normal()) for u in stage.sink_units)
        lower = 1 + SIGMA_LOWER * rng.standard_normal()
        upper = 1 + SIGMA_UPPER * rng.standard_normal()
        threshold = stage.threshold + SIGMA_THRESHOLD * rng.standard_normal()
        standing_in = stage.standing_in * (1 + SIGMA_STANDING * rng.standard_normal())
        standing_out = stage.standing_out * (1 + SIGMA_STANDING / 2 ** 0.5 * rng.standard_normal())
        stages.append(dataclasses.replace(
            stage, gain_base=stage.gain_base * lower,
            trim_weights=tuple(w * lower for w in stage.trim_weights),
            half_weight=stage.half_weight * lower, upper_ratio=stage.upper_ratio * upper,
            sink_units=units, threshold=threshold, standing_in=standing_in,
            standing_out=standing_out))
    drawn.stages = stages
    return drawn


def draw(seed: int, count: int, corner: str = "tt"):
    """count chips of one seed; chip 0 is nominal."""
    if count < 1:
        raise ValueError("chips: count must be at least 1")
    rng = numpy.random.default_rng(seed)
    nominal = base(corner)
    chips = [nominal]
    for index in range(1, count):
        chips.append(perturb(nominal, rng, f"{corner} seed {seed} chip {index}"))
    return chips


def dump(chips, path):
    with open(path, "w") as handle:
        json.dump([dataclasses.asdict(c) for c in chips], handle, indent=1)
