# ----------------------------------------------------------------------------
# test_switch.py   test-mode switches and VCM divider, drawn with klayout.db
# ----------------------------------------------------------------------------
import math
import os
import re
import sys

import klayout.db as db

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "circuit", "test_switch.sp")
OUTPUT  = os.path.join(ROOT, "build", "gds", "test_switch.gds")
CELL    = "test_switch"
RES     = "sky130_fd_pr__res_high_po"

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Fingers are listed left to right by device name without the leading x. A
# device listed k times is drawn as k fingers of W/k, and a dummy is added at
# each end of the row. Each gate's two halves sit in one column, the PMOS
# above the NMOS. Both lines turn their S/D tracks towards the channel
# between the wells and their gates away from it, which keeps the select's
# X-side wires short, since the X node may carry little capacitance.
ROWS = [
    # name     line  columns  fingers
    ("p_lvt",  0,    "0",     "m2 m2 m2 m2 m12 m16 m20 m18 m14 m4 m4 m4 m4"),
    ("p_std",  0,    "1",     "m9"),
    ("n_lvt",  1,    "0",     "m1 m1 m11 m15 m19 m17 m13 m3 m3"),
    ("n_std",  1,    "1",     "m10"),
]

# Lines from the top down; a mirrored line has its gate side below
LINES = {
    # line  kind  mirrored
    0:      ("p", False),
    1:      ("n", True),
}

# The divider's resistors lie across the block below the NMOS ring, in
# netlist order from the top, each strip turned end for end against the one
# above so that the chain folds at the heads. A dummy strip closes each side.
# A head that leaves the divider drops to its own met2 lane beyond the heads,
# which rises past the transistor rings to the net's bus in the channel.

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "hvtp": (78, 44), "polyres": (66, 13), "rpm": (86, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
}
GRID        = 0.005
CUT         = 0.17    # licon and mcon
CUT_PITCH   = 0.34
LI_ENC      = 0.08
DIFF_ENC    = 0.06    # diff around licon
GATE_GAP    = 0.055   # licon to gate
OUTER_SD    = 0.29    # end region of a diffusion island
INNER_SD    = 0.28    # region shared by two gates
DIFF_SPACE  = 0.27
ENDCAP      = 0.13
HEAD_RISE   = 0.30    # diffusion top to gate licon, clears the S/D li
HEAD_W      = 0.27    # poly around a gate licon
POLY_SPACE  = 0.21
RISER_L     = 0.46    # shortest gate beside a drain wired on the gate side
IMPLANT_ENC = 0.125
VT_ENC      = 0.18    # lvtn and hvtp around the row
WELL_ENC    = 0.18
TRACK_W     = 0.26    # met1 track, holds mcon and via1
TRACK_PITCH = 0.42
GATE_PITCH  = 0.84
RAIL_Y      = -0.40
GATE_TRACK0 = 0.535   # above the gate licon centre
LEVEL_GAP   = 0.80    # between the contacts of two nets on one track level
STUB_W      = 0.28    # met2, holds via1 and via2
STUB_SPACE  = 0.14
SLOT        = 0.48
BUS_W       = 0.40
BUS_PITCH   = 0.70
RING_W      = 0.41
RING_GAP    = 0.60
ROW_GAP     = 1.00
LINE_GAP    = 0.80
MIN_WIDTH   = 0.42
FINGER_MAX  = 14.0
MARGIN      = 2.00    # room beside a row for its stubs, whose tracks reach out
HEAD        = 2.16    # resistor contact head beyond the body
SLOT_W      = 0.19    # resistor contact slot
SLOT_L      = 2.00
SLOT_INSET  = 0.08
HEAD_LI     = 0.35
NPC_ENC     = 0.095
RPM_ENC     = 0.20
STRIP_SPACE = 1.00    # poly to poly between strips
STRIP_GAP   = 1.00    # resistor poly to its ring
MCON_PITCH  = 0.36
LANE_GAP    = 1.00    # head to first lane
LANE_PITCH  = 0.80
MOS         = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
THRESHOLD   = {"_lvt": "lvtn", "_hvt": "hvtp"}


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def read_devices(path):
    text = re.sub(r"\n\+", " ", open(path).read())
    match = re.search(r"^\.subckt\s+%s\b(.*?)$(.*?)^\.ends" % CELL, text, re.M | re.S | re.I)
    ports = match.group(1).split()
    devices = {}
    resistors = []
    for line in match.group(2).splitlines():
        tokens = line.split("*")[0].split()
        if not tokens:
            continue
        if len(tokens) > 4 and tokens[4] == RES:
            params = dict(t.lower().split("=") for t in tokens[5:] if "=" in t)
            resistors.append({"name": tokens[0].lower(), "nets": tokens[1:4],
                              "w": snap(float(params["w"])), "l": snap(float(params["l"]))})
            continue
        if not tokens[0].lower().startswith("xm") or not MOS.match(tokens[5]):
            sys.exit("%s: no drawing for this device" % tokens[0])
        params = dict(t.lower().split("=") for t in tokens[6:] if "=" in t)
        devices[tokens[0].lower()] = {
            "d": tokens[1], "g": tokens[2], "s": tokens[3], "b": tokens[4],
            "model": tokens[5], "w": float(params["w"]), "l": float(params["l"]),
        }
    return ports, devices, resistors


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
class Row:
    def __init__(self, name, line, columns):
        self.name = name
        self.line = line
        self.kind, self.mirrored = LINES[line]
        first, _, last = columns.partition("-")
        self.columns = (int(first), int(last or first))
        self.shapes = []         # (layer, x0, y0, x1, y1), local
        self.contacts = {}       # (net, local track y) -> list of local x
        self.tracks = {}         # net -> list of local track y

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, x0, y0, x1, y1))

    def contact(self, net, y, x):
        self.contacts.setdefault((net, y), []).append(x)
        if y not in self.tracks.setdefault(net, []):
            self.tracks[net].append(y)

    def bbox(self):
        return (min(s[1] for s in self.shapes), min(s[2] for s in self.shapes),
                max(s[3] for s in self.shapes), max(s[4] for s in self.shapes))

    def to_global(self, y):
        return snap(self.y + (-y if self.mirrored else y))


