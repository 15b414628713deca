#!/usr/bin/env python3
# ==============================================================================
# follower_loop.py : input follower loop gain and phase margin
# ==============================================================================
"""Break the cmd_input follower loop at the shunt gate and print its phase margin.

The loop is opened by Middlebrook's double injection: a series AC voltage source
and a shunt AC current source at the same cut, run one after the other, with
T = (Tv Ti - 1) / (Tv + Ti + 2). The cut sits between the folding device's drain
(driver side) and the gates of the shunt device and the output mirror (load side).
The operating point stays the closed-loop one because both injectors are 0 at DC.

The input of each target comes from a swept transfer, read by walking from the
point nearest mid-range towards the target, so each target is approached from
inside the range as the circuit reaches it in operation. Solved point by point,
the sweep can land on a false solution with kilovolts on the degeneration
resistor, whose x may read anywhere. The walk fails on a point whose follower
nodes lie beyond the rails, and each AC run fails unless its operating point
holds x within 5 % of its target with the same nodes inside the rails.

Run with --self-test to check the loop-gain arithmetic on a circuit with a known
answer. tests/test_follower_loop.py checks the walk and the operating-point check.
"""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import board  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

FULL_SCALE  = 100e-9
TARGETS     = {"bottom": FULL_SCALE / 32, "middle": FULL_SCALE / 2, "top": FULL_SCALE}
VIN_START   = 0.10
VIN_STOP    = 1.80
VIN_STEP    = 0.02
AC_POINTS   = "dec 40 1 1e9"
TOLERANCES  = ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"
LOOP_GATES  = ("xmp_shunt", "xmp_mirror_out")
PROBES      = ("follow", "gate", "fold")
RAIL_MARGIN = 0.2
TARGET_TOL  = 0.05


class BenchError(Exception):
    """A simulation failed or a figure is missing."""


# ------------------------------------------------------------------------------
# Loop-gain arithmetic
# ------------------------------------------------------------------------------

def loop_gain(v_driver, v_load, i_source):
    """T from one frequency of both runs.

    v_driver, v_load: node voltages of the voltage-injection run (driver side,
    load side). i_source: current through the series source in the
    current-injection run (1 A injected into the driver side).
    """
    t_voltage = -v_driver / v_load
    i_load    = -i_source
    t_current = (1 - i_load) / i_load
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(frequencies, gains):
    """Phase margin (deg) and unity-gain frequency (Hz) of the first crossing."""
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise BenchError("loop gain has no usable points")
    if abs(gains[0]) <= 1:
        raise BenchError(f"loop gain at {frequencies[0]:g} Hz is {abs(gains[0]):.3g}, not above 1")
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    for k in range(1, len(gains)):
        above, below = abs(gains[k - 1]), abs(gains[k])
        if above > 1 >= below:
            share = math.log(above) / (math.log(above) - math.log(below))
            log_f = math.log(frequencies[k - 1]) + share * (math.log(frequencies[k]) - math.log(frequencies[k - 1]))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return 180 + phase - 360 * round(phases[0] / 360), math.exp(log_f)
    raise BenchError("loop gain never falls below 1")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def subcircuit(netlist, name):
    """The text of one .subckt block of the netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist)
    return found.group(0) if found else None


def cut_loop(cell, name, net, gates):
    """Copy of subcircuit name, renamed name_loop, whose devices in gates
    take their gate from net_load instead of net, with the two injectors
    placed between net and net_load."""
    if re.search(rf"(?i)\b{net}_load\b", cell):
        raise BenchError(f"{name} already uses the net {net}_load")
    text = re.sub(rf"(?im)^\.subckt\s+{name}\b", f".subckt {name}_loop", cell)
    for device in gates:
        pattern = rf"(?im)^({device}\s+\S+\s+){net}(\s)"
        text, count = re.subn(pattern, rf"\g<1>{net}_load\2", text)
        if count != 1:
            raise BenchError(f"{name} has no single {device} on net {net}")
    injectors = (f"vloop_inject {net}_load {net} dc 0 ac {{va}}\n"
                 f"iloop_inject 0 {net} dc 0 ac {{ia}}\n")
    return re.sub(r"(?im)^\.ends\b.*$", injectors + f".ends {name}_loop", text)


def loop_copy(cell):
    """cmd_input with the shunt gate cut and the two injectors placed."""
    return cut_loop(cell, "cmd_input", "gate", LOOP_GATES)


def bias_lines(netlist):
    """The ibias sink: the bias bank where it exists, otherwise a bench source."""
    if subcircuit(netlist, "cmd_bias"):
        return ("ireference vdd iref 100n\n"
                "xbias vdd 0 iref nsink vbn vbp vmid pcas pcomp ninv pinv ibias cmd_bias\n")
    return "ibias_bench ibias 0 100n\n"


def load_lines():
    """Next stage stand-in: summing node with R/2 sink and both common-gate branches."""
    return """
