#!/usr/bin/env python3
# ==============================================================================
# power.py : total supply power after calibration, clock running
# ==============================================================================
"""Lets the controller calibrate in d_cosim on the calibration circuit from its
operating point, then averages the supply current of the whole chain over
whole clock periods at the centre of code 128, with the stored trims held
static by kit buffers. d_cosim draws nothing for the logic, so the
synthesised controller and translator are simulated in kit cells through a
whole calibration ending at the same trims, and their supply power after
ready, with the clock running, is added."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import board        # noqa: E402
import dc_sweep     # noqa: E402
import logic_power  # noqa: E402
import measure      # noqa: E402

MID_CODE = 128
SETTLED  = 300e-6
PERIODS  = 6
STEP     = 2e-6


def deck(corner, codes, vin, stop):
    return f"""* power after calibration, trims held static
{board.includes(corner)}
{board.board(corner, vin, board.trimmed_levels(codes))}
.options gmin=1e-15 klu
.control
save vsupply#branch vlogic#branch
tran {STEP} {stop:.7e}
wrdata power.dat vsupply#branch vlogic#branch
.endc
.end
"""


def main():
    corner = board.Corner()
    found, _ = board.calibrate(corner, from_supply=False)
    codes = tuple(found[s] for s in (1, 2, 3))
    low, high = dc_sweep.follower_range(corner)
    period = 1 / board.CLOCK_HZ
    stop = SETTLED + (PERIODS + 0.5) * period
    board.run(corner, "power", deck(corner, found, board.code_centre(low, high, MID_CODE), stop))
    times, supply, logic = measure.read_table(os.path.join(corner.folder, "power.dat"), 2)
    drawn = [-(a + b) for a, b in zip(supply, logic)]
    analog = measure.average_power(times, drawn, corner.vdd, period, SETTLED, stop)
    gates = logic_power.logic_power_uw(os.environ, codes)

    for stage in (1, 2, 3):
        print(f"trim{stage}_code = {codes[stage - 1]}")
    print(f"analog_uw = {analog * 1e6:.4f}")
    print(f"logic_uw = {gates:.4f}")
    print(f"total_uw = {analog * 1e6 + gates:.4f}")
    board.print_cpu()


if __name__ == "__main__":
    main()
