# ==============================================================================
# test_logic_benches.py : log readers of the logic benches
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "logic"))
import icarus       # noqa: E402
import logic_power  # noqa: E402
import logic_reset  # noqa: E402


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

SEARCH_GOOD = """\
PASS search 1 threshold  20.4 LSB  found 20  residue with half leg +0.1 LSB
PASS search 2 threshold  43.4 LSB  found 43  residue with half leg +0.1 LSB
2 passed, 0 failed
"""

SEARCH_ONE_FAILURE = """\
PASS search 1 threshold  20.4 LSB  found 20  residue with half leg +0.1 LSB
FAIL search 2 threshold  43.4 LSB  found 42, expected 43  half 1  residue -0.9 LSB
1 passed, 1 failed
"""

RESET_GOOD = """\
PASS por_n low, clock stopped               dout 0000208200000
PASS no output unknown after reset
0 of 50 outputs unknown
2 passed, 0 failed
"""

RESET_ONE_UNKNOWN = """\
UNKNOWN ready      por_n low, clock stopped
FAIL por_n low, clock stopped               dout X000208200000, expected 0000208200000
FAIL outputs unknown after reset
1 of 50 outputs unknown
0 passed, 2 failed
"""

GARBLED = [
    "",
    "PASS search 1 threshold  20.4 LSB  found 20\n",
    "2 passed, 0 failed\nPASS search 1 threshold  20.4 LSB  found 20\n",
    "FAIL search 2 found 42\n1 passed, 0 failed\n",
    "1 passed, 1 failed\n",
    "VVP error: out of memory\n1 passed, 0 failed\n",
    "0 passed, 0 failed\n",
    "PASS a\n1 passed, 0 failed\n1 passed, 0 failed\n",
]


# ------------------------------------------------------------------------------
# Icarus test logs
# ------------------------------------------------------------------------------

def test_summary_reads_a_clean_log():
    assert icarus.summary(SEARCH_GOOD, 0) == (2, 0)


def test_summary_counts_one_failure():
    assert icarus.summary(SEARCH_ONE_FAILURE, 1) == (1, 1)


@pytest.mark.parametrize("log", GARBLED)
def test_summary_rejects_a_garbled_log(log):
    with pytest.raises(icarus.TestError):
        icarus.summary(log)


def test_summary_rejects_a_crash_behind_a_clean_summary():
    with pytest.raises(icarus.TestError):
        icarus.summary(SEARCH_GOOD, 1)


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_reads_a_clean_log():
    assert logic_reset.unknown_outputs(RESET_GOOD, 0) == set()


def test_reset_counts_one_unknown_output():
    assert logic_reset.unknown_outputs(RESET_ONE_UNKNOWN, 1) == {"ready"}


@pytest.mark.parametrize("log", GARBLED + [
    RESET_GOOD.replace("0 of 50 outputs unknown\n", ""),
    RESET_GOOD.replace("0 of 50", "0 of 49"),
    RESET_ONE_UNKNOWN.replace("1 of 50", "2 of 50"),
    RESET_ONE_UNKNOWN.replace("UNKNOWN ready      por_n low, clock stopped\n", ""),
])
def test_reset_rejects_a_garbled_log(log):
    with pytest.raises(icarus.TestError):
        logic_reset.unknown_outputs(log)


# ------------------------------------------------------------------------------
# Logic power: flip-flop map, replay log, loaded state
# ------------------------------------------------------------------------------

FLOP_MAP = """\
# cmd_logic_flops.txt : flip-flops of cmd_logic
x12 _301_ sky130_fd_sc_hd__dfrtp_1 trim_4
x40 _330_ sky130_fd_sc_hd__dfstp_1 u_ctrl_state_0
"""

REPLAY_GOOD = """\
ready_cycle = 178
trims = 27 40 13
outputs = 1000000000000111100000100000100000
flop _301_ 1
flop _330_ 0
replay done
"""


def test_flop_map_reads_instances_and_kinds():
    flops = logic_power.read_flops(FLOP_MAP)
    assert flops == [("x12", "_301_", "sky130_fd_sc_hd__dfrtp_1", "trim_4"),
                     ("x40", "_330_", "sky130_fd_sc_hd__dfstp_1", "u_ctrl_state_0")]


@pytest.mark.parametrize("text", ["", "# header only\n", "x12 _301_ sky130_fd_sc_hd__dfrtp_1\n",
                                  "x12 _301_ sky130_fd_sc_hd__dfxtp_1 q\n"])
def test_flop_map_rejects_a_garbled_or_unknown_line(text):
    with pytest.raises(SystemExit):
        logic_power.read_flops(text)


def test_replay_log_gives_states_and_outputs():
    flops = logic_power.read_flops(FLOP_MAP)
    states, outputs = logic_power.read_replay(REPLAY_GOOD, flops, (27, 40, 13))
    assert states == {"_301_": 1, "_330_": 0}
    assert outputs[0] == 1 and outputs[1] == 0 and len(outputs) == 34


@pytest.mark.parametrize("log", [
    REPLAY_GOOD.replace("ready_cycle = 178", "ready_cycle = 177"),
    REPLAY_GOOD.replace("ready_cycle = 178", "ready_cycle = -1"),
    REPLAY_GOOD.replace("trims = 27 40 13", "trims = 27 13 40"),
    REPLAY_GOOD.replace("flop _330_ 0\n", ""),
    REPLAY_GOOD.replace("flop _330_ 0", "flop _330_ x"),
    REPLAY_GOOD.replace("flop _330_ 0", "flop _301_ 0"),
    REPLAY_GOOD.replace("flop _330_ 0", "flop _330_ 0\nflop _999_ 1"),
    REPLAY_GOOD.replace("outputs = 1", "outputs = x"),
    REPLAY_GOOD.replace("replay done\n", ""),
    "",
])
def test_replay_log_rejects_a_wrong_or_garbled_run(log):
    flops = logic_power.read_flops(FLOP_MAP)
    with pytest.raises(SystemExit):
        logic_power.read_replay(log, flops, (27, 40, 13))


