# ==============================================================================
# chain_checks.py : schedule, trial pattern and report of the chain bench
# ==============================================================================
"""Shared by the cocotb test of cmd_logic around the chain model
(chain_test.py) and the logic bench that runs it. It holds the expected
schedule, judges the cycle pattern of every trial from a trace, and writes
and reads the report strictly: a report that is short, garbled or out of
agreement with its own summary is an error, never a pass."""

import re

# ------------------------------------------------------------------------------
# Schedule of the specification
# ------------------------------------------------------------------------------

CLOCK_HZ       = 32768
HALF_PERIOD_PS = 15258789       # 1 / (2 x 32.768 kHz), rounded to the picosecond
WAIT_CYCLES    = 37
HOLD_CYCLES    = 4
READ_CYCLES    = 2              # comparator synchroniser
SEARCHES       = 3
TRIALS         = 6
TRIAL_CYCLES   = 1 + HOLD_CYCLES + READ_CYCLES

# ------------------------------------------------------------------------------
# Chips and inputs
# ------------------------------------------------------------------------------

SEED          = 1729
CHIPS         = 6
CORNER        = "tt"
RESET_CYCLES  = 3
EXTRA_CYCLES  = 24              # run past the expected ready edge
LEVEL_CYCLES  = 32              # settling of the chain at each input level

VIN_LOW  = 0.4
VIN_HIGH = 1.2
LSB_V    = (VIN_HIGH - VIN_LOW) / 256


def calibration_input(chip):
    """Input held during calibration, spread over the range by chip."""
    return round(VIN_LOW + (VIN_HIGH - VIN_LOW) * (chip + 0.5) / CHIPS, 4)


def levels():
    """Both ends of the range, and half an LSB each side of seven folds."""
    folds = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1)
    found = [VIN_LOW, VIN_HIGH]
    for fold in folds:
        found += [round(fold - LSB_V / 2, 6), round(fold + LSB_V / 2, 6)]
    return sorted(found)


LEVELS = levels()

# ------------------------------------------------------------------------------
# Pins of cmd_logic
# ------------------------------------------------------------------------------

# control = {ready, cal, preset[4:2], steer[7:0], half[3:1]}
# trim    = {trim3, trim2, trim1}, result = {gray, code}


def unpack(control, trim, result):
    """Pins of the model, with ready and the code, from the output vectors."""
    return {
        "half":   control & 0x7,
        "steer":  (control >> 3) & 0xFF,
        "preset": (control >> 11) & 0x7,
        "cal":    (control >> 14) & 1,
        "ready":  (control >> 15) & 1,
        "trim1":  trim & 0x3F,
        "trim2":  (trim >> 6) & 0x3F,
        "trim3":  (trim >> 12) & 0x3F,
        "code":   result & 0xFF,
        "gray":   (result >> 8) & 0xFF,
    }


def pack(por_n, clock, bits):
    """din of cmd_logic: por_n, clk, then b1 at din[2] up to b8 at din[9]."""
    value = (por_n & 1) | ((clock & 1) << 1)
    for stage in range(1, 9):
        value |= (bits[f"b{stage}"] & 1) << (stage + 1)
    return value


PIN_NAMES = ("cal", "steer", "half", "trim1", "trim2", "trim3", "preset")


def model_pins(pins):
    return {name: pins[name] for name in PIN_NAMES}


# ------------------------------------------------------------------------------
# Trial pattern
# ------------------------------------------------------------------------------

def judge_trials(trace, hold_cycles=HOLD_CYCLES):
    """Verdicts (name, passed, note) of every expected trial in a trace.

    trace[n] holds the pins after clock edge n + 1 and the comparator bits
    at the end of that cycle. A trial is one cycle with the read stage's
    preset line alone, then hold_cycles and the two synchroniser cycles
    with every preset open and the trial code, steer and half legs
    unchanged; the decision edge then clears the trial bit exactly when
    the read comparator was high at the end of the hold. The next trial
    of the search presets in the cycle after it, and the last trial turns
    the stage's half leg on at its decision."""
    starts = [n for n, pins in enumerate(trace)
              if pins["preset"] and (n == 0 or not trace[n - 1]["preset"])]
    expected = SEARCHES * TRIALS
    verdicts = []
    for index in range(expected):
        search, trial = divmod(index, TRIALS)
        name = f"trial {search + 1}.{trial + 1}"
        if index >= len(starts):
            verdicts.append((name, False, "never preset"))
            continue
        verdicts.append((name,) + _judge_trial(trace, starts[index], search, trial, hold_cycles))
    for start in starts[expected:]:
        verdicts.append((f"extra preset at cycle {start + 1}", False, "preset after the last trial"))
    return verdicts


