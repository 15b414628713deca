# ==============================================================================
# test_board.py : wiring of the partial chains and the bench board
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import board  # noqa: E402

CORE = os.path.join(os.path.dirname(__file__), "..", "cells", "cmd_core.spice")


def instances(text):
    """Instance name to its words, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return {line.split()[0]: line.split()[1:] for line in joined if line.startswith("x")}


def core_stages():
    with open(CORE) as handle:
        found = instances(handle.read())
    return {name: words for name, words in found.items() if name.startswith("xstage")}


# ------------------------------------------------------------------------------
# Partial chains
# ------------------------------------------------------------------------------

def test_calibration_chain_wires_stages_as_the_core():
    chain = instances(board.calibration_chain())
    core = core_stages()
    for stage in (1, 2, 3, 4):
        assert chain[f"xstage{stage}"] == core[f"xstage{stage}"]
    assert chain["xstage5"][-1] == "cmd_stage_last"
    assert chain["xstage5"][2] == "y4"


def test_front_chain_of_one_stage_loads_the_ammeter_side():
    chain = instances(board.front_chain(1))
    assert chain["xstage1"] == core_stages()["xstage1"]
    assert chain["xstage2"][2:4] == ["y1_in", "b2"]
    assert chain["xstage2"][-1] == "cmd_stage_last"
    assert "xstage3" not in chain


def test_front_chain_ties_the_missing_bits():
    text = board.front_chain(2)
    for bit in (4, 5, 6, 7, 8):
        assert f"rtie_b{bit} b{bit} vss" in text
    assert "rtie_b3 " not in text and "rtie_b2 " not in text


def test_front_chain_refuses_a_count_out_of_range():
    with pytest.raises(ValueError):
        board.front_chain(0)
    with pytest.raises(ValueError):
        board.front_chain(5)


# ------------------------------------------------------------------------------
# Board
# ------------------------------------------------------------------------------

class Corner:
    vdd = 1.8


def test_board_drives_every_control_pin_of_the_core():
    text = board.board(Corner(), 0.8, board.reset_levels())
    ports = instances(text)["xcore"]
    for pin in board.CONTROL_PINS:
        assert pin in ports
        assert f"xd_{pin} d_{pin}" in text
    with open(CORE) as handle:
        header = " ".join(line[1:] if line.startswith("+") else line
                          for line in handle.read().split(".subckt cmd_core")[1]
                          .split("\n\n")[0].splitlines())
    assert header.split()[:len(ports) - 1] == ports[:-1]


def test_board_takes_a_signal_line_in_place_of_the_source():
    text = board.board(Corner(), 0.8, board.reset_levels(), signal="vsignal signal 0 pwl(0 0 1 1)")
    assert "vsignal signal 0 pwl(0 0 1 1)" in text
    assert "vsignal signal 0 dc 0.8" not in text
