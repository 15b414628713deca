#!/usr/bin/env python3
# ==============================================================================
# decision_noise.py : noise frozen into the trims by each search
# ==============================================================================
"""Sets each search's state as the controller does (cal asserted, its units
steered, the half-LSB legs of the stages already searched on) and runs .noise
at the node that the search reads, the summing node of the next stage. A
current probe on that node is the noise input, so the input-referred spectrum
is the Norton noise current that the decision sees, from every device of the
chain before it and the node's own sink and bypass pair.

A trial integrates the node over its 122 us hold, so noise from the lower
band edge to 1 / (2 x 122 us) is frozen into the stored trim. The lower edge
is the specification's 0.5 Hz; the part from 0.01 Hz to 0.5 Hz is printed
apart. Trims sit at mid-code, since the trims move the stage gains by at most
8 % and the Norton current does not depend on the side of the fold. The
chain runs to stage 4 and a load, every node that the searches read. Each
search runs in a deck of its own, seeded with its operating point solved by
KLU (board.seeded_noise)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import board      # noqa: E402
import measure    # noqa: E402

HOLD_S      = 4 / board.CLOCK_HZ
BAND_HZ     = (0.5, 1 / (2 * HOLD_S))
DRIFT_HZ    = (0.01, 0.5)
PER_DECADE  = 20
READ_NODES  = {1: "y1_in", 2: "y2", 3: "y3"}
KEY_NODES   = {"x_in": "x_in", "y1_in": "y1_in", "y2": "y2", "y3": "y3", "nsink": "nsink"}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def search_levels(stage):
    """Control levels during the last trial of one search."""
    levels = board.reset_levels()
    levels["cal"] = 1
    for unit in board.STAGE_STEER[stage]:
        levels[f"steer{unit}"] = 1
    for earlier in range(1, stage):
        levels[f"half{earlier}"] = 1
    return levels


def circuit(corner, chain):
    """The calibration chain with a current probe on every read node."""
    probes = [f"iprobe{stage} 0 {node} dc 0 ac 1" for stage, node in READ_NODES.items()]
    return f"""{board.includes(corner)}
{board.board(corner, 0.8, search_levels(1), core=chain)}
* current probes on the nodes that the searches read
{chr(10).join(probes)}
.options gmin=1e-15"""


def setting(corner, stage):
    """Control lines that set the state of one search."""
    return "\n".join(board.set_pin(corner, pin, value) for pin, value in search_levels(stage).items())


def analysis(stage):
    """.noise at the node that one search reads, its spectrum to a file."""
    return "\n".join([f"noise v({READ_NODES[stage]}) iprobe{stage} dec {PER_DECADE}"
                      f" {DRIFT_HZ[0]} {2 * BAND_HZ[1]:.1f}",
                      "setplot noise1",
                      f"wrdata decision{stage}.dat inoise_spectrum"])


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    corner = board.Corner()
    states = {f"search{stage}": setting(corner, stage) for stage in READ_NODES}
    analyses = {f"search{stage}": analysis(stage) for stage in READ_NODES}
    chain = board.calibration_chain()
    board.seeded_noise(corner, "decision", circuit(corner, chain), chain, states, analyses, KEY_NODES)
    for stage in READ_NODES:
        frequency, density = measure.read_table(os.path.join(corner.folder,
                                                             f"decision{stage}.dat"), 1)
        current = measure.band_rms(frequency, density, *BAND_HZ)
        drift = measure.band_rms(frequency, density, *DRIFT_HZ)
        print(f"search{stage}_noise_pa = {current * 1e12:.2f}")
        print(f"search{stage}_drift_pa = {drift * 1e12:.2f}")
        print(f"search{stage}_noise_pct = {100 * current / (board.R / 2):.4f}")
    board.print_cpu()


if __name__ == "__main__":
    main()
