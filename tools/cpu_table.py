#!/usr/bin/env python3
# ==============================================================================
# cpu_table.py : CPU minutes of each bench from a sign-off run
# ==============================================================================
"""Reads the cpu_minutes figure that each command bench prints at its end,
from every run folder of a sign-off run, and writes a Markdown table of CPU
minutes by bench and corner. Mismatch samples are added up, with their
count, and a run at a fixed temperature and supply counts under its
corner. A bench that printed no figure (a plain deck) shows a dash.

    python3 tools/cpu_table.py build/signoff/cmd_adc
"""

import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def collect(run):
    """{bench: {corner: (minutes, runs)}} from run/spec/BENCH/FOLDER/command.log."""
    found = {}
    folders = sorted(glob.glob(os.path.join(run, "spec", "*", "*")))
    if not folders:
        raise ValueError(f"{run} holds no bench run folders")
    for folder in folders:
        if not os.path.isdir(folder):
            continue
        bench = os.path.basename(os.path.dirname(folder))
        corner = re.sub(r"(_sample_\d+|_temp_.*)$", "", os.path.basename(folder))
        path = os.path.join(folder, "command.log")
        minutes = None
        if os.path.exists(path):
            with open(path) as handle:
                minutes = measure.read_figures(handle.read()).get("cpu_minutes")
        spent, runs = found.setdefault(bench, {}).get(corner, (0.0, 0))
        if minutes is None or spent is None:
            found[bench][corner] = (None, runs + 1)
        else:
            found[bench][corner] = (spent + minutes, runs + 1)
    return found


def table(found):
    lines = ["| bench | " + " | ".join(CORNERS) + " |",
             "|---" * (len(CORNERS) + 1) + "|"]
    total = 0.0
    for bench in sorted(found):
        cells = []
        for corner in CORNERS:
            if corner not in found[bench]:
                cells.append("")
                continue
            minutes, runs = found[bench][corner]
            if minutes is None:
                cells.append("-")
                continue
            total += minutes
            cells.append(f"{minutes:.1f}" + (f" ({runs} runs)" if runs > 1 else ""))
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    lines.append(f"| total printed | {total:.1f} | | |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    print(table(collect(sys.argv[1])))


if __name__ == "__main__":
    main()
