#!/usr/bin/env python3
# ==============================================================================
# crossing_table.py : figures and rows of the crossing-corner runs
# ==============================================================================
"""Collect the figures that make crossings left under build/crossings and
write them as one table, a bench figure a line and a corner a column,
followed by the verdict of every row of the configuration.

Usage: crossing_table.py CONFIG FOLDER OUTPUT

Each run lives in FOLDER/BENCH/CORNER, with the bench's printout in
spec/BENCH/CORNER/command.log, and its exit status and signoff's output in
FOLDER/BENCH/CORNER.status and FOLDER/BENCH/CORNER.log. A run whose only
fault is a missed row keeps its figures. A run that
failed or never ran shows as such in every one of its cells, and any such
run makes the script exit non-zero after writing the table."""

import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


# signoff sim also exits with 1 when a row is missed
FAILURE_MARKERS = ("exited with", "not measured", "SIGNOFF ERROR", "Traceback")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def only_missed(path):
    """Whether a non-zero exit of signoff sim came from missed rows alone."""
    if not path.exists():
        return False
    text = path.read_text()
    if any(marker in text for marker in FAILURE_MARKERS):
        return False
    return "missed on the schematic" in text


def run_figures(folder, bench, corner):
    """Figures of one run, or the reason it has none."""
    run = folder / bench / corner
    status = folder / bench / f"{corner}.status"
    if not status.exists():
        return None, "not run"
    if status.read_text().strip() != "0" and not only_missed(folder / bench / f"{corner}.log"):
        return None, "failed"
    log = run / "spec" / bench / corner / "command.log"
    if not log.exists():
        return None, "no log"
    try:
        found = measure.read_figures(log.read_text())
    except ValueError:
        return None, "bad figure"
    if not found:
        return None, "no figures"
    return found, None


def judge(row, value):
    """Row verdict for one figure value."""
    if value is None or not math.isfinite(value):
        return "no figure"
    if "min" in row and value < row["min"]:
        return "MISSED"
    if "max" in row and value > row["max"]:
        return "MISSED"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(config, folder):
    """Markdown text of the figures and the rows, and whether every run passed."""
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    runs, whole = {}, True
    for bench in benches:
        for corner in corners:
            runs[bench, corner] = run_figures(folder, bench, corner)
            whole = whole and runs[bench, corner][1] is None

    lines = ["# Crossing corners, schematic", "",
             "| Figure | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for bench in benches:
        names = []
        for corner in corners:
            found = runs[bench, corner][0] or {}
            names += [name for name in found if name not in names]
        if not names:
            lines.append(f"| {bench} | " + " | ".join(runs[bench, c][1] for c in corners) + " |")
        for name in names:
            cells = []
            for corner in corners:
                found, reason = runs[bench, corner]
                cells.append(reason or (f"{found[name]:.4g}" if name in found else "absent"))
            lines.append(f"| {bench}.{name} | " + " | ".join(cells) + " |")

    lines += ["", "| Row | Limit | " + " | ".join(corners) + " |",
              "|---|---|" + "---|" * len(corners)]
    for row in config.get("spec", []):
        bench, name = row["figure"].split(".", 1)
        cells = []
        for corner in corners:
            found, reason = runs.get((bench, corner), (None, "no bench"))
            cells.append(reason or judge(row, found.get(name)))
        lines.append(f"| {row['name']} | {limit_text(row)} {row.get('unit', '')} | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", whole


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: crossing_table.py CONFIG FOLDER OUTPUT")
    config_path, folder, output = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    if not config.get("corner") or not config.get("bench"):
        sys.exit(f"{config_path}: no corners or no benches")
    text, whole = table(config, folder)
    output.write_text(text)
    print(text, end="")
    if not whole:
        sys.exit("crossings: some runs failed or did not run")


if __name__ == "__main__":
    main()
