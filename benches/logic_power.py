#!/usr/bin/env python3
# ==============================================================================
# logic_power.py : logic supply power after ready, on transistors
# ==============================================================================
"""Brings the controller and translator, as the OpenROAD flow left them, to
their state after a calibration that ends at given trim codes, then
simulates them in kit cells on the 32.768 kHz clock and averages the logic's
supply current over whole clock periods.

The calibration is replayed on the gate-level netlist in Icarus, with the
kit's cell models, on a 1 MHz bench clock. Every flip-flop's state three
cycles after ready is then loaded into the storage nodes of the same
flip-flop in the transistor netlist. Replaying the calibration on
transistors cost about 8 s of one thread per clock cycle whatever the clock
rate, because every edge takes about 50 time points. The clock pin is driven
through 1 kOhm with 1 ns edges.

    python3 benches/logic_power.py [CODE1 CODE2 CODE3]

prints logic_power_uw = X under the SIGNOFF_* environment, and exits
non-zero when a simulation fails, the replay does not reach ready on its
edge or at the given codes, or the transistor netlist does not hold the
loaded state through the window."""

import collections.abc
import os
import re
import subprocess
import sys
import time
import types

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import board    # noqa: E402
import icarus   # noqa: E402
import measure  # noqa: E402

NETLIST  = os.path.join("build", "flow", "cmd_logic.spice")
CELLS    = os.path.join("build", "flow", "cmd_logic_cells.spice")
FLOPS    = os.path.join("build", "flow", "cmd_logic_flops.txt")
GATES    = os.path.join("build", "flow", "results", "sky130hd", "cmd_logic", "base", "6_final.v")
REPLAY   = os.path.join("benches", "logic", "replay_tb.sv")
KIT_VLOG = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "verilog")

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

PERIOD_S       = 1 / 32768
CLOCK_EDGE_S   = 1e-9
CLOCK_OHM      = 1e3
CLOCK_START_S  = 5e-6
READY_CYCLES   = 37 + 3 * (4 + 6 * 7) + 3   # wait, three searches, finish
SETTLE_PERIODS = 1
POWER_PERIODS  = 4
WIRE_F         = 5e-15

# Comparator answer 20 us behind the trim pins, static after ready
COMPARATOR_OHM = 1e6
COMPARATOR_F   = 20e-12

# Codes for a run by hand
DEFAULT_CODES = (27, 40, 13)

# Bits outside the searches, as at a mid-code input
QUIET_BITS = {1: 1, 5: 0, 6: 1, 7: 0, 8: 1}

# Largest step between clock edges; each edge is a breakpoint of its source
STEP_S = 5e-6

# Storage nodes of each kit flip-flop, True where the node equals Q. Both
# latch nodes of the slave are set, because one alone lets the operating
# point settle the latch either way. The flow sizes some flip-flops up, and
# each size of the kit keeps the node names of size 1.
DFRTP_NODES = (("a_1108_47#", True), ("a_1283_21#", False))
DFSTP_NODES = (("a_1032_413#", True), ("a_1182_261#", False), ("a_1602_47#", False))
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": DFRTP_NODES,
    "sky130_fd_sc_hd__dfrtp_2": DFRTP_NODES,
    "sky130_fd_sc_hd__dfrtp_4": DFRTP_NODES,
    "sky130_fd_sc_hd__dfstp_1": DFSTP_NODES,
    "sky130_fd_sc_hd__dfstp_2": DFSTP_NODES,
    "sky130_fd_sc_hd__dfstp_4": DFSTP_NODES,
}


def window():
    """Start and stop of the power window, whole clock periods after one
    settling period, a quarter period away from the edges."""
    start = CLOCK_START_S + (SETTLE_PERIODS + 0.25) * PERIOD_S
    return start, start + POWER_PERIODS * PERIOD_S


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

def trim_nodes(stage):
    return [f"trim{stage}_{bit}" for bit in range(5, -1, -1)]


PRESET_NODES = ["preset4", "preset3", "preset2"]


