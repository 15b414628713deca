# ==============================================================================
# records.py : linearity, SNDR and calibration records of the model
# ==============================================================================
"""Records too long for CI, each written to a folder as CSV with a summary.

    python3 -m model.records linearity   FOLDER [--chips 200]
    python3 -m model.records frequency   FOLDER
    python3 -m model.records calibration FOLDER [--chips 200]

Every chip comes from chips.draw with seed 1, so chip k is the same chip in
each record. MODEL_CHIP names a fitted chip (the model bench's chip.json)
to draw around instead of the design values."""

import argparse
import os
import sys

import numpy

from model import chain, chips, search
from model import stage as equations

SEED        = 1
VIN_SEARCH  = 0.8
FREQUENCIES = (1, 2, 5, 10, 20, 31, 50, 100, 200, 500)
PROGRESS    = 20

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------


def linearity(folder, count):
    """DNL, INL and missing codes of every chip after its own search."""
    rows = []
    for index, chip in enumerate(chips.draw(SEED, count)):
        trims = search.timed_search(chip, VIN_SEARCH)
        # Sweep from x = 0 to R, so a code that the chip cannot reach at
        # x = 0 reads as missing instead of as a level below the range
        levels = chain.static_levels(chip, trims, *chain.range_ends(chip), points_per_lsb=16)
        dnl = chain.dnl(levels)
        inl = chain.inl(levels)
        missing = int(numpy.sum(dnl <= -1))
        rows.append((index, *trims, float(numpy.max(numpy.abs(dnl))), int(numpy.argmax(numpy.abs(dnl))) + 1,
                     float(numpy.max(numpy.abs(inl))), missing))
        if (index + 1) % PROGRESS == 0 or index + 1 == count:
            worst = max(r[4] for r in rows)
            print(f"linearity: {index + 1}/{count} chips, worst DNL so far {worst:.3f} LSB", flush=True)
    with open(os.path.join(folder, "linearity.csv"), "w") as handle:
        handle.write("chip,trim1,trim2,trim3,dnl_abs_max_lsb,dnl_worst_code,inl_abs_max_lsb,missing_codes\n")
        for row in rows:
            handle.write(",".join(f"{v:.4f}" if isinstance(v, float) else str(v) for v in row) + "\n")
    dnl_all = numpy.array([r[4] for r in rows])
    inl_all = numpy.array([r[6] for r in rows])
    summary = {"chips": count,
               "dnl_abs_max_lsb": float(dnl_all.max()),
               "dnl_median_lsb": float(numpy.median(dnl_all)),
               "dnl_over_0p9": int(numpy.sum(dnl_all > 0.9)),
               "inl_abs_max_lsb": float(inl_all.max()),
               "inl_median_lsb": float(numpy.median(inl_all)),
               "chips_with_missing_codes": int(sum(1 for r in rows if r[7] > 0))}
    write_summary(folder, "linearity", summary)


def frequency(folder):
    """SNDR of the nominal chip against the sine's frequency."""
    chip = chips.draw(SEED, 1)[0]
    trims = search.timed_search(chip, VIN_SEARCH)
    rows = []
    for value in FREQUENCIES:
        codes = chain.sine_codes(chip, trims, value)
        rows.append((value, chain.sndr(codes, 1)))
        print(f"frequency: {value} Hz, SNDR {rows[-1][1]:.2f} dB", flush=True)
    with open(os.path.join(folder, "frequency.csv"), "w") as handle:
        handle.write("frequency_hz,sndr_db\n")
        for value, found in rows:
            handle.write(f"{value},{found:.3f}\n")
    write_summary(folder, "frequency", {f"sndr_{v}hz_db": round(s, 3) for v, s in rows})


def stage_one_errors(chip, trims):
    """Residual stage-one gain errors (lower, upper) as trim_mc reads them:
    y1 at x = 0 and at twice the fold, with nothing steered, each over
    twice the stage-two threshold current, less one."""
    first, second = chip.stage(1), chip.stage(2)
    target = 2 * (equations.reference(second) + second.threshold)
    fold = equations.reference(first)
    lower, _, _ = equations.settled(first, 0.0, trims[0], 1, 0)
    upper, _, _ = equations.settled(first, 2 * fold, trims[0], 1, 0)
    return lower / target - 1, upper / target - 1


def calibration(folder, count):
    """Trim codes and the residual stage-one gain error of every chip."""
    rows = []
    for index, chip in enumerate(chips.draw(SEED, count)):
        trims = search.timed_search(chip, VIN_SEARCH)
        lower, upper = stage_one_errors(chip, trims)
        rows.append((index, *trims, lower * 100, upper * 100))
        if (index + 1) % PROGRESS == 0 or index + 1 == count:
            worst = max(max(abs(r[4]), abs(r[5])) for r in rows)
            print(f"calibration: {index + 1}/{count} chips, worst residual {worst:.3f} %", flush=True)
    with open(os.path.join(folder, "calibration.csv"), "w") as handle:
        handle.write("chip,trim1,trim2,trim3,stage1_gain_error_low_pct,stage1_gain_error_high_pct\n")
        for row in rows:
            handle.write(f"{row[0]},{row[1]},{row[2]},{row[3]},{row[4]:.4f},{row[5]:.4f}\n")
    lower = numpy.array([r[4] for r in rows])
    upper = numpy.array([r[5] for r in rows])
    worst = numpy.maximum(numpy.abs(lower), numpy.abs(upper))
    summary = {"chips": count, "stage1_gain_error_abs_max_pct": float(numpy.max(worst)),
               "stage1_gain_error_low_abs_max_pct": float(numpy.max(numpy.abs(lower))),
               "stage1_gain_error_high_abs_max_pct": float(numpy.max(numpy.abs(upper))),
               "stage1_gain_error_low_sigma_pct": float(numpy.std(lower)),
               "stage1_gain_error_high_sigma_pct": float(numpy.std(upper)),
               "trim1_range": f"{min(r[1] for r in rows)} to {max(r[1] for r in rows)}",
               "trim2_range": f"{min(r[2] for r in rows)} to {max(r[2] for r in rows)}",
               "trim3_range": f"{min(r[3] for r in rows)} to {max(r[3] for r in rows)}",
               "codes_at_an_end": sum(1 for r in rows for t in r[1:4] if t in (0, 63))}
    write_summary(folder, "calibration", summary)


def write_summary(folder, name, summary):
    with open(os.path.join(folder, f"{name}.txt"), "w") as handle:
        for key, value in summary.items():
            line = f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}"
            handle.write(line + "\n")
            print(f"{name}: {line}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="records of the behavioural model")
    parser.add_argument("record", choices=("linearity", "frequency", "calibration"))
    parser.add_argument("folder")
    parser.add_argument("--chips", type=int, default=200)
    options = parser.parse_args(argv)
    if options.chips < 1:
        sys.exit("records: --chips must be at least 1")
    os.makedirs(options.folder, exist_ok=True)
    if options.record == "linearity":
        linearity(options.folder, options.chips)
    elif options.record == "frequency":
        frequency(options.folder)
    else:
        calibration(options.folder, options.chips)


if __name__ == "__main__":
    main()