def orient(fingers):
    """Choose each finger's S/D order so that neighbours share diffusion."""
    def sides(f, o):
        return (f["s"], f["d"]) if o == 0 else (f["d"], f["s"])

    def joined(a, p, b, o):
        return sides(a, p)[1] == sides(b, o)[0] and a["w"] == b["w"] and not (a.get("fence") or b.get("fence"))

    cost = [{0: 0, 1: 0}]
    back = [{}]
    for i in range(1, len(fingers)):
        cost.append({})
        back.append({})
        for o in (0, 1):
            cost[i][o], back[i][o] = min(
                (cost[i - 1][p] + (0 if joined(fingers[i - 1], p, fingers[i], o) else 1), p) for p in (0, 1))
    o = min((0, 1), key=lambda k: cost[-1][k])
    order = [o]
    for i in range(len(fingers) - 1, 0, -1):
        o = back[i][o]
        order.append(o)
    return [sides(f, o) for f, o in zip(fingers, reversed(order))]


def build_row(name, line, columns, sequence, devices):
    row = Row(name, line, columns)
    names = ["dummy" if token == "dummy" else "x" + token for token in sequence.split()]
    unknown = [n for n in names if n != "dummy" and n not in devices]
    if unknown:
        sys.exit("%s: no device %s in the netlist" % (name, " ".join(unknown)))
    widest = max(devices[n]["w"] / names.count(n) for n in names if n != "dummy")
    repeat = math.ceil(widest / FINGER_MAX - 1e-6)
    names = [n for n in names for _ in range(1 if n == "dummy" else repeat)]
    fingers = []
    for n in names:
        if n == "dummy":
            fingers.append(None)
            continue
        w = snap(devices[n]["w"] / names.count(n))
        if w < MIN_WIDTH:
            sys.exit("%s: finger of %s is %.3f um wide, under %.2f" % (name, n, w, MIN_WIDTH))
        if devices[n]["model"] != devices[names[0] if names[0] != "dummy" else names[1]]["model"]:
            sys.exit("%s: %s differs in model from the rest of its row" % (name, n))
        fingers.append(dict(devices[n], name=n, w=w))
    rail = row.rail = next(f for f in fingers if f)["b"]
    for i, f in enumerate(fingers):
        if f is None:
            fingers[i] = dict(fingers[i - 1], name="dummy", d=rail, g=rail, s=rail, fence=True)
    fingers = ([dict(fingers[0], name="dummy", d=rail, g=rail, s=rail)] + fingers
               + [dict(fingers[-1], name="dummy", d=rail, g=rail, s=rail)])
    row.fingers = fingers
    sides = orient(fingers)

    w_max = max(f["w"] for f in fingers)
    head = snap(w_max + HEAD_RISE)
    gate_nets = []
    for f in fingers:
        if f["name"] != "dummy" and f["g"] not in gate_nets:
            gate_nets.append(f["g"])
    level = {}

    def gate_track(net):
        return snap(head + CUT / 2 + GATE_TRACK0 + GATE_PITCH * level[("gate", net)])

    def drain_track(net):
        if net == rail:
            return RAIL_Y
        return snap(RAIL_Y - TRACK_PITCH * (1 + level[("drain", net)]))

    # diffusion islands, S/D regions and gates along x
    regions = []      # (centre x, net, w, gate lengths beside)
    gates = []        # (left x, finger)
    islands = []      # (x0, x1, w)
    x = start = 0.0
    for i, f in enumerate(fingers):
        left = sides[i][0]
        fence = f.get("fence") or fingers[i - 1].get("fence")
        if i == 0 or fence or not (sides[i - 1][1] == left and fingers[i - 1]["w"] == f["w"]):
            if i > 0:
                before = fingers[i - 1]
                regions.append((snap(x + OUTER_SD - DIFF_ENC - CUT / 2), sides[i - 1][1], before["w"], [before["l"]]))
                x = snap(x + OUTER_SD)
                islands.append((start, x, before["w"]))
                x = snap(x + DIFF_SPACE)
            start = x
            regions.append((snap(x + DIFF_ENC + CUT / 2), left, f["w"], [f["l"]]))
            x = snap(x + OUTER_SD)
        else:
            before = fingers[i - 1]["l"]
            over = (max(before, HEAD_W) - before) / 2 + (max(f["l"], HEAD_W) - f["l"]) / 2
            width = snap(max(INNER_SD, POLY_SPACE + over))
            regions.append((snap(x + width / 2), left, f["w"], [before, f["l"]]))
            x = snap(x + width)
        gates.append((x, f))
        x = snap(x + f["l"])
    regions.append((snap(x + GATE_GAP + CUT / 2), sides[-1][1], fingers[-1]["w"], [fingers[-1]["l"]]))
    x = row.width = snap(x + OUTER_SD)
    islands.append((start, x, fingers[-1]["w"]))

    for x0, x1, w in islands:
        row.add("diff", x0, 0, x1, w)
    row.add("nsdm" if row.kind == "n" else "psdm", -IMPLANT_ENC, -IMPLANT_ENC, x + IMPLANT_ENC, w_max + IMPLANT_ENC)
    flavour = THRESHOLD.get(MOS.match(fingers[1]["model"]).group(1))
    if flavour:
        row.add(flavour, -VT_ENC, -VT_ENC, x + VT_ENC, w_max + VT_ENC)

    # track levels, lowest first; nets whose contacts lie apart share a level
    rises = [net in gate_nets and min(beside) >= RISER_L for _, net, _, beside in regions]
    reach = {}
    for (xc, net, _, _), up in zip(regions, rises):
        if net != rail:
            reach.setdefault(("gate" if up else "drain", net), []).append(xc)
    for gx, f in gates:
        if f["name"] != "dummy":
            reach.setdefault(("gate", f["g"]), []).append(snap(gx + f["l"] / 2))
    placed = []       # (side, net, level, first x, last x)
    for (side, net), xs in reach.items():
        lo, hi = min(xs), max(xs)
        k = 0
        while any(s == side and at == k and lo < end + LEVEL_GAP and hi > start - LEVEL_GAP
                  for s, _, at, start, end in placed):
            k += 1
        placed.append((side, net, k, lo, hi))
        level[(side, net)] = k

    # a track that shares its level may reach out until it nears its neighbours
    row.extent = {}
    row.room = {}
    for side, net, at, lo, hi in placed:
        y = gate_track(net) if side == "gate" else drain_track(net)
        row.extent[(net, y)] = (lo, hi)
        others = [(start, end) for s, other, k, start, end in placed if s == side and k == at and other != net]
        if others:
            row.room[(net, y)] = (max([end + LEVEL_GAP for _, end in others if end < lo], default=-1e9),
                                  min([start - LEVEL_GAP for start, _ in others if start > hi], default=1e9))

    # S/D contacts; a drain that is also a gate of the row rises to its gate
    # track where the gates beside it leave room for the li between the heads
    for (xc, net, w, beside), up in zip(regions, rises):
        count = int((w - 2 * DIFF_ENC - CUT) / CUT_PITCH + 1e-6) + 1
        y0 = snap((w - (count - 1) * CUT_PITCH - CUT) / 2)
        for k in range(count):
            row.add("licon", xc - CUT / 2, y0 + k * CUT_PITCH, xc + CUT / 2, y0 + k * CUT_PITCH + CUT)
        top = y0 + (count - 1) * CUT_PITCH + CUT + LI_ENC
        if up:
            ty = gate_track(net)
            row.add("li", xc - CUT / 2, y0 - LI_ENC, xc + CUT / 2, ty + CUT / 2)
        else:
            ty = drain_track(net)
            row.add("li", xc - CUT / 2, ty - CUT / 2, xc + CUT / 2, top)
        row.add("mcon", xc - CUT / 2, ty - CUT / 2, xc + CUT / 2, ty + CUT / 2)
        row.contact(net, ty, xc)

    # gates, heads and gate contacts; a dummy's gate joins the S/D li on its
    # outer side, or on its left inside a row, where it stands on its own island
    for gx, f in gates:
        gc = snap(gx + f["l"] / 2)
        hw = max(f["l"], HEAD_W)
        if f["l"] > HEAD_W:
            # a long gate narrows to its head past the endcap, to keep field poly small
            row.add("poly", gx, -ENDCAP, gx + f["l"], f["w"] + ENDCAP)
            row.add("poly", gc - HEAD_W / 2, f["w"], gc + HEAD_W / 2, head + CUT + LI_ENC)
        else:
            row.add("poly", gx, -ENDCAP, gx + f["l"], head + CUT + LI_ENC)
            row.add("poly", gc - hw / 2, head - LI_ENC, gc + hw / 2, head + CUT + LI_ENC)
        row.add("licon", gc - CUT / 2, head, gc + CUT / 2, head + CUT)
        if f["name"] == "dummy":
            if f.get("fence"):
                outer = max(xc for xc, *_ in regions if xc < gx)
            else:
                outer = regions[0][0] if gx < x / 2 else regions[-1][0]
            row.add("li", min(outer, gc) - CUT / 2, head - LI_ENC, max(outer, gc) + CUT / 2, head + CUT + LI_ENC)
            row.add("li", outer - CUT / 2, 0, outer + CUT / 2, head + CUT + LI_ENC)
            continue
        ty = gate_track(f["g"])
        row.add("li", gc - CUT / 2, head - LI_ENC, gc + CUT / 2, ty + CUT / 2)
        row.add("mcon", gc - CUT / 2, ty - CUT / 2, gc + CUT / 2, ty + CUT / 2)
        row.contact(f["g"], ty, gc)
    first = snap(gates[0][0] + gates[0][1]["l"] / 2)
    last = snap(gates[-1][0] + gates[-1][1]["l"] / 2)
    row.add("npc", min(first - 0.3, -0.05), head - 0.1, max(last + 0.3, x + 0.05), head + CUT + 0.1)
    return row


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
def place_columns(rows):
    widths = [0.0] * (max(r.columns[1] for r in rows) + 1)
    for row in sorted(rows, key=lambda r: r.columns[1] - r.columns[0]):
        x0, _, x1, _ = row.bbox()
        first, last = row.columns
        span = sum(widths[first:last + 1]) + ROW_GAP * (last - first)
        widths[last] += max(0.0, x1 - x0 + 2 * MARGIN - span)
    edges = [0.0]
    for w in widths:
        edges.append(edges[-1] + w + ROW_GAP)
    for row in rows:
        x0, _, x1, _ = row.bbox()
        first, last = row.columns
        row.x = snap((edges[first] + edges[last + 1] - ROW_GAP) / 2 - (x0 + x1) / 2)
        row.span = (row.x + 0.3 - MARGIN, row.x + row.width - 0.3 + MARGIN)


