#!/usr/bin/env python3
# ==============================================================================
# step.py : code settling after a near-half-scale input step
# ==============================================================================
"""Lets the controller calibrate in d_cosim on the calibration circuit from its
operating point, then steps the source of the whole chain behind 10 kOhm
from the centre of code 60 to the centre of code 188 and back, with the
stored trims held static by kit buffers. The code 100 us after each step is
compared with the code at the end of a 600 us hold, which is taken as the
final value."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import board      # noqa: E402
import dc_sweep   # noqa: E402
import measure    # noqa: E402

LOW_CODE   = 60
HIGH_CODE  = 188
EDGE       = 100e-9
RISE_AT    = 200e-6
HOLD       = 600e-6
FALL_AT    = RISE_AT + HOLD
STOP       = FALL_AT + HOLD
READ       = 100e-6
STEP       = 2e-6


def deck(corner, codes, start, end):
    signal = (f"vsignal signal 0 dc {start:.6f} pwl(0 {start:.6f} {RISE_AT:.7e} {start:.6f} "
              f"{RISE_AT + EDGE:.7e} {end:.6f} {FALL_AT:.7e} {end:.6f} "
              f"{FALL_AT + EDGE:.7e} {start:.6f})")
    bits = " ".join(f"v(b{k})" for k in range(1, 9))
    return f"""* step settling with the trims held static
{board.includes(corner)}
{board.board(corner, start, board.trimmed_levels(codes), signal=signal)}
.options gmin=1e-15 klu
.control
save {bits}
tran {STEP} {STOP:.7e}
wrdata step.dat {bits}
.endc
.end
"""


def main():
    corner = board.Corner()
    codes, _ = board.calibrate(corner, from_supply=False)
    low, high = dc_sweep.follower_range(corner)
    start = board.code_centre(low, high, LOW_CODE)
    end = board.code_centre(low, high, HIGH_CODE)
    board.run(corner, "step", deck(corner, codes, start, end), minutes=60)
    columns = measure.read_table(os.path.join(corner.folder, "step.dat"), 8)

    rise = measure.code_at(columns, RISE_AT + EDGE + READ, corner.vdd)
    final_high = measure.code_at(columns, FALL_AT - 1e-6, corner.vdd)
    fall = measure.code_at(columns, FALL_AT + EDGE + READ, corner.vdd)
    final_low = measure.code_at(columns, STOP - 1e-6, corner.vdd)
    error_rise = measure.settle_error(rise, final_high)
    error_fall = measure.settle_error(fall, final_low)
    times = columns[0]
    trace = [measure.bits_to_code(measure.voltages_to_bits([columns[k][i] for k in range(1, 9)],
                                                           corner.vdd))
             for i in range(len(times))]
    settle = {}
    for name, first, last, final in (("rise", RISE_AT, FALL_AT, final_high),
                                     ("fall", FALL_AT, STOP, final_low)):
        window = [i for i in range(len(times)) if first <= times[i] < last]
        settle[name] = measure.settle_time([times[i] for i in window], [trace[i] for i in window],
                                           final, 1.5, first) - first

    for stage in (1, 2, 3):
        print(f"trim{stage}_code = {codes[stage]}")
    print(f"code_final_high = {final_high}")
    print(f"code_final_low = {final_low}")
    print(f"code_after_rise = {rise}")
    print(f"code_after_fall = {fall}")
    print(f"settle_error_rise_lsb = {error_rise}")
    print(f"settle_error_fall_lsb = {error_fall}")
    print(f"settle_error_lsb = {max(error_rise, error_fall)}")
    print(f"settle_time_rise_us = {settle['rise'] * 1e6:.1f}")
    print(f"settle_time_fall_us = {settle['fall'] * 1e6:.1f}")
    board.print_cpu()


if __name__ == "__main__":
    main()
