# ==============================================================================
# test_logic_chain.py : trial pattern and report of the chain logic bench
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "logic"))
import chain_checks as checks  # noqa: E402
import icarus                  # noqa: E402
import logic_bench             # noqa: E402

QUIET = {f"b{stage}": 0 for stage in range(1, 9)}

# ------------------------------------------------------------------------------
# Schedule with a timed comparator
# ------------------------------------------------------------------------------

STEER = (0b1001_1001, 0b1101_1011, 0b1001_1011)


def schedule(hold=4, read_shift=0, lines=(1, 2, 4), preset_cycles=1, wait=37,
             stray_cycle=None):
    """Trace of cmd_ctrl's schedule; trace[n] is the cycle after edge n + 1.

    The read comparator answers truly only in the cycle whose end is the
    read, hold cycles after the release, and with its complement in every
    other cycle, so a decision taken at any other cycle shows."""
    trace = []
    pins = {"cal": 0, "steer": 0, "half": 0, "trim1": 32, "trim2": 32, "trim3": 32,
            "preset": 0, "ready": 0}

    def add(preset=0, bits=QUIET):
        trace.append(dict(pins, preset=preset, bits=dict(bits)))

    for _ in range(wait - 1):
        add()
    for search in range(3):
        trim = f"trim{search + 1}"
        pins.update({"cal": 1, "steer": STEER[search], trim: 32})
        for _ in range(4):
            add()
        for trial in range(6):
            high = (search + trial) % 2
            for cycle in range(preset_cycles + hold + 2):
                bits = dict(QUIET)
                read = cycle == preset_cycles - 1 + hold + read_shift
                bits[f"b{search + 2}"] = high if read else 1 - high
                add(lines[search] if cycle < preset_cycles else 0, bits)
            bit = 1 << (5 - trial)
            value = pins[trim] & ~bit if high else pins[trim]
            pins[trim] = value | (bit >> 1) if trial < 5 else value
        pins["half"] |= 1 << search
    pins.update({"cal": 0, "steer": 0})
    for _ in range(3):
        add()
    pins["ready"] = 1
    for _ in range(24):
        add()
    if stray_cycle is not None:
        trace[stray_cycle]["preset"] = 0b010
    return trace


def failures(verdicts):
    return [name for name, passed, _ in verdicts if not passed]


# ------------------------------------------------------------------------------
# Trial pattern
# ------------------------------------------------------------------------------

def test_schedule_passes_every_trial():
    trace = schedule()
    verdicts = checks.judge_trials(trace)
    assert len(verdicts) == 18 and failures(verdicts) == []
    assert checks.idle_presets(trace) == 0


def test_trial_ends_with_the_decision_and_next_preset_seven_cycles_on():
    trace = schedule()
    starts = [n for n, pins in enumerate(trace) if pins["preset"]]
    assert starts[1] - starts[0] == checks.TRIAL_CYCLES == 7
    assert starts[0] + 1 == 37 + 4


@pytest.mark.parametrize("hold", [3, 5])
def test_hold_of_the_wrong_length_fails_every_trial(hold):
    assert len(failures(checks.judge_trials(schedule(hold=hold)))) == 18


@pytest.mark.parametrize("shift", [-1, 1])
def test_read_one_cycle_off_fails_every_trial(shift):
    assert len(failures(checks.judge_trials(schedule(read_shift=shift)))) == 18


def test_wrong_preset_line_fails_that_search_only():
    failed = failures(checks.judge_trials(schedule(lines=(1, 4, 4))))
    assert failed == [f"trial 2.{n}" for n in range(1, 7)]


def test_preset_of_two_cycles_fails():
    assert len(failures(checks.judge_trials(schedule(preset_cycles=2)))) == 18


def test_judge_follows_its_own_hold():
    assert failures(checks.judge_trials(schedule(hold=3), hold_cycles=3)) == []


def test_missing_and_extra_trials_fail():
    assert len(failures(checks.judge_trials(schedule(wait=2)[:0]))) == 18
    trace = schedule(stray_cycle=-2)
    verdicts = checks.judge_trials(trace)
    assert len(verdicts) == 19 and failures(verdicts)[0].startswith("extra preset")


def test_preset_with_cal_low_counts():
    assert checks.idle_presets(schedule(stray_cycle=5)) == 1
    assert checks.idle_presets(schedule(stray_cycle=-2)) == 1


def test_ready_edge():
    trace = schedule()
    assert checks.ready_edge(trace) == 37 + 3 * 46 + 3
    trace[-1]["ready"] = 0
    assert checks.ready_edge(trace) is None
    assert checks.ready_edge(schedule()[:150]) is None


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

def test_din_puts_b1_at_bit_2_and_b8_at_bit_9():
    assert checks.pack(1, 0, QUIET) == 0b1
    assert checks.pack(0, 1, QUIET) == 0b10
    assert checks.pack(0, 0, dict(QUIET, b1=1)) == 1 << 2
    assert checks.pack(0, 0, dict(QUIET, b8=1)) == 1 << 9