def place_lines(rows, bus_count):
    """Stack the lines from the bottom up; returns the channel's lower edge."""
    cursor = 0.0
    channel = None
    below = None
    for line in sorted(LINES, reverse=True):
        kind, mirrored = LINES[line]
        members = [r for r in rows if r.line == line]
        lo = min(r.bbox()[1] for r in members)
        hi = max(r.bbox()[3] for r in members)
        if below is not None and below != kind:
            cursor += RING_GAP + 2 * RING_W + IMPLANT_ENC + WELL_ENC + RING_GAP - LINE_GAP
            channel = cursor - RING_GAP - RING_W - WELL_ENC
            cursor += max(1.6, BUS_PITCH * bus_count + 0.6)
        origin = snap(cursor + hi if mirrored else cursor - lo)
        for r in members:
            r.y = origin
        cursor = (origin - lo if mirrored else origin + hi) + LINE_GAP
        below = kind
    return channel


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Every net of more than one row is joined on met2: by one trunk where all
# its rows overlap, by trunks into a spine row that overlaps all the others,
# or else by a stub from each row to a met3 bus in the channel. A net that
# leaves for the divider always gets its bus. A port is labelled on its bus,
# or else on its met2 wire, which a port of a single track gets as well.
def overlap(a, b):
    return min(a[1], b[1]) - max(a[0], b[0])


