#!/usr/bin/env python3
# ==============================================================================
# overload.py : codes, power and recovery beyond the range
# ==============================================================================
"""Holds the trims at mid-code with the half-LSB legs on and finds the range
ends from the follower's own DC sweep. One transient of the whole chain then
starts from its operating point at mid-range, holds the input 0.2 V below the
bottom, steps back to the centre of a low code, and holds the input 0.2 V
above the top (or at the supply). It prints the code and the supply power
at the end of each overload hold, and the time from the step back into the
range until the code stays within 1 LSB of its final value.

The operating point is taken at mid-range on purpose. Solved directly with
the input below the range, the whole chain can land on a false solution
with the bias masters below ground."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import board      # noqa: E402
import dc_sweep   # noqa: E402
import measure    # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

BEYOND_V      = 0.2
START_CODE    = 128
RECOVER_CODE  = 8
EDGE          = 100e-9
BELOW_AT      = 100e-6
HOLD          = 300e-6
RECOVER_AT    = BELOW_AT + HOLD
RECOVER_HOLD  = 400e-6
ABOVE_AT      = RECOVER_AT + RECOVER_HOLD
STOP          = ABOVE_AT + HOLD
POWER_WINDOW  = 100e-6
STEP          = 2e-6
MAX_STEP      = 5e-6
RECOVER_LSB   = 1


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, codes, start, below, recover, above):
    corners = [(0.0, start), (BELOW_AT, start), (BELOW_AT + EDGE, below),
               (RECOVER_AT, below), (RECOVER_AT + EDGE, recover),
               (ABOVE_AT, recover), (ABOVE_AT + EDGE, above)]
    points = " ".join(f"{t:.7e} {v:.6f}" for t, v in corners)
    signal = f"vsignal signal 0 dc {start:.6f} pwl({points})"
    bits = " ".join(f"v(b{k})" for k in range(1, 9))
    windows = {"below": RECOVER_AT, "above": STOP}
    measures = "\n".join(
        f"meas tran {name}_supply_a avg i(vsupply) from={end - POWER_WINDOW:.7e} to={end:.7e}\n"
        f"meas tran {name}_x_a avg i(vx) from={end - POWER_WINDOW:.7e} to={end:.7e}\n"
        f'echo "{name}_supply_a = $&{name}_supply_a"\n'
        f'echo "{name}_x_a = $&{name}_x_a"'
        for name, end in windows.items())
    return f"""* overload and underload recovery with the trims held static
{board.includes(corner)}
{board.board(corner, start, board.trimmed_levels(codes), signal=signal)}
.options gmin=1e-15 klu
.control
save {bits} i(vsupply) i(vx)
tran {STEP} {STOP:.7e} 0 {MAX_STEP}
{measures}
wrdata overload.dat {bits}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = board.Corner()
    low, high = dc_sweep.follower_range(corner)
    codes = {1: 32, 2: 32, 3: 32}
    start = board.code_centre(low, high, START_CODE)
    recover = board.code_centre(low, high, RECOVER_CODE)
    below, above = low - BEYOND_V, min(high + BEYOND_V, corner.vdd)
    log = board.run(corner, "overload", deck(corner, codes, start, below, recover, above))
    found = board.figures(log, ["below_supply_a", "above_supply_a", "below_x_a", "above_x_a"])
    columns = measure.read_table(os.path.join(corner.folder, "overload.dat"), 8)

    code_below = measure.code_at(columns, RECOVER_AT - 1e-6, corner.vdd)
    code_final = measure.code_at(columns, ABOVE_AT - 1e-6, corner.vdd)
    code_above = measure.code_at(columns, STOP - 1e-6, corner.vdd)
    times = columns[0]
    window = [i for i in range(len(times)) if RECOVER_AT <= times[i] < ABOVE_AT]
    trace = [measure.bits_to_code(measure.voltages_to_bits(
        [columns[k][i] for k in range(1, 9)], corner.vdd)) for i in window]
    recovery = measure.settle_time([times[i] for i in window], trace, code_final,
                                   RECOVER_LSB, RECOVER_AT) - RECOVER_AT

    print(f"input_below_v = {below:.4f}")
    print(f"input_above_v = {above:.4f}")
    print(f"code_below = {code_below}")
    print(f"code_above = {code_above}")
    print(f"recovery_code = {code_final}")
    print(f"recovery_us = {recovery * 1e6:.1f}")
    print(f"x_above_over_r = {found['above_x_a'] / board.R:.4f}")
    print(f"power_below_uw = {-found['below_supply_a'] * corner.vdd * 1e6:.3f}")
    print(f"power_above_uw = {-found['above_supply_a'] * corner.vdd * 1e6:.3f}")
    print(f"code_errors = {abs(code_below - 0) + abs(code_above - 255)}")
    board.print_cpu()


if __name__ == "__main__":
    main()
