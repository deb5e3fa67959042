# ----------------------------------------------------------------------------
# rc_network.py   filter network layout, drawn with klayout.db
# ----------------------------------------------------------------------------
import math
import os
import re
import sys

import klayout.db as db

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETWORK   = os.path.join(ROOT, "circuit", "rc_network.sp")
ARRAY     = os.path.join(ROOT, "circuit", "cap_array.sp")
RESISTOR  = os.path.join(ROOT, "circuit", "res_unit.sp")
OUTPUT    = os.path.join(ROOT, "build", "gds", "rc_network.gds")
CELL      = "rc_network"
MIM       = "sky130_fd_pr__cap_mim_m3_1"
POLY_RES  = "sky130_fd_pr__res_high_po"

# resistor strips left to right, by instance; a dummy strip closes each end
STRIPS = ["xr2p", "xr2n", "xr1pa", "xr1na", "xr1pb", "xr1nb"]

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "poly_res": (66, 13), "npc": (95, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}
GRID         = 0.005

# MIM array. Magic keeps unrelated met3 1.34 um from capm and measures a
# via2's 0.1 um to capm from the via's enclosure, so the tab's via2 sits
# 0.14 um off the capm edge and the column gap holds the tab.
GAP_X        = 1.80    # capm to capm across a column gap, holds the bottom-plate tab
GAP_Y        = 1.50    # capm to capm across a row gap
PLATE_ENC    = 0.14    # met3 around capm
TAB          = 0.42    # bottom-plate tab beyond capm, left side
TRACK_W      = 0.14    # met2 track under a row, widened at its vias
TRACK_PAD    = 0.28
TRACK_PITCH  = 0.50
TRACK_FIRST  = 0.25    # first track above the capm's lower edge
STRAP_W      = 1.50    # met4 strap down a column
XBUS_W       = 1.00
XBUS_GAP     = 0.60
EDGE_GAP     = 1.50    # capm to unrelated met3

# side buses, switches and channel
BUS_W        = 0.60
BUS_PITCH    = 2.00    # wide, to keep the bottom nodes' coupling low
LINE_W       = 0.40    # met3 gate lines and drops
LINE_PITCH   = 0.80
CHANNEL_W    = 0.40    # met2 channel lines
CHANNEL_PITCH= 0.80
RING_W       = 0.41
RING_GAP     = 0.60
WELL_ENC     = 0.18
IMPLANT_ENC  = 0.125
LVTN_ENC     = 0.18
SD           = 0.29    # source or drain region along the channel
CUT          = 0.17
CUT_PITCH    = 0.34
MCON_PITCH   = 0.36
ENDCAP       = 0.13
HEAD         = 0.37    # poly head around a gate licon
HEAD_OFFSET  = 0.45    # diffusion edge to head centre
DEVICE_GAP   = 2.00    # between devices in a column, holds the via stacks
STACK_REACH  = 0.50    # stack centre beyond the device's outer track
STACK_SHIFT  = 0.80    # stack column to the device's near edge
PAD          = 0.50    # met3 and met4 stack pads

# poly resistors
STRIP_GAP    = 1.00
TERMINAL     = 2.08    # poly beyond the resistor marker at each end
SLOT_W       = 0.19
SLOT_L       = 2.00
RES_ENC      = 0.20    # rpm and psdm around the strips
NPC_ENC      = 0.095
RES_RING_GAP = 0.80


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def subckt(path, name):
    text = re.sub(r"\n\+", " ", open(path).read())
    found = re.search(r"^\.subckt\s+%s\s+([^\n]*)$(.*?)^\.ends" % name, text, re.M | re.S | re.I)
    if not found:
        sys.exit("%s: no subcircuit %s" % (os.path.relpath(path, ROOT), name))
    lines = [l.split() for l in found.group(2).splitlines() if l.strip() and not l.startswith("*")]
    return found.group(1).split(), lines


def params(tokens):
    return {k.lower(): float(v) for k, v in (t.split("=") for t in tokens if "=" in t)}


