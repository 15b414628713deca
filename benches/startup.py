#!/usr/bin/env python3
# ==============================================================================
# startup.py : bias bank and input follower start-up
# ==============================================================================
"""Ramps the supply from 0 to its corner value in 10 us with the input at mid
range and the controller's reset levels on the control pins, and reports
when the bias lines and the x-line current have settled, counted from the
supply crossing 1.6 V."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import board      # noqa: E402
import measure    # noqa: E402

RAMP      = 10e-6
STOP      = 2.0e-3
CROSSING  = 1.6
BIAS_MV   = 2.0
X_LSB     = 0.5
BIAS_NETS = ("nsink", "vbn", "vbp", "vmid", "pcas", "pcomp", "ninv", "pinv")


def deck(corner):
    text = board.board(corner, 0.8, board.reset_levels())
    ramp = f"pwl(0 0 {RAMP} {corner.vdd})"
    text = text.replace(f"vsupply vdd  0 {corner.vdd}", f"vsupply vdd  0 {ramp}")
    text = text.replace(f"vlogic  vddl 0 {corner.vdd}", f"vlogic  vddl 0 {ramp}")
    probes = " ".join(f"v(xcore.{net})" for net in BIAS_NETS)
    return f"""* start-up
{board.includes(corner)}
{text}
.options gmin=1e-15 klu
.control
tran 2u {STOP} uic
wrdata startup.dat v(vdd) i(vx) {probes}
.endc
.end
"""


def main():
    corner = board.Corner()
    if corner.vdd <= CROSSING:
        sys.exit("startup: the corner's supply does not reach the crossing level")
    # match the 60 minutes of signoff/cmd_adc.toml, since board's default 30
    # stopped fast_hot in loaded CI runs
    board.run(corner, "startup", deck(corner), minutes=60)
    columns = measure.read_table(os.path.join(corner.folder, "startup.dat"), 2 + len(BIAS_NETS))
    times, supply, x = columns[0], columns[1], columns[2]
    crossing = measure.crossing_time(times, supply, CROSSING)
    lsb = board.R / 256

    settled = {"x": measure.settle_time(times, x, x[-1], X_LSB * lsb, crossing)}
    for index, net in enumerate(BIAS_NETS):
        wave = columns[3 + index]
        settled[net] = measure.settle_time(times, wave, wave[-1], BIAS_MV * 1e-3, crossing)
    slowest = max(settled, key=settled.get)

    for name, when in settled.items():
        print(f"settle_{name}_us = {(when - crossing) * 1e6:.2f}")
    print(f"slowest: {slowest}")
    print(f"settle_us = {(settled[slowest] - crossing) * 1e6:.2f}")
    board.print_cpu()


if __name__ == "__main__":
    main()