# The subcircuit lists din[9:0], control[15:0], trim[17:0] and result[15:0], MSB first
def logic_pins():
    inputs  = [f"b{k}" for k in range(8, 0, -1)] + ["clk", "por_n"]
    control = (["ready", "cal"] + PRESET_NODES + [f"steer{u}" for u in range(7, -1, -1)]
               + ["half3", "half2", "half1"])
    trims   = trim_nodes(3) + trim_nodes(2) + trim_nodes(1)
    result  = [f"gray{i}" for i in range(7, -1, -1)] + [f"code{i}" for i in range(7, -1, -1)]
    return inputs, control + trims + result


def state_pins():
    """control and trim outputs, MSB first, as replay_tb prints them."""
    return logic_pins()[1][:34]


# Port buses of cmd_logic in declaration order, the order of the pins that
# logic_pins() and cells/cmd_adc.spice connect by position
PORT_BUSES = (("din", 10), ("control", 16), ("trim", 18), ("result", 16))


def netlist_ports():
    """Signal ports that the netlist's subcircuit must list, in order."""
    return [f"{bus}_{bit}" for bus, width in PORT_BUSES for bit in range(width - 1, -1, -1)]


def check_ports(path):
    """The netlist's subcircuit must hold vdd, vss and the ports of
    netlist_ports(), in that order, since instances connect by position."""
    words = []
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt cmd_logic"):
                words = line.split()
            elif words and line.startswith("+"):
                words += line[1:].split()
            elif words:
                break
    expected = ["vdd", "vss"] + netlist_ports()
    if words[2:] != expected:
        raise SystemExit(f"logic_power: the ports of {path} are not {' '.join(expected[:4])} ..."
                         f" {expected[-1]} in that order")


# ------------------------------------------------------------------------------
# Replay in Icarus
# ------------------------------------------------------------------------------

def read_flops(text):
    """Flip-flop map lines: SPICE instance, cell name, kind, Q node."""
    flops = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 4 or not words[0].startswith("x"):
            raise SystemExit(f"logic_power: unreadable flip-flop line {line!r}")
        if words[2] not in STORAGE:
            raise SystemExit(f"logic_power: no storage nodes known for {words[2]}")
        flops.append(tuple(words))
    if not flops:
        raise SystemExit("logic_power: the flip-flop map is empty")
    return flops


def verilog_name(name):
    """A plain identifier as it is, any other name escaped."""
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
        return name
    return "\\" + name + " "


def show_lines(flops):
    """flops.svh: one show() a flip-flop, by its cell name in the netlist."""
    return "".join(f'        show("{cell}", dut.{verilog_name(cell)}.Q);\n'
                   for _, cell, _, _ in flops)


def read_replay(log, flops, codes):
    """States of the flip-flops and of the 34 control and trim outputs.

    ready must rise on its edge, the trims must end at codes, and every
    flip-flop must be printed once as 0 or 1."""
    found = {}
    ready = trims = outputs = None
    for line in log.splitlines():
        words = line.split()
        if line.startswith("flop ") and len(words) == 3:
            if words[1] in found:
                raise SystemExit(f"logic_power: flip-flop {words[1]} printed twice")
            found[words[1]] = words[2]
        elif re.fullmatch(r"ready_cycle = -?\d+", line.strip()):
            ready = int(words[2])
        elif re.fullmatch(r"trims = \d+ \d+ \d+", line.strip()):
            trims = tuple(int(w) for w in words[2:])
        elif re.fullmatch(r"outputs = [01xz]{34}", line.strip()):
            outputs = words[2]
    if "replay done" not in log:
        raise SystemExit("logic_power: the replay did not finish")
    if ready != READY_CYCLES:
        raise SystemExit(f"logic_power: replay raised ready at edge {ready}, not {READY_CYCLES}")
    if trims != tuple(codes):
        raise SystemExit(f"logic_power: replay ended at trims {trims}, not {tuple(codes)}")
    if outputs is None or set(outputs) - {"0", "1"}:
        raise SystemExit(f"logic_power: replay outputs unknown ({outputs})")
    states = {}
    for _, cell, _, _ in flops:
        if found.get(cell) not in ("0", "1"):
            raise SystemExit(f"logic_power: flip-flop {cell} reads {found.get(cell)}")
        states[cell] = int(found[cell])
    extra = set(found) - set(states)
    if extra:
        raise SystemExit(f"logic_power: replay printed unknown flip-flops {sorted(extra)}")
    return states, [int(bit) for bit in outputs]


