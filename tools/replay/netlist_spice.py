#!/usr/bin/env python3
# ==============================================================================
# netlist_spice.py : Yosys JSON netlist to kit-cell SPICE subcircuit
# ==============================================================================
"""Write a mapped Yosys netlist as one SPICE subcircuit of kit cells."""

import argparse
import fnmatch
import json
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS  = {"0": "vss", "1": "vdd"}
LINE_WIDTH = 100

# Estimated wire load of a net, about 10 um of local route and 3 um a sink
WIRE_F       = 1.5e-15
WIRE_SINK_F  = 0.5e-15

# Flip-flops, whose states the logic power bench loads
FLOP_PREFIX  = "sky130_fd_sc_hd__df"


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_cell_pins(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    pins   = {}
    joined = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line.strip())
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def read_cell_bodies(path, cells):
    """Return the library's text of the given subcircuits, in library order."""
    bodies = []
    keep   = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                keep = words[1] in cells
                if keep:
                    bodies.append("")
            if keep:
                bodies[-1] += line
            if words and words[0].lower() == ".ends":
                keep = False
    return bodies


# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

def clean_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


# List port bits in declaration order, most significant first, because d_cosim
# lists the same module's pins that way and a deck can then swap the two.
def ordered_ports(module, order=()):
    """The module's ports, in the given order of names where one is given,
    because a flow may write them in another order than the RTL declares."""
    found = module["ports"]
    if not order:
        return list(found.items())
    if sorted(order) != sorted(found):
        raise ValueError(f"port order {' '.join(order)} does not name the ports"
                         f" {' '.join(sorted(found))}")
    return [(name, found[name]) for name in order]


def name_nets(module, order=()):
    """Return the ordered port node list and a {bit: node} map."""
    names = {}
    ports = []

    for port, entry in ordered_ports(module, order):
        bits = entry["bits"]
        for index in reversed(range(len(bits))):
            node = f"{port}_{index}" if len(bits) > 1 else port
            bit  = bits[index]
            if isinstance(bit, str):
                raise ValueError(f"port {port}[{index}] is tied to constant {bit}")
            if bit in names:
                raise ValueError(f"port {port}[{index}] shares a net with {names[bit]}")
            names[bit] = node
            ports.append(node)

    used = set(names.values())
    for netname, entry in sorted(module["netnames"].items()):
        if entry.get("hide_name", 0):
            continue
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            node = clean_name(f"{netname}_{index}" if len(bits) > 1 else netname)
            while node in used:
                node += "_"
            names[bit] = node
            used.add(node)

    return ports, names