def read_array():
    ports, lines = subckt(ARRAY, "cap_array")
    units, switches = [], []
    for tokens in lines:
        name = tokens[0].lower()
        if len(tokens) > 3 and tokens[3] == MIM:
            p = params(tokens[4:])
            if p["w"] != p["l"]:
                sys.exit("cap_array: %s is not square" % name)
            if tokens[1] != ports[0]:
                sys.exit("cap_array: %s has its top plate on %s" % (name, tokens[1]))
            units.append((name, tokens[2], p["w"]))
        elif len(tokens) > 5 and "fet" in tokens[5]:
            p = params(tokens[6:])
            switches.append({"name": name, "d": tokens[1], "g": tokens[2], "s": tokens[3], "b": tokens[4],
                             "model": tokens[5], "w": p["w"], "l": p["l"]})
        elif name[0] in "xmrcl":
            sys.exit("cap_array: cannot place %s" % " ".join(tokens))
    return ports, units, switches


def read_network():
    ports, lines = subckt(NETWORK, "rc_network")
    arrays, resistors = [], {}
    for tokens in lines:
        if tokens[-1] == "cap_array":
            arrays.append((tokens[0].lower(), tokens[1:-1]))
        elif tokens[-1] == "res_unit":
            resistors[tokens[0].lower()] = tokens[1:-1]
        else:
            sys.exit("rc_network: cannot place %s" % " ".join(tokens))
    return ports, arrays, resistors