* next stage stand-in
* gate levels put the summing node near 0.5 V (lower) and 0.9 V (upper)
vlow_level  low_level  0     0.5
vhigh_level high_level 0     0.9
ilow_bias   vdd       cg_n   25n
xmn_cg_diode cg_n     cg_n   low_level 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ihigh_bias  cg_p      0      25n
xmp_cg_diode cg_p     cg_p   high_level vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ireference_half vdd half_ref 50n
xmn_half_diode half_ref half_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_half_sink  summing  half_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_lower      lower    cg_n summing 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_lower_diode lower   lower vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_upper      upper    cg_p summing vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_upper_diode upper   upper 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire load
cw_summing  summing   0      40f
vmeter      xout      summing 0
"""


def common(header, netlist_path, netlist):
    return (f".include {header}\n.include {netlist_path}\n{TOLERANCES}\n"
            f"vsupply vdd 0 {{vdd}}\nvcal cal 0 0\n{bias_lines(netlist)}{load_lines()}")


def probe_echo():
    """Echo fields of the follower nodes that reveal a false solution."""
    return " ".join(f"$&v(xdut.{node})" for node in PROBES)


def sweep_deck(header, netlist_path, netlist):
    return f"""* follower transfer
{common(header, netlist_path, netlist)}
vin vin 0 {VIN_START}
xdut vdd 0 vin xout ibias cal cmd_input
.control
let vin_now = {VIN_START}
while vin_now < {VIN_STOP + VIN_STEP / 2}
  alter vin dc = vin_now
  op
  echo "POINT $&vin_now $&i(vmeter) {probe_echo()}"
  let vin_now = vin_now + {VIN_STEP}
end
.endc
.end
"""


def ac_deck(header, netlist_path, netlist, copy, vin, name):
    return f"""* follower loop, {name}
{common(header, netlist_path, netlist)}
{copy}
.param va=1 ia=0
vin vin 0 {vin:.6f}
xdut vdd 0 vin xout ibias cal cmd_input_loop
.control
op
echo "OPERATING $&i(vmeter) {probe_echo()}"
ac {AC_POINTS}
wrdata {name}_voltage.dat v(xdut.gate) v(xdut.gate_load)
alterparam va=0
alterparam ia=1
reset
ac {AC_POINTS}
wrdata {name}_current.dat i(v.xdut.vloop_inject)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.match(r"\s*(Error|error:|Fatal)", line) or "aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {(bad or ['exit code'])[0]}")
    return done.stdout


def read_columns(path):
    """wrdata rows as lists of floats."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise BenchError(f"{path.name} is empty")
    return rows


def false_node(nodes, vdd):
    """(name, voltage) of the first follower node beyond the rails, or None."""
    for name, voltage in zip(PROBES, nodes):
        if not -RAIL_MARGIN <= voltage <= vdd + RAIL_MARGIN:
            return name, voltage
    return None


def parse_line(line, tag):
    """(x, node voltages) or (vin, x, node voltages) from one echo line."""
    fields = line.split()
    if not fields or fields[0] != tag or len(fields) != len(PROBES) + (3 if tag == "POINT" else 2):
        raise BenchError(f"garbled {tag} line: {line!r}")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise BenchError(f"garbled {tag} line: {line!r}") from None
    if any(math.isnan(value) for value in values):
        raise BenchError(f"{tag} line holds nan: {line!r}")
    count = len(values) - len(PROBES)
    return (*values[:count], tuple(values[count:]))


def input_for(points, target, vdd):
    """vin where x reaches target, by linear interpolation.

    points: (vin, x, node voltages) in rising vin. The walk starts at the true
    point nearest mid-range and moves towards the target. Every point that it
    reaches must be a true one."""
    true_points = [k for k, (_, _, nodes) in enumerate(points) if false_node(nodes, vdd) is None]
    if not true_points:
        raise BenchError("the transfer sweep holds no true point")
    here = min(true_points, key=lambda k: abs(points[k][1] - FULL_SCALE / 2))
    if points[here][1] == target:
        return points[here][0]
    step = 1 if points[here][1] < target else -1
    while 0 <= here + step < len(points):
        (v0, x0, _), (v1, x1, nodes) = points[here], points[here + step]
        found = false_node(nodes, vdd)
        if found:
            raise BenchError(f"false operating point at vin = {v1:.3f} V, "
                             f"{found[0]} at {found[1]:.4g} V")
        if (x0 - target) * (x1 - target) <= 0:
            return v0 + (target - x0) * (v1 - v0) / (x1 - x0)
        here += step
    raise BenchError(f"x never reaches {target * 1e9:.3g} nA")


def check_operating_point(name, x, nodes, target, vdd):
    """Fail unless the AC run's operating point is the one the walk chose."""
    found = false_node(nodes, vdd)
    if found:
        raise BenchError(f"{name}: false operating point, {found[0]} at {found[1]:.4g} V")
    if not abs(x - target) <= TARGET_TOL * target:
        raise BenchError(f"{name}: operating point at x = {x * 1e9:.4g} nA "
                         f"against the {target * 1e9:.3g} nA target")


