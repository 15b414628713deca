# ==============================================================================
# board.py : bench board around the CMD analog core
# ==============================================================================
"""The bench side of every whole-chain testbench: supplies, the 100 nA bench
reference, the input source behind 10 kOhm, the x-line and y1 ammeters, kit
buffers on every control pin and kit loads on every comparator bit. It also
writes, runs and reads ngspice decks in the bench's own folder."""

import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402

R          = 100e-9
SOURCE_OHM = 10e3
CELLS      = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT  = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

STAGE_STEER = {1: (0, 3, 4, 7), 2: (0, 1, 3, 4, 6, 7), 3: (0, 1, 3, 4, 7)}
SEARCH_READS = {1: 2, 2: 3, 3: 4}


def trim_pins(stage):
    return [f"trim{stage}_{bit}" for bit in range(6)]


CONTROL_PINS = (trim_pins(1) + trim_pins(2) + trim_pins(3)
                + ["half1", "half2", "half3"] + [f"steer{u}" for u in range(8)] + ["cal"]
                + ["preset2", "preset3", "preset4"])


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

class Corner:
    """The corner that signoff set for this run."""

    def __init__(self):
        missing = [n for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(n)]
        if missing:
            sys.exit(f"board: not run by signoff ({', '.join(missing)} unset)")
        self.header  = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder  = os.environ["SIGNOFF_DIR"]
        self.name    = os.environ["SIGNOFF_CORNER"]
        self.vdd     = float(os.environ["SIGNOFF_VDD"])
        self.temp    = float(os.environ.get("SIGNOFF_TEMP", "27"))
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def includes(corner, extra=()):
    lines = [f".include {corner.header}", f".include {corner.netlist}",
             f".include {os.path.join(ROOT, 'cells', 'cmd_core.spice')}",
             f".include {CELLS}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines)


def core_instance():
    bits = " ".join(f"b{k}" for k in range(1, 9))
    return ("xcore vdd vss vin iref x_out x_in y1_out y1_in " + bits + "\n+ "
            + " ".join(CONTROL_PINS) + " cmd_core")


def front_chain(stages):
    """Bias, follower and stages 1 to stages wired as in cmd_core, with the
    last of them loaded by a last stage; the bits beyond are tied low.
    Benches that read only the front of the chain run this instead of
    cmd_core, because every stage is hundreds of transistors."""
    if not 1 <= stages <= 4:
        raise ValueError("front_chain: one to four stages")
    bias = "nsink vbn vbp vmid pcas pcomp ninv pinv"
    steer = " ".join(f"steer{u}" for u in range(8))
    tied = " ".join(["vss"] * 8)
    inputs = {1: "x_in", 2: "y1_in", 3: "y2", 4: "y3"}
    outputs = {1: "y1_out", 2: "y2", 3: "y3", 4: "y4"}
    lines = [f"xbias   vdd vss iref {bias} ibias_in cmd_bias",
             "xinput  vdd vss vin x_out ibias_in cal cmd_input"]
    for stage in range(1, stages + 1):
        head = f"xstage{stage} vdd vss {inputs[stage]} {outputs[stage]} b{stage} {bias}"
        if stage == 1:
            lines.append(f"{head} " + " ".join(trim_pins(1)) + f" half1\n+ {steer} vss cmd_stage_trim")
        elif stage < 4:
            lines.append(f"{head} " + " ".join(trim_pins(stage))
                         + f" half{stage}\n+ {tied} preset{stage} cmd_stage_trim")
        else:
            lines.append(f"{head} preset4 cmd_stage")
    load = "y1_in" if stages == 1 else outputs[stages]
    lines.append(f"xstage{stages + 1} vdd vss {load} b{stages + 1} nsink vbn vbp vmid pcomp ninv pinv"
                 " cmd_stage_last")
    lines.append("* wire loads as in cmd_core")
    wires = {"x_out": 3, "x_in": 3, "y1_out": 3, "y1_in": 3, "y2": 5, "y3": 5, "y4": 5}
    used = ["x_out", "x_in", "y1_out", "y1_in"] + [outputs[k] for k in range(2, stages + 1)]
    lines += [f"cw_{net:6s} {net:6s} vss {wires[net]}f" for net in used]
    lines += [f"cw_{net:6s} {net:6s} vss 30f" for net in bias.split()]
    lines.append("* comparator bits that the chain leaves out")
    lines += [f"rtie_b{k} b{k} vss 1k" for k in range(stages + 2, 9)]
    return "\n".join(lines)


def calibration_chain():
    """Every node that the three searches read: stages 1 to 4 and a load."""
    return front_chain(4)


def board(corner, vin, levels, drivers=None, core=None, signal=None):
    """Bench around cmd_core. levels maps each control pin to 0 or 1;
    drivers may give a pin its own source line (for timed edges); core
    may replace the cmd_core instance by another circuit on the same nets;
    signal may replace the input source line."""
    drivers = drivers or {}
    lines = [
        "* supplies and reference",
        f"vsupply vdd  0 {corner.vdd}",
        "vground vss  0 0",
        f"vlogic  vddl 0 {corner.vdd}",
        f"iref    vdd  iref {R}",
        "",
        "* input behind the source impedance",
        signal or f"vsignal signal 0 dc {vin} ac 1",
        f"rsource signal vin {SOURCE_OHM}",
        "",
        "* ammeters",
        "vx  x_out  x_in  0",
        "vy1 y1_out y1_in 0",
        "",
        "* control pins through kit buffers",
    ]
    for pin in CONTROL_PINS:
        if pin in drivers:
            lines.append(drivers[pin])
        else:
            level = corner.vdd if levels.get(pin, 0) else 0.0
            lines.append(f"vd_{pin} d_{pin} 0 {level}")
        lines.append(f"xd_{pin} d_{pin} vss vss vddl vddl {pin} sky130_fd_sc_hd__buf_1")
    lines += ["", "* comparator bits into kit inputs"]
    for k in range(1, 9):
        lines.append(f"xl_b{k} b{k} vss vss vddl vddl l_b{k} sky130_fd_sc_hd__buf_1")
    lines += ["", core or core_instance()]
    return "\n".join(lines)


def reset_levels():
    levels = {pin: 0 for pin in CONTROL_PINS}
    for stage in (1, 2, 3):
        levels[f"trim{stage}_5"] = 1
    return levels


# ------------------------------------------------------------------------------
# Control-language pieces
# ------------------------------------------------------------------------------

def declare(*names):
    """Control-language vectors, made before the first analysis.

    ngspice keeps a vector made by let in the plot current at the time; one
    made after an analysis is lost at the next one. Vectors made first live
    in the const plot, which every later plot sees."""
    shared = ["code", "code1", "code2", "code3", "bit", "trial", "level"]
    return "\n".join(f"let {name} = 0" for name in shared + list(names))


def set_pin(corner, pin, value):
    return f"alter vd_{pin} dc = {corner.vdd if value else 0.0}"


def set_code(corner, stage, variable):
    """Drive trim pins of a stage from a control-language vector."""
    lines = []
    for bit in range(6):
        lines.append(f"let level = {corner.vdd} * (floor({variable} / {2 ** bit})"
                     f" - 2 * floor({variable} / {2 ** (bit + 1)}))")
        lines.append(f"alter vd_trim{stage}_{bit} dc = level")
    return "\n".join(lines)


def search_control(corner):
    """The controller's three searches, run at DC, as ngspice control code.

    Each matches the controller: cal high, k units steered, trial code
    = code | bit MSB first, bit cleared when the next comparator reads
    high, half-LSB leg of the stage off during its search and on after."""
    lines = [set_pin(corner, "cal", 1)]
    for stage in (1, 2, 3):
        lines.append(f"let code{stage} = 32")
    for stage in (1, 2, 3):
        read = SEARCH_READS[stage]
        lines.append(f"* search {stage}")
        for unit in range(8):
            lines.append(set_pin(corner, f"steer{unit}", unit in STAGE_STEER[stage]))
        lines.append(set_pin(corner, f"half{stage}", 0))
        lines.append(f"let code{stage} = 0")
        lines.append("let bit = 32")
        lines.append("while bit >= 1")
        lines.append(f"  let trial = code{stage} + bit")
        lines.append("  " + set_code(corner, stage, "trial").replace("\n", "\n  "))
        lines.append("  op")
        lines.append(f"  if v(b{read}) < {corner.vdd / 2}")
        lines.append(f"    let code{stage} = trial")
        lines.append("  end")
        lines.append("  let bit = floor(bit / 2)")
        lines.append("end")
        lines.append(set_code(corner, stage, f"code{stage}"))
        lines.append(set_pin(corner, f"half{stage}", 1))
        lines.append(f"echo \"search_code{stage} = $&code{stage}\"")
    for unit in range(8):
        lines.append(set_pin(corner, f"steer{unit}", 0))
    lines.append(set_pin(corner, "cal", 0))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run(corner, name, text, minutes=30):
    """Write and run one deck in the bench folder; return its log."""
    path = os.path.join(corner.folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=corner.folder,
                                capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        sys.exit(f"board: {name} ran out of time")
    log = result.stdout + result.stderr
    with open(os.path.join(corner.folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or fatal_line(log):
        tail = "\n".join(log.splitlines()[-25:])
        sys.exit(f"board: {name} failed\n{tail}")
    return log


def run_all(corner, decks, minutes=30):
    """Run several decks side by side, each in a folder of its own under the
    bench folder with one ngspice thread; return their logs by name."""
    started = {}
    for name, text in decks.items():
        folder = os.path.join(corner.folder, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        log = open(os.path.join(folder, f"{name}.log"), "w")
        started[name] = (subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT), log)
    failed = []
    for name, (process, log) in started.items():
        try:
            process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            failed.append(f"{name} ran out of time")
        log.close()
    logs = {}
    for name, (process, _) in started.items():
        with open(os.path.join(corner.folder, name, f"{name}.log")) as handle:
            logs[name] = handle.read()
        if process.returncode != 0 or fatal_line(logs[name]):
            tail = "\n".join(logs[name].splitlines()[-15:])
            failed.append(f"{name} failed\n{tail}")
    if failed:
        sys.exit("board: " + "\n".join(failed))
    return logs


def fatal_line(log):
    """First line of a log that voids the run, or None.

    The Icarus shim reports a retracted analog step as a time reversal and
    carries on with the logic a fraction of a step ahead, so that one
    message is let through."""
    checked = re.sub(r"^Error: time reversal .* in Icarus Shim VPI!$", "", log,
                     flags=re.MULTILINE)
    found = re.search(r"^(Error|.*fatal|.*simulation\(s\) aborted|.*Timestep too small).*$",
                      checked, re.MULTILINE | re.IGNORECASE)
    return found.group(0) if found else None


def cpu_minutes():
    """CPU minutes of this bench so far, its ngspice runs included."""
    spent = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        spent += usage.ru_utime + usage.ru_stime
    return spent / 60


def print_cpu():
    print(f"cpu_minutes = {cpu_minutes():.2f}")


def figures(log, names):
    """Named figures from a log; every one must be present."""
    found = measure.read_figures(log)
    missing = [n for n in names if n not in found]
    if missing:
        sys.exit(f"board: missing figures {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Noise from a KLU operating point
# ------------------------------------------------------------------------------

OP_AGREEMENT_V = 1e-3
GROUND_NETS    = ("vss", "0")
READ_ROLES     = ("s", "d", "g")
READ_STATES    = ("vgs", "vds", "vbs")


def node_readers(paths, chain, nodes):
    """For each node of nodes (label to net), a kit NMOS with its bulk on
    ground that touches the net, and the terminal that does, the source
    first. The chain text is the top, its cells come from paths."""
    cells = subcircuits(paths, [f".subckt bench_chain\n{chain}\n.ends"])
    wanted = {net: label for label, net in nodes.items()}
    found = {}

    def walk(cell, path, nets):
        for name, pins, model in cells[cell]["elements"]:
            mapped = [nets.get(pin, f"{path}.{pin}" if path else pin) for pin in pins]
            if model in cells:
                inner = f"{path}.{name}" if path else name
                walk(model, inner, dict(zip(cells[model]["ports"], mapped)))
            elif model in TRANSISTORS and "nfet" in model and mapped[3] in GROUND_NETS:
                device = f"m.{path}.{name}.m{model}"
                for role, net in zip("dgs", mapped[:3]):
                    label = wanted.get(net)
                    rank = READ_ROLES.index(role)
                    if label and (label not in found or rank < found[label][2]):
                        found[label] = (device, role, rank)

    walk("bench_chain", "", {})
    missing = [label for label in nodes if label not in found]
    if missing:
        raise ValueError(f"no grounded NMOS touches {', '.join(missing)}")
    return {label: found[label][:2] for label in nodes}


def print_readers(readers):
    """Control lines printing vgs, vds and vbs of each reading device."""
    devices = sorted({device for device, _ in readers.values()})
    return "\n".join(f"print @{device}[{quantity}]" for device in devices for quantity in READ_STATES)


def read_readers(log, readers):
    """Node voltages from the device states that print_readers printed:
    -vbs at a source, vds - vbs at a drain, vgs - vbs at a gate. vbs is
    taken to the inner body node, which carries only junction leakage."""
    printed = {}
    for line in log.splitlines():
        found = re.match(r"^@(\S+)\[(\w+)\] = (\S+)$", line.strip())
        if found:
            value = float(found.group(3))
            if not math.isfinite(value):
                raise ValueError(f"reader: non-finite state in {line!r}")
            printed[(found.group(1), found.group(2))] = value
    voltages = {}
    for label, (device, role) in readers.items():
        missing = [q for q in READ_STATES if (device, q) not in printed]
        if missing:
            raise ValueError(f"reader: no {', '.join(missing)} printed for {device}")
        vgs, vds, vbs = (printed[(device, q)] for q in READ_STATES)
        voltages[label] = {"s": 0.0, "d": vds, "g": vgs}[role] - vbs
    return voltages


def seeded_noise(corner, name, circuit, chain, states, analyses, nodes):
    """Run one .noise for each state, from its operating point solved by KLU.

    .noise cannot use KLU and solves its own operating point with Sparse
    1.3 from scratch, which at slow_cold takes minutes of gmin stepping. So
    one deck solves every state with KLU first, and each state's noise deck
    sets every circuit node to that solution with .nodeset, from which
    Sparse converges in a few Newton steps.

    After .noise, ngspice's node vector holds the last AC solution, so the
    key nodes of the operating point that .noise solved are read back from
    device states (node_readers) and printed beside the KLU ones. The bench
    fails if any strays by more than OP_AGREEMENT_V.

    circuit is the netlist with its options, chain the analog part of it,
    states maps each state to the control lines that set it, analyses maps
    each state to its .noise and output lines, and nodes maps labels to key
    nodes. Returns the noise logs by state."""
    readers = node_readers([corner.netlist], chain, nodes)
    solve = ["set filetype=ascii"]
    for state, setting in states.items():
        solve += [setting, "op", f"write {name}_{state}_klu.raw"]
    run(corner, f"{name}_op", f"""* operating points of {name}, by KLU
{circuit}
.options klu
.control
{chr(10).join(solve)}
.endc
.end
""")
    logs = {}
    for state, setting in states.items():
        solved = measure.read_operating_point(os.path.join(corner.folder, f"{name}_{state}_klu.raw"))
        missing = [node for node in nodes.values() if node not in solved]
        if missing:
            sys.exit(f"board: no node {', '.join(missing)} in the KLU operating point")
        seeds = os.path.join(corner.folder, f"{name}_{state}.nodeset")
        with open(seeds, "w") as handle:
            handle.write(measure.nodeset_text(solved))
        logs[state] = run(corner, f"{name}_{state}", f"""* {name}, {state}
{circuit}
* seeds from the KLU operating point
.include {seeds}
.control
{setting}
{analyses[state]}
{print_readers(readers)}
.endc
.end
""")
        seeded = read_readers(logs[state], readers)
        for label, node in nodes.items():
            print(f"op_klu_{state}_{label}_mv   = {solved[node] * 1e3:.4f}")
            print(f"op_noise_{state}_{label}_mv = {seeded[label] * 1e3:.4f}")
        difference = max(abs(solved[node] - seeded[label]) for label, node in nodes.items())
        print(f"op_difference_{state}_uv = {difference * 1e6:.2f}")
        if difference > OP_AGREEMENT_V:
            sys.exit(f"board: the operating point of {name} {state} strays"
                     f" {difference * 1e3:.3f} mV from KLU's")
    return logs


# ------------------------------------------------------------------------------
# Calibration and range
# ------------------------------------------------------------------------------

COARSE_V = 0.005
SPAN_V   = (0.2, 1.7)


def search_and_range(corner):
    """The three searches at DC, then a coarse sweep of the input with the
    found trims; returns the codes and the inputs where x reads 0 and R."""
    text = f"""* search and range
{includes(corner)}
{board(corner, 0.8, reset_levels())}
.options gmin=1e-15
.control
{declare()}
{search_control(corner)}
dc vsignal {SPAN_V[0]} {min(SPAN_V[1], corner.vdd)} {COARSE_V}
wrdata range.dat i(vx)
.endc
.end
"""
    log = run(corner, "search", text)
    found = figures(log, [f"search_code{s}" for s in (1, 2, 3)])
    codes = {s: int(found[f"search_code{s}"]) for s in (1, 2, 3)}
    inputs, currents = measure.read_table(os.path.join(corner.folder, "range.dat"), 1)
    low, high = measure.range_ends(inputs, currents, R)
    return codes, low, high


def trimmed_levels(codes):
    """Control levels after calibration: found trims, half-LSB legs on."""
    levels = reset_levels()
    for stage, code in codes.items():
        for bit in range(6):
            levels[f"trim{stage}_{bit}"] = (code >> bit) & 1
        levels[f"half{stage}"] = 1
    return levels


def code_centre(low, high, code):
    """Input at the centre of a code on the ideal grid between the ends."""
    return low + (code + 0.5) * (high - low) / 256


def read_code(corner, log, prefix):
    """Code from eight printed comparator voltages prefix1 .. prefix8."""
    found = figures(log, [f"{prefix}{k}" for k in range(1, 9)])
    voltages = [found[f"{prefix}{k}"] for k in range(1, 9)]
    return measure.bits_to_code(measure.voltages_to_bits(voltages, corner.vdd))


def print_bits(prefix):
    """Control lines printing v(b1) .. v(b8) under prefix1 .. prefix8."""
    return "\n".join(f'echo "{prefix}{k} = $&v(b{k})"' for k in range(1, 9))


# ------------------------------------------------------------------------------
# Controller in d_cosim
# ------------------------------------------------------------------------------

CLOCK_HZ   = 32768
CLOCK_OHM  = 1e3
CLOCK_EDGE = 1e-6
# Clock and reset reach only bridge thresholds, so their edges are slow: ngspice
# restarts from a tenth of an edge after each breakpoint, and 1 us edges cost
# fewer steps than 100 ns ones with the same codes.
LOGIC_PINS = (["ready", "cal"] + [f"preset{n}" for n in (4, 3, 2)]
              + [f"steer{u}" for u in range(7, -1, -1)]
              + [f"half{k}" for k in (3, 2, 1)]
              + [f"trim{s}_{b}" for s in (3, 2, 1) for b in range(5, -1, -1)]
              + [f"gray{b}" for b in range(7, -1, -1)] + [f"code{b}" for b in range(7, -1, -1)])
LOGIC_INPUTS = [f"b{k}" for k in range(8, 0, -1)] + ["clk", "por_n"]


def _wrapped(prefix, names, width=88):
    lines, current = [], prefix
    for name in names:
        if len(current) + len(name) + 1 > width:
            lines.append(current)
            current = "+"
        current += " " + name
    lines.append(current)
    return "\n".join(lines)


def cosim_logic(corner):
    """cmd_logic_cosim: the RTL in Icarus behind bridges and kit buffers.

    Copies the image into the run folder and names it relatively, because
    ngspice lowers the case of sim_args."""
    image = os.path.join(ROOT, "build", "rtl", "cmd_logic.vvp")
    if not os.path.exists(image):
        sys.exit("board: build/rtl/cmd_logic.vvp is missing (make rtl)")
    with open(image, "rb") as source, open(os.path.join(corner.folder, "cmd_logic.vvp"), "wb") as copy:
        copy.write(source.read())
    inputs = [f"digital_{n}" for n in LOGIC_INPUTS]
    outputs = [f"digital_{n}" for n in LOGIC_PINS]
    driven = [f"logic_{n}" for n in LOGIC_PINS]
    lines = [_wrapped(".subckt cmd_logic_cosim vdd vss", LOGIC_INPUTS + LOGIC_PINS),
             _wrapped("abridge_in [", LOGIC_INPUTS + ["]", "["] + inputs + ["]", "logic_in"]),
             _wrapped("alogic [", inputs + ["]", "["] + outputs + ["]", "logic_image"]),
             _wrapped("abridge_out [", outputs + ["]", "["] + driven + ["]", "logic_out"]),
             "* one threshold at mid supply, since an unknown band clocks Icarus twice",
             f".model logic_in    adc_bridge in_low={corner.vdd / 2} in_high={corner.vdd / 2}"
             " rise_delay=1n fall_delay=1n",
             '.model logic_image d_cosim simulation="ivlng" sim_args=["cmd_logic.vvp"]',
             f".model logic_out   dac_bridge out_low=0 out_high={corner.vdd} out_undef={corner.vdd / 2}"
             " t_rise=2n t_fall=2n"]
    for name in LOGIC_PINS:
        lines.append(f"xbuffer_{name} logic_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1")
        lines.append(f"cw_{name} {name} vss 5f")
    lines.append(".ends cmd_logic_cosim")
    return "\n".join(lines)


def logic_board(corner, vin, release, supply=None, signal=None, core=None):
    """Bench around cmd_core with the controller acting: clock and reset
    through 1 kOhm with 1 us edges, por_n released at time release."""
    text = board(corner, vin, reset_levels(), core=core, signal=signal)
    kept = []
    for line in text.splitlines():
        if line.startswith(("vd_", "xd_")):
            continue
        if supply and line.startswith(("vsupply ", "vlogic ")):
            line = line.split(" 0 ")[0] + f" 0 {supply}"
        kept.append(line)
    period = 1 / CLOCK_HZ
    kept += ["",
             "* clock and reset",
             f"vclock clock_source 0 pulse(0 {corner.vdd} 20u {CLOCK_EDGE} {CLOCK_EDGE}"
             f" {period / 2 - CLOCK_EDGE:.9e} {period:.9e})",
             f"rclock clock_source clk {CLOCK_OHM}",
             f"vreset reset_source 0 pwl(0 0 {release:.7e} 0 {release + CLOCK_EDGE:.7e} {corner.vdd})",
             f"rreset reset_source por_n {CLOCK_OHM}",
             "",
             _wrapped("xlogic vdd vss", LOGIC_INPUTS + LOGIC_PINS + ["cmd_logic_cosim"]),
             cosim_logic(corner)]
    return "\n".join(kept)


def print_trims(prefix="found"):
    """Control lines printing the trim codes held on the pins at the end."""
    lines = ["let last = length(time) - 1", "let middle = v(vdd)[last] / 2"]
    for stage in (1, 2, 3):
        lines.append(f"let {prefix}{stage} = 0")
        for bit in range(6):
            lines.append(f"let {prefix}{stage} = {prefix}{stage} + {2 ** bit}"
                         f" * (v(trim{stage}_{bit})[last] gt middle)")
        lines.append(f'echo "{prefix}_code{stage} = $&{prefix}{stage}"')
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

SUPPLY_RAMP      = 10e-6
CROSSING_V       = 1.6
RESET_DELAY      = 0.2e-3
READY_LIMIT      = 6.5e-3
CALIBRATION_STEP = 5e-6


def calibrate(corner, core=None, vin=0.8, from_supply=True):
    """The controller's own calibration in d_cosim: por_n rises 0.2 ms after
    the start, and the run stops when ready rises. Runs on the calibration
    circuit unless core is given. Returns the stored codes by stage and the
    ready time from the start.

    With from_supply the supply ramps from 0 in 10 us and the start is its
    crossing of 1.6 V. Otherwise the run starts from the operating point at
    full supply with por_n low, which spares the power-up transient (three
    quarters of a calibration's CPU time). If that operating point is a
    false state, the bias starts up during the reset delay and the
    controller's wait, as at power-up.

    Benches that need trims call this first and then run with the codes
    held static, because once ready is high nothing moves them."""
    if from_supply:
        if corner.vdd <= CROSSING_V:
            sys.exit("board: the corner's supply does not reach the crossing level")
        crossing = SUPPLY_RAMP * CROSSING_V / corner.vdd
        supply, start = f"pwl(0 0 {SUPPLY_RAMP} {corner.vdd})", "uic"
    else:
        crossing, supply, start = 0.0, None, ""
    text = f"""* calibration with the controller acting
{includes(corner)}
{logic_board(corner, vin, crossing + RESET_DELAY, supply=supply, core=core or calibration_chain())}
.options gmin=1e-15 klu
.control
save v(vdd) v(ready) {" ".join(f"v(trim{s}_{b})" for s in (1, 2, 3) for b in range(6))}
stop when v(ready) > {corner.vdd / 2}
tran {CALIBRATION_STEP} {READY_LIMIT} {start}
let ready_at = time[length(time) - 1]
echo "ready_at_s = $&ready_at"
let ready_level = v(ready)[length(time) - 1]
echo "ready_level = $&ready_level"
{print_trims()}
.endc
.end
"""
    log = run(corner, "calibration", text, minutes=90)
    found = figures(log, ["ready_at_s", "ready_level"] + [f"found_code{s}" for s in (1, 2, 3)])
    if found["ready_level"] < corner.vdd / 2 or found["ready_at_s"] >= READY_LIMIT * 0.999:
        sys.exit(f"board: ready did not rise within {READY_LIMIT * 1e3:.1f} ms")
    codes = {s: int(found[f"found_code{s}"]) for s in (1, 2, 3)}
    return codes, found["ready_at_s"] - crossing


# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

TRANSISTORS  = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
                "sky130_fd_pr__pfet_01v8_hvt")
SWITCH_VDS_V = 0.02
OFF_A        = 1e-12


def subcircuits(paths, texts=()):
    """Ports and element lines (name, nets, model) of every subcircuit, from
    netlist files and from netlist texts."""
    found, current = {}, None
    sources = []
    for path in paths:
        with open(path) as handle:
            sources.append(handle.read())
    for source in sources + list(texts):
        joined = []
        for line in source.splitlines():
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                joined.append(line.strip())
        for line in joined:
            words = [w for w in line.lower().split() if "=" not in w]
            if words[0] == ".subckt":
                current = words[1]
                found[current] = {"ports": words[2:], "elements": []}
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                found[current]["elements"].append((words[0], words[1:-1], words[-1]))
            elif current and not words[0].startswith("."):
                found[current]["elements"].append((words[0], words[1:3], ""))
    return found


def stacks(cell):
    """Transistors of one cell grouped into series stacks and parallel
    fingers: an inner node touched only by the drain and source of two
    devices of one gate and model joins them."""
    devices = [e for e in cell["elements"] if e[2] in TRANSISTORS]
    uses = {}
    for name, nets, model in cell["elements"]:
        for index, net in enumerate(nets):
            channel = model in TRANSISTORS and index in (0, 2)
            uses.setdefault(net, []).append((name, channel))
    parent = {d[0]: d[0] for d in devices}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    gate = {d[0]: (d[1][1], d[2]) for d in devices}
    for net, touching in uses.items():
        if net in cell["ports"] or len(touching) != 2 or not all(c for _, c in touching):
            continue
        first, second = touching[0][0], touching[1][0]
        if first != second and gate[first] == gate[second]:
            parent[root(first)] = root(second)
    terminals = {}
    for name, nets, _ in devices:
        terminals.setdefault((frozenset((nets[0], nets[2])), gate[name]), []).append(name)
    for names in terminals.values():
        for name in names[1:]:
            parent[root(name)] = root(names[0])
    groups = {}
    for name, _, _ in devices:
        groups.setdefault(root(name), []).append(name)
    return list(groups.values())


def transistor_groups(paths, top="cmd_core", prefix="xcore"):
    """ngspice names of every kit transistor under one instance of top,
    grouped into stacks."""
    cells = subcircuits(paths)
    if top not in cells:
        raise ValueError(f"no subcircuit {top} in {', '.join(paths)}")
    groups = []

    def walk(cell, path):
        model_of = {e[0]: e[2] for e in cells[cell]["elements"]}
        for group in stacks(cells[cell]):
            groups.append([f"m.{path}.{n}.m{model_of[n]}" for n in group])
        for name, _, model in cells[cell]["elements"]:
            if model in cells:
                walk(model, f"{path}.{name}")
    walk(top, prefix)
    if not groups:
        raise ValueError(f"no kit transistor under {top}")
    return groups


def print_headroom(names, tag):
    """Control lines printing Vds and Vdsat of each transistor, type-signed."""
    return "\n".join(f'echo "headroom_{tag} {n} $&@{n}[vds] $&@{n}[vdsat] $&@{n}[id]"'
                     for n in names)


def read_headroom(log, groups, tag):
    """Vds - Vdsat of every conducting stack with a drop. A stack is
    saturated when its drain-end segment is, so its largest segment margin
    stands for it. Stacks under 20 mV (switches) or under 1 pA (off) are
    counted apart. Every transistor must appear in the log."""
    table = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == f"headroom_{tag}":
            if len(words) != 5:
                raise ValueError(f"headroom: unreadable line {line!r}")
            table[words[1]] = (float(words[2]), float(words[3]), float(words[4]))
    names = [n for group in groups for n in group]
    missing = [n for n in names if n not in table]
    if missing:
        raise ValueError(f"headroom: {len(missing)} transistors not printed, first {missing[0]}")
    margins, switches = {}, 0
    for group in groups:
        total = sum(table[n][0] for n in group)
        current = max(abs(table[n][2]) for n in group)
        if total < SWITCH_VDS_V or current < OFF_A:
            switches += 1
        else:
            margins[group[0]] = max(table[n][0] - table[n][1] for n in group)
    return margins, switches
