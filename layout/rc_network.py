# ----------------------------------------------------------------------------
# rc_network.py   filter network layout, drawn with klayout.db
# ----------------------------------------------------------------------------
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

# resistor strips left to right, by instance, the x strips nearest the array;
# a dummy strip closes each end
STRIPS = ["xr1nb", "xr1pb", "xr1na", "xr1pa", "xr2n", "xr2p"]

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "poly_res": (66, 13), "npc": (95, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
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
TRACK_FIRST  = 0.25    # tab via to the capm's near edge
STRAP_W      = 0.40    # met4 strap down a column, over one via3 column
XBUS_W       = 0.36    # in the row gap inside the dummy ring
MID_GAP      = 8.00    # capm to capm across the middle gap, holds five lines
RISER_LANE   = 0.66    # second riser in a column gap, left of the tab's via
TRUNK_W      = 0.40    # met1 lines in the middle gap
TRUNK_PITCH  = 1.20
RING_SPACE   = 1.50    # between an n ring and a p ring along a strip
EDGE_GAP     = 1.50    # capm to unrelated met3

# switch strips and channel
BUS_W        = 0.40
BUS_PITCH    = 1.00
LINE_W       = 0.40    # met3 gate, vss and vdd lines
LINE_PITCH   = 0.80
CHANNEL_W    = 0.40    # met2 channel lines
CHANNEL_PITCH= 0.80
RING_W       = 0.41
RING_GAP     = 0.60
WELL_ENC     = 0.18
IMPLANT_ENC  = 0.125
LVTN_ENC     = 0.18
SD           = 0.29    # source or drain region along the channel
FINGERS      = 2       # per switch, around one shared drain
CUT          = 0.17
CUT_PITCH    = 0.34
MCON_PITCH   = 0.36
ENDCAP       = 0.13
HEAD         = 0.37    # poly head around a gate licon
HEAD_OFFSET  = 0.45    # diffusion edge to head centre
DEVICE_GAP   = 2.00    # between devices in a column, holds the via stacks
SHARED_GAP   = 0.80    # between devices whose sources share one stack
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



class Transposed:
    """A canvas seen with x and y exchanged, so a side's code draws a strip."""
    def __init__(self, canvas):
        self.canvas = canvas

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, y0, x0, y1, x1)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, y, x, size)

    def stack(self, x, y, low, high):
        self.canvas.stack(y, x, low, high)

    def ring(self, x0, y0, x1, y1, kind):
        self.canvas.ring(y0, x0, y1, x1, kind)


# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------
# Each array is split into two half-blocks of 4 x 4 places, row 0 at the
# outer edge. The half-blocks lie in two rows with each array's halves on a
# diagonal, and p and n mirrored about the vertical centre line:
#
#     C1p_a  C2p_a | centre | C2n_a  C1n_a
#     C1n_b  C2n_b | centre | C2p_b  C1p_b
#
# Inside a half-block every switched group is one compact group at the
# outer edge, under its own gates, filled from the inner side so that a
# missing unit leaves a dummy beside the ring. The fixed units fill the rest
# and face the middle gap, where the low-impedance nets run.
BLOCK        = 4
REGIONS      = [[(0, 1), (1, 1), (0, 0), (1, 0)], [(2, 1), (2, 0)], [(3, 0)]]
FIXED_PLACES = [(3, 1), (0, 2), (1, 2), (2, 2), (3, 2), (0, 3), (1, 3), (2, 3), (3, 3)]