def test_initial_conditions_set_both_slave_nodes_by_polarity():
    flops = logic_power.read_flops(FLOP_MAP)
    lines = logic_power.initial_conditions(flops, {"_301_": 1, "_330_": 0}, 1.8).splitlines()
    assert lines[0] == ".ic v(xlogic.x12.a_1108_47#)=1.8 v(xlogic.x12.a_1283_21#)=0"
    assert lines[1] == (".ic v(xlogic.x40.a_1032_413#)=0 v(xlogic.x40.a_1182_261#)=1.8"
                        " v(xlogic.x40.a_1602_47#)=1.8")
    flipped = logic_power.initial_conditions(flops, {"_301_": 0, "_330_": 1}, 1.8).splitlines()
    assert flipped[0] == ".ic v(xlogic.x12.a_1108_47#)=0 v(xlogic.x12.a_1283_21#)=1.8"


def test_power_window_holds_whole_periods_after_one_settling_period():
    start, stop = logic_power.window()
    period = 1 / 32768
    assert (stop - start) / period == pytest.approx(logic_power.POWER_PERIODS)
    assert start - logic_power.CLOCK_START_S == pytest.approx(1.25 * period)


def test_output_levels_reject_a_node_at_mid_supply():
    names = logic_power.state_pins()
    found = {f"final_{n}": 0.0 for n in names}
    found["final_ready"] = 1.8
    levels = logic_power.read_levels(found, "final", 1.8)
    assert levels[0] == 1 and sum(levels) == 1
    found["final_cal"] = 0.9
    with pytest.raises(SystemExit):
        logic_power.read_levels(found, "final", 1.8)


def test_state_pins_run_from_ready_to_trim1_bit_0():
    names = logic_power.state_pins()
    assert names[:5] == ["ready", "cal", "preset4", "preset3", "preset2"]
    assert names[-1] == "trim1_0" and len(names) == 34


def test_flow_names_are_escaped_in_the_replay():
    flops = [("x3", "u_ctrl.half[1]$_DFFE_PN0P_", "sky130_fd_sc_hd__dfrtp_2", "net40"),
             ("x4", "_301_", "sky130_fd_sc_hd__dfrtp_1", "trim_4")]
    lines = logic_power.show_lines(flops).splitlines()
    assert lines[0].strip() == 'show("u_ctrl.half[1]$_DFFE_PN0P_", dut.\\u_ctrl.half[1]$_DFFE_PN0P_ .Q);'
    assert lines[1].strip() == 'show("_301_", dut._301_.Q);'


def test_initial_conditions_follow_the_instance_path():
    flops = logic_power.read_flops(FLOP_MAP)
    lines = logic_power.initial_conditions(flops, {"_301_": 1, "_330_": 0}, 1.8,
                                           "xadc.xlogic").splitlines()
    assert lines[0] == ".ic v(xadc.xlogic.x12.a_1108_47#)=1.8 v(xadc.xlogic.x12.a_1283_21#)=0"


def test_larger_flip_flops_share_the_storage_nodes_of_size_one():
    for size in (2, 4):
        assert (logic_power.STORAGE[f"sky130_fd_sc_hd__dfrtp_{size}"]
                == logic_power.STORAGE["sky130_fd_sc_hd__dfrtp_1"])


# ------------------------------------------------------------------------------
# Port order of the logic netlist
# ------------------------------------------------------------------------------

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools", "replay"))
import netlist_spice  # noqa: E402


def subckt_text(ports):
    lines = [".subckt cmd_logic vdd vss " + " ".join(ports[:20])]
    lines += ["+ " + " ".join(ports[k:k + 20]) for k in range(20, len(ports), 20)]
    return "\n".join(lines + ["x1 a b c inv", ".ends"]) + "\n"


def test_netlist_ports_follow_the_declaration_order():
    ports = logic_power.netlist_ports()
    assert ports[0] == "din_9" and ports[10] == "control_15" and ports[26] == "trim_17"
    assert ports[-1] == "result_0" and len(ports) == 60


def test_check_ports_accepts_the_declared_order(tmp_path):
    path = tmp_path / "good.spice"
    path.write_text(subckt_text(logic_power.netlist_ports()))
    logic_power.check_ports(str(path))


def test_check_ports_refuses_ports_sorted_by_name(tmp_path):
    path = tmp_path / "sorted.spice"
    path.write_text(subckt_text(sorted(logic_power.netlist_ports(),
                                       key=lambda p: (p.split("_")[0], -int(p.split("_")[1])))))
    with pytest.raises(SystemExit):
        logic_power.check_ports(str(path))


def test_check_ports_refuses_a_missing_port(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(subckt_text(logic_power.netlist_ports()[:-1]))
    with pytest.raises(SystemExit):
        logic_power.check_ports(str(path))


def test_writer_orders_ports_as_told_and_refuses_a_wrong_list():
    module = {"ports": {"control": {"bits": [2]}, "din": {"bits": [3]}}}
    assert [name for name, _ in netlist_spice.ordered_ports(module, ["din", "control"])] == \
        ["din", "control"]
    assert [name for name, _ in netlist_spice.ordered_ports(module)] == ["control", "din"]
    with pytest.raises(ValueError):
        netlist_spice.ordered_ports(module, ["din"])
    with pytest.raises(ValueError):
        netlist_spice.ordered_ports(module, ["din", "result"])