def centre(rows, net):
    xs = [r.x + x for r in rows for (n, _), cx in r.contacts.items() if n == net for x in cx]
    return (min(xs) + max(xs)) / 2


class Job:
    """One met2 wire: the tracks it joins, its x range and the x it prefers.

    A track that shares its level with another net must stop short of that
    net, and it is kept within its own contacts where the rows allow."""
    def __init__(self, net, points, rows, prefer_rows=None, to_bus=False):
        self.net = net
        self.points = points
        self.lo = max(r.span[0] for r in rows)
        self.hi = min(r.span[1] for r in rows)
        self.prefer = centre(prefer_rows or rows, net)
        self.to_bus = to_bus
        self.tight = False
        inside = [self.lo, self.hi]
        for row, y in points:
            if (net, y) in row.room:
                self.tight = True
                self.lo = max(self.lo, row.x + row.room[(net, y)][0])
                self.hi = min(self.hi, row.x + row.room[(net, y)][1])
            if (net, y) in row.extent:
                first, last = row.extent[(net, y)]
                inside = [max(inside[0], row.x + first), min(inside[1], row.x + last)]
        if self.lo > self.hi:
            sys.exit("net %s: no room for its wire between its neighbours on shared track levels" % net)
        if self.tight and inside[0] <= inside[1]:
            self.prefer = min(max(self.prefer, inside[0]), inside[1])