def replay(folder, codes, flops):
    """Run replay_tb on the gate-level netlist; return flip-flop and output states."""
    with open(os.path.join(folder, "flops.svh"), "w") as handle:
        handle.write(show_lines(flops))
    image = os.path.join(folder, "replay.vvp")
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", folder,
                       "-o", image, os.path.join(KIT_VLOG, "primitives.v"),
                       os.path.join(KIT_VLOG, "sky130_fd_sc_hd.v"),
                       os.path.join(ROOT, GATES), os.path.join(ROOT, REPLAY)]
    runs = [compile_command, ["vvp", "-N", image] + [f"+code{s}={c}" for s, c in zip((1, 2, 3), codes)]]
    log = ""
    for command in runs:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                    timeout=60 * icarus.RUN_MINUTES)
        except subprocess.TimeoutExpired as error:
            raise SystemExit(f"logic_power: {command[0]} ran out of time") from error
        log = result.stdout + result.stderr
        if result.returncode != 0:
            tail = "\n".join(log.splitlines()[-10:])
            raise SystemExit(f"logic_power: {command[0]} failed\n{tail}")
    with open(os.path.join(folder, "replay.log"), "w") as handle:
        handle.write(log)
    return read_replay(log, flops, codes)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def initial_conditions(flops, states, vdd, path="xlogic"):
    """.ic lines setting the slave latch of every flip-flop to its state;
    path is the logic instance's hierarchical name in the deck."""
    lines = []
    for instance, cell, kind, _ in flops:
        words = []
        for node, follows in STORAGE[kind]:
            level = vdd if states[cell] == follows else 0.0
            words.append(f"v({path}.{instance}.{node})={level:g}")
        lines.append(".ic " + " ".join(words))
    return "\n".join(lines)


def comparator(stage, code):
    """Bench-side stage emulation: reads high when the trimmed gain, in trim
    LSB with the half-LSB leg, exceeds code + 0.4, so the search ends at code."""
    read = board.SEARCH_READS[stage]
    weights = " + ".join(f"{1 << bit}*v(trim{stage}_{bit})" for bit in range(5, -1, -1))
    return "\n".join([
        f"bstage{stage} stage{stage} 0 v = {{vdd/2}} * (1 + tanh(40 * (({weights}",
        f"+ + 0.5*v(half{stage})) / {{vdd}} - {code + 0.4})))",
        f"rstage{stage} stage{stage} b{read} {COMPARATOR_OHM:g}",
        f"cstage{stage} b{read} 0 {COMPARATOR_F:g}",
    ])


def deck(corner, codes, flops, states):
    inputs, outputs = logic_pins()
    nodes = " ".join(inputs + outputs)
    start, stop = window()
    end = stop + PERIOD_S / 4
    quiet = "\n".join(f"vb{k} b{k} 0 {corner.vdd if level else 0}"
                      for k, level in sorted(QUIET_BITS.items()))
    loads = "\n".join(f"cw_{node:<8} {node:<8} 0 {WIRE_F:g}" for node in outputs + ["b2", "b3", "b4"])
    high = PERIOD_S / 2 - CLOCK_EDGE_S
    finals = "\n".join(f"meas tran final_{node} find v({node}) at={stop:.9g}" for node in state_pins())
    firsts = "\n".join(f"meas tran first_{node} find v({node}) at={start:.9g}" for node in state_pins())
    saved = " ".join(["i(vlogic)", "clk"] + state_pins())
    return f"""* logic power after ready
* ==============================================================================
* logic_power.sp : synthesised logic in its state after ready, clock running
* ==============================================================================

.include {corner.header}
.include {os.path.join(ROOT, CELLS)}
.include {os.path.join(ROOT, NETLIST)}

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

* logic supply alone
vlogic  vdd 0 {corner.vdd}
vground vss 0 0

* clock and reset from outside, 1 kOhm and 1 ns edges, reset released
vclock  clock_source 0 pulse(0 {corner.vdd} {CLOCK_START_S:g} {CLOCK_EDGE_S:g} {CLOCK_EDGE_S:g} {high:g} {PERIOD_S:.9g})
rclock  clock_source clk {CLOCK_OHM:g}
vreset  reset_source 0 {corner.vdd}
rreset  reset_source por_n {CLOCK_OHM:g}

* bits outside the searches
{quiet}

* searched stages
{comparator(1, codes[0])}
{comparator(2, codes[1])}
{comparator(3, codes[2])}

xlogic vdd vss {nodes} cmd_logic

* estimated wire load
{loads}

* ------------------------------------------------------------------------------
* State after ready, from the gate-level replay
* ------------------------------------------------------------------------------

{initial_conditions(flops, states, corner.vdd)}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Tighten the truncation-error control: at fast_hot the default let a step
* straddle a clock edge and the timer jumped from 23 to 48
.options klu trtol=1

.control
set num_threads=1
save {saved}
tran {STEP_S:g} {end:.9g}
wrdata logic_power.dat i(vlogic) v(clk)
{firsts}
{finals}
.endc

.end
"""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_levels(found, prefix, vdd):
    """Output states, MSB first, from measured voltages; none may sit mid-supply."""
    levels = []
    for node in state_pins():
        value = found[f"{prefix}_{node}"]
        if 0.1 * vdd < value < 0.9 * vdd:
            raise SystemExit(f"logic_power: {node} at {value:.3f} V, neither low nor high")
        levels.append(1 if value > vdd / 2 else 0)
    return levels