def _judge_trial(trace, start, search, trial, hold_cycles):
    line = 1 << search
    trim = f"trim{search + 1}"
    decision = start + 1 + hold_cycles + READ_CYCLES
    read = start + hold_cycles
    if decision >= len(trace):
        return False, "trace ends inside the trial"
    first = trace[start]
    if first["preset"] != line:
        return False, f"preset {first['preset']:03b}, not {line:03b}"
    if not first["cal"] or (first["half"] >> search) & 1:
        return False, "cal low or half leg on during the trial"
    for cycle in range(start + 1, decision):
        pins = trace[cycle]
        if pins["preset"]:
            return False, f"preset {pins['preset']:03b} in cycle {cycle - start + 1} of the trial"
        for name in ("cal", "steer", "half", trim):
            if pins[name] != first[name]:
                return False, f"{name} changed in cycle {cycle - start + 1} of the trial"
    bit = 1 << (TRIALS - 1 - trial)
    high = trace[read]["bits"][f"b{search + 2}"]
    kept = (trace[decision][trim] & bit) != 0
    if kept == bool(high):
        return False, f"bit {'kept' if kept else 'cleared'} with b{search + 2} = {high} at the read"
    if trial < TRIALS - 1 and trace[decision]["preset"] != line:
        return False, f"next trial not preset {1 + hold_cycles + READ_CYCLES} cycles on"
    if trial == TRIALS - 1 and not (trace[decision]["half"] >> search) & 1:
        return False, "half leg not on at the decision of the last trial"
    return True, f"b{search + 2} = {high} read {hold_cycles} cycles after the release"


def idle_presets(trace):
    """Cycles with cal low and a preset line high."""
    return sum(1 for pins in trace if not pins["cal"] and pins["preset"])


def ready_edge(trace):
    """Edge at which ready first rose, or None when it never rose or fell again."""
    high = [n for n, pins in enumerate(trace) if pins["ready"]]
    if not high or not all(pins["ready"] for pins in trace[high[0]:]):
        return None
    return high[0] + 1


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

GROUPS = {
    "trims":   SEARCHES,                   # stored trims against the model's search
    "ready":   1,                          # ready edge against the model's schedule
    "codes":   len(LEVELS),                # decoded code against the model's chain
    "pattern": SEARCHES * TRIALS + 1,      # every trial, and presets outside cal
}

CHECK   = re.compile(r"^(PASS|FAIL) (trims|ready|codes|pattern) +chip (\d+) +(\S.*)$")
SUMMARY = re.compile(r"^(\d+) checks, (\d+) failed$")


class ReportError(Exception):
    """A report that is missing, short, garbled or inconsistent."""


def check_line(passed, group, chip, note):
    return f"{'PASS' if passed else 'FAIL'} {group:<7} chip {chip} {note}"


def summary_line(lines):
    checks = [line for line in lines if CHECK.match(line)]
    failed = sum(1 for line in checks if line.startswith("FAIL"))
    return f"{len(checks)} checks, {failed} failed"


def read_report(text, chips=CHIPS):
    """Passed and failed checks of each group, from one report.

    Every line must be a check, a note or the summary, which must be the
    last line and agree with the checks; every group must hold its count
    of checks for each chip."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ReportError("empty report")
    summaries = [SUMMARY.match(line) for line in lines]
    if sum(1 for match in summaries if match) != 1 or not summaries[-1]:
        raise ReportError("no single summary line at the end of the report")
    counts = {(group, chip): [0, 0] for group in GROUPS for chip in range(chips)}
    for line in lines[:-1]:
        match = CHECK.match(line)
        if match:
            key = (match.group(2), int(match.group(3)))
            if key not in counts:
                raise ReportError(f"check of an unknown chip: {line}")
            counts[key][match.group(1) == "FAIL"] += 1
        elif not line.startswith("NOTE "):
            raise ReportError(f"unreadable line: {line}")
    for (group, chip), (passed, failed) in counts.items():
        if passed + failed != GROUPS[group]:
            raise ReportError(f"{group} of chip {chip}: {passed + failed} checks, "
                              f"not {GROUPS[group]}")
    total = sum(passed + failed for passed, failed in counts.values())
    failures = sum(failed for _, failed in counts.values())
    if (int(summaries[-1].group(1)), int(summaries[-1].group(2))) != (total, failures):
        raise ReportError(f"summary disagrees with {total} checks, {failures} failed")
    result = {}
    for group in GROUPS:
        result[group] = (sum(counts[(group, chip)][0] for chip in range(chips)),
                         sum(counts[(group, chip)][1] for chip in range(chips)))
    return result