def test_outputs_unpack_in_port_order():
    control = (1 << 15) | (0 << 14) | (0b001 << 11) | (0b1001_1011 << 3) | 0b011
    pins = checks.unpack(control, (13 << 12) | (40 << 6) | 27, (0xA5 << 8) | 0x3C)
    assert (pins["ready"], pins["cal"], pins["preset"], pins["steer"], pins["half"]) == \
        (1, 0, 0b001, 0b1001_1011, 0b011)
    assert (pins["trim1"], pins["trim2"], pins["trim3"]) == (27, 40, 13)
    assert (pins["code"], pins["gray"]) == (0x3C, 0xA5)


def test_levels_hold_both_ends_and_both_sides_of_each_fold():
    assert len(checks.LEVELS) == 16 == len(set(checks.LEVELS))
    assert checks.LEVELS[0] == 0.4 and checks.LEVELS[-1] == 1.2
    assert 0.8 - checks.LSB_V < checks.LEVELS[7] < 0.8 < checks.LEVELS[8] < 0.8 + checks.LSB_V


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(chips=2, fail=()):
    lines = ["NOTE seed 1, 2 chips at tt"]
    for chip in range(chips):
        for group, count in checks.GROUPS.items():
            for index in range(count):
                passed = (group, chip, index) not in fail
                lines.append(checks.check_line(passed, group, chip, f"check {index}"))
    lines.append(checks.summary_line(lines))
    return "\n".join(lines) + "\n"


def test_report_counts_each_group():
    found = checks.read_report(report(), chips=2)
    assert found == {group: (2 * count, 0) for group, count in checks.GROUPS.items()}


def test_report_counts_one_failure_in_its_group():
    found = checks.read_report(report(fail={("codes", 1, 3)}), chips=2)
    assert found["codes"] == (2 * len(checks.LEVELS) - 1, 1)
    assert found["trims"] == (6, 0)


GOOD = report()

GARBLED_REPORTS = [
    "",
    GOOD.replace("FAIL", "PASS").rsplit("\n", 2)[0] + "\n",              # no summary
    GOOD.replace("PASS codes   chip 1 check 3\n", ""),                   # a check missing
    GOOD.replace("PASS ready   chip 0 check 0\n", "PASS ready   chip 0 check 0\n" * 2),
    GOOD.replace("PASS trims   chip 1 check 2", "PASS trims   chip 2 check 2"),
    GOOD.replace("PASS trims   chip 1 check 2", "PASS trims chip 1"),
    GOOD.replace("PASS trims   chip 1 check 2", "FAIL trims   chip 1 check 2"),  # summary disagrees
    GOOD.replace("NOTE seed", "seed"),
    GOOD + "1 checks, 0 failed\n",
    GOOD.replace("PASS pattern chip 0 check 4\n", "PASS pattern chip 0 check 4\nTraceback\n"),
]


@pytest.mark.parametrize("text", GARBLED_REPORTS)
def test_report_rejects_a_garbled_or_short_report(text):
    with pytest.raises(checks.ReportError):
        checks.read_report(text, chips=2)


def test_bench_turns_a_bad_report_into_an_error():
    with pytest.raises(icarus.TestError):
        logic_bench.groups(GOOD)                # two chips, not six


# ------------------------------------------------------------------------------
# cocotb result and model
# ------------------------------------------------------------------------------

RESULT = ('<testsuites name="cocotb tests"><testsuite name="chain_test" errors="{e}" '
          'failures="{f}" skipped="{s}" tests="{t}"><testcase name="chain_chips"/>'
          '</testsuite></testsuites>')


def test_result_of_one_clean_test_passes(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULT.format(e=0, f=0, s=0, t=1))
    logic_bench.outcome(str(path))


@pytest.mark.parametrize("text", [
    RESULT.format(e=1, f=0, s=0, t=1),
    RESULT.format(e=0, f=1, s=0, t=1),
    RESULT.format(e=0, f=0, s=1, t=1),
    RESULT.format(e=0, f=0, s=0, t=0),
    RESULT.format(e=0, f=0, s=0, t=2),
    RESULT.format(e=0, f=0, s=0, t="x"),
    RESULT.format(e=0, f=0, s=0, t=1)[:60],
    "",
    None,
])
def test_result_of_a_crash_or_a_missing_file_fails(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(icarus.TestError):
        logic_bench.outcome(str(path))


def test_missing_model_fails(tmp_path):
    (tmp_path / "model").mkdir()
    for name in ("__init__.py", "chips.py", "plant.py", "search.py"):
        (tmp_path / "model" / name).write_text("")
    with pytest.raises(icarus.TestError):
        logic_bench.check_model(str(tmp_path))
    (tmp_path / "model" / "chain.py").write_text("")
    logic_bench.check_model(str(tmp_path))