def plan(rows, ports, forced):
    nets = {}
    for row in rows:
        for net in row.tracks:
            if net != row.rail:
                nets.setdefault(net, []).append(row)
    jobs = []
    buses = []
    for net, members in nets.items():
        def tracks(row):
            return [(row, y) for y in row.tracks[net]]

        spines = [r for r in members if all(overlap(r.span, o.span) >= 2 * SLOT for o in members)]
        if net in forced:
            buses.append(net)
            for row in members:
                jobs.append(Job(net, tracks(row), [row], to_bus=True))
        elif len(members) == 1:
            if len(members[0].tracks[net]) > 1 or net in ports:
                jobs.append(Job(net, tracks(members[0]), members))
        elif max(r.span[0] for r in members) + 2 * SLOT <= min(r.span[1] for r in members):
            jobs.append(Job(net, [p for r in members for p in tracks(r)], members))
        elif spines:
            spine = max(spines, key=lambda r: r.width)
            if len(spine.tracks[net]) > 1:
                jobs.append(Job(net, tracks(spine), [spine]))
            for row in members:
                if row is not spine:
                    ys = [row.to_global(y) for y in row.tracks[net]]
                    target = min(spine.tracks[net], key=lambda y: min(abs(spine.to_global(y) - v) for v in ys))
                    jobs.append(Job(net, tracks(row) + [(spine, target)], [row, spine], prefer_rows=[row]))
        else:
            buses.append(net)
            for row in members:
                jobs.append(Job(net, tracks(row), [row], [o for o in members if o is not row], to_bus=True))
    return jobs, buses


def allocate(jobs, bus_y):
    """Give each job the free slot nearest the x it prefers."""
    taken = []
    stubs = []
    for job in sorted(jobs, key=lambda j: (j.to_bus, j.hi - j.lo)):
        ys = [r.to_global(y) for r, y in job.points] + ([bus_y[job.net]] if job.to_bus else [])
        ylo, yhi = min(ys) - 0.2, max(ys) + 0.2
        prefer = min(max(job.prefer, job.lo), job.hi)
        slots = [k * SLOT for k in range(int(job.lo / SLOT) + 1, int(job.hi / SLOT) + 1)]
        if job.tight:
            fine = int((job.hi - job.lo) / 0.05)
            slots = [c for c in slots if job.lo <= c <= job.hi] + [snap(job.lo + 0.05 * k) for k in range(fine + 1)]
        slots = sorted(slots, key=lambda c: (abs(c - prefer), c))
        for x in slots:
            if all(abs(x - tx) >= STUB_W + STUB_SPACE or (net == job.net and abs(x - tx) < GRID)
                   or high + 0.3 < ylo or yhi + 0.3 < low
                   for tx, low, high, net in taken):
                taken.append((x, ylo, yhi, job.net))
                stubs.append((job.net, x, job.points, ys, job.to_bus))
                break
        else:
            sys.exit("no free met2 slot for net %s between x = %.2f and %.2f" % (job.net, job.lo, job.hi))
    return stubs


