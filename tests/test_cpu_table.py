# ==============================================================================
# test_cpu_table.py : CPU table from sign-off run folders
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import cpu_table  # noqa: E402


def write(root, bench, folder, text):
    path = root / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_minutes_by_bench_and_corner_with_samples_added(tmp_path):
    write(tmp_path, "dc_sweep", "tt", "dnl = 0.5\ncpu_minutes = 12.5\n")
    write(tmp_path, "dc_sweep", "fast_hot", "cpu_minutes = 9.25\n")
    write(tmp_path, "trim_mc", "tt_sample_1", "cpu_minutes = 1.5\n")
    write(tmp_path, "trim_mc", "tt_sample_2", "cpu_minutes = 0.5\n")
    write(tmp_path, "startup", "tt", "settle_us = 400\n")
    write(tmp_path, "power", "slow_cold_temp_37_vdd_1.8", "cpu_minutes = 4.0\n")
    found = cpu_table.collect(str(tmp_path))
    assert found["power"] == {"slow_cold": (4.0, 1)}
    assert found["dc_sweep"]["tt"] == (12.5, 1)
    assert found["dc_sweep"]["fast_hot"] == (9.25, 1)
    assert found["trim_mc"]["tt"] == (2.0, 2)
    assert found["startup"]["tt"] == (None, 1)
    text = cpu_table.table(found)
    assert "| dc_sweep | 12.5 |  | 9.2 |" in text or "| dc_sweep | 12.5 |  | 9.3 |" in text
    assert "| trim_mc | 2.0 (2 runs) |" in text
    assert "| startup | - |" in text
    assert "| power |  | 4.0 |  |" in text
    assert "| total printed | 27.8 |" in text


def test_an_empty_run_and_a_nan_fail(tmp_path):
    with pytest.raises(ValueError):
        cpu_table.collect(str(tmp_path))
    write(tmp_path, "step", "tt", "cpu_minutes = nan\n")
    with pytest.raises(ValueError):
        cpu_table.collect(str(tmp_path))
