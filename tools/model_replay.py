#!/usr/bin/env python3
# ==============================================================================
# model_replay.py : model against a saved transistor sweep, offline
# ==============================================================================
"""Compares the behavioural model with a transistor sweep that the model
bench saved, without running ngspice. The chip is refitted by the model
bench's own fit from a folder of its block simulations (follower/, trim/
and stage/), or loaded from a chip.json. The model's own search then
gives the trims, and compare() the 255 level differences.

    python3 tools/model_replay.py (--blocks FOLDER --vdd VOLTS | --chip CHIP_JSON)
                                  [--sweep SWEEP_JSON] [--trims T1 T2 T3] [--levels CSV]

--trims puts in stored trims instead of the model's search, to tell the
search's part from the stages'. Prints transition_error_lsb and the
worst transitions as the model bench does. Without a sweep it prints
the trims and the static DNL alone, as the model bench's --blocks run."""

import argparse
import importlib.util
import json
import os
import sys
import types

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model import chain, parameters, search  # noqa: E402

# Load the bench under its own name, because model names the package
BENCH_SPEC = importlib.util.spec_from_file_location("model_bench",
                                                    os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(BENCH_SPEC)
BENCH_SPEC.loader.exec_module(bench)

# ------------------------------------------------------------------------------
# Saved runs
# ------------------------------------------------------------------------------

SWEEP_KEYS = ("codes", "lsb", "levels", "plans")


def load_sweep(path):
    """The saved sweep as the object that compare() reads."""
    with open(path) as handle:
        data = json.load(handle)
    missing = [k for k in SWEEP_KEYS if k not in data]
    if missing:
        raise ValueError(f"replay: {path} lacks {', '.join(missing)}")
    sweep = types.SimpleNamespace(**data)
    sweep.codes = {int(k): int(v) for k, v in data["codes"].items()}
    sweep.plans = {name: ([tuple(c) for c in corners], list(owned))
                   for name, (corners, owned) in data["plans"].items()}
    owned = sorted(k for _, owned in sweep.plans.values() for k in owned)
    if owned != list(range(1, chain.CODES)) or len(sweep.levels) != chain.CODES - 1:
        raise ValueError(f"replay: {path} does not hold the 255 transitions once each")
    if not sweep.lsb > 0:
        raise ValueError(f"replay: {path} has no positive LSB")
    return sweep


def refit(folder, vdd):
    """(chip, trim fit, stage fit) of the model bench's fit from the saved
    block simulations in folder; header and netlist only fill the decks,
    which give the plans of the steps and the fold ramp."""
    corner = types.SimpleNamespace(folder=folder, vdd=vdd, header="header.spice",
                                   netlist="cells.spice", name="replay", temp=27.0)
    trim_steps, trim_ramp = bench.stage_deck(corner, True)[1:]
    stage_steps, stage_ramp = bench.stage_deck(corner, False)[1:]
    follower = bench.fit_follower(corner)
    trim = bench.fit_stage(corner, "trim", trim_steps, trim_ramp, True)
    untrimmed = bench.fit_stage(corner, "stage", stage_steps, stage_ramp, False)
    return bench.fitted_chip(follower, trim, untrimmed), trim, untrimmed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sweep")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--blocks")
    source.add_argument("--chip")
    parser.add_argument("--vdd", type=float, help="the corner's supply, needed with --blocks")
    parser.add_argument("--trims", type=int, nargs=3)
    parser.add_argument("--levels", help="write the per-transition comparison here")
    args = parser.parse_args(argv)

    if args.levels and not args.sweep:
        raise ValueError("--levels needs a sweep")
    if args.blocks and not args.vdd:
        raise ValueError("--blocks needs the corner's --vdd")
    sweep = load_sweep(args.sweep) if args.sweep else None
    if args.blocks:
        chip, trim, untrimmed = refit(args.blocks, args.vdd)
        for label, found in (("trim", trim), ("stage4", untrimmed)):
            print(f"fit_{label}_offset_pa = {found['offset'] * 1e12:.2f}")
            print(f"fit_{label}_threshold_pa = {found['threshold'] * 1e12:.2f}")
    else:
        chip = parameters.Chip.load(args.chip)
    trims = tuple(args.trims) if args.trims else search.timed_search(chip, 0.8)
    print("model_trims = " + " ".join(str(t) for t in trims))
    static = chain.dnl(chain.static_levels(chip, trims))
    print(f"dnl_abs_max_lsb = {max(abs(d) for d in static):.4f}")
    if sweep is None:
        return
    print("sweep_trims = " + " ".join(str(sweep.codes[n]) for n in (1, 2, 3)))
    worst, differences, levels = bench.compare(chip, trims, sweep)
    order = sorted(range(len(differences)), key=lambda k: -abs(differences[k]))
    print(f"transition_error_lsb = {worst:.4f}")
    print("worst transitions (model - sweep, LSB): "
          + "  ".join(f"{k + 1} {differences[k]:+.3f}" for k in order[:8]))
    if args.levels:
        with open(args.levels, "w") as handle:
            handle.write("transition,model_v,sweep_v,difference_lsb\n")
            for k, (m, t, d) in enumerate(zip(levels, sweep.levels, differences), 1):
                handle.write(f"{k},{m:.6f},{t:.6f},{d:.4f}\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"model replay failed: {error}")
