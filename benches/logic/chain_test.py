# ==============================================================================
# chain_test.py : cocotb test of cmd_logic around the chain model
# ==============================================================================
"""Drives the ports of cmd_logic from the chain model, one model step per
clock cycle: the pins read after each rising edge are held on the plant
for the cycle, and its comparator bits go back on b[1:8] before the next
rising edge. For each chip it calibrates from por_n, then converts the
input levels, and writes one report line per check to the file named by
LOGIC_BENCH_REPORT. A check that misses is a FAIL line; only a crash fails
the cocotb test itself."""

import os

import cocotb
from cocotb.triggers import Timer

import chain_checks as checks
from model import chain, chips, plant, search

PERIOD_S = 1.0 / checks.CLOCK_HZ
QUIET    = {f"b{stage}": 0 for stage in range(1, 9)}

# ------------------------------------------------------------------------------
# Clock and pins
# ------------------------------------------------------------------------------


def outputs(dut):
    """Pins of cmd_logic; an unknown output raises."""
    return checks.unpack(dut.control.value.to_unsigned(), dut.trim.value.to_unsigned(),
                         dut.result.value.to_unsigned())


async def cycle(dut, por_n, bits, chain_plant):
    """One clock cycle: rising edge, pins to the plant, bits back on b."""
    dut.din.value = checks.pack(por_n, 1, bits)
    await Timer(checks.HALF_PERIOD_PS, unit="ps")
    pins = outputs(dut)
    if chain_plant is not None:
        bits = chain_plant.step(PERIOD_S, checks.model_pins(pins))
    dut.din.value = checks.pack(por_n, 0, bits)
    await Timer(checks.HALF_PERIOD_PS, unit="ps")
    return dict(pins, bits=dict(bits))


# ------------------------------------------------------------------------------
# One chip
# ------------------------------------------------------------------------------

async def run_chip(dut, index, chip, report):
    vin = checks.calibration_input(index)
    expected_trims = tuple(search.timed_search(chip, vin, hold_cycles=checks.HOLD_CYCLES,
                                               clock_hz=checks.CLOCK_HZ))
    expected_ready = search.ready_cycle(wait_cycles=checks.WAIT_CYCLES,
                                        hold_cycles=checks.HOLD_CYCLES)

    # por_n low with the clock running, then released in a low phase
    dut.din.value = checks.pack(0, 0, QUIET)
    await Timer(checks.HALF_PERIOD_PS, unit="ps")
    for _ in range(checks.RESET_CYCLES):
        await cycle(dut, 0, QUIET, None)

    # The plant's first step spans the cycle before edge 1, on the reset pins
    chain_plant = plant.Plant(chip, vin)
    bits = chain_plant.step(PERIOD_S, checks.model_pins(outputs(dut)))
    dut.din.value = checks.pack(1, 0, bits)
    await Timer(checks.HALF_PERIOD_PS, unit="ps")

    trace = []
    for _ in range(expected_ready + checks.EXTRA_CYCLES):
        trace.append(await cycle(dut, 1, bits, chain_plant))
        bits = trace[-1]["bits"]

    stored = outputs(dut)
    trims = (stored["trim1"], stored["trim2"], stored["trim3"])
    report.append(f"NOTE chip {index} {getattr(chip, 'name', '')} calibrated at {vin:.4f} V, "
                  f"trims {trims[0]} {trims[1]} {trims[2]}, model {' '.join(map(str, expected_trims))}")

    # 1. stored trims
    for number in range(checks.SEARCHES):
        found, wanted = trims[number], expected_trims[number]
        report.append(checks.check_line(found == wanted, "trims", index,
                                        f"search {number + 1} rtl {found} model {wanted}"))

    # 2. ready edge
    edge = checks.ready_edge(trace)
    report.append(checks.check_line(edge == expected_ready, "ready", index,
                                    f"edge {edge} model {expected_ready}"))

    # 3. decoded code at each level after ready
    for level in checks.LEVELS:
        level_plant = plant.Plant(chip, level)
        for _ in range(checks.LEVEL_CYCLES):
            trace.append(await cycle(dut, 1, bits, level_plant))
            bits = trace[-1]["bits"]
        found = outputs(dut)["code"]
        wanted = chain.code(chip, level, trims)
        bit_text = "".join(str(bits[f"b{stage}"]) for stage in range(1, 9))
        report.append(checks.check_line(found == wanted, "codes", index,
                                        f"vin {level:.6f} V rtl {found:3d} model {wanted:3d} "
                                        f"b1..b8 {bit_text}"))

    # 4. cycle pattern of every trial, and presets outside cal
    for name, passed, note in checks.judge_trials(trace):
        report.append(checks.check_line(passed, "pattern", index, f"{name}: {note}"))
    stray = checks.idle_presets(trace)
    report.append(checks.check_line(stray == 0, "pattern", index,
                                    f"{stray} cycles with a preset line high and cal low"))


# ------------------------------------------------------------------------------
# Test
# ------------------------------------------------------------------------------

@cocotb.test()
async def chain_chips(dut):
    """Calibration and conversion of each chip of the fixed-seed set."""
    path = os.environ["LOGIC_BENCH_REPORT"]
    drawn = chips.draw(checks.SEED, checks.CHIPS, checks.CORNER)
    if len(drawn) != checks.CHIPS:
        raise RuntimeError(f"the model drew {len(drawn)} chips, not {checks.CHIPS}")
    report = [f"NOTE seed {checks.SEED}, {checks.CHIPS} chips at {checks.CORNER}"]
    for index, chip in enumerate(drawn):
        await run_chip(dut, index, chip, report)
    report.append(checks.summary_line(report))
    with open(path, "w") as handle:
        handle.write("\n".join(report) + "\n")
