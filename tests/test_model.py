# ==============================================================================
# test_model.py : tests of the behavioural model
# ==============================================================================

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys

import numpy
import pytest

# Put the project root first, because other tests put benches/ ahead on the
# path, where model names the model bench
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
if not hasattr(sys.modules.get("model"), "__path__"):
    sys.modules.pop("model", None)

from model import chain, chips, parameters, plant, search  # noqa: E402
from model import stage as equations  # noqa: E402

R      = parameters.R
LOW_V  = 0.4
HIGH_V = 1.2
LSB_V  = (HIGH_V - LOW_V) / 256
IDEAL  = (32, 32, 32)


def ideal_chip(stage_one_gain=2.0):
    """Gain 2 everywhere, no trims, no standing current, no threshold, a
    bypass pair so small that the fold is sharp, mirrors with no lag and
    comparators with no switching swing."""
    stages = []
    for number in range(1, 9):
        gain = stage_one_gain if number == 1 else 2.0
        stages.append(parameters.Stage(
            gain_base=gain, trim_weights=(0.0,) * 6 if number <= 3 else (), half_weight=0.0,
            standing_in=0.0, standing_out=0.0, node_v0=1e-4, mirror_c=1e-18,
            switch_v=1e-6))
    follower = parameters.Follower(vin=(LOW_V, HIGH_V), x=(0.0, R))
    return parameters.Chip(follower, stages, "ideal")


def centre(code):
    return LOW_V + (code + 0.5) * LSB_V


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def test_ideal_chip_gives_the_ideal_transfer():
    chip = ideal_chip()
    assert [chain.code(chip, centre(k), IDEAL) for k in range(256)] == list(range(256))


def test_ideal_levels_lie_on_the_grid():
    levels = chain.static_levels(ideal_chip(), IDEAL, points_per_lsb=16)
    expected = [LOW_V + k * LSB_V for k in range(1, 256)]
    assert max(abs(a - b) for a, b in zip(levels, expected)) < 0.1 * LSB_V


def test_stage_one_gain_error_moves_the_quarter_codes_by_its_sign():
    # y1 = 2.02 |x - R/2|: transition 64 sits at x = R/2 - R/(4 x 1.01),
    # 0.634 LSB late, and transition 192 as early
    nominal = chain.static_levels(ideal_chip(), IDEAL, points_per_lsb=64)
    high = chain.static_levels(ideal_chip(2.02), IDEAL, points_per_lsb=64)
    shift = [(h - n) / LSB_V for h, n in zip(high, nominal)]
    expected = 64 * (1 - 1 / 1.01)
    assert shift[63] == pytest.approx(expected, abs=0.05)
    assert shift[191] == pytest.approx(-expected, abs=0.05)
    assert abs(shift[127]) < 0.05


def test_mid_code_gain_of_a_trimmed_stage_is_two():
    stage = parameters.nominal_stage(1)
    assert stage.gain(32, 0) == pytest.approx(2.0)
    assert stage.gain(33, 0) - stage.gain(32, 0) == pytest.approx(0.005)
    assert stage.gain(32, 1) - stage.gain(32, 0) == pytest.approx(0.0025)
    assert stage.gain(0, 0) == pytest.approx(1.84)


def test_upper_ratio_sets_only_the_upper_branch():
    stage = dataclasses.replace(parameters.nominal_stage(4), upper_ratio=1.1, node_v0=1e-4)
    below, _, _ = equations.settled(stage, 0.0)
    above, _, _ = equations.settled(stage, R)
    assert below == pytest.approx(R, rel=1e-4)
    assert above == pytest.approx(1.1 * R, rel=1e-4)


def test_threshold_moves_the_bit_by_its_sign():
    stage = dataclasses.replace(parameters.nominal_stage(4), threshold=20e-12)
    assert equations.settled(stage, R / 2 + 10e-12)[1] == 0
    assert equations.settled(stage, R / 2 + 30e-12)[1] == 1


