# ==============================================================================
# test_crossing_table.py : figures and verdicts of the crossing table
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossing_table  # noqa: E402

CONFIG = {
    "corner": [{"name": "hot"}, {"name": "cold"}],
    "bench":  [{"name": "loop"}],
    "spec":   [{"name": "margin", "figure": "loop.phase_margin_deg", "min": 45, "unit": "deg"}],
}


def write_run(folder, corner, status, log=None, sim="SIGNOFF ERROR: the command of bench loop exited with 1\n"):
    run = folder / "loop" / corner
    (run / "spec" / "loop" / corner).mkdir(parents=True)
    (folder / "loop" / f"{corner}.status").write_text(f"{status}\n")
    (folder / "loop" / f"{corner}.log").write_text(sim)
    if log is not None:
        (run / "spec" / "loop" / corner / "command.log").write_text(log)


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, verdict", [(44.9, "MISSED"), (45.0, "met"), (90.0, "met"),
                                            (None, "no figure"), (float("nan"), "no figure")])
def test_lower_bound(value, verdict):
    assert crossing_table.judge({"min": 45}, value) == verdict


@pytest.mark.parametrize("value, verdict", [(1000.1, "MISSED"), (999.0, "met"), (-5.0, "met")])
def test_upper_bound(value, verdict):
    assert crossing_table.judge({"max": 1000}, value) == verdict


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_figures_and_rows(tmp_path):
    write_run(tmp_path, "hot", 0, "phase_margin_deg = 60.5\nunity_gain_hz = 3e4\n")
    write_run(tmp_path, "cold", 0, "phase_margin_deg = 40\nunity_gain_hz = 2e4\n")
    text, whole = crossing_table.table(CONFIG, tmp_path)
    assert whole
    assert "| loop.phase_margin_deg | 60.5 | 40 |" in text
    assert "| loop.unity_gain_hz | 3e+04 | 2e+04 |" in text
    assert "| margin | >= 45 deg | met | MISSED |" in text


def test_failed_and_missing_runs_show(tmp_path):
    write_run(tmp_path, "hot", 1, "phase_margin_deg = 60.5\n")
    text, whole = crossing_table.table(CONFIG, tmp_path)
    assert not whole
    assert "| loop | failed | not run |" in text
    assert "| margin | >= 45 deg | failed | not run |" in text


@pytest.mark.parametrize("log", ["", "phase_margin_deg = nan\n", "nothing here\n"])
def test_garbled_log_fails(tmp_path, log):
    write_run(tmp_path, "hot", 0, log)
    write_run(tmp_path, "cold", 0, "phase_margin_deg = 50\n")
    text, whole = crossing_table.table(CONFIG, tmp_path)
    assert not whole
    assert any(f"| margin | >= 45 deg | {reason} | met |" in text for reason in ("no figures", "bad figure"))


def test_run_without_log_fails(tmp_path):
    write_run(tmp_path, "hot", 0)
    write_run(tmp_path, "cold", 0, "phase_margin_deg = 50\n")
    _, whole = crossing_table.table(CONFIG, tmp_path)
    assert not whole


def test_missed_row_keeps_its_figures(tmp_path):
    write_run(tmp_path, "hot", 1, "phase_margin_deg = 40\n",
              sim="row margin, missed on the schematic: 40 deg (at least 45) at hot\n")
    write_run(tmp_path, "cold", 0, "phase_margin_deg = 50\n")
    text, whole = crossing_table.table(CONFIG, tmp_path)
    assert whole
    assert "| margin | >= 45 deg | MISSED | met |" in text


def test_crash_beside_a_missed_row_fails(tmp_path):
    write_run(tmp_path, "hot", 1, "phase_margin_deg = 40\n",
              sim="row margin, missed on the schematic\nthe command of bench loop exited with 1\n")
    write_run(tmp_path, "cold", 0, "phase_margin_deg = 50\n")
    text, whole = crossing_table.table(CONFIG, tmp_path)
    assert not whole
    assert "| margin | >= 45 deg | failed | met |" in text