def node_of(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise ValueError(f"undriven or unknown constant '{bit}' on a cell pin")
        return CONSTANTS[bit]
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


def direction_of(netlist, kind, pin):
    """Return a cell pin's direction from the Liberty blackbox in the netlist."""
    blackbox = netlist["modules"].get(kind, {})
    return blackbox.get("ports", {}).get(pin, {}).get("direction")


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def wrap(words, first):
    lines = [first]
    for word in words:
        if len(lines[-1]) + len(word) + 1 > LINE_WIDTH:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def physical_only(kind, patterns):
    """True for a cell with no function, such as a tap or a fill cell."""
    return any(fnmatch.fnmatchcase(kind, pattern) for pattern in patterns)


def convert(netlist_path, library_path, top, output_path, cells_path=None, flops_path=None,
            physical=(), order=()):
    with open(netlist_path) as handle:
        netlist = json.load(handle)
    if top not in netlist["modules"]:
        raise ValueError(f"module {top} not found in {netlist_path}")
    module = netlist["modules"][top]
    pins   = read_cell_pins(library_path)

    ports, names = name_nets(module, order)
    lines = [
        "* " + "=" * 78,
        f"* {output_path.split('/')[-1]} : {top} synthesised to kit cells",
        "* " + "=" * 78,
        "",
    ]
    lines += wrap(["vdd", "vss"] + ports, f".subckt {top}")
    lines.append("")

    count   = 0
    dropped = 0
    sinks   = {}
    flops   = []
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if physical_only(kind, physical):
            dropped += 1
            continue
        if kind not in pins:
            raise ValueError(f"cell {kind} is not in the kit library")
        nodes = []
        for pin in pins[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"pin {pin} of {kind} is {len(bits)} bits wide")
                node = node_of(bits[0], names)
                nodes.append(node)
                sinks.setdefault(node, 0)
                if direction_of(netlist, kind, pin) != "output":
                    sinks[node] += 1
            elif direction_of(netlist, kind, pin) == "output":
                nodes.append(f"open_{count + 1}_{pin.lower()}")
            else:
                raise ValueError(f"input {pin} of {kind} is not connected")
        extra = set(cell["connections"]) - set(pins[kind])
        if extra:
            raise ValueError(f"{kind} has no pin {sorted(extra)} in the kit library")
        count += 1
        lines += wrap(nodes + [kind], f"x{count}")
        if kind.startswith(FLOP_PREFIX):
            if "Q" not in cell["connections"]:
                raise ValueError(f"flip-flop {cell_name} has no Q pin")
            flops.append((f"x{count}", cell_name, kind, nodes[pins[kind].index("Q")]))

    # Load every net driven inside the block, because the kit cells carry no
    # junction or wire capacitance and a bare gate switches in a few ps, far
    # below any transient step that a whole calibration can afford.
    lines += ["", "* estimated wire load"]
    for node in sorted(sinks):
        if node in ("vdd", "vss"):
            continue
        farads = WIRE_F + WIRE_SINK_F * sinks[node]
        lines.append(f"cw_{node} {node} vss {farads * 1e15:.1f}f")

    lines += ["", f".ends {top}", ""]
    if count == 0:
        raise ValueError(f"module {top} holds no cells")

    with open(output_path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"{output_path}: {count} cells, {len(ports)} signal ports, {dropped} physical-only cells dropped")

    # Parse only the kit cells in use, because the whole library costs ngspice seconds
    if cells_path:
        used   = {cell["type"] for cell in module["cells"].values()
                  if not physical_only(cell["type"], physical)}
        bodies = read_cell_bodies(library_path, used)
        if len(bodies) != len(used):
            raise ValueError(f"found {len(bodies)} of {len(used)} cells in the kit library")
        header = ["* " + "=" * 78,
                  f"* {cells_path.split('/')[-1]} : kit cells used by {top}",
                  "* " + "=" * 78, "", ""]
        with open(cells_path, "w") as handle:
            handle.write("\n".join(header) + "\n".join(bodies))
        print(f"{cells_path}: {len(bodies)} kit cells")

    # One line a flip-flop: SPICE instance, cell name as in the Verilog netlist, kind, Q node
    if flops_path:
        with open(flops_path, "w") as handle:
            handle.write(f"# {flops_path.split('/')[-1]} : flip-flops of {top}\n")
            handle.writelines(" ".join(flop) + "\n" for flop in flops)
        print(f"{flops_path}: {len(flops)} flip-flops")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("library", help="kit cell SPICE library")
    parser.add_argument("top",     help="module to write")
    parser.add_argument("output",  help="SPICE file to write")
    parser.add_argument("--cells", help="SPICE file to write the kit cells in use to")
    parser.add_argument("--flops", help="text file to write the flip-flop map to")
    parser.add_argument("--physical", nargs="*", default=[],
                        help="name patterns of physical-only cells to leave out")
    parser.add_argument("--port-order", nargs="*", default=[],
                        help="port names in the order to write them")
    arguments = parser.parse_args()
    try:
        convert(arguments.netlist, arguments.library, arguments.top, arguments.output,
                arguments.cells, arguments.flops, arguments.physical, arguments.port_order)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
