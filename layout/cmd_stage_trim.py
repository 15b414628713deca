#!/usr/bin/env python3
# ==============================================================================
# cmd_stage_trim.py : hand-drawn layout of the trimmed CMD stage
# ==============================================================================
"""Draws cmd_stage_trim as cells/cmd_stage_trim.spice describes it and writes
the GDS named on the command line.

Devices sit in rows of diffusion islands inside guard rings. Gates leave each
island upwards and diffusion nodes downwards, unless marked otherwise, each on
a first-metal stripe to its net's second-metal track in the channel above or
below the row. A net
found in more than one channel climbs a third-metal trunk left of the rows.
The steering switches sit beside the sink array, each at its unit's drain,
so that only yin, on one first-metal rail, climbs to the summing row. The
drains of the three unswitched units join the pd and yout trunks."""

import sys

import gdstk

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

# ------------------------------------------------------------------------------
# Drawing rules, um
# ------------------------------------------------------------------------------

GRID          = 0.005
CONTACT       = 0.17   # licon and mcon
CONTACT_PITCH = 0.34
GATE_SPACE    = 0.11   # contact to gate
DIFF_END      = 0.08   # diffusion past contact
NODE_PLAIN    = 0.3    # uncontacted node of a series stack
POLY_OVER     = 0.13
PAD           = 0.33   # poly and li1 pad of a gate contact
PAD_OFFSET    = 0.35   # diffusion edge to gate contact centre
STRIPE        = 0.3    # met1 stripe and met2 track width
STRIPE_END    = 0.17   # stripe past its contact or via
TRACK_PITCH   = 0.7
TRUNK         = 0.4
TRUNK_PITCH   = 0.8
ISLAND_GAP    = 0.6
RING          = 0.41   # tap width of a guard ring
RING_CLEAR    = 0.8
GROUP_GAP     = 2.0    # ring to ring, keeps n-wells 1.27 apart
TAP_GAP       = 0.3    # lone well tap to diffusion, implants apart
IMPLANT_OVER  = 0.125
WELL_OVER     = 0.18
LVT_OVER      = 0.18


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    return (layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def square(layer, x, y, size):
    return box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def shift(shapes, dx, dy):
    return [(s[0], snap(s[1] + dx), snap(s[2] + dy), snap(s[3] + dx), snap(s[4] + dy)) for s in shapes]


def bounds(shapes):
    return (min(s[1] for s in shapes), min(s[2] for s in shapes),
            max(s[3] for s in shapes), max(s[4] for s in shapes))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def diffusion_contacts(x, y, width):
    """Licon column, li1 strip and mcon over one node."""
    count  = max(1, int((width - 2 * DIFF_END + CONTACT) // CONTACT_PITCH))
    bottom = y + (width - (2 * count - 1) * CONTACT) / 2
    shapes = [box(LICON, x - CONTACT / 2, bottom + 2 * k * CONTACT,
                  x + CONTACT / 2, bottom + (2 * k + 1) * CONTACT) for k in range(count)]
    top = bottom + (2 * count - 1) * CONTACT
    shapes.append(box(LI, x - 0.115, min(bottom - 0.08, y + width / 2 - 0.165),
                      x + 0.115, max(top + 0.08, y + width / 2 + 0.165)))
    shapes.append(square(MCON, x, y + width / 2, CONTACT))
    return shapes


def gate_contact(x, y, length, npc=True, mcon=True):
    """Poly pad with licon, npc, li1 pad and mcon."""
    shapes = [box(POLY, x - max(length, PAD) / 2, y - PAD / 2, x + max(length, PAD) / 2, y + PAD / 2),
              square(LICON, x, y, CONTACT), square(LI, x, y, PAD)]
    if mcon:
        shapes.append(square(MCON, x, y, CONTACT))
    if npc:
        shapes.append(square(NPC, x, y, CONTACT + 0.2))
    return shapes


def island(width, items, lvt=False, space=GATE_SPACE):
    """One diffusion strip from x = 0, y = 0. items alternate nodes and gates:
    node = net, None (uncontacted) or (net, side); gate = (net, length[, side]).
    Returns shapes and pins (net, x, y, side)."""
    shapes, pins, x = [], [], 0.0
    pads = {"up": [], "down": []}
    last = len(items) - 1
    for index, item in enumerate(items):
        if index % 2 == 0:
            net, side = (item, "down") if not isinstance(item, tuple) else item
            if net is None:
                x += NODE_PLAIN
                continue
            size = DIFF_END + CONTACT + space if index in (0, last) else CONTACT + 2 * space
            centre = x + (DIFF_END + CONTACT / 2 if index == 0 else space + CONTACT / 2)
            shapes += diffusion_contacts(centre, 0.0, width)
            pins.append((net, centre, width / 2, side))
            x += size
        else:
            net, length = item[0], item[1]
            side   = item[2] if len(item) > 2 else "up"
            centre = x + length / 2
            pad_y  = width + PAD_OFFSET if side == "up" else -PAD_OFFSET
            shapes.append(box(POLY, x, min(-POLY_OVER, pad_y), x + length, max(width + POLY_OVER, pad_y)))
            shapes += gate_contact(centre, pad_y, length, npc=False)
            pads[side].append((centre, pad_y))
            pins.append((net, centre, pad_y, side))
            x += length
    for row in pads.values():
        if row:
            half = CONTACT / 2 + 0.1
            shapes.append(box(NPC, row[0][0] - half, row[0][1] - half, row[-1][0] + half, row[0][1] + half))
    shapes.append(box(DIFF, 0, 0, x, width))
    if lvt:
        shapes.append(box(LVTN, -LVT_OVER, -LVT_OVER, x + LVT_OVER, width + LVT_OVER))
    return shapes, pins, x


def ring(x0, y0, x1, y1, tap_type):
    """Tap ring with li1 over it, inner edges at the given box."""
    implant = PSDM if tap_type == "p" else NSDM
    edges = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
             (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
    shapes = []
    for ex0, ey0, ex1, ey1 in edges:
        shapes += [box(TAP, ex0, ey0, ex1, ey1), box(LI, ex0, ey0, ex1, ey1),
                   box(implant, ex0 - IMPLANT_OVER, ey0 - IMPLANT_OVER, ex1 + IMPLANT_OVER, ey1 + IMPLANT_OVER)]
    for ex0, ey0, ex1, ey1 in edges:
        horizontal = ex1 - ex0 > ey1 - ey0
        start, stop = (ex0, ex1) if horizontal else (ey0, ey1)
        count = int((stop - start - 0.4) // 0.6) + 1
        for k in range(count):
            along = start + 0.2 + CONTACT / 2 + k * 0.6
            if along + CONTACT / 2 > stop - 0.2:
                break
            cx, cy = (along, (ey0 + ey1) / 2) if horizontal else ((ex0 + ex1) / 2, along)
            shapes.append(square(LICON, cx, cy, CONTACT))
    return shapes


def group(kind, islands, tie_net, guard=True):
    """Islands left to right inside one guard ring, or beside one well tap;
    shifted so that the group starts at x = 0."""
    shapes, pins, x = [], [], 0.0
    for width, items, *options in islands:
        options = options[0] if options else {}
        extra = 1.0 if options.get("lvt") else 0.0
        x += extra
        part_shapes, part_pins, length = island(width, items, **options)
        shapes += shift(part_shapes, x, 0)
        pins += [(net, px + x, py, side) for net, px, py, side in part_pins]
        x += length + ISLAND_GAP + extra
    bx0, by0, bx1, by1 = bounds([s for s in shapes if s[0] in (DIFF, POLY, LI)])
    dx0, dy0, dx1, dy1 = bounds([s for s in shapes if s[0] == DIFF])
    shapes.append(box(NSDM if kind == "n" else PSDM, dx0 - IMPLANT_OVER, dy0 - IMPLANT_OVER,
                      dx1 + IMPLANT_OVER, dy1 + IMPLANT_OVER))
    if guard:
        rx0, ry0, rx1, ry1 = bx0 - RING_CLEAR, by0 - RING_CLEAR, bx1 + RING_CLEAR, by1 + RING_CLEAR
        shapes += ring(rx0, ry0, rx1, ry1, "p" if kind == "n" else "n")
        ties = [(rx0 - RING / 2, ry0 - RING / 2), (rx1 + RING / 2, ry0 - RING / 2)]
        outer = [rx0 - RING, ry0 - RING, rx1 + RING, ry1 + RING]
    else:
        # One tap only, since a ring's junction area would load the tied net
        tx, ty = dx0 - TAP_GAP - RING / 2, (dy0 + dy1) / 2
        shapes += [square(TAP, tx, ty, RING), square(LI, tx, ty, RING), square(LICON, tx, ty, CONTACT),
                   square(NSDM if kind == "p" else PSDM, tx, ty, RING + 2 * IMPLANT_OVER)]
        ties = [(tx, ty)]
        outer = [tx - RING / 2, dy0, dx1, dy1]
    if kind == "p":
        outer = [outer[0] - WELL_OVER, outer[1] - WELL_OVER, outer[2] + WELL_OVER, outer[3] + WELL_OVER]
        shapes.append(box(NWELL, *outer))
    for tie_x, tie_y in ties:
        shapes.append(square(MCON, tie_x, tie_y, CONTACT))
        pins.append((tie_net, tie_x, tie_y, "down"))
    return shift(shapes, -outer[0], 0), [(n, px - outer[0], py, s) for n, px, py, s in pins], outer[2] - outer[0]


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

GAP = ""   # an empty track in a channel order


def track_slots(nets, order):
    """Nets in order, then the rest by name; a GAP in order stays empty
    when nets lie on both sides of it."""
    slots = []
    for net in order:
        if net in nets or (net == GAP and slots and slots[-1] != GAP):
            slots.append(net)
    slots += sorted(set(nets) - set(order))
    while slots and slots[-1] == GAP:
        slots.pop()
    return slots


class Wiring:
    """Channels of met2 tracks joined by met3 trunks."""

    def __init__(self):
        self.shapes   = []
        self.segments = {}   # net: [(y, x_left)]
        self.labels   = {}   # net: (layer, x, y)

    def channel(self, pins, edge, direction, order=()):
        """Tracks beyond edge (below for 'down'), one per net; returns the far edge."""
        slots = track_slots({p[0] for p in pins}, order)
        nets = [net for net in slots if net != GAP]
        sign = -1 if direction == "down" else 1
        track_y = {net: snap(edge + sign * (0.6 + slots.index(net) * TRACK_PITCH)) for net in nets}
        stripes = []
        for net, x, y, _ in pins:
            ty = track_y[net]
            self.shapes.append(box(MET1, x - STRIPE / 2, y - sign * STRIPE_END, x + STRIPE / 2, ty + sign * STRIPE_END))
            self.shapes.append(square(VIA1, x, ty, 0.15))
            stripes.append((x, min(y, ty), max(y, ty), net))
        stripes.sort()
        for k, (x, low, high, net) in enumerate(stripes):
            for other_x, other_low, other_high, other in stripes[k + 1:]:
                if other_x - x >= STRIPE + 0.14:
                    break
                if other != net and other_low < high + 0.5 and low < other_high + 0.5:
                    raise SystemExit(f"stripe clash {net} and {other} at x = {x:.3f}")
        for net, ty in track_y.items():
            xs = [p[1] for p in pins if p[0] == net]
            self.shapes.append(box(MET2, min(xs) - 0.2, ty - STRIPE / 2, max(xs) + 0.2, ty + STRIPE / 2))
            self.segments.setdefault(net, []).append((ty, min(xs) - 0.2))
            self.labels.setdefault(net, (MET2, min(xs), ty))
        return edge + sign * (0.6 + len(slots) * TRACK_PITCH)

    def trunks(self, x_start, first=()):
        """Met3 trunk for every net on more than one segment, nets in first
        nearest the rows and in its order; a GAP in first stays empty."""
        joined = [net for net in self.segments if len(self.segments[net]) > 1]
        slots  = [net for net in first if net == GAP or net in joined]
        slots += [net for net in joined if net not in first]
        for index, net in enumerate(slots):
            if net == GAP:
                continue
            segments = self.segments[net]
            x = snap(x_start - index * TRUNK_PITCH)
            ys = [y for y, _ in segments]
            self.shapes.append(box(MET3, x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, max(ys) + 0.2))
            for y, x_left in segments:
                self.shapes.append(box(MET2, x - 0.2, y - STRIPE / 2, x_left + 0.3, y + STRIPE / 2))
                self.shapes.append(square(VIA2, x, y, 0.2))


# ------------------------------------------------------------------------------
# Sink array
# ------------------------------------------------------------------------------

SINK_WIDTH    = 0.7
SINK_LENGTH   = 20
SINK_GATES    = 24
SINK_GAP      = 0.5
SINK_PITCH    = 2.2
# Rows bottom up: None is a dummy unit, a number a steered unit, a name an
# unswitched unit, whose drain net STANDING gives. Hold the ring closer above
# and below than elsewhere, which keeps the centre row within the 15 um
# latch-up reach (LU.2) of the ring's contacts.
SINK_CLEAR    = 0.5                                    # ring to array, above and below
SINK_ORDER    = (None, "standout1", 0, 2, 4, 6, "stand", 7, 5, 3, 1, "standout2", None)
STANDING      = {"stand": "pd", "standout1": "yout", "standout2": "yout"}
SWITCH_WIDTH  = 0.42
SWITCH_LENGTH = 0.5
SWITCH_GAP    = 0.6                                    # switch island to sink strip
SWITCH_SPAN   = 2 * (DIFF_END + CONTACT + GATE_SPACE + SWITCH_LENGTH) + CONTACT + 2 * GATE_SPACE + SWITCH_GAP
SWITCH_NODES  = {"vdd": DIFF_END + CONTACT / 2 - SWITCH_SPAN,   # rail x, left of the array
                 "yin": -SWITCH_GAP - DIFF_END - CONTACT / 2}


def switch_pair(wiring, unit, node_x, y):
    """xmdump and xmsum of one unit on an island left of its sink strip,
    centred on the strip. The shared sd node joins the strip's drain on
    met2; the gates reach their trunks on met2 segments."""
    items = ["vdd", (f"u{unit}", SWITCH_LENGTH, "up"), f"sd{unit}", (f"uk{unit}", SWITCH_LENGTH, "down"), "yin"]
    shapes, pins, _ = island(SWITCH_WIDTH, items)
    dx, dy = -SWITCH_SPAN, y + (SINK_WIDTH - SWITCH_WIDTH) / 2
    shapes = shift(shapes, dx, dy)
    for net, px, py, side in pins:
        px, py = snap(px + dx), snap(py + dy)
        if net.startswith("sd"):
            shapes += [box(MET1, px - 0.15, py - 0.2, px + 0.15, py + 0.2), square(VIA1, px, py, 0.15),
                       box(MET2, px - 0.2, py - STRIPE / 2, node_x + 0.2, py + STRIPE / 2)]
        elif net.startswith("u"):
            shapes += [box(MET1, px - 0.15, py - 0.2, px + 0.15, py + 0.2), square(VIA1, px, py, 0.15)]
            wiring.segments.setdefault(net, []).append((py, px - 0.1))
    return shapes


def sink_array(wiring):
    """Thirteen strips of 24 gates, dummies on vss at both ends, the standing
    unit at the centre and its two copies next to the dummies. Left of each
    steered unit sit its switches. Returns shapes, the top edge and the x of
    the yin rail, which build() carries up to the yin track."""
    shapes = []
    gate_x = [DIFF_END + CONTACT + GATE_SPACE + k * (SINK_LENGTH + SINK_GAP) for k in range(SINK_GATES)]
    right  = gate_x[-1] + SINK_LENGTH + GATE_SPACE + CONTACT / 2
    end_x  = right + CONTACT / 2 + DIFF_END
    node_x = [DIFF_END + CONTACT / 2] + [g + SINK_LENGTH + SINK_GAP / 2 for g in gate_x[:-1]] + [right]
    top    = (len(SINK_ORDER) - 1) * SINK_PITCH
    for row, unit in enumerate(SINK_ORDER):
        y = row * SINK_PITCH
        shapes.append(box(DIFF, 0, y, end_x, y + SINK_WIDTH))
        shapes += diffusion_contacts(right, y, SINK_WIDTH)[:-1]
        if unit is None:
            # Dummy unit: every node and gate on vss through an li1 comb
            bar = y - PAD_OFFSET if row == 0 else y + SINK_WIDTH + PAD_OFFSET
            for gx in gate_x:
                shapes.append(box(POLY, gx, min(y - POLY_OVER, bar), gx + SINK_LENGTH,
                                  max(y + SINK_WIDTH + POLY_OVER, bar)))
                shapes += gate_contact(gx + SINK_LENGTH / 2, bar, SINK_LENGTH, mcon=False)
            for nx in node_x[:-1]:
                shapes += diffusion_contacts(nx, y, SINK_WIDTH)[:-1]
                shapes.append(box(LI, nx - 0.115, y + SINK_WIDTH / 2, nx + 0.115, bar))
            shapes.append(box(LI, 0, bar - PAD / 2, end_x, bar + PAD / 2))
        else:
            nx, ny = node_x[0], y + SINK_WIDTH / 2
            shapes += diffusion_contacts(nx, y, SINK_WIDTH)
            shapes += [box(MET1, nx - 0.15, ny - 0.2, nx + 0.15, ny + 0.2), square(VIA1, nx, ny, 0.15)]
            if unit in STANDING:
                # drain straight to its trunk
                wiring.segments.setdefault(STANDING[unit], []).append((snap(ny), nx - 0.1))
            else:
                shapes += switch_pair(wiring, unit, nx, y)
    # Shared gates of the eleven units, contacted in the gap above the centre row
    low, high = SINK_PITCH - POLY_OVER, top - SINK_PITCH + SINK_WIDTH + POLY_OVER
    middle = (len(SINK_ORDER) - 1) // 2 * SINK_PITCH + SINK_WIDTH + (SINK_PITCH - SINK_WIDTH) / 2
    for gx in gate_x:
        shapes.append(box(POLY, gx, low, gx + SINK_LENGTH, high))
        shapes += gate_contact(gx + SINK_LENGTH / 2, middle, SINK_LENGTH)
    first, last = gate_x[0] + SINK_LENGTH / 2, gate_x[-1] + SINK_LENGTH / 2
    shapes.append(box(MET1, first - 0.15, middle - 0.15, last + 0.15, middle + 0.15))
    wiring.labels["nsink"] = (MET1, first, middle)
    # vss spine of the right-hand nodes
    shapes.append(box(LI, right - 0.115, -PAD_OFFSET, right + 0.115, top + SINK_WIDTH + PAD_OFFSET))
    shapes.append(box(NSDM, -SWITCH_SPAN - IMPLANT_OVER, -IMPLANT_OVER, end_x + IMPLANT_OVER,
                      top + SINK_WIDTH + IMPLANT_OVER))
    # Rails of the switches: yin up to its track, vdd down to a trunk segment
    switched = [row for row, unit in enumerate(SINK_ORDER) if isinstance(unit, int)]
    rail_low, rail_high = switched[0] * SINK_PITCH - 0.6, switched[-1] * SINK_PITCH + SINK_WIDTH + 0.6
    yin_x, vdd_x = SWITCH_NODES["yin"], SWITCH_NODES["vdd"]
    shapes += [box(MET1, vdd_x - STRIPE / 2, rail_low - 0.7, vdd_x + STRIPE / 2, rail_high),
               square(VIA1, vdd_x, rail_low - 0.45, 0.15),
               box(MET2, vdd_x - 0.3, rail_low - 0.45 - STRIPE / 2, vdd_x + 0.2, rail_low - 0.45 + STRIPE / 2)]
    wiring.segments.setdefault("vdd", []).append((snap(rail_low - 0.45), vdd_x - 0.3))
    bx0, by0, bx1, by1 = bounds([s for s in shapes if s[0] in (DIFF, POLY, LI)])
    rx0, ry0, rx1, ry1 = bx0 - RING_CLEAR, by0 - SINK_CLEAR, bx1 + RING_CLEAR, by1 + SINK_CLEAR
    shapes += ring(rx0, ry0, rx1, ry1, "p")
    for bar in (-PAD_OFFSET, top + SINK_WIDTH + PAD_OFFSET):
        shapes.append(box(LI, node_x[0] - 0.115, bar, node_x[0] + 0.115, ry0 if bar < 0 else ry1))
    tie_x, tie_y = rx0 - RING / 2, ry0 - RING / 2
    shapes += [square(MCON, tie_x, tie_y, CONTACT), box(MET1, tie_x - 0.15, tie_y - 0.2, tie_x + 0.15, tie_y + 0.2),
               square(VIA1, tie_x, tie_y, 0.15),
               box(MET2, tie_x - 0.3, tie_y - STRIPE / 2, tie_x + 0.2, tie_y + STRIPE / 2)]
    wiring.segments.setdefault("vss", []).append((snap(tie_y), tie_x - 0.3))
    shapes.append(box(MET1, yin_x - STRIPE / 2, rail_low, yin_x + STRIPE / 2, ry1 + RING))
    return shapes, ry1 + RING, yin_x


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def unit(drain, gate="pd"):
    """Pfet unit of 1/3 from vdd."""
    return (1, ["vdd", (gate, 3), drain])


def series(drain, count):
    """Series stack of pfet units of 1/3 from vdd, inner nodes uncontacted."""
    items = ["vdd"]
    for k in range(count):
        items += [("pd", 3), None if k < count - 1 else drain]
    return (1, items)


def fingers(width, length, gate, nodes, count):
    """Parallel fingers on one strip, nodes alternating."""
    items = [nodes[0]]
    for k in range(count):
        items += [(gate, length), nodes[(k + 1) % 2]]
    return (width, items)


def mirror_row():
    """The mirror's pfet units of 1/3, spread evenly, dummies at the ends."""
    groups = {"diode": (25, unit("pdx")), "out": (46, unit("pox")), "t5": (4, unit("lt5x")),
              "t4": (2, unit("lt4x")), "t3": (1, unit("lt3x")), "t2": (1, series("lt2x", 2)),
              "t1": (1, series("lt1x", 4)), "t0": (1, series("lt0x", 8)), "half": (1, series("lhalfx", 16))}
    total  = sum(count for count, _ in groups.values())
    placed = {name: 0 for name in groups}
    order  = []
    for step in range(total):
        name = max(groups, key=lambda n: (groups[n][0] * (step + 1) / total - placed[n], groups[n][0]))
        placed[name] += 1
        order.append(groups[name][1])
    dummy = (1, ["vdd", ("vdd", 3), "vdd"])
    return [("p", [dummy] + order + [dummy], "vdd", True)]


def cascode_row():
    """Pfet cascodes, leg switches and inverter pull-ups."""
    islands = []
    for a, b in ((0, 1), (2, 3), (4, 5), (6, 7)):
        islands.append((0.42, [f"uk{a}", (f"u{a}", 0.15), "vdd", (f"u{b}", 0.15), f"uk{b}"]))
    for a, b in (("t5", "t4"), ("t3", "t2"), ("t1", "t0"), ("half", "preset")):
        islands.append((0.42, [f"{a}b", (a, 0.15), "vdd", (b, 0.15), f"{b}b"]))
    islands.append(fingers(5, 1, "pcas", ("pdx", "pd"), 5))
    islands.append(fingers(4.6, 1, "pcas", ("pox", "yout"), 10))
    islands.append(fingers(4, 1, "pcas", ("lt5x", "lt5c"), 1))
    islands.append((1, ["lt5c", ("t5b", 0.5), "yout"]))
    islands.append(fingers(2, 1, "pcas", ("lt4x", "lt4c"), 1))
    islands.append((1, ["lt4c", ("t4b", 0.5), "yout"]))
    for leg in ("t3", "t2", "t1", "t0", "half"):
        islands.append((1, [f"l{leg}x", ("pcas", 1), f"l{leg}c", (f"{leg}b", 0.5), "yout"]))
    return [("p", islands, "vdd", True)]


def logic_row():
    """Nfet fold, leg dumps and inverter pull-downs."""
    islands = [(1, ["nd", ("nd", 4), "vss", ("nd", 4), "nc", ("vbn", 2), "pd"])]
    for a, b in ((0, 1), (2, 3), (4, 5), (6, 7)):
        islands.append((0.42, [f"uk{a}", (f"u{a}", 0.15), "vss", (f"u{b}", 0.15), f"uk{b}"]))
    for a, b in (("t5", "t4"), ("t3", "t2"), ("t1", "t0"), ("half", "preset")):
        islands.append((0.42, [f"{a}b", (a, 0.15), "vss", (b, 0.15), f"{b}b"]))
    for a, b in (("t5", "t4"), ("t3", "t2"), ("t1", "t0")):
        islands.append((0.42, [f"l{a}c", (f"{a}b", 0.5), "vss", (f"{b}b", 0.5), f"l{b}c"]))
    islands.append((0.42, ["lhalfc", ("halfb", 0.5), "vss"]))
    return [("n", islands, "vss", True)]


WIDE = {"space": 0.6}   # inverter input stripe away from its output


def summing_row():
    """Every device on yin but the steering switches, and the whole
    comparator. yin leaves downwards onto one short track, the comparator's
    nets upwards. The yin devices sit together at the left, nearest the
    switches' yin rail."""
    pair = (1, [("co", "up"), ("yin", 1, "down"), ("tail", "up"), ("vmid", 1), ("cm", "up"),
                ("vmid", 1), ("tail", "up"), ("yin", 1, "down"), ("co", "up")], {"lvt": True})
    preset_n = [(0.42, [("vmid", "up"), ("preset", 1), "yin", ("presetb", 0.5), "yin"]),
                (1, ["pd", ("vbn", 2), "yin"])]
    bypass   = [(1, ["yin", ("vbp", 2), "nd"])]
    input_p  = [(0.56, ["yin", ("preset", 0.5), "yin"]), (0.42, ["yin", ("presetb", 1), "vmid"]), pair,
                (1, [("b", "up"), ("co", 0.5), None, ("pinv", 3), "vdd"], WIDE)]
    input_n  = [(1, [("b", "up"), ("co", 0.5), None, ("ninv", 4), "vss"], WIDE),
                (1, [("co", "up"), ("cm", 4), "vss", ("cm", 4), ("cm", "up")])]
    tails    = [unit(("tail", "up"), "pcomp")] * 6
    return [("n", preset_n, "vss", True), ("p", bypass, "yin", False), ("p", input_p, "vdd", True),
            ("n", input_n, "vss", True), ("p", tails, "vdd", True)]


def place_row(groups):
    """Groups side by side; returns shapes and pins with the row's rings at y >= 0."""
    shapes, pins, x = [], [], 0.0
    for kind, islands, tie_net, guard in groups:
        part_shapes, part_pins, width = group(kind, islands, tie_net, guard)
        shapes += shift(part_shapes, x, 0)
        pins += [(n, px + x, py, s) for n, px, py, s in part_pins]
        x += width + GROUP_GAP
    low = bounds(shapes)[1]
    return shift(shapes, 0, -low), [(n, px, py - low, s) for n, px, py, s in pins]


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# Track order nearest the rows first. Give co the track after vmid above the
# summing row, an empty track beyond it, which keeps its load near 5 fF. Keep
# the other switching nets off the first tracks, which couple to yin, and the
# preset pair away from the comparator, since its edges kick the nodes of both.
BELOW_FIRST = ("yin", "vss", "vdd", "vmid")
ABOVE_FIRST = ("vmid", "co", GAP, "vbn", "vbp", "b", "cm", "tail") + tuple(f"u{k}" for k in range(8)) + \
              tuple(f"uk{k}" for k in range(8)) + ("presetb", "preset")

# Trunk order nearest the rows first. Give yout the first trunk, which keeps
# its joins short, and an empty one beyond it, which holds its coupling to nd
# near 2.6 fF. Keep the fold's nodes and biases away from the preset and
# steering trunks, with supply trunks between.
TRUNKS_FIRST = ("yout", GAP, "nd", "pd", "vbn", "vmid", "vss", "vdd")

PORTS = ("vdd vss yin yout b nsink vbn vbp vmid pcas pcomp ninv pinv t0 t1 t2 t3 t4 t5 half "
         "u0 u1 u2 u3 u4 u5 u6 u7 preset").split()


def build():
    wiring = Wiring()
    shapes, y, yin_x = sink_array(wiring)
    for index, groups in enumerate((summing_row(), logic_row(), cascode_row(), mirror_row())):
        row_shapes, pins = place_row(groups)
        height = bounds(row_shapes)[3]
        down = [p for p in pins if p[3] == "down"]
        up   = [p for p in pins if p[3] == "up"]
        tracks = len(track_slots({p[0] for p in down}, BELOW_FIRST))
        base = snap(y + 1.0 + 0.6 + tracks * TRACK_PITCH)
        rail = []
        if index == 0:
            # yin rail of the switches up to the first track, which is yin's
            rail = [("yin", yin_x, base - 0.6, "down")]
            shapes.append(box(MET1, yin_x - STRIPE / 2, y, yin_x + STRIPE / 2, base - 0.6))
        wiring.channel([(n, px, py + base, s) for n, px, py, s in down] + rail, base, "down", order=BELOW_FIRST)
        shapes += shift(row_shapes, 0, base)
        y = wiring.channel([(n, px, py + base, s) for n, px, py, s in up], base + height, "up",
                           order=ABOVE_FIRST)
    wiring.trunks(bounds(shapes)[0] - 1.5, first=TRUNKS_FIRST)
    cell = gdstk.Cell("cmd_stage_trim")
    for layer, x0, y0, x1, y1 in shapes + wiring.shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for port in PORTS:
        layer, x, y = wiring.labels[port]
        cell.add(gdstk.Label(port, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    return cell


def main():
    library = gdstk.Library("cmd_stage_trim", unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(sys.argv[1])


if __name__ == "__main__":
    main()
