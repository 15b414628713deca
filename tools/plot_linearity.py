#!/usr/bin/env python3
# ==============================================================================
# plot_linearity.py : DNL and INL plot from a sign-off run
# ==============================================================================
"""Plots DNL and end-point INL at each corner from the dnl.csv that
benches/dc_sweep.py leaves in its run folders.

    python3 tools/plot_linearity.py build/signoff/cmd_adc doc/linearity.png "LABEL"
"""

import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
LIMIT   = 0.9


def read_dnl(path):
    """DNL of codes 1 .. 254 from one dnl.csv."""
    codes, values = [], []
    with open(path) as handle:
        for row in csv.DictReader(handle):
            codes.append(int(row["code"]))
            values.append(float(row["dnl_lsb"]))
    if codes != list(range(1, 255)):
        raise ValueError(f"{path}: expected codes 1 to 254 in order")
    return values


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    run, target, label = sys.argv[1:]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    for corner in CORNERS:
        path = os.path.join(run, "spec", "dc_sweep", corner, "dnl.csv")
        try:
            errors = read_dnl(path)
        except (OSError, ValueError, KeyError) as error:
            sys.exit(f"plot_linearity: {error}")
        inl = measure.inl_from_dnl(errors)
        top.step(range(1, 255), errors, where="mid", linewidth=0.7, label=corner)
        bottom.plot(range(1, 256), inl, linewidth=0.7, label=corner)
    for limit in (-LIMIT, LIMIT):
        top.axhline(limit, color="grey", linestyle="--", linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 255)
    top.legend(fontsize=7, ncol=3, loc="lower right")
    top.set_title(f"DNL and end-point INL after calibration, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