def main():
    array_ports, units, switches = read_array()
    network_ports, arrays, resistors = read_network()
    res_w, res_l = read_resistor()
    if len(arrays) != 4:
        sys.exit("rc_network: expected four cap_arrays, found %d" % len(arrays))
    bottom_port = array_ports[1]

    # ------------------------------------------------------------------------
    # Groups
    # ------------------------------------------------------------------------
    sizes = sorted({w for _, _, w in units})
    unit = max(sizes, key=lambda s: sum(1 for _, _, w in units if w == s))
    count, size_of, order = {}, {}, []
    for name, node, w in units:
        if node not in count:
            order.append(node)
        count[node] = count.get(node, 0) + 1
        if size_of.setdefault(node, w) != w:
            sys.exit("cap_array: units of two sizes on %s" % node)
    gates = {}
    for node in order:
        if node == bottom_port:
            continue
        found = {}
        for s in switches:
            if node in (s["d"], s["s"]):
                kind = "n" if "nfet" in s["model"] else "p"
                if kind in found:
                    sys.exit("cap_array: two %s switches on %s" % (kind, node))
                if not s["model"].endswith("_lvt"):
                    sys.exit("cap_array: %s is not a low-threshold device" % s["name"])
                if {s["d"], s["s"]} != {node, bottom_port}:
                    sys.exit("cap_array: %s does not join %s to %s" % (s["name"], node, bottom_port))
                found[kind] = s
        if set(found) != {"n", "p"}:
            sys.exit("cap_array: %s needs one n and one p switch" % node)
        gates[node] = found
    used = {s["name"] for g in gates.values() for s in g.values()}
    if len(used) != len(switches):
        sys.exit("cap_array: switches on no unit: %s" % " ".join(s["name"] for s in switches if s["name"] not in used))

    # groups that share their gates are the two halves of one segment
    by_gate = {}
    for node in order:
        if node in gates:
            key = (gates[node]["n"]["g"], gates[node]["p"]["g"])
            by_gate.setdefault(key, []).append(node)
    split, upper, lower = [], [], []
    for key, nodes in by_gate.items():
        if len(nodes) == 2 and all(size_of[n] == unit for n in nodes):
            split.append(nodes)
        elif len(nodes) == 1 and size_of[nodes[0]] == unit and count[nodes[0]] == 1:
            upper.append(nodes[0])
        elif len(nodes) == 1 and count[nodes[0]] == 1:
            lower.append(nodes[0])
        else:
            sys.exit("cap_array: cannot place the groups %s" % " ".join(nodes))
    split.sort(key=lambda nodes: -max(count[n] for n in nodes))
    if len(split) > len(REGIONS):
        sys.exit("cap_array: %d split segments, room for %d" % (len(split), len(REGIONS)))
    for nodes, region in zip(split, REGIONS):
        for n in nodes:
            if count[n] > len(region):
                sys.exit("cap_array: %s has %d units, room for %d" % (n, count[n], len(region)))
    fixed = count.get(bottom_port, 0)
    if fixed // 2 > len(FIXED_PLACES) or fixed % 2 > 1 or len(upper) > 1 or len(lower) > 1:
        sys.exit("cap_array: the fixed units and single units do not fit")

    # halves by top net; the first x net is the p half
    x_nets = []
    for _, nets in arrays:
        if nets[0] not in x_nets:
            x_nets.append(nets[0])
    if len(x_nets) != 2:
        sys.exit("rc_network: the arrays must share two top nets")
    halves = [[(inst, nets) for inst, nets in arrays if nets[0] == x] for x in x_nets]
    if any(len(h) != 2 for h in halves):
        sys.exit("rc_network: each top net needs two arrays")

    def net(owner, node):
        inst, nets = owner
        if node in array_ports:
            return nets[array_ports.index(node)]
        return "%s/%s" % (inst, node)

    # ------------------------------------------------------------------------
    # Places
    # ------------------------------------------------------------------------
    pitch_x, pitch_y = unit + GAP_X, unit + GAP_Y
    wide = max(sizes)
    centre_pitch = wide + GAP_X
    last_col = 4 * BLOCK + 1
    last_row = 2 * BLOCK + 1

    def col_x(col):
        """x of column col; 'L' and 'R' are the centre columns."""
        if col == "L":
            return (2 * BLOCK + 1) * pitch_x
        if col == "R":
            return (2 * BLOCK + 1) * pitch_x + centre_pitch
        if col <= 2 * BLOCK:
            return col * pitch_x
        return (col - 2 * BLOCK - 1) * pitch_x + (2 * BLOCK + 1) * pitch_x + 2 * centre_pitch

    def row_y(row):
        return row * pitch_y + (MID_GAP - GAP_Y if row > BLOCK else 0)

    plates = {}            # key -> {"box", "net", "x", "half"}; half 1 is the top row

    def put(key, x0, y0, size, bottom, top_net, half):
        if key in plates:
            sys.exit("array plan: two units at %s" % (key,))
        plates[key] = {"box": (x0, y0, x0 + size, y0 + size), "net": bottom, "x": top_net, "half": half}

    risers = []            # (plate key, net, strip) plate-to-strip connections
    stubs = []             # (plate key, net) plate-to-middle connections
    blocks = [
        # (half, pair, group half, first column, mirrored, top row)
        (0, 0, 0, 1, False, True), (0, 1, 0, 1 + BLOCK, False, True),
        (1, 1, 0, 2 * BLOCK + 1, True, True), (1, 0, 0, 3 * BLOCK + 1, True, True),
        (1, 0, 1, 1, False, False), (1, 1, 1, 1 + BLOCK, False, False),
        (0, 1, 1, 2 * BLOCK + 1, True, False), (0, 0, 1, 3 * BLOCK + 1, True, False),
    ]
    for half, pair, part, first, mirrored, top in blocks:
        owner = halves[half][pair]
        x_net = net(owner, array_ports[0])

        def spot(local):
            c, r = local
            col = first + (BLOCK - 1 - c if mirrored else c)
            row = last_row - 1 - r if top else 1 + r
            return (col, row)

        taken = set()
        for nodes, region in zip(split, REGIONS):
            node = nodes[part]
            places = region[:count[node]]
            for local in places:
                col, row = spot(local)
                put((col, row), col_x(col), row_y(row), unit, net(owner, node), x_net, int(top))
                taken.add(local)
            outer = min(places, key=lambda p: (p[1], p[0] if not mirrored else -p[0]))
            risers.append((spot(outer), net(owner, node), int(top), owner, node, (half, pair)))
        fixed_places = FIXED_PLACES[:fixed // 2]
        for local in fixed_places:
            col, row = spot(local)
            put((col, row), col_x(col), row_y(row), unit, net(owner, bottom_port), x_net, int(top))
            taken.add(local)
        if fixed_places:
            risers.append((spot(fixed_places[0]), net(owner, bottom_port), int(top), owner, None, (half, pair)))
            # the two rows of half-blocks drop from different columns, so
            # their stubs never meet in the middle gap
            facing = [p for p in fixed_places if p[1] == BLOCK - 1]
            if not facing:
                sys.exit("array plan: no fixed unit of %s faces the middle" % owner[0])
            inner = min(facing) if top else max(facing)
            stubs.append((spot(inner), net(owner, bottom_port)))
        for c in range(BLOCK):
            for r in range(BLOCK):
                if (c, r) not in taken:
                    col, row = spot((c, r))
                    put((col, row), col_x(col), row_y(row), unit, "vss", None, int(top))

    # centre columns: the p half on the left; above the middle the odd fixed
    # unit and the single units, below it the other odd fixed unit and the
    # odd-size units
    for half, col in ((0, "L"), (1, "R")):
        x0 = col_x(col)
        for pair in (0, 1):
            owner = halves[half][pair]
            x_net = net(owner, array_ports[0])
            if fixed % 2:
                # the net whose middle line is nearer the top drops from above
                row = BLOCK + 1 if (pair == 0) == (half == 0) else BLOCK
                put((col, row), x0, row_y(row), unit, net(owner, bottom_port), x_net, int(row > BLOCK))
                stubs.append(((col, row), net(owner, bottom_port)))
            for node in upper:
                row = BLOCK + 3 - pair
                put((col, row), x0, row_y(row), unit, net(owner, node), x_net, 1)
                risers.append(((col, row), net(owner, node), 1, owner, node, col))
            for node in lower:
                size = size_of[node]
                top_y = row_y(BLOCK) - GAP_Y - (1 - pair) * (size + GAP_Y)
                put((col, "low%d" % pair), x0, top_y - size, size, net(owner, node), x_net, 0)
                risers.append(((col, "low%d" % pair), net(owner, node), 0, owner, node, col))
        lowest = min(plates[k]["box"][1] for k in plates if k[0] == col)
        if lowest < row_y(1):
            sys.exit("array plan: the centre's lower units reach the ring")
        for row in range(BLOCK + 1, last_row):
            if (col, row) not in plates:
                put((col, row), x0, row_y(row), unit, "vss", None, 1)
    for col in [0] + list(range(1, 2 * BLOCK + 1)) + ["L", "R"] + list(range(2 * BLOCK + 1, last_col + 1)):
        for row in (0, last_row):
            put((col, row), col_x(col), row_y(row), unit, "vss", None, int(row > 0))
    for col in (0, last_col):
        for row in range(1, last_row):
            put((col, row), col_x(col), row_y(row), unit, "vss", None, int(row > BLOCK))

    canvas = Canvas()
    extent = [min(p["box"][0] for p in plates.values()), min(p["box"][1] for p in plates.values()),
              max(p["box"][2] for p in plates.values()), max(p["box"][3] for p in plates.values())]
    middle = (row_y(BLOCK) + unit, row_y(BLOCK + 1))

    # ------------------------------------------------------------------------
    # Units
    # ------------------------------------------------------------------------
    # A dummy's top plate is joined to its own bottom plate through the tab.
    top_vias = {}
    for key, plate in plates.items():
        x0, y0, x1, y1 = plate["box"]
        canvas.box("capm", x0, y0, x1, y1)
        canvas.box("met3", x0 - TAB, y0 - PLATE_ENC, x1 + PLATE_ENC, y1 + PLATE_ENC)
        yc = snap((y0 + y1) / 2)
        if plate["x"] is None:
            canvas.square("via3", x0 + 0.24, yc, 0.2)
            canvas.square("via3", x0 - 0.24, yc, 0.2)
            canvas.box("met4", x0 - 0.405, yc - 0.165, x0 + 0.405, yc + 0.165)
        else:
            xc = snap(x0 + unit / 2)
            top_vias[key] = (xc, yc)
            for j in (-1, 0, 1):
                canvas.square("via3", xc, yc + 0.4 * j, 0.2)

    # ------------------------------------------------------------------------
    # Plate-to-plate straps
    # ------------------------------------------------------------------------
    # Neighbouring plates of one net are joined on met3 across the gap. A
    # join across a gap that an x bus runs in is narrow.
    parent = {k: k for k in plates}

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    bus_gaps = [(row_y(1) - GAP_Y, row_y(1)), (row_y(last_row - 1) + unit, row_y(last_row))]
    keys = sorted(plates, key=str)
    for i, a in enumerate(keys):
        for b in keys[i + 1:]:
            pa, pb = plates[a], plates[b]
            if pa["net"] != pb["net"]:
                continue
            (ax0, ay0, ax1, ay1), (bx0, by0, bx1, by1) = pa["box"], pb["box"]
            # dummies also join across the wider gaps beside the centre columns
            reach_x = centre_pitch - unit if pa["net"] == "vss" else GAP_X
            if abs(ay0 - by0) < 1e-6 and abs(ay1 - by1) < 1e-6 and 0 < max(bx0 - ax1, ax0 - bx1) <= reach_x + 1e-6:
                lo, hi = (ax1, bx0) if bx0 > ax1 else (bx1, ax0)
                canvas.box("met3", lo, ay0 - PLATE_ENC, hi, ay1 + PLATE_ENC)
            elif abs(ax0 - bx0) < 1e-6 and 0 < max(by0 - ay1, ay0 - by1) <= GAP_Y + 1e-6:
                lo, hi = (ay1, by0) if by0 > ay1 else (by1, ay0)
                if any(abs(lo - g[0]) < 1e-6 for g in bus_gaps):
                    xm = snap(ax0 + unit / 2)
                    canvas.box("met3", xm - 0.25, lo, xm + 0.25, hi)
                else:
                    canvas.box("met3", ax0 - TAB, lo, max(ax1, bx1) + PLATE_ENC, hi)
            else:
                continue
            parent[find(b)] = find(a)

    # every dummy reaches the middle gap's vss line, through the ring's side
    # columns or a stub of its own
    for col in (0, last_col):
        for row in (BLOCK, BLOCK + 1):
            stubs.append(((col, row), "vss"))
    reached = {find(k) for k, n in stubs if n == "vss"}
    for key, plate in plates.items():
        if plate["net"] == "vss" and find(key) not in reached:
            if key[1] in (BLOCK, BLOCK + 1):
                stubs.append((key, "vss"))
                reached.add(find(key))
            else:
                sys.exit("array plan: the dummy at %s reaches no rail" % (key,))

    # ------------------------------------------------------------------------
    # Top plates
    # ------------------------------------------------------------------------
    # A strap narrower than the plate keeps the met4 over the bottom plate
    # small. Each column's strap runs to the x bus in the ring gap of its
    # own row of half-blocks, and the centre's left column joins both. The
    # two halves' x nets must cross, so the right centre column meets the
    # lower bus of its half over a met5 bridge.
    xbus_y = [snap(row_y(1) - GAP_Y / 2), snap(row_y(last_row) - GAP_Y / 2)]
    bus_ends = {}          # (net, row of half-blocks) -> [x low, x high]
    straps = {}            # (col, half) -> (x, net, y low, y high)
    columns = {}
    for key, plate in plates.items():
        if plate["x"] is not None:
            half = plate["half"] if key[0] not in ("L", "R") else "c"
            columns.setdefault((key[0], half), []).append(key)
    for (col, half), members in columns.items():
        nets = {plates[k]["x"] for k in members}
        if len(nets) != 1:
            sys.exit("array plan: column %s holds both x nets" % (col,))
        x_net = nets.pop()
        xc = top_vias[members[0]][0]
        ys = [top_vias[k][1] for k in members]
        lo, hi = min(ys) - 0.6, max(ys) + 0.6
        reach = []
        if half == "c":
            reach = [1, 0] if col == "L" else [1]
        else:
            reach = [half]
        for r in reach:
            y = xbus_y[r]
            lo, hi = min(lo, y - XBUS_W / 2), max(hi, y + XBUS_W / 2)
            ends = bus_ends.setdefault((x_net, r), [xc, xc])
            ends[0], ends[1] = min(ends[0], xc - STRAP_W / 2), max(ends[1], xc + STRAP_W / 2)
        canvas.box("met4", xc - STRAP_W / 2, lo, xc + STRAP_W / 2, hi)
        straps[(col, half)] = (xc, x_net, lo, hi)

    # bridge from the right centre column to the last column of its lower half-blocks
    right_x, right_net, right_lo, _ = straps[("R", "c")]
    near = [(c, h) for (c, h), s in straps.items() if h == 0 and s[1] == right_net]
    if not near:
        sys.exit("array plan: no lower column of %s" % right_net)
    near_col = max(near, key=lambda k: straps[k][0])
    near_x = straps[near_col][0]
    band_keys = [k for k in plates if k[0] == "R" and plates[k]["x"] == right_net and str(k[1]).startswith("low")]
    near_keys = [k for k in plates if k[0] == near_col[0] and plates[k]["half"] == 0 and plates[k]["x"] == right_net]
    bridge_y = None
    for k in sorted(band_keys, key=lambda k: plates[k]["box"][1]):
        for m in near_keys:
            lo = max(plates[k]["box"][1], plates[m]["box"][1]) + 0.8
            hi = min(plates[k]["box"][3], plates[m]["box"][3]) - 0.8
            if hi >= lo and bridge_y is None:
                bridge_y = snap((lo + hi) / 2)
    if bridge_y is None:
        sys.exit("array plan: no height for the x bridge")
    for xb in (near_x, right_x):
        canvas.square("met4", xb, bridge_y, 1.2)
        canvas.square("via4", xb, bridge_y, 0.8)
        canvas.square("met5", xb, bridge_y, 1.6)
    canvas.box("met5", near_x, bridge_y - 0.8, right_x, bridge_y + 0.8)
    canvas.box("met4", right_x - STRAP_W / 2, bridge_y - 0.6, right_x + STRAP_W / 2, right_lo)

    # ------------------------------------------------------------------------
    # Middle gap
    # ------------------------------------------------------------------------
    # The low-impedance nets run on met1 across the middle gap, with the vss
    # line between the two halves' nets. Fixed units and dummies drop to
    # them on met2 from their tabs.
    pairs = [[net(halves[h][k], bottom_port) for h in (0, 1)] for k in (0, 1)]
    trunk_names = [pairs[0][0], pairs[1][0], "vss", pairs[1][1], pairs[0][1]]
    centre_y = (middle[0] + middle[1]) / 2
    trunk_y = {n: snap(centre_y + (2 - k) * TRUNK_PITCH) for k, n in enumerate(trunk_names)}
    trunk_x = {n: [] for n in trunk_names}
    stub_spans = {}
    for key, name in stubs:
        if name not in trunk_y:
            sys.exit("net %s has no line in the middle gap" % name)
        x0, y0, x1, y1 = plates[key]["box"]
        xv = snap(x0 - 0.24)
        above = y0 >= middle[1] - 1e-6
        yv = snap(y0 + TRACK_FIRST if above else y1 - TRACK_FIRST)
        ty = trunk_y[name]
        lo, hi = min(yv, ty) - 0.16, max(yv, ty) + 0.16
        for other, olo, ohi in stub_spans.get(xv, []):
            if other != name and lo < ohi + 0.14 and olo < hi + 0.14:
                sys.exit("middle gap: the stubs of %s and %s meet" % (name, other))
        stub_spans.setdefault(xv, []).append((name, lo, hi))
        canvas.square("via2", xv, yv, 0.2)
        canvas.square("met2", xv, yv, 0.4)
        canvas.box("met2", xv - 0.15, lo, xv + 0.15, hi)
        canvas.square("via1", xv, ty, 0.15)
        trunk_x[name].append(xv)

    # ------------------------------------------------------------------------
    # Risers
    # ------------------------------------------------------------------------
    # A group's outermost unit rises on met2 in the gap left of its column,
    # through the ring, to its strip. Two risers in one gap take two lanes.
    gap_use = {}
    strip_risers = [[], []]    # per strip: (x, net, owner, node, cluster)
    for key, name, strip, owner, node, tag in risers:
        gap_use.setdefault((key[0], strip), []).append((key, name, owner, node, tag))
    for (col, strip), members in gap_use.items():
        members.sort(key=lambda m: -plates[m[0]]["box"][1] if strip else plates[m[0]]["box"][1])
        if len(members) > 2:
            sys.exit("array plan: %d risers in the gap of column %s" % (len(members), col))
        for lane, (key, name, owner, node, tag) in enumerate(members):
            x0, y0, x1, y1 = plates[key]["box"]
            xv = snap(x0 - 0.24)
            yv = snap(y1 - TRACK_FIRST if strip else y0 + TRACK_FIRST)
            xr = snap(xv - lane * RISER_LANE)
            canvas.square("via2", xv, yv, 0.2)
            canvas.square("met2", xv, yv, 0.4)
            canvas.box("met2", xr - 0.15, yv - 0.14, xv, yv + 0.14)
            end = extent[3] if strip else extent[1]
            canvas.box("met2", xr - 0.15, min(yv, end), xr + 0.15, max(yv, end))
            strip_risers[strip].append((xr, name, owner, node, tag))

    # ------------------------------------------------------------------------
    # Switch strips
    # ------------------------------------------------------------------------
    # Above and below the array, drawn with x and y exchanged so that u runs
    # away from the array. Outward from the array come the bus lines for the
    # risers, an n ring and a p ring side by side for each group of
    # switches, and the gate, vss and vdd lines. Every device has its
    # terminals' stacks on the side facing the bus lines, so its met4
    # straps stay short.
    # Each switch is drawn as two fingers around one drain on the group's
    # node, which halves the junction an open segment leaves on x. Ring
    # neighbours on one bot net share the source stack between them, so
    # their ring is shorter and fewer straps cross the group nodes' lines.
    def terminals(s, base, first, last):
        height = FINGERS * (SD + s["l"]) + SD
        before = STACK_REACH if first else SHARED_GAP / 2
        after = STACK_REACH if last else SHARED_GAP / 2
        node = s["d"] if s["s"] == bottom_port else s["s"]
        return [(snap(base - before), bottom_port), (snap(base + height / 2), node),
                (snap(base + height + after), bottom_port)]

    def draw_device(frame, s, device_v, base, stack_v, stacks):
        w, l = s["w"] / FINGERS, s["l"]
        height = FINGERS * (SD + l) + SD
        kind = "n" if "nfet" in s["model"] else "p"
        frame.box("diff", device_v, base, device_v + w, base + height)
        frame.box("nsdm" if kind == "n" else "psdm", device_v - IMPLANT_ENC, base - IMPLANT_ENC,
                  device_v + w + IMPLANT_ENC, base + height + IMPLANT_ENC)
        frame.box("lvtn", device_v - LVTN_ENC, base - LVTN_ENC, device_v + w + LVTN_ENC, base + height + LVTN_ENC)
        head_v = device_v + w + HEAD_OFFSET
        gy = snap(base + height / 2)
        for k in range(FINGERS):
            g0 = base + SD + k * (SD + l)
            frame.box("poly", device_v - ENDCAP, g0, head_v, g0 + l)
        hs = max(HEAD, height - 2 * SD)
        frame.box("poly", head_v - HEAD / 2, gy - hs / 2, head_v + HEAD / 2, gy + hs / 2)
        frame.box("licon", head_v - CUT / 2, gy - CUT / 2, head_v + CUT / 2, gy + CUT / 2)
        frame.box("npc", head_v - 0.185, gy - 0.185, head_v + 0.185, gy + 0.185)
        frame.box("li", head_v - CUT / 2 - 0.08, gy - CUT / 2, head_v + CUT / 2 + 0.08, gy + CUT / 2)
        frame.box("mcon", head_v - CUT / 2, gy - CUT / 2, head_v + CUT / 2, gy + CUT / 2)
        frame.box("met1", head_v - 0.145, gy - 0.16, head_v + 0.6, gy + 0.16)
        via_v = head_v + 0.4
        frame.canvas.square("via1", frame.x(via_v), gy, 0.15)
        count = int((w - 2 * 0.06 - CUT) / CUT_PITCH + 1e-6) + 1
        first = device_v + (w - (count - 1) * CUT_PITCH) / 2
        mcount = int((count - 1) * CUT_PITCH / MCON_PITCH + 1e-6) + 1
        mfirst = device_v + (w - (mcount - 1) * MCON_PITCH) / 2
        for k, (stack_y, _) in enumerate(stacks):
            row_y = snap(base + SD / 2 + k * (SD + l))
            for c in range(count):
                frame.box("licon", first + c * CUT_PITCH - CUT / 2, row_y - CUT / 2,
                          first + c * CUT_PITCH + CUT / 2, row_y + CUT / 2)
            frame.box("li", first - CUT / 2 - 0.08, row_y - CUT / 2,
                      first + (count - 1) * CUT_PITCH + CUT / 2 + 0.08, row_y + CUT / 2)
            for c in range(mcount):
                frame.box("mcon", mfirst + c * MCON_PITCH - CUT / 2, row_y - CUT / 2,
                          mfirst + c * MCON_PITCH + CUT / 2, row_y + CUT / 2)
            far = mfirst + (mcount - 1) * MCON_PITCH + CUT / 2 + 0.06
            frame.box("met1", stack_v - 0.115, row_y - 0.115, far, row_y + 0.115)
            frame.box("met1", stack_v - 0.115, min(row_y, stack_y) - 0.115,
                      stack_v + 0.115, max(row_y, stack_y) + 0.115)
            frame.canvas.stack(frame.x(stack_v), stack_y, 1, 4)
        return gy, via_v

    turned = Transposed(canvas)
    margin = 0.6 + RING_GAP + RING_W
    inside = lambda w: RING_W + RING_GAP + 0.3 + STACK_SHIFT + w + HEAD_OFFSET + 0.6 + 0.3 + RING_GAP + RING_W
    stack_v = RING_W + RING_GAP + 0.3
    device_v = stack_v + STACK_SHIFT
    channel = {}           # net -> list of (real y of its line, along-strip start, frame)
    strip_reach = []
    for strip in (0, 1):
        side = Side(turned, extent[3] if strip else extent[1], 1 if strip else -1)
        clusters, sources = {}, {}
        for xr, name, owner, node, tag in strip_risers[strip]:
            if node is None:
                sources.setdefault(name, []).append(xr)
            else:
                clusters.setdefault(tag, []).append((xr, name, owner, gates[node]["n"], gates[node]["p"]))

        def shares(members, left, right):
            if left < 0 or right >= len(members):
                return False
            return net(members[left][2], bottom_port) == net(members[right][2], bottom_port)

        def offsets(members, height):
            at = [0.0]
            for k in range(1, len(members)):
                at.append(at[-1] + height + (SHARED_GAP if shares(members, k - 1, k) else DEVICE_GAP))
            return at, 2 * margin + at[-1] + height

        # groups of switches left to right, each centred on its risers where room allows
        plan = []
        for members in clusters.values():
            members.sort(key=lambda m: m[0])
            n_at, n_len = offsets(members, (FINGERS + 1) * SD + FINGERS * max(m[3]["l"] for m in members))
            p_at, p_len = offsets(members, (FINGERS + 1) * SD + FINGERS * max(m[4]["l"] for m in members))
            total = n_len + RING_SPACE + p_len
            mean = sum(m[0] for m in members) / len(members)
            plan.append([mean - total / 2, total, n_len, p_len, n_at, p_at, members])
        plan.sort(key=lambda c: c[0])
        after = None
        for c in plan:
            c[0] = snap(c[0] if after is None else max(c[0], after))
            after = c[0] + c[1] + RING_SPACE

        # devices, and each net's span along the strip
        spans = {}

        def extend(name, x):
            span = spans.setdefault(name, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)

        devices = []
        rings = []
        for start, total, n_len, p_len, n_at, p_at, members in plan:
            p_start = start + n_len + RING_SPACE
            rings.append((start, n_len, "n", max(m[3]["w"] for m in members) / FINGERS))
            rings.append((p_start, p_len, "p", max(m[4]["w"] for m in members) / FINGERS))
            for k, (xr, name, owner, n_sw, p_sw) in enumerate(members):
                extend(name, xr)
                for sw, base in ((n_sw, start + margin + n_at[k]), (p_sw, p_start + margin + p_at[k])):
                    base = snap(base)
                    stacks = terminals(sw, base, not shares(members, k - 1, k), not shares(members, k, k + 1))
                    devices.append((sw, owner, base, stacks))
                    for stack_y, node in stacks:
                        extend(net(owner, node), stack_y)
                    source = net(owner, bottom_port)
                    if source not in sources:
                        sys.exit("strip: %s has no riser on this side" % source)
        for name, xs in sources.items():
            for x in xs:
                extend(name, x)

        # bus lines packed into lanes, the bot lines nearest the devices so
        # that no source strap crosses a group node's line
        lane_of, used = {}, 0
        for group in ([n for n in spans if n not in sources], [n for n in spans if n in sources]):
            lanes = []
            for name in sorted(group, key=lambda n: spans[n][0]):
                lo, hi = spans[name]
                for k, last in enumerate(lanes):
                    if last + 1.2 < lo:
                        lanes[k] = hi
                        lane_of[name] = used + k
                        break
                else:
                    lane_of[name] = used + len(lanes)
                    lanes.append(hi)
            used += len(lanes)
        bus_u = {n: EDGE_GAP + BUS_W / 2 + k * BUS_PITCH for n, k in lane_of.items()}
        r0 = max(bus_u.values()) + BUS_W / 2 + 1.0
        r_top = r0 + max(inside(w) for _, _, _, w in rings)
        names = []
        for sw, owner, _, _ in devices:
            if net(owner, sw["g"]) not in names:
                names.append(net(owner, sw["g"]))
        line_u = {g: r_top + 0.8 + LINE_W / 2 + k * LINE_PITCH for k, g in enumerate(names + ["vss", "vdd"])}
        frame = Side(turned, side.x(r0), side.sign)

        # devices, gates and straps
        ends = {}
        for sw, owner, base, stacks in devices:
            gy, via_v = draw_device(frame, sw, device_v, base, stack_v, stacks)
            gate = net(owner, sw["g"])
            lu = line_u[gate]
            frame.box("met2", via_v - 0.2, gy - 0.15, lu - r0 + 0.2, gy + 0.15)
            turned.square("via2", side.x(lu), gy, 0.2)
            ends.setdefault(gate, []).append(gy)
            for stack_y, node in stacks:
                bu = bus_u[net(owner, node)]
                side.box("met4", bu - 0.25, stack_y - 0.2, r0 + stack_v, stack_y + 0.2)
                turned.square("via3", side.x(bu), stack_y, 0.2)
            rail = net(owner, sw["b"])
            if rail != ("vss" if "nfet" in sw["model"] else "vdd"):
                sys.exit("cap_array: the body of %s is on %s" % (sw["name"], rail))

        # rings, each tied at its near end to its rail's line
        for start, length, kind, w in rings:
            outer = r0 + inside(w)
            x0, x1 = sorted((side.x(r0), side.x(outer)))
            turned.ring(x0, start, x1, start + length, kind)
            ty = snap(start + RING_W / 2)
            tu = outer - RING_W / 2
            rail = "vss" if kind == "n" else "vdd"
            turned.stack(side.x(tu), ty, 1, 2)
            side.box("met2", tu - 0.2, ty - 0.2, line_u[rail] + 0.2, ty + 0.2)
            turned.square("via2", side.x(line_u[rail]), ty, 0.2)
            ends.setdefault(rail, []).append(ty)

        # risers onto their bus lines, and the bus lines
        for xr, name, owner, node, tag in strip_risers[strip]:
            turned.square("via2", side.x(bus_u[name]), xr, 0.2)
            turned.square("met2", side.x(bus_u[name]), xr, 0.4)
            side.box("met2", -0.3, xr - 0.15, bus_u[name] + 0.2, xr + 0.15)
        for name, (lo, hi) in spans.items():
            side.box("met3", bus_u[name] - BUS_W / 2, lo - 0.25, bus_u[name] + BUS_W / 2, hi + 0.25)
        for name, xs in ends.items():
            channel.setdefault(name, []).append((side.x(line_u[name]), min(xs), side))
        strip_reach.append(max(start + length for start, length, _, _ in rings))

    # ------------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------------
    # The gate, vdd and vss lines of both strips run on to met2 lines beyond
    # the array's right edge, where the control ports are labelled.
    channel_x0 = max(extent[2] + EDGE_GAP, max(strip_reach) + 1.5)
    for k, name in enumerate(sorted(channel)):
        cx = snap(channel_x0 + CHANNEL_W / 2 + k * CHANNEL_PITCH)
        ys = []
        for y, lo, side in channel[name]:
            u = (y - side.edge) * side.sign
            side.box("met3", u - LINE_W / 2, lo - 0.25, u + LINE_W / 2, cx + 0.25)
            canvas.square("via2", cx, y, 0.2)
            ys.append(y)
        if name == "vss":
            # the array's dummies join here on met3 from the ring's right column
            x0, y0, x1, y1 = plates[(last_col, BLOCK)]["box"]
            y = snap((y0 + y1) / 2)
            canvas.box("met3", x1, y - 0.5, cx + 0.25, y + 0.5)
            canvas.square("via2", cx, y, 0.2)
        canvas.box("met2", cx - CHANNEL_W / 2, min(ys) - 0.3, cx + CHANNEL_W / 2, max(ys) + 0.3)
        if name in network_ports:
            canvas.label("met2", name, cx, min(ys))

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
    trunk_end = extent[0] - TAB - 1.0
    res_x0 = trunk_end - 2.0 - block_w + RING_W + ring_inner
    res_y0 = snap(centre_y - length / 2)
    strips = ["dummy"] + STRIPS + ["dummy"]
    heads = {}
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
    x1 = res_x0 + 8 * pitch - STRIP_GAP
    canvas.box("rpm", res_x0 - RES_ENC, res_y0 - RES_ENC, x1 + RES_ENC, res_y0 + length + RES_ENC)
    canvas.box("psdm", res_x0 - RES_ENC, res_y0 - RES_ENC, x1 + RES_ENC, res_y0 + length + RES_ENC)
    canvas.box("npc", res_x0 - NPC_ENC, res_y0 - NPC_ENC, x1 + NPC_ENC, res_y0 + length + NPC_ENC)
    rbox = (res_x0 - ring_inner - RING_W, res_y0 - ring_inner - RING_W,
            x1 + ring_inner + RING_W, res_y0 + length + ring_inner + RING_W)
    canvas.ring(*rbox, "n")
    for k, edge in ((0, rbox[0]), (len(strips) - 1, rbox[2])):
        for end in (0, 1):
            xc, yc = heads[(k, end)]
            canvas.box("met1", min(xc, edge), yc - 0.5, max(xc, edge), yc + 0.5)

    # strip ends: the p half's x net, the middle lines and the inputs' far
    # ends at the top; the n half's x net and the inner joints at the bottom
    def height(name):
        if name == x_nets[0]:
            return 2
        if name == x_nets[1]:
            return -2
        if name in trunk_y:
            return 1
        return 0 if name in network_ports else -1

    ends = {}
    for k, name in enumerate(strips):
        if name == "dummy":
            continue
        low, high = sorted(resistors[name][:2], key=height)
        ends.setdefault(low, []).append(heads[(k, 0)])
        ends.setdefault(high, []).append(heads[(k, 1)])
    strap_level = 0
    for name, points in ends.items():
        if name in x_nets:
            r = 1 if name == x_nets[0] else 0
            for xc, yc in points:
                canvas.stack(xc, yc, 1, 4)
                by = xbus_y[r]
                canvas.box("met4", xc - 0.25, min(yc, by), xc + 0.25, max(yc, by))
                ends_x = bus_ends.setdefault((name, r), [xc, xc])
                ends_x[0] = min(ends_x[0], xc - 0.25)
        elif name in trunk_y:
            for xc, yc in points:
                ty = trunk_y[name]
                canvas.stack(xc, yc, 1, 3)
                canvas.box("met3", xc - 0.2, min(yc, ty) - 0.2, xc + 0.2, max(yc, ty) + 0.2)
                canvas.square("via2", xc, ty, 0.2)
                canvas.box("met2", xc - 0.2, ty - 0.2, trunk_end + 0.2, ty + 0.2)
                canvas.stack(trunk_end, ty, 1, 2)
                trunk_x[name].append(trunk_end)
        elif name in network_ports:
            xc, yc = points[0]
            canvas.label("met1", name, xc, yc)
        else:
            if len(points) != 2:
                sys.exit("resistor net %s joins %d strip ends" % (name, len(points)))
            (xa, ya), (xb, yb) = sorted(points)
            level = 2 + strap_level % 2
            sy = snap(ya + (0.6 if level == 2 else -0.6))
            for xc in (xa, xb):
                canvas.stack(xc, sy, 1, level)
            canvas.box("met%d" % level, xa - 0.2, sy - 0.25, xb + 0.2, sy + 0.25)
            strap_level += 1
    trunk_x["vss"].append(rbox[2] - RING_W / 2)

    # middle lines, labelled at their left ends
    for name, xs in trunk_x.items():
        y = trunk_y[name]
        if not xs:
            sys.exit("middle line %s is never used" % name)
        canvas.box("met1", min(xs) - 0.2, y - TRUNK_W / 2, max(xs) + 0.2, y + TRUNK_W / 2)
        if name in network_ports and name != "vss":
            canvas.label("met1", name, min(xs), y)

    # x buses
    for (name, r), (lo, hi) in bus_ends.items():
        y = xbus_y[r]
        canvas.box("met4", lo, y - XBUS_W / 2, hi, y + XBUS_W / 2)
        if (name == x_nets[0]) == (r == 1):
            canvas.label("met4", name, (lo + hi) / 2, y)

    drawn = set(channel) | set(trunk_y) | set(x_nets) | set(ends)
    missing = [p for p in network_ports if p not in drawn]
    if missing:
        sys.exit("ports not drawn: " + " ".join(missing))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    size = canvas.top.dbbox()
    print("%s: %.2f x %.2f um" % (os.path.relpath(OUTPUT, ROOT), size.width(), size.height()))


if __name__ == "__main__":
    main()
