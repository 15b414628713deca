#!/usr/bin/env python3
# ==============================================================================
# stage_mc_post.py : comparator threshold of one mismatch sample
# ==============================================================================
"""Reads ramp.txt that stage_mc.sp wrote in $SIGNOFF_DIR and prints the
threshold of the trimmed stage's comparator against its fold, in each ramp
direction. Prints name = number figures."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage  # noqa: E402

RAMP_END_S = 40e-3    # end of the falling ramp in stage_mc.sp
FLOOR_A    = 28e-12   # output floor given to the fold fit


def output_floor(output):
    """The output current shifted so that its least value is FLOOR_A. The
    standing current leaves an offset of either sign at the fold, and a
    constant shift does not move the minimum that the fit finds. The sign
    is taken from the ramp's ends, where the output is largest."""
    if len(output) < 3:
        raise stage.BenchError("output current holds too few points")
    if output[0] + output[-1] < 0:
        output = [-value for value in output]
    least = min(output)
    if output[0] - least <= 10 * FLOOR_A or output[-1] - least <= 10 * FLOOR_A:
        raise stage.BenchError("output current shows no fold")
    return [value - least + FLOOR_A for value in output]


def thresholds(path, vdd):
    """Threshold against the fold in each direction, and the fold's offset
    from R/2, all in amperes."""
    times, inputs, node, bit, output = stage.parse_table(path, 4)
    keep = [i for i, t in enumerate(times) if t <= RAMP_END_S]
    if len(keep) < 10:
        raise stage.BenchError(f"{path}: ramp holds too few points")
    inputs = [inputs[i] for i in keep]
    output = output_floor([output[i] for i in keep])
    rising, falling = stage.ramp_segments([times[i] for i in keep], inputs)
    found = {}
    for direction, span in (("up", rising), ("down", falling)):
        found[direction] = stage.fold_and_threshold(
            [inputs[i] for i in span], [node[keep[i]] for i in span],
            [bit[keep[i]] for i in span], [output[i] for i in span], vdd)
    return found


def main():
    directory = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = thresholds(os.path.join(directory, "ramp.txt"), vdd)
    up = (found["up"]["threshold"] - found["up"]["fold"]) * 1e12
    down = (found["down"]["threshold"] - found["down"]["fold"]) * 1e12
    fold = 0.5 * (found["up"]["fold"] + found["down"]["fold"])
    print(f"threshold_pa = {max(abs(up), abs(down)):.6g}")
    print(f"threshold_up_pa = {up:.6g}")
    print(f"threshold_down_pa = {down:.6g}")
    print(f"fold_offset_pa = {(fold - stage.HALF_RANGE_A) * 1e12:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (stage.BenchError, KeyError, OSError, ValueError) as error:
        print(f"stage_mc post failed: {error}", file=sys.stderr)
        sys.exit(1)
