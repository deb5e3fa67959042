# ----------------------------------------------------------------------------
# rc_network.py   filter network layout, drawn with klayout.db
# ----------------------------------------------------------------------------
import itertools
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
TRACK_W      = 0.14    # track under a row, widened at its vias
TRACK_PAD    = 0.28
TRACK_PITCH  = 0.50
TRACK_FIRST  = 0.25    # first track above the capm's lower edge
STRAP_W      = 0.40    # met4 strap down a column, over one via3 column
STRAP_SHIFT  = 1.20
XBUS_W       = 0.50    # in the row gap inside the dummy ring
EDGE_GAP     = 1.50    # capm to unrelated met3

# side buses, switches and channel
BUS_W        = 0.40
BUS_PITCH    = 1.00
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
# The array is three blocks side by side, each a grid of 2x2 quads that hold
# one unit of each of the four arrays: the largest segment on the left, the
# fixed units in the middle and the other segments stacked on the right, so
# every segment sits beside its own switch column. Quad columns are mirrored
# in turn, so the unit columns run p n n p and each carries one top net
# only, and the two halves' top straps meet across a quad only. The row
# order within a quad is chosen per group, among a few flips, for the least
# spread between the four arrays' centroids; the first flip mirrors every
# other quad row, which puts the units of one array in vertical pairs that
# share one plate-to-plate strap.
FLIPS = (
    lambda i, j, fx: j % 2,
    lambda i, j, fx: int(fx),
    lambda i, j, fx: (j + fx) % 2,
)


def quad_units(i, j, fx, fy):
    """Unit offsets in a quad for (half, pair), C1 on the upper row unless flipped."""
    return {(half, pair): (2 * i + (half ^ fx), 2 * j + ((1 - pair) ^ fy))
            for half in (0, 1) for pair in (0, 1)}


def place_group(count, width, height, row0, spare_rows, outer):
    """Quads of one group in a width x height region of a block.

    Returns {quad: (flip_x, flip_y)} and the spare quads, which come from
    spare_rows and, among equals, from the side away from the switches."""
    slots = [(i, j) for j in range(height) for i in range(width)]
    spare = len(slots) - count
    if spare < 0:
        sys.exit("array plan: no room for %d quads" % count)
    allowed = [s for s in slots if s[1] in spare_rows] or slots
    best = None
    for holes in itertools.combinations(allowed, spare):
        used = [s for s in slots if s not in holes]
        for rule, flip in enumerate(FLIPS):
            sums = {}
            for i, j in used:
                for key, (c, r) in quad_units(i, row0 + j, i % 2, flip(i, j, i % 2)).items():
                    total = sums.setdefault(key, [0.0, 0.0])
                    total[0] += c
                    total[1] += r
            points = [(x / count, y / count) for x, y in sums.values()]
            spread = max(math.hypot(a[0] - b[0], a[1] - b[1]) for a in points for b in points)
            away = sum(abs(i - outer) for i, _ in holes)
            key = (round(spread, 6), -away, rule)
            if best is None or key < best[0]:
                best = (key, rule, holes, used)
    _, rule, holes, used = best
    return {(i, j): (i % 2, FLIPS[rule](i, j, i % 2)) for i, j in used}, list(holes)


