# ==============================================================================
# test_operating_point.py : operating points, nodesets and node readers
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import board    # noqa: E402
import measure  # noqa: E402

# ascii raw file of ngspice 45 after op
RAW = """Title: * operating points of noise, by KLU
Date: Thu Dec 24 06:11:27  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(y1_in)\tvoltage
\t2\tv(xinput.follow)\tvoltage
\t3\tv(m.xinput.xmn_follower.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t4\ti(vsupply)\tcurrent
Values:
 0\t1.700000000000000e+00
\t7.798245508100000e-01
\t4.672108302100000e-01
\t4.672108302100000e-01
\t-3.127000000000000e-07
"""


# cell and bench chain
CELL = """.subckt reader_cell vdd vss in out
xmn_sink    out  in   vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmn_cascode mid  in   out vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmp_load    mid  mid  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends reader_cell
"""
CHAIN = """xcell vdd vss bias y reader_cell
cw_y y vss 5f"""
NFET = "msky130_fd_pr__nfet_01v8"


def write(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_voltages_by_node_name(tmp_path):
    voltages = measure.read_operating_point(write(tmp_path, RAW))
    assert voltages["vdd"] == 1.7
    assert voltages["y1_in"] == pytest.approx(0.77982455081, abs=1e-15)
    assert voltages["xinput.follow"] == pytest.approx(0.46721083021, abs=1e-15)
    assert len(voltages) == 4


def test_branch_currents_are_dropped(tmp_path):
    voltages = measure.read_operating_point(write(tmp_path, RAW))
    assert not any("vsupply" in name for name in voltages)


def test_nodeset_names_circuit_nodes_only(tmp_path):
    text = measure.nodeset_text(measure.read_operating_point(write(tmp_path, RAW)))
    lines = text.splitlines()
    assert lines[0] == ".nodeset v(vdd)=1.700000000000000e+00"
    assert ".nodeset v(xinput.follow)=4.672108302100000e-01" in lines
    assert len(lines) == 3
    assert "#" not in text


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_operating_point(tmp_path / "op.raw")


@pytest.mark.parametrize("old, new", [
    ("\t4.672108302100000e-01\n\t-3", "\tgarbled\n\t-3"),
    ("No. Variables: 5", "No. Variables: 6"),
    ("No. Points: 1", "No. Points: 2"),
    ("Flags: real", "Flags: complex"),
    ("\t7.798245508100000e-01", "\tnan"),
    ("\t2\tv(xinput.follow)\tvoltage\n", ""),
    ("Values:\n", ""),
])
def test_garbled_file_fails(tmp_path, old, new):
    assert old in RAW
    with pytest.raises(ValueError):
        measure.read_operating_point(write(tmp_path, RAW.replace(old, new)))


def test_empty_file_fails(tmp_path):
    with pytest.raises(ValueError):
        measure.read_operating_point(write(tmp_path, ""))


def test_nodeset_of_inner_nodes_only_fails():
    with pytest.raises(ValueError):
        measure.nodeset_text({"m.x1#body": 0.0})


# ------------------------------------------------------------------------------
# Node readers
# ------------------------------------------------------------------------------

def readers(tmp_path, nodes):
    cell = tmp_path / "cells.spice"
    cell.write_text(CELL)
    return board.node_readers([str(cell)], CHAIN, nodes)


def test_readers_prefer_the_source(tmp_path):
    found = readers(tmp_path, {"y": "y", "mid": "xcell.mid", "bias": "bias"})
    assert found["y"] == (f"m.xcell.xmn_cascode.{NFET}", "s")
    assert found["mid"] == (f"m.xcell.xmn_cascode.{NFET}", "d")
    assert found["bias"] == (f"m.xcell.xmn_sink.{NFET}", "g")


def test_node_without_grounded_nmos_fails(tmp_path):
    with pytest.raises(ValueError):
        readers(tmp_path, {"vdd": "vdd"})


def test_node_voltages_from_device_states():
    found = {"y": ("m.x.a", "s"), "mid": ("m.x.a", "d"), "bias": ("m.x.b", "g")}
    log = "\n".join(["@m.x.a[vgs] = 4.0000000000e-01", "@m.x.a[vds] = 6.0000000000e-01",
                     "@m.x.a[vbs] = -3.0000000000e-01", "@m.x.b[vgs] = 5.5000000000e-01",
                     "@m.x.b[vds] = 3.0000000000e-01", "@m.x.b[vbs] = -1.0000000000e-06"])
    voltages = board.read_readers(log, found)
    assert voltages["y"] == pytest.approx(0.3)
    assert voltages["mid"] == pytest.approx(0.9)
    assert voltages["bias"] == pytest.approx(0.550001)


def test_print_lines_name_every_state():
    lines = board.print_readers({"y": ("m.x.a", "s"), "z": ("m.x.a", "d")}).splitlines()
    assert lines == ["print @m.x.a[vgs]", "print @m.x.a[vds]", "print @m.x.a[vbs]"]


@pytest.mark.parametrize("log", [
    "@m.x.a[vgs] = 4e-01\n@m.x.a[vds] = 6e-01",
    "@m.x.a[vgs] = 4e-01\n@m.x.a[vds] = 6e-01\n@m.x.a[vbs] = nan",
    "@m.x.a[vgs] = 4e-01\n@m.x.a[vds] = 6e-01\n@m.x.a[vbs] = garbled",
    "",
])
def test_missing_or_garbled_states_fail(log):
    with pytest.raises(ValueError):
        board.read_readers(log, {"y": ("m.x.a", "s")})
