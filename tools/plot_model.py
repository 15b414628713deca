#!/usr/bin/env python3
# ==============================================================================
# plot_model.py : pictures of the model records
# ==============================================================================
"""Draws the three model records of a folder as small PNG files.

    python3 tools/plot_model.py build/model doc"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

SIZE = (5.0, 3.2)
DPI  = 80


def rows(folder, name):
    path = os.path.join(folder, f"{name}.csv")
    if not os.path.exists(path):
        sys.exit(f"plot_model: {path} is missing")
    with open(path) as handle:
        found = list(csv.DictReader(handle))
    if not found:
        sys.exit(f"plot_model: {path} holds no rows")
    return found


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plot.close(figure)
    print(f"plot_model: wrote {path}")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_model.py RECORDS_FOLDER PICTURE_FOLDER")
    records, pictures = sys.argv[1:]

    # linearity
    table = rows(records, "linearity")
    figure, axes = plot.subplots(figsize=SIZE)
    axes.hist([float(r["dnl_abs_max_lsb"]) for r in table], bins=30, label="|DNL| max")
    axes.hist([float(r["inl_abs_max_lsb"]) for r in table], bins=30, alpha=0.6, label="|INL| max")
    axes.set_xlabel("LSB")
    axes.set_ylabel("chips")
    axes.set_title(f"Model linearity under mismatch, {len(table)} chips")
    axes.legend()
    save(figure, pictures, "model_linearity.png")

    # frequency
    table = rows(records, "frequency")
    figure, axes = plot.subplots(figsize=SIZE)
    axes.semilogx([float(r["frequency_hz"]) for r in table], [float(r["sndr_db"]) for r in table], "o-")
    axes.set_xlabel("sine frequency (Hz)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("Model SNDR against frequency")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, pictures, "model_frequency.png")

    # calibration
    table = rows(records, "calibration")
    figure, axes = plot.subplots(figsize=SIZE)
    axes.hist([[float(r["stage1_gain_error_low_pct"]) for r in table],
               [float(r["stage1_gain_error_high_pct"]) for r in table]],
              bins=30, label=["below R/2", "above R/2"])
    axes.axvspan(-0.4, 0.4, color="green", alpha=0.1, label="limit")
    axes.legend()
    axes.set_xlabel("residual stage-one gain error (%)")
    axes.set_ylabel("chips")
    axes.set_title(f"Model calibration under mismatch, {len(table)} chips")
    save(figure, pictures, "model_calibration.png")


if __name__ == "__main__":
    main()