def plan_blocks(groups, fixed):
    """Quad places of every group, {group: [(quad col, quad row, fx, fy)]}, and
    the side of each segment's switches."""
    segments = sorted((g for g in groups if g[0] != fixed), key=lambda g: (-g[1], g[0]))
    if not segments:
        sys.exit("cap_array: no switched segment")
    left, right = segments[0], segments[1:]
    fixed_count = dict(groups).get(fixed, 0)
    rows = max(math.ceil(left[1] / 2), sum(math.ceil(c / 2) for _, c in right), 1)
    fixed_cols = math.ceil(fixed_count / rows)
    fixed_cols += fixed_cols % 2
    origin = {"left": 0, "fixed": 2, "right": 2 + fixed_cols}
    widths = {"left": 2, "fixed": fixed_cols, "right": 2}
    place = {}

    def put(name, block, count, height, row0, spare_rows, outer):
        flips, _ = place_group(count, widths[block], height, row0, spare_rows, outer)
        place[name] = [(origin[block] + i, row0 + j, fx, fy) for (i, j), (fx, fy) in flips.items()]

    put(left[0], "left", left[1], math.ceil(left[1] / 2), 0, [math.ceil(left[1] / 2) - 1], 0)

    # the fixed part's spare quad at the foot, since the right block's is at
    # the head, so each x bus has one spare quad's dummies under its straps
    put(fixed, "fixed", fixed_count, rows, 0, [0], fixed_cols - 1)
    row0 = 0
    for name, count in right:
        height = math.ceil(count / 2)
        put(name, "right", count, height, row0, [0] if row0 == 0 else [height - 1], 1)
        row0 += height
    sides = {left[0]: 0}
    sides.update({name: 1 for name, _ in right})
    return 4 + fixed_cols, rows, place, sides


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

    # halves by top net; the first x net is the p half, strapped to the upper bus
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

    quad_cols, quad_rows, place, group_side = plan_blocks(groups, bottom_port)
    unit_net = {}          # (col, row) -> bottom net
    unit_half = {}
    net_side = {}          # switched bottom net -> side of its switches
    net_owner = {}         # switched bottom net -> (array, node)
    for name, quads in place.items():
        for qc, qr, fx, fy in quads:
            for (half, pair), (c, r) in quad_units(qc, qr, fx, fy).items():
                spot = (1 + c, 1 + r)
                if spot in unit_net:
                    sys.exit("array plan: two units on column %d row %d" % spot)
                unit_net[spot] = net(halves[half][pair], name)
                unit_half[spot] = half
                if name != bottom_port:
                    net_side[unit_net[spot]] = group_side[name]
                    net_owner[unit_net[spot]] = (halves[half][pair], name)
    last_col, last_row = 2 * quad_cols + 1, 2 * quad_rows + 1

    pitch_x, pitch_y = unit + GAP_X, unit + GAP_Y
    canvas = Canvas()

    # band-pass units at the corners: the p half at the top, point-symmetric
    corners = {}
    if band:
        _, band_node, band_size = band[0]
        spots = [[(0, last_row), (last_col, last_row)], [(last_col, 0), (0, 0)]]
        for half in (0, 1):
            for pair in (0, 1):
                spot = spots[half][pair]
                name = net(halves[half][pair], band_node)
                corners[spot] = (name, half, band_size)
                net_side[name] = 0 if spot[0] == 0 else 1
                net_owner[name] = (halves[half][pair], band_node)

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

    # each top strap sits off the plate centre, away from the other half's
    # strap in the same quad, to keep the coupling between xp and xn low
    column_half = {c: h for (c, r), h in unit_half.items()}
    shift = {}
    for col, half in column_half.items():
        left, right = column_half.get(col - 1, half), column_half.get(col + 1, half)
        shift[col] = -1 if right != half else (1 if left != half else 0)
    plate_net = {}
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
            plate_net[(col, row)] = bottom
            if bottom != "vss":
                xc, yc = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
                if (col, row) in unit_half:
                    xc = snap(xc + STRAP_SHIFT * shift[col])
                top_vias[(col, row)] = (xc, yc)
                for j in (-1, 0, 1):
                    canvas.square("via3", xc, yc + 0.4 * j, 0.2)

    extent = [capm_box(0, 0)[0], capm_box(0, 0)[1],
              capm_box(last_col, last_row)[2], capm_box(last_col, last_row)[3]]

    # ------------------------------------------------------------------------
    # Plate-to-plate straps
    # ------------------------------------------------------------------------
    # Neighbouring plates of one net are joined on met3 across the gap, which
    # costs far less than a track and a bus.
    parent = {spot: spot for spot in plate_net}

    def find(spot):
        while parent[spot] != spot:
            parent[spot] = parent[parent[spot]]
            spot = parent[spot]
        return spot

    for (col, row), name in plate_net.items():
        if (col, row) in corners:
            continue
        x0, y0, x1, y1 = capm_box(col, row)
        above, right = (col, row + 1), (col + 1, row)
        if above in plate_net and above not in corners and plate_net[above] == name:
            if row + 1 == last_row or row == 0:
                # into a ring row: under the x bus, so a narrow link
                xm = snap((x0 + x1) / 2)
                canvas.box("met3", xm - 0.25, y1, xm + 0.25, capm_box(*above)[1])
            else:
                canvas.box("met3", x0 - TAB, y1, x1 + PLATE_ENC, capm_box(*above)[1])
            parent[find(above)] = find((col, row))
        if right in plate_net and right not in corners and plate_net[right] == name:
            canvas.box("met3", x1, y0 - PLATE_ENC, capm_box(*right)[0], y1 + PLATE_ENC)
            parent[find(right)] = find((col, row))
    parts = {}
    for spot in plate_net:
        parts.setdefault(find(spot), []).append(spot)

    # every dummy must reach a dummy of the ring
    for members in parts.values():
        if plate_net[members[0]] == "vss" and not any(c in (0, last_col) or r in (0, last_row) for c, r in members):
            sys.exit("array plan: dummies at column %d row %d reach no rail" % members[0])

    # ------------------------------------------------------------------------
    # Top plates
    # ------------------------------------------------------------------------
    # A strap narrower than the plate keeps the met4 over the bottom plate,
    # which the extraction counts as coupling to the bottom node, small.
    # The x buses run in the row gaps inside the dummy ring, so no strap
    # crosses a dummy plate, which would couple x to vss.
    top_gap = last_row * pitch_y - GAP_Y / 2
    low_gap = pitch_y - GAP_Y / 2
    xbus_y = [(snap(top_gap - XBUS_W / 2), snap(top_gap + XBUS_W / 2)),
              (snap(low_gap - XBUS_W / 2), snap(low_gap + XBUS_W / 2))]
    strap_reach = [extent[0], extent[0]]
    for col in range(1, last_col):
        members = [(row, unit_half[(col, row)]) for row in range(1, last_row) if (col, row) in unit_half]
        if not members:
            continue
        half = members[0][1]
        if any(h != half for _, h in members):
            sys.exit("array plan: column %d holds both halves" % col)
        xc = top_vias[(col, members[0][0])][0]
        ys = [top_vias[(col, row)][1] for row, _ in members]
        by = xbus_y[half]
        canvas.box("met4", xc - STRAP_W / 2, min(min(ys) - 0.6, by[0]), xc + STRAP_W / 2, max(max(ys) + 0.6, by[1]))
        strap_reach[half] = max(strap_reach[half], xc + STRAP_W / 2)
    for (col, row), (bottom, half, size) in corners.items():
        xc, yc = top_vias[(col, row)]
        by = xbus_y[half]
        strap_reach[half] = max(strap_reach[half], xc + STRAP_W / 2)
        canvas.box("met4", xc - STRAP_W / 2, min(yc - 0.6, by[0]), xc + STRAP_W / 2, max(yc + 0.6, by[1]))

    # ------------------------------------------------------------------------
    # Bottom-plate tracks
    # ------------------------------------------------------------------------
    # A switched net runs to a bus beside its own switches, a fixed net to a
    # met1 spine in the middle of the array that drops to the channel, and
    # the ring's dummies to the vss buses. The switched nets' tracks pass
    # under the other half's plates, so they run on met1, which couples to
    # those plates at about half the rate of met2; that took 7% off the
    # open segments' load on x.
    fixed_nets = sorted({n for n in unit_net.values() if n in network_ports and n not in net_side})
    first_fixed = 1 + 2 * 2
    fixed_last = last_col - 1 - 4
    middle = (first_fixed + fixed_last + 1) // 2
    spine_cols = {n: middle - len(fixed_nets) // 2 + k for k, n in enumerate(fixed_nets)}
    spine_x = {n: snap((c - 1) * pitch_x + unit + 0.6) for n, c in spine_cols.items()}

    def tab_x(col, row):
        return snap(capm_box(col, row)[0] - 0.24)

    def cost(name, col, side):
        if name in spine_cols:
            return abs(col - spine_cols[name] + 0.5)
        return col if side == 0 else last_col - col

    tracks = {}            # (row, net) -> {"vias": [x], "side": side or None, "reach": cost}
    for members in sorted(parts.values(), key=lambda m: min(m)):
        name = plate_net[members[0]]
        if any(s in corners for s in members):
            sides_ok = [net_side[name]]
        elif name == "vss":
            sides_ok = [0, 1]
        elif name in spine_cols:
            sides_ok = [None]
        elif name in net_side:
            sides_ok = [net_side[name]]
        else:
            sys.exit("net %s has no way out of the array" % name)
        best = None
        for col, row in members:
            for side in sides_ok:
                key = (row, name)
                need = cost(name, col, side)
                track = tracks.get(key)
                if track is None:
                    extra = need + 0.5
                elif track["side"] != side:
                    continue
                else:
                    extra = max(0.0, need - track["reach"])
                if best is None or extra < best[0]:
                    best = (extra, col, row, side)
        _, col, row, side = best
        track = tracks.setdefault((row, name), {"vias": [], "side": side, "reach": -1})
        track["vias"].append(tab_x(col, row))
        track["reach"] = max(track["reach"], cost(name, col, side))

    sides = [Side(canvas, extent[0], -1), Side(canvas, extent[2], 1)]
    side_nets = [set(), set()]
    for (row, name), track in tracks.items():
        if track["side"] is not None:
            side_nets[track["side"]].add(name)
    for s in switches:
        for name, side in net_side.items():
            owner, node = net_owner[name]
            if node in (s["d"], s["s"]):
                other = s["s"] if s["d"] == node else s["d"]
                side_nets[side].add(net(owner, other))
    order = []
    for side in (0, 1):
        # one half's nets beside each other, so only one pair of buses couples the halves
        inner = sorted((n for n in side_nets[side] if n not in network_ports),
                       key=lambda n: (n.split("/")[0] not in {i for i, _ in halves[0]}, n))
        order.append(["vss"] + inner)
    # the switches' low-impedance nets get their buses outside the rings
    outer_nets = [sorted(n for n in side_nets[side] if n in network_ports and n != "vss") for side in (0, 1)]
    bus_u = [{n: EDGE_GAP + BUS_W / 2 + k * BUS_PITCH for k, n in enumerate(o)} for o in order]
    bus_span = [{}, {}]

    def reach(side, name, y):
        span = bus_span[side].setdefault(name, [y, y])
        span[0], span[1] = min(span[0], y), max(span[1], y)

    rows_used = {}
    for row, name in tracks:
        rows_used.setdefault(row, []).append(name)
    track_y = {}
    spine_span = {}
    for row, names in rows_used.items():
        names.sort(key=lambda n: (n != "vss", n))
        capacity = int((unit - 2 * TRACK_FIRST) / TRACK_PITCH) + 1
        if len(names) > capacity:
            sys.exit("row %d needs %d tracks, room for %d" % (row, len(names), capacity))
        spread = (unit - 2 * TRACK_FIRST) / max(len(names) - 1, 1)
        for level, name in enumerate(names):
            y = snap(row * pitch_y + TRACK_FIRST + level * spread)
            track = tracks[(row, name)]
            xs = list(track["vias"])
            low = name in net_side
            for x in xs:
                canvas.square("via2", x, y, 0.2)
                canvas.box("met2", x - 0.185, y - TRACK_PAD / 2, x + 0.185, y + TRACK_PAD / 2)
                if low:
                    canvas.square("via1", x, y, 0.15)
                    canvas.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            if track["side"] is None:
                sx = spine_x[name]
                canvas.square("via1", sx, y, 0.15)
                canvas.box("met1", sx - 0.16, y - 0.16, sx + 0.16, y + 0.16)
                canvas.box("met2", sx - 0.185, y - TRACK_PAD / 2, sx + 0.185, y + TRACK_PAD / 2)
                xs.append(sx)
                spine_span.setdefault(name, []).append(y)
            else:
                side = track["side"]
                bx = sides[side].x(bus_u[side][name])
                if low:
                    canvas.stack(bx, y, 1, 3)
                else:
                    canvas.square("via2", bx, y, 0.2)
                    canvas.box("met2", bx - 0.185, y - TRACK_PAD / 2, bx + 0.185, y + TRACK_PAD / 2)
                reach(side, name, y)
                xs.append(bx)
                track_y.setdefault(name, []).append(y)
            canvas.box("met1" if low else "met2", min(xs) - 0.2, y - TRACK_W / 2, max(xs) + 0.2, y + TRACK_W / 2)

    # spines down past the lower x bus to the channel
    drops = {}             # channel net -> list of (x, top)
    spine_foot = extent[1] - 1.5
    for name, ys in spine_span.items():
        sx = spine_x[name]
        canvas.box("met1", sx - 0.15, spine_foot, sx + 0.15, max(ys) + 0.16)
        canvas.stack(sx, spine_foot, 1, 3)
        drops.setdefault(name, []).append((sx, spine_foot))

    # ------------------------------------------------------------------------
    # Switch columns
    # ------------------------------------------------------------------------
    # Each side holds an n ring next to the buses and a p ring outside it. The
    # two switches of one net sit at the same height, with their gates facing
    # away from each other, so one met4 strap at each terminal serves both and
    # the bus runs only from the net's tracks to that height.
    def draw_device(frame, s, device_v, base, stack_v, stack_ys):
        w, l = s["w"], s["l"]
        height = 2 * SD + l
        kind = "n" if "nfet" in s["model"] else "p"
        frame.box("diff", device_v, base, device_v + w, base + height)
        frame.box("nsdm" if kind == "n" else "psdm", device_v - IMPLANT_ENC, base - IMPLANT_ENC,
                  device_v + w + IMPLANT_ENC, base + height + IMPLANT_ENC)
        frame.box("lvtn", device_v - LVTN_ENC, base - LVTN_ENC, device_v + w + LVTN_ENC, base + height + LVTN_ENC)
        head_v = device_v + w + HEAD_OFFSET
        gy = snap(base + SD + l / 2)
        frame.box("poly", device_v - ENDCAP, base + SD, head_v, base + SD + l)
        hs = max(HEAD, l)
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
        for row_y, stack_y in ((base + SD / 2, stack_ys[0]), (base + height - SD / 2, stack_ys[1])):
            row_y = snap(row_y)
            for k in range(count):
                frame.box("licon", first + k * CUT_PITCH - CUT / 2, row_y - CUT / 2,
                          first + k * CUT_PITCH + CUT / 2, row_y + CUT / 2)
            frame.box("li", first - CUT / 2 - 0.08, row_y - CUT / 2,
                      first + (count - 1) * CUT_PITCH + CUT / 2 + 0.08, row_y + CUT / 2)
            for k in range(mcount):
                frame.box("mcon", mfirst + k * MCON_PITCH - CUT / 2, row_y - CUT / 2,
                          mfirst + k * MCON_PITCH + CUT / 2, row_y + CUT / 2)
            far = mfirst + (mcount - 1) * MCON_PITCH + CUT / 2 + 0.06
            frame.box("met1", stack_v - 0.115, row_y - 0.115, far, row_y + 0.115)
            frame.box("met1", stack_v - 0.115, min(row_y, stack_y) - 0.115,
                      stack_v + 0.115, max(row_y, stack_y) + 0.115)
            frame.canvas.stack(frame.x(stack_v), stack_y, 1, 4)
        return gy, via_v

    top_limit = xbus_y[0][0] - 1.0
    low_limit = xbus_y[1][1] + 2.2      # the n ring's tie to vss runs at its foot
    side_outer = []
    ring_floor = []
    for side_index in (0, 1):
        side = sides[side_index]
        pairs = []
        for name in sorted(n for n in net_side if net_side[n] == side_index):
            owner, node = net_owner[name]
            found = {}
            for s in switches:
                if node in (s["d"], s["s"]):
                    kind = "n" if "nfet" in s["model"] else "p"
                    if kind in found:
                        sys.exit("cap_array: two %s switches on %s" % (kind, node))
                    if not s["model"].endswith("_lvt"):
                        sys.exit("cap_array: %s is not a low-threshold device" % s["name"])
                    found[kind] = s
            if set(found) != {"n", "p"}:
                sys.exit("cap_array: %s needs one n and one p switch" % node)
            n_sw, p_sw = found["n"], found["p"]
            if {n_sw["d"], n_sw["s"]} != {p_sw["d"], p_sw["s"]}:
                sys.exit("cap_array: the switches of %s do not share their nets" % node)
            ys = track_y.get(name, [])
            if not ys:
                sys.exit("net %s has no track" % name)
            mean = sum(ys) / len(ys)
            pairs.append((min(ys, key=lambda y: abs(y - mean)), name, owner, n_sw, p_sw))
        pairs.sort(reverse=True)
        n_gates = []
        p_gates = []
        for _, _, owner, n_sw, p_sw in pairs:
            for gate, group in ((net(owner, n_sw["g"]), n_gates), (net(owner, p_sw["g"]), p_gates)):
                if gate not in group:
                    group.append(gate)
        last_bus = max(bus_u[side_index].values()) + BUS_W / 2
        n_line_u = {g: last_bus + 1.0 + LINE_W / 2 + k * LINE_PITCH for k, g in enumerate(n_gates)}
        n_width = max(p[3]["w"] for p in pairs)
        p_width = max(p[4]["w"] for p in pairs)
        inside = lambda w: RING_W + RING_GAP + 0.3 + STACK_SHIFT + w + HEAD_OFFSET + 0.6 + 0.3 + RING_GAP + RING_W
        rn0 = max(n_line_u.values()) + LINE_W / 2 + 0.8
        rn1 = rn0 + inside(n_width)
        rp0 = rn1 + 1.5
        rp1 = rp0 + inside(p_width)
        p_line_u = {g: rp1 + 0.8 + k * LINE_PITCH for k, g in enumerate(p_gates)}
        port_u = {n: max(p_line_u.values()) + LINE_W / 2 + 1.0 + BUS_W / 2 + k * BUS_PITCH
                  for k, n in enumerate(outer_nets[side_index])}
        n_frame = Side(canvas, side.x(rn1), -side.sign)
        p_frame = Side(canvas, side.x(rp0), side.sign)
        stack_v = RING_W + RING_GAP + 0.3
        device_v = stack_v + STACK_SHIFT

        # heights: each pair with its drain stack on one of its tracks where
        # the pitch allows, and clear of the x buses
        spots = []
        above = top_limit - STACK_REACH - PAD / 2
        for want, name, owner, n_sw, p_sw in pairs:
            height = 2 * SD + max(n_sw["l"], p_sw["l"])
            top = min(snap(want - STACK_REACH), above)
            spots.append(snap(top - height))
            above = top - height - DEVICE_GAP
        below = low_limit + STACK_REACH + PAD / 2
        for k in range(len(pairs) - 1, -1, -1):
            height = 2 * SD + max(pairs[k][3]["l"], pairs[k][4]["l"])
            spots[k] = max(spots[k], below)
            below = spots[k] + height + DEVICE_GAP
        if below - DEVICE_GAP + STACK_REACH + PAD / 2 > top_limit + 1e-6:
            sys.exit("switch column does not fit between the x buses")
        gate_ys = {}
        for (want, name, owner, n_sw, p_sw), base in zip(pairs, spots):
            height = 2 * SD + max(n_sw["l"], p_sw["l"])
            stack_ys = (snap(base - STACK_REACH), snap(base + height + STACK_REACH))
            for frame, sw, lines in ((n_frame, n_sw, n_line_u), (p_frame, p_sw, p_line_u)):
                gy, via_v = draw_device(frame, sw, device_v, base, stack_v, stack_ys)
                gate = net(owner, sw["g"])
                lu = lines[gate]
                lv = (rn1 - lu) if frame is n_frame else (lu - rp0)
                frame.box("met2", via_v - 0.2, gy - 0.15, lv + 0.2 * (1 if lv > via_v else -1), gy + 0.15)
                canvas.square("via2", side.x(lu), gy, 0.2)
                gate_ys.setdefault(gate, []).append((side.x(lu), gy))
            for stack_y, node in zip(stack_ys, (n_sw["s"], n_sw["d"])):
                target = net(owner, node)
                if target in bus_u[side_index]:
                    bu = bus_u[side_index][target]
                    side.box("met4", bu - 0.25, stack_y - 0.2, rp0 + stack_v, stack_y + 0.2)
                else:
                    bu = port_u[target]
                    side.box("met4", rn1 - stack_v, stack_y - 0.2, bu + 0.25, stack_y + 0.2)
                canvas.square("via3", side.x(bu), stack_y, 0.2)
                reach(side_index, target, stack_y)
        tallest = 2 * SD + max(max(p[3]["l"], p[4]["l"]) for p in pairs)
        ring_top = max(spots) + tallest + 0.6 + RING_GAP + RING_W
        ring_bottom = min(spots) - 0.6 - RING_GAP - RING_W
        for u0, u1, kind in ((rn0, rn1, "n"), (rp0, rp1, "p")):
            x0, x1 = sorted((side.x(u0), side.x(u1)))
            canvas.ring(x0, ring_bottom, x1, ring_top, kind)
        rails = {net(p[2], p[3]["b"]) for p in pairs} | {net(p[2], p[4]["b"]) for p in pairs}
        if rails != {"vss", "vdd"}:
            sys.exit("cap_array: the switches' bodies are on %s" % " ".join(sorted(rails)))

        # n ring to the vss bus, p ring down to the channel
        ry = snap(ring_bottom + RING_W / 2)
        canvas.stack(side.x(rn0 + RING_W / 2), ry, 1, 4)
        side.box("met4", bus_u[side_index]["vss"] - 0.25, ry - 0.2, rn0 + RING_W / 2, ry + 0.2)
        canvas.square("via3", side.x(bus_u[side_index]["vss"]), ry, 0.2)
        reach(side_index, "vss", ry)
        du = (rp0 + rp1) / 2
        canvas.stack(side.x(du), ry, 1, 3)
        drops.setdefault("vdd", []).append((side.x(du), ry))
        for gate, points in gate_ys.items():
            drops.setdefault(gate, []).append((points[0][0], max(y for _, y in points) + 0.2))

        # buses: the array's own nets end at their span, the ports run on to the channel
        for name, bu in list(bus_u[side_index].items()) + list(port_u.items()):
            lo, hi = bus_span[side_index].get(name, (None, None))
            if lo is None:
                sys.exit("side bus %s is never used" % name)
            bx = side.x(bu)
            if name in network_ports:
                drops.setdefault(name, []).append((bx, hi + 0.3))
            else:
                canvas.box("met3", bx - BUS_W / 2, lo - 0.3, bx + BUS_W / 2, hi + 0.3)
        side_outer.append(side.x(max(list(p_line_u.values()) + list(port_u.values())) + LINE_W / 2))
        ring_floor.append(ring_bottom)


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
    bus_start = [None, None]
    strap_level = 0
    for name, points in ends.items():
        if name == x_nets[0] or name == x_nets[1]:
            half = x_nets.index(name)
            for xc, yc in points:
                canvas.stack(xc, yc, 1, 4)
                by = xbus_y[half]
                canvas.box("met4", xc - 0.25, min(yc, by[0]), xc + 0.25, max(yc, by[1]))
                bus_start[half] = min(xc - 0.25, bus_start[half] if bus_start[half] is not None else xc)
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
        if bus_start[half] is None:
            sys.exit("no resistor reaches %s" % x_nets[half])
        canvas.box("met4", bus_start[half], y0, strap_reach[half], y1)
        canvas.label("met4", x_nets[half], (extent[0] + extent[2]) / 2, (y0 + y1) / 2)

    # ------------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------------
    floor = min(spine_foot - 0.5, rbox[1], min(ring_floor)) - 1.5
    # the two halves' lines of each pair apart, with a supply line between
    # them, because their coupling counts twice for a differential signal
    pairs = [[net(halves[h][k], bottom_port) for h in (0, 1)] for k in (0, 1)]
    paired = {n for pair in pairs for n in pair} | {"vss", "vdd"}
    quiet = sorted(n for n in drops if n not in paired)
    names = [pairs[0][0], "vss", pairs[0][1]] + quiet + [pairs[1][0], "vdd", pairs[1][1]]
    if set(names) != set(drops):
        sys.exit("channel: lines %s have no place" % " ".join(sorted(set(drops) ^ set(names))))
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
