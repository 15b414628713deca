#!/usr/bin/env python3
# ==============================================================================
# noise.py : input-referred noise, 0.5 Hz to 500 Hz
# ==============================================================================
"""Holds the trims at mid-code with the half-LSB legs on (a whole-chain
operating point costs tens of seconds, so no search runs here; the trims
move the stage gains by at most 8 %), then runs .noise at three code
centres with the stage-one output current as the output: the y1 ammeter
drives a bench transresistance, so the follower, the degeneration, stage one
and its sink all count. The chain runs to stage one only, loaded by a last
stage, because nothing after the ammeter reaches the output. The
input-referred spectrum is integrated over the band here. Each code centre
runs in a deck of its own, seeded with its operating point solved by KLU
(board.seeded_noise)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import board      # noqa: E402
import dc_sweep   # noqa: E402
import measure    # noqa: E402

CODES       = (64, 100, 192)
BAND_HZ     = (0.5, 500.0)
PER_DECADE  = 20
SENSE_OHM   = 1e6
KEY_NODES   = {"x_in": "x_in", "gate": "xinput.gate", "y1_in": "y1_in", "nsink": "nsink"}


def circuit(corner, codes, vin, chain):
    """The front chain to stage one with its noise sense and options."""
    return f"""{board.includes(corner)}
{board.board(corner, vin, board.trimmed_levels(codes), core=chain)}
* stage-one output current to a voltage, for .noise
hsense sense 0 vy1 {SENSE_OHM}
* The kit's poly body is behavioural and silent in .noise (only its heads
* make noise), so its thermal noise is injected from a plain resistor of the
* same body value, shorted by an ammeter and copied into the follower node.
.param body_ohms = {{sw_sky130_fd_pr__res_xhigh_po_rs * (1080 - 0.0592) / (0.35 - 0.056 + 2 * sw_polycd - 0.0672 * 0.34)}}
rbody_noise body_noise 0 {{body_ohms}}
vbody_meter body_noise 0 0
fbody_noise 0 xinput.follow vbody_meter 1
.options gmin=1e-15"""


def analysis(index):
    """.noise at one code centre, its input-referred spectrum to a file."""
    return "\n".join([f"noise v(sense) vsignal dec {PER_DECADE} {BAND_HZ[0]} {BAND_HZ[1]}",
                      "setplot noise1",
                      f"wrdata noise{index}.dat inoise_spectrum"])


def integrate(path):
    frequency, density = measure.read_table(path, 1)
    return measure.band_rms(frequency, density, *BAND_HZ)


def main():
    corner = board.Corner()
    low, high = dc_sweep.follower_range(corner)
    codes = {1: 32, 2: 32, 3: 32}
    inputs = [board.code_centre(low, high, code) for code in CODES]
    states = {f"code{code}": f"alter vsignal dc = {vin:.6f}" for code, vin in zip(CODES, inputs)}
    analyses = {f"code{code}": analysis(index) for index, code in enumerate(CODES)}
    chain = board.front_chain(1)
    board.seeded_noise(corner, "noise", circuit(corner, codes, inputs[0], chain), chain,
                       states, analyses, KEY_NODES)
    results = []
    for index, code in enumerate(CODES):
        rms = integrate(os.path.join(corner.folder, f"noise{index}.dat"))
        results.append(rms)
        print(f"input_noise_code{code}_mv = {rms * 1e3:.4f}")
    print(f"lsb_mv = {(high - low) / 256 * 1e3:.4f}")
    print(f"input_noise_mv = {max(results) * 1e3:.4f}")
    board.print_cpu()


if __name__ == "__main__":
    main()