def corner_of(corner_env):
    """A board.Corner, or a mapping holding SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD."""
    if isinstance(corner_env, collections.abc.Mapping):
        missing = [n for n in ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD") if not corner_env.get(n)]
        if missing:
            raise SystemExit(f"logic_power: {', '.join(missing)} unset")
        corner = types.SimpleNamespace(header=corner_env["SIGNOFF_HEADER"],
                                       folder=corner_env["SIGNOFF_DIR"],
                                       vdd=float(corner_env["SIGNOFF_VDD"]))
    else:
        corner = corner_env
    spiceinit = os.path.join(corner.folder, ".spiceinit")
    if not os.path.exists(spiceinit):
        with open(spiceinit, "w") as handle:
            handle.write(board.SPICEINIT)
    return corner


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def replayed_state(corner, codes):
    """Flip-flop map, flip-flop states and output states after a replayed
    calibration ending at codes."""
    codes = tuple(int(c) for c in codes)
    if len(codes) != 3 or any(not 0 <= c <= 63 for c in codes):
        raise SystemExit(f"logic_power: codes {codes} are not three trims of 0 to 63")
    try:
        icarus.build([NETLIST, CELLS, FLOPS, GATES])
    except icarus.TestError as error:
        raise SystemExit(f"logic_power: {error}") from error
    check_ports(os.path.join(ROOT, NETLIST))

    with open(os.path.join(ROOT, FLOPS)) as handle:
        flops = read_flops(handle.read())
    states, expected = replay(corner.folder, codes, flops)
    return flops, states, expected


def check_outputs(found, expected, vdd):
    """Outputs at the window's start and end must equal the replay's."""
    for prefix in ("first", "final"):
        levels = read_levels(found, prefix, vdd)
        if levels != expected:
            wrong = [n for n, a, b in zip(state_pins(), levels, expected) if a != b]
            raise SystemExit(f"logic_power: {prefix} outputs differ from the replay at "
                             f"{', '.join(wrong)}")


def logic_power_uw(corner_env, codes=DEFAULT_CODES):
    """Logic supply power in uW after a calibration ending at codes."""
    corner = corner_of(corner_env)
    codes = tuple(int(c) for c in codes)
    flops, states, expected = replayed_state(corner, codes)

    log = board.run(corner, "logic_power", deck(corner, codes, flops, states))
    names = [f"{prefix}_{node}" for prefix in ("first", "final") for node in state_pins()]
    check_outputs(board.figures(log, names), expected, corner.vdd)

    times, supply = measure.read_table(os.path.join(corner.folder, "logic_power.dat"), 2)[:2]
    supply = [-i for i in supply]
    start, stop = window()
    watts = measure.average_power(times, supply, corner.vdd, PERIOD_S, start, stop)
    return watts * 1e6


def main():
    codes = [int(word) for word in sys.argv[1:]] or list(DEFAULT_CODES)
    began = time.time()
    power = logic_power_uw(os.environ, codes)
    print(f"trims {codes[0]} {codes[1]} {codes[2]} loaded, {time.time() - began:.0f} s")
    print(f"logic_power_uw = {power:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