def measure(folder, header, netlist_path, vdd):
    netlist = Path(netlist_path).read_text()
    cell = subcircuit(netlist, "cmd_input")
    if not cell:
        raise BenchError("the netlist has no .subckt cmd_input")
    copy = loop_copy(cell)

    text = run(folder, "transfer", sweep_deck(header, netlist_path, netlist))
    points = [parse_line(line, "POINT") for line in text.splitlines() if line.startswith("POINT")]
    if len(points) < 10 or any(abs(x) > 1e-6 for _, x, _ in points):
        raise BenchError("transfer sweep gave no sane points")

    figures = {}
    for name, target in TARGETS.items():
        goal = target * (0.999 if name == "top" else 1)
        vin  = input_for(points, goal, vdd)
        text = run(folder, name, ac_deck(header, netlist_path, netlist, copy, vin, name))
        found = [line for line in text.splitlines() if line.startswith("OPERATING")]
        if len(found) != 1:
            raise BenchError(f"{name}: no single operating-point line")
        x, nodes = parse_line(found[0], "OPERATING")
        check_operating_point(name, x, nodes, goal, vdd)
        voltage = read_columns(folder / f"{name}_voltage.dat")
        current = read_columns(folder / f"{name}_current.dat")
        if len(voltage) != len(current):
            raise BenchError(f"{name}: the two runs differ in length")
        frequencies = [row[0] for row in voltage]
        gains = [loop_gain(complex(v[1], v[2]), complex(v[4], v[5]), complex(i[1], i[2]))
                 for v, i in zip(voltage, current)]
        margin, crossing = phase_margin(frequencies, gains)
        figures[f"phase_margin_{name}_deg"] = margin
        figures[f"unity_gain_{name}_hz"]    = crossing
        figures[f"vin_{name}_v"]            = vin
    figures["phase_margin_deg"] = min(figures[f"phase_margin_{name}_deg"] for name in TARGETS)
    return figures


# ------------------------------------------------------------------------------
# Known-answer check
# ------------------------------------------------------------------------------

def self_test():
    """A transconductor loop with known T = gm (Z1 || Z2), checked at two frequencies."""
    gm, r1, c1, r2, c2 = 1e-3, 10e3, 1e-9, 10e3, 3e-9
    for frequency in (1.0, 1e6):
        s = 2j * math.pi * frequency
        z1, z2 = 1 / (1 / r1 + s * c1), 1 / (1 / r2 + s * c2)
        expected = gm * z1 * z2 / (z1 + z2)
        # voltage run: v_load - v_driver = 1, the source carries the load current
        v_load = 1 / (1 + z1 * gm + z1 / z2)
        v_driver = v_load - 1
        # current run: 1 A into the joined node, share into the load side
        z_node = 1 / (1 / z1 + 1 / z2)
        v_node = z_node / (1 + gm * z_node)
        i_source = -v_node / z2
        got = loop_gain(v_driver, v_load, i_source)
        if abs(got - expected) > 1e-6 * abs(expected):
            raise BenchError(f"self-test: T {got} against {expected} at {frequency:g} Hz")
    margin, crossing = phase_margin([1, 10, 100, 1000], [100, 10 * cmath.exp(-1j * math.pi / 4),
                                                         0.1 * cmath.exp(-3j * math.pi / 4), 0.01])
    if abs(crossing - 31.62) > 0.1 or abs(margin - 90) > 0.1:
        raise BenchError(f"self-test: margin {margin} deg at {crossing} Hz")
    for broken in ([], [0.5, 0.2]):
        try:
            phase_margin([1, 10][:len(broken)], broken)
        except BenchError:
            continue
        raise BenchError("self-test: a loop without a crossing was accepted")
    print("self-test passed")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if "--self-test" in sys.argv:
        self_test()
        return 0
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        figures = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          float(os.environ["SIGNOFF_VDD"]))
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"follower_loop failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    board.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