# ------------------------------------------------------------------------------
# Decode
# ------------------------------------------------------------------------------

def test_decode_matches_cmd_gray2bin_for_all_codes(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing"
    bench = tmp_path / "decode_tb.sv"
    bench.write_text("""`timescale 1ns/1ps
module decode_tb;
    logic [1:8] b;
    logic [7:0] gray, code;
    cmd_gray2bin dut (.b(b), .gray(gray), .code(code));
    initial begin
        for (int i = 0; i < 256; i++) begin
            b = i[7:0];
            #1 $display("%0d %0d %0d", i, gray, code);
        end
        $finish;
    end
endmodule
""")
    image = tmp_path / "decode.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    os.path.join(ROOT, "rtl", "cmd_gray2bin.sv"), str(bench)], check=True)
    lines = subprocess.run(["vvp", "-N", str(image)], check=True, capture_output=True,
                           text=True).stdout.split("\n")
    rows = [tuple(int(w) for w in l.split()) for l in lines if re.fullmatch(r"\d+ \d+ \d+", l)]
    assert len(rows) == 256
    for word, gray, code in rows:
        # b[1:8] = word, so b1 is the word's MSB
        bits = [(word >> (7 - k)) & 1 for k in range(8)]
        assert chain.decode(bits) == (gray, code)


def test_decode_rejects_a_garbled_word():
    with pytest.raises(ValueError):
        chain.decode([1, 0, 1])
    with pytest.raises(ValueError):
        chain.decode([2, 0, 0, 0, 0, 0, 0, 0])


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def quantised_sine(amplitude_lsb, samples=8192, cycles=67):
    phase = 2 * math.pi * cycles * numpy.arange(samples) / samples
    return numpy.clip(numpy.floor(128 + amplitude_lsb * numpy.sin(phase)), 0, 255), cycles


def test_sndr_of_an_ideal_quantiser():
    codes, cycles = quantised_sine(127.999)
    assert chain.sndr(codes, cycles) == pytest.approx(49.9, abs=0.3)


def test_sndr_falls_six_db_at_half_amplitude():
    full, cycles = quantised_sine(127.999)
    half, _ = quantised_sine(64.0)
    drop = chain.sndr(full, cycles) - chain.sndr(half, cycles)
    assert drop == pytest.approx(6.0, abs=0.6)


def test_sndr_refuses_garbled_samples():
    with pytest.raises(ValueError):
        chain.sndr([1.0, float("nan")] * 20, 1)
    with pytest.raises(ValueError):
        chain.sndr(numpy.sin(numpy.arange(64)), 0)


# ------------------------------------------------------------------------------
# Plant and searches
# ------------------------------------------------------------------------------

def test_ready_cycle_matches_the_rtl_test():
    with open(os.path.join(ROOT, "tests", "rtl", "cmd_search_tb.sv")) as handle:
        found = re.search(r"READY_CYCLE\s*=\s*(\d+)", handle.read())
    assert found, "cmd_search_tb.sv names no READY_CYCLE"
    assert search.ready_cycle() == int(found.group(1)) == 178
    assert search.ready_cycle(wait_cycles=24) == 165
    assert search.ready_cycle(hold_cycles=3) == 178 - 18


def test_plant_refuses_missing_or_garbled_pins():
    chip = chips.draw(1, 1)[0]
    model = plant.Plant(chip, 0.8)
    pins = plant.reset_pins()
    with pytest.raises(ValueError):
        model.step(1e-6, {k: v for k, v in pins.items() if k != "preset"})
    with pytest.raises(ValueError):
        model.step(1e-6, dict(pins, trim1=64))
    with pytest.raises(TypeError):
        model.step(1e-6, dict(pins, cal="1"))
    with pytest.raises(ValueError):
        model.step(float("nan"), pins)


def test_preset_pins_its_node_and_the_node_then_moves():
    chip = chips.draw(1, 1)[0]
    model = plant.Plant(chip, 0.8)
    pins = dict(plant.reset_pins(), cal=1, steer=0b1001_1001, trim1=40, preset=0b001)
    model.step(1 / 32768, pins)
    assert model.voltages[1] == 0.0
    model.step(1 / 32768, dict(pins, preset=0))
    assert model.voltages[1] != 0.0


def test_search_finds_a_known_gain_error():
    # Stage 1 2 % low at mid-code needs about 8 trim LSB of 0.25 %
    chip = chips.draw(1, 1)[0]
    low = copy_with_gain(chip, 0.98)
    nominal_trims = search.timed_search(chip, 0.8)
    low_trims = search.timed_search(low, 0.8)
    assert low_trims[0] - nominal_trims[0] == pytest.approx(8, abs=1.5)


def copy_with_gain(chip, factor):
    drawn = chips.perturb(chip, numpy.random.default_rng(0), "scaled")
    drawn.stages = list(chip.stages)
    first = chip.stages[0]
    drawn.stages[0] = dataclasses.replace(
        first, gain_base=first.gain_base * factor,
        trim_weights=tuple(w * factor for w in first.trim_weights),
        half_weight=first.half_weight * factor)
    return drawn


def test_short_hold_changes_the_trims():
    found = [(search.timed_search(c, 0.8), search.timed_search(c, 0.8, hold_cycles=1))
             for c in chips.draw(3, 6)[1:]]
    assert any(a != b for a, b in found)


def test_draw_is_fixed_by_its_seed():
    first = chips.draw(7, 4)
    again = chips.draw(7, 6)
    assert first[0].to_json() == chips.base().to_json().replace("tt nominal", "tt nominal")
    assert [c.to_json() for c in first] == [c.to_json() for c in again[:4]]
    assert first[1].to_json() != chips.draw(8, 2)[1].to_json()


def test_chip_refuses_a_malformed_file(tmp_path):
    data = dataclasses.asdict(parameters.nominal())
    data["stages"] = data["stages"][:7]
    with pytest.raises(ValueError):
        parameters.Chip.from_dict(data)
    data = dataclasses.asdict(parameters.nominal())
    data["stages"][2]["node_c"] = float("nan")
    with pytest.raises(ValueError):
        parameters.Chip.from_dict(data)
    path = tmp_path / "missing.json"
    with pytest.raises(OSError):
        parameters.Chip.load(str(path))


def test_ideal_chip_converts_a_slow_sine_at_the_quantiser_sndr():
    # 0.95 of full scale: 49.9 dB + 20 log10(0.95) = 49.5 dB
    chip = ideal_chip()
    codes = chain.sine_codes(chip, IDEAL, 31.0, 0.95, samples=2048, steps_per_sample=2, noise=False)
    assert chain.sndr(codes, 1) == pytest.approx(49.5, abs=0.6)


def test_wrong_preset_line_changes_the_trims(monkeypatch):
    drawn = chips.draw(3, 8)[1:]
    right = [search.timed_search(c, 0.8) for c in drawn]
    monkeypatch.setattr(search, "PRESET", (0b010, 0b100, 0b001))
    wrong = [search.timed_search(c, 0.8) for c in drawn]
    assert any(a != b for a, b in zip(right, wrong))


# ------------------------------------------------------------------------------
# Calibration record
# ------------------------------------------------------------------------------

def test_record_reads_the_upper_branch_error_and_its_sign():
    from model import records
    chip = ideal_chip()
    lower, upper = records.stage_one_errors(chip, IDEAL)
    assert lower == pytest.approx(0, abs=1e-6)
    assert upper == pytest.approx(0, abs=1e-6)
    for ratio in (1.012, 0.99, 2.0):
        stage = dataclasses.replace(chip.stages[0], upper_ratio=ratio)
        bent = dataclasses.replace(chip, stages=[stage] + list(chip.stages[1:]))
        lower, upper = records.stage_one_errors(bent, IDEAL)
        assert lower == pytest.approx(0, abs=1e-6)
        assert upper == pytest.approx(ratio - 1, rel=1e-3)