# ----------------------------------------------------------------------------
# Drawing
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

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def column_x(self, layer, y, x0, x1, size, pitch):
        count = int((x1 - x0 - size) / pitch + 1e-6) + 1
        first = snap((x0 + x1) / 2 - (count - 1) * pitch / 2)
        for k in range(count):
            self.cut(layer, first + k * pitch, y, size)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + "_label"]).insert(db.DText(text, snap(x), snap(y)))

    def ring(self, x0, y0, x1, y1, kind, open_bottom=False):
        """A guard ring; an open bottom leaves that side to a wider ring below."""
        w = RING_W
        sides = ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1))
        cuts = ((True, y0 + w / 2, x0 + w, x1 - w), (True, y1 - w / 2, x0 + w, x1 - w),
                (False, x0 + w / 2, y0 + w, y1 - w), (False, x1 - w / 2, y0 + w, y1 - w))
        if open_bottom:
            sides, cuts = sides[1:], cuts[1:]
        for sx0, sy0, sx1, sy1 in sides:
            self.box("tap", sx0, sy0, sx1, sy1)
            self.box("met1", sx0, sy0, sx1, sy1)
            inset = (w - CUT) / 2
            self.box("li", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
            self.box("psdm" if kind == "n" else "nsdm",
                     sx0 - IMPLANT_ENC, sy0 - IMPLANT_ENC, sx1 + IMPLANT_ENC, sy1 + IMPLANT_ENC)
        for horizontal, fixed, lo, hi in cuts:
            count = int((hi - lo - 0.4) / 0.5) + 1
            first = snap((lo + hi) / 2 - (count - 1) * 0.25)
            for k in range(count):
                cx, cy = (first + 0.5 * k, fixed) if horizontal else (fixed, first + 0.5 * k)
                self.cut("licon", cx, cy, CUT)
                self.cut("mcon", cx, cy, CUT)
        if kind == "p":
            self.box("nwell", x0 - WELL_ENC, y0 - WELL_ENC, x1 + WELL_ENC, y1 + WELL_ENC)


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------
def fold(resistors):
    """Order each strip's ends (left net, right net) so that the chain folds."""
    if not resistors:
        return []
    bodies = {r["nets"][2] for r in resistors}
    if len(bodies) != 1:
        sys.exit("the divider's resistors must share one body net")
    strips = []
    for k, res in enumerate(resistors):
        a, b = res["nets"][:2]
        if res["w"] != resistors[0]["w"] or res["l"] != resistors[0]["l"]:
            sys.exit("%s: the divider's strips must share one size" % res["name"])
        if k == 0:
            shared = set(res["nets"][:2]) & set(resistors[1]["nets"][:2]) if len(resistors) > 1 else {a}
            side = 0
        else:
            shared = set(res["nets"][:2]) & set(strips[-1]["ends"])
            side = strips[-1]["ends"].index(min(shared)) if len(shared) == 1 else 0
        if len(shared) != 1 or a == b:
            sys.exit("%s: no single net joins it to the strip above" % res["name"])
        inner = shared.pop()
        outer = b if a == inner else a
        strips.append(dict(res, ends=(inner, outer) if side == 0 else (outer, inner)))
    return strips


def strip(canvas, y, w, l):
    """One horizontal res_high_po strip centred on (0, y); returns its head spans in x."""
    canvas.box("poly", -l / 2 - HEAD, y - w / 2, l / 2 + HEAD, y + w / 2)
    canvas.box("polyres", -l / 2, y - w / 2, l / 2, y + w / 2)
    heads = [(-l / 2 - HEAD, -l / 2), (l / 2, l / 2 + HEAD)]
    for x0, x1 in heads:
        inner = x1 if x0 < 0 else x0
        sign = -1 if x0 < 0 else 1
        canvas.box("licon", inner + sign * SLOT_INSET, y - SLOT_W / 2, inner + sign * (SLOT_INSET + SLOT_L), y + SLOT_W / 2)
        canvas.box("li", x0, y - HEAD_LI / 2, x1, y + HEAD_LI / 2)
    return heads


def divider(canvas, chain, centre, top, outside):
    """Draw the chain below y = top; returns its ring and each leaving net's lane."""
    w, l = chain[0]["w"], chain[0]["l"]
    pitch = w + STRIP_SPACE
    first = top - RING_W - STRIP_GAP - w / 2
    ys = [snap(first - k * pitch) for k in range(len(chain) + 2)]
    heads = []
    for k, y in enumerate(ys):
        spans = [(centre + x0, centre + x1) for x0, x1 in strip(Shifted(canvas, centre), y, w, l)]
        ends = chain[k - 1]["ends"] if 0 < k <= len(chain) else (None, None)
        for side, (x0, x1) in enumerate(spans):
            heads.append({"net": ends[side], "side": side, "y": y, "x0": x0, "x1": x1})
    reach = l / 2 + HEAD
    canvas.box("rpm", centre - reach - RPM_ENC, ys[-1] - w / 2 - RPM_ENC, centre + reach + RPM_ENC, ys[0] + w / 2 + RPM_ENC)
    canvas.box("psdm", centre - reach - RPM_ENC, ys[-1] - w / 2 - RPM_ENC, centre + reach + RPM_ENC, ys[0] + w / 2 + RPM_ENC)
    canvas.box("npc", centre - reach - NPC_ENC, ys[-1] - w / 2 - NPC_ENC, centre + reach + NPC_ENC, ys[0] + w / 2 + NPC_ENC)

    # contacts on every live head, and met1 bars across each fold
    for head in heads:
        if head["net"] is None:
            continue
        canvas.column_x("mcon", head["y"], head["x0"] + 0.1, head["x1"] - 0.1, CUT, MCON_PITCH)
        canvas.box("met1", head["x0"], head["y"] - HEAD_LI / 2, head["x1"], head["y"] + HEAD_LI / 2)
    for a, b in zip(heads, heads[2:]):
        if a["net"] is not None and a["net"] == b["net"] and a["side"] == b["side"]:
            canvas.box("met1", a["x0"], b["y"], a["x1"], a["y"])

    # lanes, outward from the heads on each side
    lanes = {}
    count = [0, 0]
    for head in heads:
        if head["net"] in outside and head["net"] not in lanes:
            sign = -1 if head["side"] == 0 else 1
            x = snap(centre + sign * (reach + LANE_GAP + LANE_PITCH * count[head["side"]]))
            count[head["side"]] += 1
            edge = head["x0"] if head["side"] == 0 else head["x1"]
            canvas.box("met1", edge, head["y"] - HEAD_LI / 2, x + sign * STUB_W / 2, head["y"] + HEAD_LI / 2)
            canvas.cut("via1", x, head["y"], 0.15)
            lanes[head["net"]] = (x, head["y"])

    # ring, the dummies' heads run into its sides on li
    x0 = snap(centre - reach - LANE_GAP - LANE_PITCH * max(count[0] - 1, 0) - (LANE_GAP if count[0] else 0) - RING_W)
    x1 = snap(centre + reach + LANE_GAP + LANE_PITCH * max(count[1] - 1, 0) + (LANE_GAP if count[1] else 0) + RING_W)
    if not count[0]:
        x0 = snap(centre - reach - STRIP_GAP - RING_W)
    if not count[1]:
        x1 = snap(centre + reach + STRIP_GAP + RING_W)
    box = (x0, snap(ys[-1] - w / 2 - STRIP_GAP - RING_W), x1, top)
    canvas.ring(*box, "n")
    for head in heads:
        if head["net"] is None:
            edge = box[0] + RING_W / 2 if head["side"] == 0 else box[2] - RING_W / 2
            canvas.box("li", min(edge, head["x0"]), head["y"] - HEAD_LI / 2, max(edge, head["x1"]), head["y"] + HEAD_LI / 2)
    return box, lanes


class Shifted:
    """A canvas seen from x = dx."""
    def __init__(self, canvas, dx):
        self.canvas = canvas
        self.dx = dx

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0 + self.dx, y0, x1 + self.dx, y1)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    ports, devices, resistors = read_devices(NETLIST)
    chain = fold(resistors)
    rows = [build_row(name, line, columns, sequence, devices) for name, line, columns, sequence in ROWS]
    missing = sorted(set(devices) - {f["name"] for r in rows for f in r.fingers})
    if missing:
        sys.exit("devices not placed: " + " ".join(missing))

    place_columns(rows)
    place_lines(rows, 0)
    leaving = {net for r in chain for net in r["ends"] if net in ports or any(net in row.tracks for row in rows)}
    jobs, buses = plan(rows, ports, leaving)
    channel = place_lines(rows, len(buses))
    bus_y = {net: snap(channel + 0.3 + BUS_W / 2 + BUS_PITCH * k) for k, net in enumerate(buses)}
    stubs = allocate(jobs, bus_y)
    canvas = Canvas()

    # rows
    for row in rows:
        for layer, x0, y0, x1, y1 in row.shapes:
            canvas.box(layer, row.x + x0, row.to_global(y0), row.x + x1, row.to_global(y1))

    # met1 tracks, reaching out to their stubs
    reach = {}
    for net, x, points, ys, _ in stubs:
        for row, y in points:
            reach.setdefault((row.name, net, y), []).append(x)
    for row in rows:
        for (net, y), xs in row.contacts.items():
            if net != row.rail:
                xs = [row.x + x for x in xs] + reach.get((row.name, net, y), [])
                gy = row.to_global(y)
                canvas.box("met1", min(xs) - 0.2, gy - TRACK_W / 2, max(xs) + 0.2, gy + TRACK_W / 2)

    # guard rings, with the rail tracks of each line run into them
    rings = {}
    rails = {}
    for kind in ("p", "n"):
        members = [r for r in rows if r.kind == kind]
        rails[kind] = members[0].rail
        xs = [r.x + v for r in members for v in (r.bbox()[0] - MARGIN, r.bbox()[2] + MARGIN)]
        ys = [r.to_global(v) for r in members for v in (r.bbox()[1], r.bbox()[3])]
        box = rings[kind] = (min(xs) - RING_GAP - RING_W, min(ys) - RING_GAP - RING_W,
                             max(xs) + RING_GAP + RING_W, max(ys) + RING_GAP + RING_W)
        canvas.ring(*box, kind, open_bottom=(kind == "n" and bool(chain)))
        for row in {r.line: r for r in members}.values():
            y = row.to_global(RAIL_Y)
            canvas.box("met1", box[0] + 0.1, y - TRACK_W / 2, box[2] - 0.1, y + TRACK_W / 2)

    # divider below the NMOS ring, sharing its lower side
    lanes = {}
    if chain:
        if chain[0]["nets"][2] != rails["n"]:
            sys.exit("the divider's body must be the NMOS rail")
        box = rings["n"]
        rings["divider"], lanes = divider(canvas, chain, snap((box[0] + box[2]) / 2), box[1] + RING_W, leaving)
        for net, (x, y) in lanes.items():
            if any(abs(x - sx) < STUB_W + STUB_SPACE and min(sy) < bus_y[net] for n, sx, _, sy, _ in stubs):
                sys.exit("the lane of %s runs into a stub; lengthen the strips or move the lanes" % net)

    # stubs, lanes, vias and buses
    bus_x = {}
    for net, x, points, ys, to_bus in stubs:
        canvas.box("met2", x - STUB_W / 2, min(ys) - 0.2, x + STUB_W / 2, max(ys) + 0.2)
        for row, y in points:
            canvas.cut("via1", x, row.to_global(y), 0.15)
        if to_bus:
            canvas.cut("via2", x, bus_y[net], 0.20)
            bus_x.setdefault(net, []).append(x)
    for net, (x, y) in lanes.items():
        canvas.box("met2", x - STUB_W / 2, y - 0.2, x + STUB_W / 2, bus_y[net] + 0.2)
        canvas.cut("via2", x, bus_y[net], 0.20)
        bus_x.setdefault(net, []).append(x)
    for net, xs in bus_x.items():
        canvas.box("met3", min(xs) - 0.3, bus_y[net] - BUS_W / 2, max(xs) + 0.3, bus_y[net] + BUS_W / 2)

    # port labels, the rails on their rings
    for net in ports:
        if net == rails["p"]:
            box = rings["p"]
            canvas.label("met1", net, (box[0] + box[2]) / 2, box[3] - RING_W / 2)
        elif net == rails["n"]:
            box = rings["n"]
            canvas.label("met1", net, (box[0] + box[2]) / 2, box[1] + RING_W / 2)
        elif net in bus_x:
            canvas.label("met3", net, min(bus_x[net]), bus_y[net])
        else:
            wires = [s for s in stubs if s[0] == net]
            if not wires:
                sys.exit("port %s reaches no device" % net)
            _, x, _, ys, _ = wires[0]
            canvas.label("met2", net, x, (min(ys) + max(ys)) / 2)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    size = canvas.top.dbbox()
    print("%s: %.2f x %.2f um" % (os.path.relpath(OUTPUT, ROOT), size.width(), size.height()))


if __name__ == "__main__":
    main()
