#!/usr/bin/env python3
# ==============================================================================
# stage.py : trimmed CMD stage fold, threshold, timing and gain
# ==============================================================================
"""Bench of cmd_stage_trim at trim code 32, loaded by cmd_stage and
cmd_stage_last, biased by cmd_bias. Prints name = number figures."""

import os
import re
import subprocess
import sys

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

HALF_RANGE_A  = 50e-9     # R/2
IREF_A        = 100e-9    # bench reference
STEP_A        = 62e-12    # last-trial resolution
PARK_A        = 4e-9      # previous-trial offset
SWEEP_SPAN_A  = 150e-12   # fold sweep, each side of R/2
SWEEP_STEP_A  = 10e-12
IBIAS_PIN_V   = 0.8       # input follower bias pin
BUFFER        = "sky130_fd_sc_hd__buf_1"
OPTIONS       = ".options gmin=1e-15 abstol=1e-14 klu"

# gmin and abstol go down to 1e-15 A so that junction gmin does not add
# picoamperes to the summing node.


class BenchError(Exception):
    """A simulation failed or a figure is missing."""


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_values(text, names):
    """Return {name: float} from 'name = number' lines of ngspice output."""
    values = {}
    for name in names:
        match = re.search(r"^\s*" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)", text,
                          re.MULTILINE | re.IGNORECASE)
        if match is None:
            raise BenchError(f"missing value {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError as error:
            raise BenchError(f"unparsable value {name}: {match.group(1)}") from error
    return values


def parse_table(path, columns):
    """Read a wrdata file of (x, y) pairs and return rows of x plus each y."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise BenchError(f"{path}: expected {2 * columns} fields, got {len(fields)}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError as error:
                raise BenchError(f"{path}: unparsable line {line.strip()}") from error
            rows.append([numbers[0]] + numbers[1::2])
    if len(rows) < 3:
        raise BenchError(f"{path}: too few points")
    return rows


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def fold_point(inputs, currents):
    """Input current of least output, refined by a parabola through three points."""
    index = min(range(len(currents)), key=lambda i: currents[i])
    if index == 0 or index == len(currents) - 1:
        raise BenchError("fold not inside the sweep")
    x0, x1, x2 = inputs[index - 1:index + 2]
    y0, y1, y2 = currents[index - 1:index + 2]
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
    if a <= 0:
        return x1
    return -b / (2 * a)


def crossing(inputs, levels, threshold):
    """First input at which levels cross threshold, by linear interpolation."""
    for i in range(1, len(levels)):
        below_before = levels[i - 1] < threshold
        below_after = levels[i] < threshold
        if below_before != below_after:
            fraction = (threshold - levels[i - 1]) / (levels[i] - levels[i - 1])
            return inputs[i - 1] + fraction * (inputs[i] - inputs[i - 1])
    raise BenchError("comparator output never crosses mid-supply")


def interpolate(inputs, values, at):
    """Value at input 'at' by linear interpolation over a monotonic input list."""
    pairs = sorted(zip(inputs, values))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= at <= x1:
            return y0 + (y1 - y0) * (at - x0) / (x1 - x0)
    raise BenchError("interpolation point outside the sweep")


def gain_error(output_a, input_a):
    """yout / (2 |yin - R/2|) - 1."""
    return output_a / (2 * abs(input_a - HALF_RANGE_A)) - 1


def worse(first, second):
    """The value of larger magnitude, sign kept."""
    return first if abs(first) >= abs(second) else second


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def kit_buffer(directory):
    """Copy the kit buffer subcircuit next to the decks."""
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                           "spice", "sky130_fd_sc_hd.spice")
    with open(library) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt " + BUFFER + r" .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise BenchError(f"{BUFFER} not found in the kit library")
    path = os.path.join(directory, "kit_cells.spice")
    with open(path, "w") as handle:
        handle.write(match.group(0) + "\n")
    return path


def circuit(header, netlist, buffer_path, source):
    """Bias bank, trimmed stage at code 32, next-stage and last-stage loads."""
    return f"""* stage bench
.include {header}
.include {netlist}
.include {buffer_path}
{OPTIONS}

* supply and bench reference
vdd      vdd   0     {{vdd}}
iref     vdd   iref  {IREF_A}
vibias   ibias 0     {IBIAS_PIN_V}
xbias    vdd 0 iref nsink vbn vbp vmid pcas pcomp ninv pinv ibias cmd_bias

* previous-stage output, a high-impedance current into yin
{source}

* trim code 32, half leg off, no unit steered
vtrim5   t5    0     {{vdd}}
xdut     vdd 0 yin yout b nsink vbn vbp vmid pcas pcomp ninv pinv
+ 0 0 0 0 0 t5 0 0 0 0 0 0 0 0 0 0 cmd_stage_trim

* next-stage load through a 0 V ammeter
vammeter yout  ynext 0
xnext    vdd 0 ynext ylast bnext nsink vbn vbp vmid pcas pcomp ninv pinv 0 cmd_stage
xlast    vdd 0 ylast blast nsink vbn vbp vmid pcomp ninv pinv cmd_stage_last

* kit logic input on b
xbuffer  b 0 0 vdd vdd bbuf {BUFFER}
"""


def dc_deck(header, netlist, buffer_path, table_up, table_down):
    low = HALF_RANGE_A - SWEEP_SPAN_A
    high = HALF_RANGE_A + SWEEP_SPAN_A
    bypass = "@m.xdut.xmn_bypass.msky130_fd_pr__nfet_01v8[id]"
    copy = "@m.xdut.xmn_copycas.msky130_fd_pr__nfet_01v8[id]"
    return circuit(header, netlist, buffer_path, f"iin      vdd   yin   {HALF_RANGE_A}") + f"""
.control
save yin b i(vammeter) {bypass} {copy}
alter iin dc=0
op
let gain_low_output = i(vammeter)
echo "gain_low_output = $&gain_low_output"
alter iin dc={2 * HALF_RANGE_A}
op
let gain_high_output = i(vammeter)
echo "gain_high_output = $&gain_high_output"
dc iin {low} {high} {SWEEP_STEP_A}
wrdata {table_up} v(yin) i(vammeter) v(b) {bypass} {copy}
dc iin {high} {low} {-SWEEP_STEP_A}
wrdata {table_down} v(yin) i(vammeter) v(b) {bypass} {copy}
.endc
.end
"""


def tran_deck(header, netlist, buffer_path, fold_a, vdd):
    above = fold_a + PARK_A
    below = fold_a - PARK_A
    step_low = fold_a - STEP_A
    step_high = fold_a + STEP_A
    source = (f"iin      vdd   yin   pwl(0 {above} 20u {above} 20.1u {step_low} 250u {step_low}\n"
              f"+ 250.1u {below} 270u {below} 270.1u {step_high} 500u {step_high})")
    return circuit(header, netlist, buffer_path, source) + f"""
.control
save yin b
tran 0.1u 500u 0 0.5u
meas tran decision_fall trig at=20.1u targ v(b) val={vdd / 2} fall=1
meas tran decision_rise trig at=270.1u targ v(b) val={vdd / 2} rise=1
echo "decision_fall = $&decision_fall"
echo "decision_rise = $&decision_rise"
.endc
.end
"""


def run(directory, name, text):
    """Write one deck, run ngspice on it, return its output."""
    deck = os.path.join(directory, name + ".spice")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", output,
                                           re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return output


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    buffer_path = kit_buffer(directory)

    table_up = os.path.join(directory, "sweep_up.txt")
    table_down = os.path.join(directory, "sweep_down.txt")
    output = run(directory, "stage_dc", dc_deck(header, netlist, buffer_path, table_up,
                                                table_down))
    gains = parse_values(output, ["gain_low_output", "gain_high_output"])
    error_low = gain_error(gains["gain_low_output"], 0.0)
    error_high = gain_error(gains["gain_high_output"], 2 * HALF_RANGE_A)

    results = {}
    for direction, path in (("up", table_up), ("down", table_down)):
        rows = parse_table(path, 5)
        inputs = [row[0] for row in rows]
        node = [row[1] for row in rows]
        output_current = [row[2] for row in rows]
        bit = [row[3] for row in rows]
        diode = [abs(row[4]) + abs(row[5]) for row in rows]
        fold = fold_point(inputs, output_current)
        threshold = crossing(inputs, bit, vdd / 2)
        results[direction] = {
            "fold": fold,
            "threshold": threshold,
            "node": interpolate(inputs, node, fold),
            "diode": interpolate(inputs, diode, fold),
            "dead_zone": (interpolate(inputs, node, fold + STEP_A)
                          - interpolate(inputs, node, fold - STEP_A)),
        }

    fold = 0.5 * (results["up"]["fold"] + results["down"]["fold"])
    output = run(directory, "stage_tran", tran_deck(header, netlist, buffer_path, fold, vdd))
    times = parse_values(output, ["decision_fall", "decision_rise"])
    decision = max(times["decision_fall"], times["decision_rise"])

    threshold_up = (results["up"]["threshold"] - results["up"]["fold"]) * 1e12
    threshold_down = (results["down"]["threshold"] - results["down"]["fold"]) * 1e12
    figures = [
        ("threshold_pa", max(abs(threshold_up), abs(threshold_down))),
        ("threshold_up_pa", threshold_up),
        ("threshold_down_pa", threshold_down),
        ("decision_us", decision * 1e6),
        ("decision_fall_us", times["decision_fall"] * 1e6),
        ("decision_rise_us", times["decision_rise"] * 1e6),
        ("leak_pa", max(results["up"]["diode"], results["down"]["diode"]) * 1e12),
        ("gain_error_pct", worse(error_low, error_high) * 100),
        ("gain_error_low_pct", error_low * 100),
        ("gain_error_high_pct", error_high * 100),
        ("fold_offset_pa", (fold - HALF_RANGE_A) * 1e12),
        ("fold_node_v", 0.5 * (results["up"]["node"] + results["down"]["node"])),
        ("dead_zone_mv", 0.5 * (results["up"]["dead_zone"] + results["down"]["dead_zone"]) * 1e3),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"stage bench failed: {error}", file=sys.stderr)
        sys.exit(1)