def read_resistor():
    _, lines = subckt(RESISTOR, "res_unit")
    found = [t for t in lines if len(t) > 4 and t[4] == POLY_RES]
    if len(found) != 1:
        sys.exit("res_unit: expected one %s" % POLY_RES)
    p = params(found[0][5:])
    return p["w"], p["l"]


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.index = {k: self.layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + "_label"]).insert(db.DText(text, snap(x), snap(y)))

    def stack(self, x, y, low, high):
        """Vias from metal `low` up to metal `high` (1 = met1), with pads."""
        pads = {1: 0.32, 2: 0.40, 3: PAD, 4: PAD}
        cuts = {1: ("via1", 0.15), 2: ("via2", 0.20), 3: ("via3", 0.20)}
        for level in range(low, high + 1):
            self.square("met%d" % level, x, y, pads[level])
            if level < high:
                self.square(cuts[level][0], x, y, cuts[level][1])

    def ring(self, x0, y0, x1, y1, kind):
        """Tap ring with li and met1; kind is the device kind inside."""
        w = RING_W
        for sx0, sy0, sx1, sy1 in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                                   (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
            self.box("tap", sx0, sy0, sx1, sy1)
            self.box("met1", sx0, sy0, sx1, sy1)
            inset = (w - CUT) / 2
            self.box("li", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
            self.box("nsdm" if kind == "p" else "psdm",
                     sx0 - IMPLANT_ENC, sy0 - IMPLANT_ENC, sx1 + IMPLANT_ENC, sy1 + IMPLANT_ENC)
        for horizontal, fixed, lo, hi in ((True, y0 + w / 2, x0 + w, x1 - w), (True, y1 - w / 2, x0 + w, x1 - w),
                                          (False, x0 + w / 2, y0 + w, y1 - w), (False, x1 - w / 2, y0 + w, y1 - w)):
            count = int((hi - lo - 0.4) / 0.5) + 1
            first = snap((lo + hi) / 2 - (count - 1) * 0.25)
            for k in range(count):
                cx, cy = (first + 0.5 * k, fixed) if horizontal else (fixed, first + 0.5 * k)
                self.square("licon", cx, cy, CUT)
                self.square("mcon", cx, cy, CUT)
        if kind == "p":
            self.box("nwell", x0 - WELL_ENC, y0 - WELL_ENC, x1 + WELL_ENC, y1 + WELL_ENC)


class Side:
    """One side of the array, in u (outward from the array edge) and y."""
    def __init__(self, canvas, edge, sign):
        self.canvas = canvas
        self.edge = edge
        self.sign = sign

    def x(self, u):
        return self.edge + self.sign * u

    def box(self, layer, u0, y0, u1, y1):
        self.canvas.box(layer, self.x(u0), y0, self.x(u1), y1)


# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------
# Every group of the cap_array (the fixed part and each segment) takes one
# 2x2 quad per unit, holding one unit of each of the four arrays. The quads
# of a group sit in pairs placed point-symmetric about the array centre, and
# each quad of a pair holds the point image of the other's assignment, so
# every array and every group has its centroid at the centre; a group of odd
# count leaves one quad unpaired, on the innermost places. In the left half
# the p arrays take the left column of each quad and in the right half the
# right column, so each column carries one half's top plates only.
#
# C1 and C2 swap rows from one quad row to the next rather than from quad to
# quad, and the groups fill whole quad rows from the middle out, so the units
# of one bottom node in a quad row share one track. A checkerboard doubled
# the tracks of the open segment's floating node, and their wiring lowered
# the passive cutoff by a further 5%.
def plan_quads(groups):
    total = sum(count for _, count in groups)
    columns = 2 * math.ceil(math.sqrt(total) / 2)
    rows = math.ceil(total / columns)
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    seen, pairs, singles = set(), [], []
    for r in range(rows):
        for c in range(columns):
            image = (columns - 1 - c, rows - 1 - r)
            if (c, r) in seen:
                continue
            seen.update({(c, r), image})
            first = min((c, r), image, key=lambda q: (q[1], q[0]))
            key = (abs(r - centre[1]), abs(c - centre[0]))
            (singles if image == (c, r) else pairs).append((key, first, image if first == (c, r) else (c, r)))
    pairs.sort()
    order = [p[1] for p in sorted(singles)]
    odd = [g for g, count in groups if count % 2]
    while len(order) < len(odd):
        _, first, image = pairs.pop(0)
        order += [first, image]
    place = {}
    for name in odd:
        quad = order.pop(0)
        place.setdefault(name, []).append((quad, quad))
    for name, count in groups:
        for _ in range(count // 2):
            if not pairs:
                sys.exit("cap_array: no room for the units of %s" % name)
            _, first, image = pairs.pop(0)
            place.setdefault(name, []).extend([(first, first), (image, first)])
    return columns, rows, place


def unit_of(half, pair, quad, first, columns):
    """Unit column and row offset within a quad for array `pair` of `half`."""
    left = quad[0] < columns // 2
    column = 0 if (half == 0) == left else 1
    row = (first[1] + pair) % 2
    return column, row if quad == first else 1 - row


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    array_ports, units, switches = read_array()
    network_ports, arrays, resistors = read_network()
    res_w, res_l = read_resistor()
    if len(arrays) != 4:
        sys.exit("rc_network: expected four cap_arrays, found %d" % len(arrays))

    # unit groups by bottom node; the band-pass unit is the odd size
    bottom_port = array_ports[1]
    sizes = sorted({w for _, _, w in units})
    unit = min(sizes, key=lambda s: -sum(1 for _, _, w in units if w == s))
    group_count = {}
    band = []
    for name, node, w in units:
        if w == unit:
            group_count[node] = group_count.get(node, 0) + 1
        else:
            band.append((name, node, w))
    if len(band) > 1:
        sys.exit("cap_array: cannot place %d units of odd size" % len(band))
    groups = sorted(group_count.items(), key=lambda g: (g[1], g[0]))

    # halves by top net; the first x net is the p half, drawn with its
    # plates on the upper bus and its switches on the left
    x_nets = []
    for _, nets in arrays:
        if nets[0] not in x_nets:
            x_nets.append(nets[0])
    if len(x_nets) != 2:
        sys.exit("rc_network: the arrays must share two top nets")
    halves = [[(inst, nets) for inst, nets in arrays if nets[0] == x] for x in x_nets]
    if any(len(h) != 2 for h in halves):
        sys.exit("rc_network: each top net needs two arrays")

    def net(inst_nets, node):
        inst, nets = inst_nets
        if node in array_ports:
            return nets[array_ports.index(node)]
        return "%s/%s" % (inst, node)

    columns, rows, place = plan_quads(groups)
    unit_net = {}          # (col, row) -> bottom net
    unit_half = {}
    for name, spots in place.items():
        for quad, first in spots:
            for half in (0, 1):
                for pair in (0, 1):
                    dc, dr = unit_of(half, pair, quad, first, columns)
                    spot = (1 + 2 * quad[0] + dc, 1 + 2 * quad[1] + dr)
                    if spot in unit_net:
                        sys.exit("array plan: two units on column %d row %d" % spot)
                    unit_net[spot] = net(halves[half][pair], name)
                    unit_half[spot] = half
    last_col, last_row = 2 * columns + 1, 2 * rows + 1

    pitch_x, pitch_y = unit + GAP_X, unit + GAP_Y
    canvas = Canvas()
    side_nets = [set(), set()]
    for spot, half in unit_half.items():
        side_nets[half].add(unit_net[spot])

    # band-pass units at the corners: the p half at the top, point-symmetric
    corners = {}
    if band:
        _, band_node, band_size = band[0]
        spots = [[(0, last_row), (last_col, last_row)], [(last_col, 0), (0, 0)]]
        for half in (0, 1):
            for pair in (0, 1):
                corners[spots[half][pair]] = (net(halves[half][pair], band_node), half, band_size)
                side_nets[half].add(net(halves[half][pair], band_node))

    # ------------------------------------------------------------------------
    # Units
    # ------------------------------------------------------------------------
    def capm_box(col, row):
        x0, y0 = col * pitch_x, row * pitch_y
        if (col, row) not in corners:
            return x0, y0, x0 + unit, y0 + unit
        size = corners[(col, row)][2]
        grow = size - unit
        return (x0 - (grow if col == 0 else 0), y0 - (grow if row == 0 else 0),
                x0 + unit + (grow if col == last_col else 0), y0 + unit + (grow if row == last_row else 0))

    tracks = {}            # row -> {net: [via x]}
    top_vias = {}          # (col, row) -> capm centre for the top strap
    for col in range(last_col + 1):
        for row in range(last_row + 1):
            x0, y0, x1, y1 = capm_box(col, row)
            canvas.box("capm", x0, y0, x1, y1)
            canvas.box("met3", x0 - TAB, y0 - PLATE_ENC, x1 + PLATE_ENC, y1 + PLATE_ENC)
            if (col, row) in unit_net:
                bottom = unit_net[(col, row)]
            elif (col, row) in corners:
                bottom = corners[(col, row)][0]
            else:
                # dummy: top plate joined to its own bottom plate through the tab
                bottom = "vss"
                yc = snap((y0 + y1) / 2)
                canvas.square("via3", x0 + 0.24, yc, 0.2)
                canvas.square("via3", x0 - 0.24, yc, 0.2)
                canvas.box("met4", x0 - 0.405, yc - 0.165, x0 + 0.405, yc + 0.165)
            tracks.setdefault(row, {}).setdefault(bottom, []).append(snap(x0 - 0.24))
            if bottom != "vss":
                xc, yc = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
                top_vias[(col, row)] = (xc, yc)
                for i in (-1, 0, 1):
                    for j in (-1, 0, 1):
                        canvas.square("via3", xc + 0.4 * i, yc + 0.4 * j, 0.2)

    extent = [capm_box(0, 0)[0], capm_box(0, 0)[1],
              capm_box(last_col, last_row)[2], capm_box(last_col, last_row)[3]]

    # ------------------------------------------------------------------------
    # Top plates
    # ------------------------------------------------------------------------
    # The p half's columns are strapped up to the upper x bus and the n
    # half's down to the lower one, so both halves see one dummy row and
    # one bus alike.
    xbus_y = [(extent[3] + XBUS_GAP, extent[3] + XBUS_GAP + XBUS_W),
              (extent[1] - XBUS_GAP - XBUS_W, extent[1] - XBUS_GAP)]
    for col in range(1, last_col):
        members = [(row, unit_half[(col, row)]) for row in range(1, last_row) if (col, row) in unit_half]
        if not members:
            continue
        half = members[0][1]
        if any(h != half for _, h in members):
            sys.exit("array plan: column %d holds both halves" % col)
        xc = top_vias[(col, members[0][0])][0]
        ys = [top_vias[(col, row)][1] for row, _ in members]
        if half == 0:
            canvas.box("met4", xc - STRAP_W / 2, min(ys) - 0.6, xc + STRAP_W / 2, xbus_y[0][0] + 0.1)
        else:
            canvas.box("met4", xc - STRAP_W / 2, xbus_y[1][1] - 0.1, xc + STRAP_W / 2, max(ys) + 0.6)
    for (col, row), (bottom, half, size) in corners.items():
        xc, yc = top_vias[(col, row)]
        if half == 0:
            canvas.box("met4", xc - STRAP_W / 2, yc - 0.6, xc + STRAP_W / 2, xbus_y[0][0] + 0.1)
        else:
            canvas.box("met4", xc - STRAP_W / 2, xbus_y[1][1] - 0.1, xc + STRAP_W / 2, yc + 0.6)

    # ------------------------------------------------------------------------
    # Bottom-plate tracks
    # ------------------------------------------------------------------------
    sides = [Side(canvas, extent[0], -1), Side(canvas, extent[2], 1)]
    order = []
    for half in (0, 1):
        names = sorted(side_nets[half] - set(network_ports), key=lambda n: (n.split("/")[1], n))
        bottoms = [n for n in side_nets[half] if n in network_ports]
        order.append(["vss"] + names + sorted(bottoms))
    bus_u = [{n: EDGE_GAP + BUS_W / 2 + k * BUS_PITCH for k, n in enumerate(o)} for o in order]
    bus_span = [{}, {}]

    def reach(half, name, y):
        span = bus_span[half].setdefault(name, [y, y])
        span[0], span[1] = min(span[0], y), max(span[1], y)

    for row, nets in tracks.items():
        # the p half's nets below vss and the n half's above, so the two
        # halves' tracks never run side by side
        names = sorted(nets, key=lambda n: (1 if n == "vss" else 2 * (n in bus_u[1] and n not in bus_u[0]), n))
        capacity = int((unit - 2 * TRACK_FIRST) / TRACK_PITCH) + 1
        if len(names) > capacity:
            sys.exit("row %d needs %d tracks, room for %d" % (row, len(names), capacity))
        # spread the row's tracks over the plate height, to keep their coupling low
        spread = (unit - 2 * TRACK_FIRST) / max(len(names) - 1, 1)
        for level, name in enumerate(names):
            y = snap(row * pitch_y + TRACK_FIRST + level * spread)
            xs = nets[name]
            for x in xs:
                canvas.square("via2", x, y, 0.2)
                canvas.box("met2", x - 0.185, y - TRACK_PAD / 2, x + 0.185, y + TRACK_PAD / 2)
            ends = []
            for half in (0, 1):
                if name in bus_u[half]:
                    bx = sides[half].x(bus_u[half][name])
                    ends.append(bx)
                    canvas.square("via2", bx, y, 0.2)
                    canvas.box("met2", bx - 0.185, y - TRACK_PAD / 2, bx + 0.185, y + TRACK_PAD / 2)
                    reach(half, name, y)
            if not ends:
                sys.exit("net %s has no side bus" % name)
            lo, hi = min(xs + ends), max(xs + ends)
            canvas.box("met2", lo - 0.2, y - TRACK_W / 2, hi + 0.2, y + TRACK_W / 2)

    # ------------------------------------------------------------------------
    # Switch columns
    # ------------------------------------------------------------------------
    columns_y = (extent[1] + 1.0, extent[3] - 1.0)
    drops = {}             # channel net -> list of x
    last_bus = max(max(b.values()) for b in bus_u) + BUS_W / 2
    ring_u0 = last_bus + 0.9
    stack_u = ring_u0 + RING_W + RING_GAP + 0.3
    device_u = stack_u + STACK_SHIFT
    widest = max(s["w"] for s in switches)
    ring_u1 = device_u + widest + HEAD_OFFSET + 0.6 + 0.3 + RING_GAP + RING_W
    gate_u0 = ring_u1 + 0.8
    gate_nets = []
    for half in (0, 1):
        side = sides[half]
        kinds = [("n", [s for s in switches if "nfet" in s["model"]]), ("p", [s for s in switches if "pfet" in s["model"]])]
        # lay out from the top down: n section, then p section
        ring_top = columns_y[1]
        gate_span = {}
        for kind, members in kinds:
            y = ring_top - RING_W - RING_GAP - 0.6
            for pair in (0, 1):
                owner = halves[half][pair]
                for s in members:
                    if not s["model"].endswith("_lvt"):
                        sys.exit("cap_array: %s is not a low-threshold device" % s["name"])
                    if bottom_port not in (s["d"], s["s"]):
                        sys.exit("cap_array: switch %s does not reach the bottom node" % s["name"])
                    w, l = s["w"], s["l"]
                    height = 2 * SD + l
                    base = snap(y - height)
                    y = base - DEVICE_GAP
                    # diffusion, implants, gate
                    side.box("diff", device_u, base, device_u + w, base + height)
                    side.box("nsdm" if kind == "n" else "psdm", device_u - IMPLANT_ENC, base - IMPLANT_ENC,
                             device_u + w + IMPLANT_ENC, base + height + IMPLANT_ENC)
                    side.box("lvtn", device_u - LVTN_ENC, base - LVTN_ENC, device_u + w + LVTN_ENC, base + height + LVTN_ENC)
                    head_u = device_u + w + HEAD_OFFSET
                    gy = snap(base + SD + l / 2)
                    side.box("poly", device_u - ENDCAP, base + SD, head_u, base + SD + l)
                    hs = max(HEAD, l)
                    side.box("poly", head_u - HEAD / 2, gy - hs / 2, head_u + HEAD / 2, gy + hs / 2)
                    side.box("licon", head_u - CUT / 2, gy - CUT / 2, head_u + CUT / 2, gy + CUT / 2)
                    side.box("npc", head_u - 0.185, gy - 0.185, head_u + 0.185, gy + 0.185)
                    side.box("li", head_u - CUT / 2 - 0.08, gy - CUT / 2, head_u + CUT / 2 + 0.08, gy + CUT / 2)
                    side.box("mcon", head_u - CUT / 2, gy - CUT / 2, head_u + CUT / 2, gy + CUT / 2)
                    side.box("met1", head_u - 0.145, gy - 0.16, head_u + 0.6, gy + 0.16)
                    via_u = head_u + 0.4
                    canvas.square("via1", side.x(via_u), gy, 0.15)
                    gate = net(owner, s["g"])
                    if gate not in gate_nets:
                        gate_nets.append(gate)
                    line_u = gate_u0 + gate_nets.index(gate) * LINE_PITCH
                    side.box("met2", via_u - 0.2, gy - 0.15, line_u + 0.2, gy + 0.15)
                    canvas.square("via2", side.x(line_u), gy, 0.2)
                    gate_span.setdefault(gate, []).append(gy)
                    # source and drain rows, stacked up to met4 and strapped to the buses
                    count = int((w - 2 * 0.06 - CUT) / CUT_PITCH + 1e-6) + 1
                    first = device_u + (w - (count - 1) * CUT_PITCH) / 2
                    mcount = int((count - 1) * CUT_PITCH / MCON_PITCH + 1e-6) + 1
                    mfirst = device_u + (w - (mcount - 1) * MCON_PITCH) / 2
                    for row_y, node, stack_y in ((base + SD / 2, s["s"], base - STACK_REACH),
                                                 (base + height - SD / 2, s["d"], base + height + STACK_REACH)):
                        row_y = snap(row_y)
                        for k in range(count):
                            side.box("licon", first + k * CUT_PITCH - CUT / 2, row_y - CUT / 2,
                                     first + k * CUT_PITCH + CUT / 2, row_y + CUT / 2)
                        side.box("li", first - CUT / 2 - 0.08, row_y - CUT / 2,
                                 first + (count - 1) * CUT_PITCH + CUT / 2 + 0.08, row_y + CUT / 2)
                        for k in range(mcount):
                            side.box("mcon", mfirst + k * MCON_PITCH - CUT / 2, row_y - CUT / 2,
                                     mfirst + k * MCON_PITCH + CUT / 2, row_y + CUT / 2)
                        far = mfirst + (mcount - 1) * MCON_PITCH + CUT / 2 + 0.06
                        side.box("met1", stack_u - 0.115, row_y - 0.115, far, row_y + 0.115)
                        side.box("met1", stack_u - 0.115, min(row_y, stack_y) - 0.115,
                                 stack_u + 0.115, max(row_y, stack_y) + 0.115)
                        canvas.stack(side.x(stack_u), stack_y, 1, 4)
                        target = net(owner, node)
                        if target not in bus_u[half]:
                            sys.exit("switch %s: net %s has no bus" % (s["name"], target))
                        bu = bus_u[half][target]
                        side.box("met4", bu - 0.25, stack_y - 0.2, stack_u, stack_y + 0.2)
                        canvas.square("via3", side.x(bu), stack_y, 0.2)
                        reach(half, target, stack_y)
            ring_bottom = y + DEVICE_GAP - RING_GAP - RING_W - 0.6
            box = [side.x(ring_u0), ring_bottom, side.x(ring_u1), ring_top]
            canvas.ring(min(box[0], box[2]), box[1], max(box[0], box[2]), box[3], kind)
            ring_edge_u = ring_u0 + RING_W / 2
            rails = {net(halves[half][0], m["b"]) for m in members}
            if rails != {"vss" if kind == "n" else "vdd"}:
                sys.exit("cap_array: the %s switches' bodies are on %s" % (kind, " ".join(sorted(rails))))
            if kind == "n":
                # n ring to the vss bus beside it, from its corner
                ry = snap(ring_bottom + RING_W / 2)
                canvas.stack(side.x(ring_edge_u), ry, 1, 4)
                side.box("met4", bus_u[half]["vss"] - 0.25, ry - 0.2, ring_edge_u, ry + 0.2)
                canvas.square("via3", side.x(bus_u[half]["vss"]), ry, 0.2)
                reach(half, "vss", ry)
            else:
                # p ring down to the channel
                du = (ring_u0 + ring_u1) / 2
                canvas.stack(side.x(du), ring_bottom + RING_W / 2, 1, 3)
                drops.setdefault("vdd", []).append((side.x(du), ring_bottom + RING_W / 2))
            ring_top = ring_bottom - 1.5
        if ring_bottom < extent[1]:
            sys.exit("switch column does not fit beside the array")
        for gate, ys in gate_span.items():
            lu = gate_u0 + gate_nets.index(gate) * LINE_PITCH
            drops.setdefault(gate, []).append((side.x(lu), max(ys) + 0.2))
        # side buses, the bottom nets and vss run on down to the channel
        for name, bu in bus_u[half].items():
            lo, hi = bus_span[half].get(name, (None, None))
            if lo is None:
                sys.exit("side bus %s is never used" % name)
            bx = side.x(bu)
            if name in network_ports:
                drops.setdefault(name, []).append((bx, hi + 0.3))
            else:
                canvas.box("met3", bx - BUS_W / 2, lo - 0.3, bx + BUS_W / 2, hi + 0.3)
    side_outer = [sides[h].x(gate_u0 + (len(gate_nets) - 1) * LINE_PITCH + LINE_W / 2) for h in (0, 1)]

    # ------------------------------------------------------------------------
    # Resistors
    # ------------------------------------------------------------------------
    missing = [r for r in resistors if r not in STRIPS]
    if missing or len(resistors) != len(STRIPS):
        sys.exit("rc_network: resistors not in the strip order: %s" % " ".join(missing or STRIPS))
    pitch = res_w + STRIP_GAP
    body = res_l
    length = body + 2 * TERMINAL
    ring_inner = RES_ENC + RES_RING_GAP
    block_w = 8 * pitch - STRIP_GAP + 2 * ring_inner + 2 * RING_W
    res_x0 = side_outer[0] - 2.0 - block_w + RING_W + ring_inner
    mid_y = (extent[1] + extent[3]) / 2
    res_y0 = snap(mid_y - length / 2)
    strips = ["dummy"] + STRIPS + ["dummy"]
    heads = {}             # (strip, end) -> (x centre, y centre)
    for k, name in enumerate(strips):
        x0 = snap(res_x0 + k * pitch)
        xc = x0 + res_w / 2
        canvas.box("poly", x0, res_y0, x0 + res_w, res_y0 + length)
        canvas.box("poly_res", x0, res_y0 + TERMINAL, x0 + res_w, res_y0 + TERMINAL + body)
        for end, slot_y in ((0, res_y0 + TERMINAL - 0.08 - SLOT_L + 0.08), (1, res_y0 + TERMINAL + body)):
            slot_y = snap(slot_y)
            canvas.box("licon", xc - SLOT_W / 2, slot_y, xc + SLOT_W / 2, slot_y + SLOT_L)
            canvas.box("li", xc - SLOT_W / 2 - 0.08, slot_y - 0.08, xc + SLOT_W / 2 + 0.08, slot_y + SLOT_L + 0.08)
            for m in range(5):
                canvas.square("mcon", xc, slot_y + 0.2 + m * 0.4, CUT)
            canvas.box("met1", xc - 0.2, slot_y - 0.06, xc + 0.2, slot_y + SLOT_L + 0.06)
            heads[(k, end)] = (xc, slot_y + SLOT_L / 2)
    canvas.box("rpm", res_x0 - RES_ENC, res_y0 - RES_ENC, res_x0 + 8 * pitch - STRIP_GAP + RES_ENC, res_y0 + length + RES_ENC)
    canvas.box("psdm", res_x0 - RES_ENC, res_y0 - RES_ENC, res_x0 + 8 * pitch - STRIP_GAP + RES_ENC, res_y0 + length + RES_ENC)
    canvas.box("npc", res_x0 - NPC_ENC, res_y0 - NPC_ENC, res_x0 + 8 * pitch - STRIP_GAP + NPC_ENC, res_y0 + length + NPC_ENC)
    rbox = (res_x0 - ring_inner - RING_W, res_y0 - ring_inner - RING_W,
            res_x0 + 8 * pitch - STRIP_GAP + ring_inner + RING_W, res_y0 + length + ring_inner + RING_W)
    canvas.ring(*rbox, "n")

    # dummy strips to the ring
    for k, edge in ((0, rbox[0]), (len(strips) - 1, rbox[2])):
        for end in (0, 1):
            xc, yc = heads[(k, end)]
            canvas.box("met1", min(xc, edge), yc - 0.5, max(xc, edge), yc + 0.5)

    # strip ends: the p half's x net and inner joints at the top, the n
    # half's x net and the nets that leave through the channel at the bottom
    def height(name):
        if name == x_nets[0]:
            return 2
        if name == x_nets[1]:
            return -2
        if name in drops:
            return -1
        return 1 if name not in network_ports else 0

    ends = {}
    for k, name in enumerate(strips):
        if name == "dummy":
            continue
        low, high = sorted(resistors[name][:2], key=height)
        ends.setdefault(low, []).append(heads[(k, 0)])
        ends.setdefault(high, []).append(heads[(k, 1)])
    xbus_left = min(heads[(k, 0)][0] for k in range(1, len(strips) - 1)) - 1.0
    strap_level = 0
    for name, points in ends.items():
        if name == x_nets[0] or name == x_nets[1]:
            half = x_nets.index(name)
            for xc, yc in points:
                canvas.stack(xc, yc, 1, 4)
                by = xbus_y[half]
                canvas.box("met4", xc - 0.25, min(yc, by[0]), xc + 0.25, max(yc, by[1]))
        elif name in drops:
            for xc, yc in points:
                canvas.stack(xc, yc - 0.6, 1, 3)
                drops.setdefault(name, []).append((xc, yc - 0.6))
        elif name in network_ports:
            xc, yc = points[0]
            canvas.label("met1", name, xc, yc)
        else:
            if len(points) != 2:
                sys.exit("resistor net %s joins %d strip ends" % (name, len(points)))
            # inner joints: one on met2, the next on met3, so they may cross
            (xa, ya), (xb, yb) = sorted(points)
            level = 2 + strap_level % 2
            sy = snap(ya + (0.6 if level == 2 else -0.6))
            for xc in (xa, xb):
                canvas.stack(xc, sy, 1, level)
            canvas.box("met%d" % level, xa - 0.2, sy - 0.25, xb + 0.2, sy + 0.25)
            strap_level += 1
    canvas.stack(rbox[0] + RING_W / 2 + 2.0, rbox[1] + RING_W / 2, 1, 3)
    drops.setdefault("vss", []).append((rbox[0] + RING_W / 2 + 2.0, rbox[1] + RING_W / 2))

    # x buses
    for half in (0, 1):
        y0, y1 = xbus_y[half]
        canvas.box("met4", xbus_left, y0, extent[2] + 0.5, y1)
        canvas.label("met4", x_nets[half], (extent[0] + extent[2]) / 2, (y0 + y1) / 2)

    # ------------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------------
    floor = min(xbus_y[1][0], rbox[1], columns_y[0]) - 1.5
    names = sorted(drops, key=lambda n: (n not in ("vss", "vdd"), n))
    for k, name in enumerate(names):
        y = snap(floor - CHANNEL_W / 2 - k * CHANNEL_PITCH)
        xs = [x for x, _ in drops[name]]
        for x, top in drops[name]:
            canvas.box("met3", x - LINE_W / 2, y - 0.25, x + LINE_W / 2, top)
            canvas.square("via2", x, y, 0.2)
        canvas.box("met2", min(xs) - 0.3, y - CHANNEL_W / 2, max(xs) + 0.3, y + CHANNEL_W / 2)
        if name in network_ports:
            canvas.label("met2", name, min(xs), y)
    missing = [p for p in network_ports if p not in drops and p not in x_nets and p not in ends]
    if missing:
        sys.exit("ports not drawn: " + " ".join(missing))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    size = canvas.top.dbbox()
    print("%s: %.2f x %.2f um" % (os.path.relpath(OUTPUT, ROOT), size.width(), size.height()))


if __name__ == "__main__":
    main()
