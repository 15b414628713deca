# ==============================================================================
# test_macro_top.py : pin order of the macro's top netlist
# ==============================================================================

import os
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import board        # noqa: E402
import logic_power  # noqa: E402


def statements(path):
    """Joined netlist lines, continuation lines folded in, comments dropped."""
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return [line.split() for line in lines]


def instance(path, name):
    found = [words for words in statements(path) if words[0] == name]
    assert len(found) == 1
    return found[0]


ADC  = os.path.join(ROOT, "cells", "cmd_adc.spice")
PINS = (["vin", "iref", "clk", "por_n"] + [f"gray{i}" for i in range(7, -1, -1)]
        + [f"code{i}" for i in range(7, -1, -1)] + ["ready"])
CORE = os.path.join(ROOT, "cells", "cmd_core.spice")


def test_ports_follow_the_pin_table():
    subckt = [words for words in statements(ADC) if words[0] == ".subckt"][0]
    assert subckt[1] == "cmd_adc"
    assert subckt[2:] == ["vdd", "vss"] + PINS


def test_logic_pins_follow_the_cosimulation_top():
    words = instance(ADC, "xlogic")
    inputs, outputs = logic_power.logic_pins()
    assert words[1:-1] == ["vdd", "vss"] + inputs + outputs
    assert words[-1] == "cmd_logic"
    assert words[3] == "b8" and words[10] == "b1" and words[11] == "clk" and words[12] == "por_n"


def test_core_pins_follow_the_core_and_join_the_ammeter_breaks():
    core = [words for words in statements(CORE) if words[0] == ".subckt"][0][2:]
    words = instance(ADC, "xcore")[1:-1]
    assert len(words) == len(core)
    nets = dict(zip(core, words))
    assert nets["x_out"] == nets["x_in"] and nets["y1_out"] == nets["y1_in"]
    for pin in board.CONTROL_PINS + [f"b{k}" for k in range(1, 9)] + ["vdd", "vss", "vin", "iref"]:
        assert nets[pin] == pin
