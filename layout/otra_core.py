# ----------------------------------------------------------------------------
# otra_core.py   OTRA core layout, drawn with klayout.db
# ----------------------------------------------------------------------------
import math
import os
import re
import sys

import klayout.db as db

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "circuit", "otra_core.sp")
OUTPUT  = os.path.join(ROOT, "build", "gds", "otra_core.gds")
CELL    = "otra_core"
PORTS   = ["top", "vss", "n", "p", "voa", "vob", "g1", "g2", "h1", "h2"]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Fingers are listed left to right without the xmn_ or xmp_ prefix. A device
# listed k times is drawn as k fingers of W/k, each repeated in place where
# that would be wider than FINGER_MAX, and a dummy is added at each end of
# the row. A row sits centred in its column or span of columns.
#
# Each gain stage is drawn as two halves side by side, each common centroid
# on its own (ABBA). The stage's common-mode loads sit between the halves as
# one common-centroid group (x c c x x c c x) with a dummy on either side,
# so both halves have the same neighbours. The halves' nets lie apart along
# the row and share track levels; the paired nets' extracted wiring differs
# by up to 14% (runs/otra_offset.txt).
ROWS = [
    # name    line  columns  fingers
    ("ab_p",  0,    "0",     "dio0_n mir0_p mir0_n dio0_p dio1_p mir1_n mir1_p dio1_n "
                             "dio2_n mir2_p mir2_n dio2_p dio3_p mir3_n mir3_p dio3_n"),
    ("inv_p", 0,    "1",     "inv_n inv_p inv_p inv_n"),
    ("st1_p", 0,    "2",     "1a_d 1a_d 1a_o 1a_o 1a_o 1a_o 1a_d 1a_d dummy "
                             "1a_x 1a_c 1b_c 1b_x 1b_x 1b_c 1a_c 1a_x dummy "
                             "1b_d 1b_d 1b_o 1b_o 1b_o 1b_o 1b_d 1b_d"),
    ("st2_p", 0,    "3",     "2a_d 2a_o 2a_o 2a_d dummy 2a_x 2a_c 2b_c 2b_x 2b_x 2b_c 2a_c 2a_x dummy "
                             "2b_d 2b_o 2b_o 2b_d"),
    ("st3_p", 0,    "4",     "3a_d 3a_o 3a_o 3a_d dummy 3a_x 3a_c 3b_c 3b_x 3b_x 3b_c 3a_c 3a_x dummy "
                             "3b_d 3b_o 3b_o 3b_d"),
    ("inv_n", 1,    "1",     "inv_n inv_p inv_p inv_n"),
    ("st1_n", 1,    "2",     "1a_d 1a_o 1a_o 1a_d dummy 1b_d 1b_o 1b_o 1b_d"),
    ("st2_n", 1,    "3",     "2a_d 2a_o 2a_o 2a_d dummy 2b_d 2b_o 2b_o 2b_d"),
    ("st3_n", 1,    "4",     "3a_d 3a_o 3a_o 3a_d dummy 3b_d 3b_o 3b_o 3b_d"),
    ("ab_n",  2,    "0-2",   "dio0_n mir0_p mir0_n dio0_p dio1_p mir1_n mir1_p dio1_n "
                             "dio2_n mir2_p mir2_n dio2_p dio3_p mir3_n mir3_p dio3_n"),
]

# Lines from the top down; a mirrored line has its gate side below. The
# channel between the wells carries the buses.
LINES = {
    # line  kind  mirrored
    0:      ("p", True),
    1:      ("n", True),
    2:      ("n", False),
}

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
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
LVTN_ENC    = 0.18
WELL_ENC    = 0.18
TRACK_W     = 0.26    # met1 track, holds mcon and via1
TRACK_PITCH = 0.42
GATE_PITCH  = 0.84    # gate tracks are mostly differential pairs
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
FINGER_MAX  = 14.0    # widest finger, which keeps the first-stage loads' row short


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def read_devices(path):
    text = re.sub(r"\n\+", " ", open(path).read())
    body = re.search(r"^\.subckt\s+otra_core\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I).group(1)
    devices = {}
    for line in body.splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("xm"):
            continue
        params = dict(t.lower().split("=") for t in tokens[6:] if "=" in t)
        devices[tokens[0].lower()] = {
            "d": tokens[1], "g": tokens[2], "s": tokens[3], "b": tokens[4],
            "model": tokens[5], "w": float(params["w"]), "l": float(params["l"]),
        }
    return devices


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
    prefix = "xm%s_" % row.kind
    names = ["dummy" if token == "dummy" else prefix + token for token in sequence.split()]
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
        if not devices[n]["model"].endswith("_lvt"):
            sys.exit("%s: %s is not a low-threshold device, and every row is drawn with lvtn" % (name, n))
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
    row.add("lvtn", -LVTN_ENC, -LVTN_ENC, x + LVTN_ENC, w_max + LVTN_ENC)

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
        widths[last] += max(0.0, x1 - x0 - span)
    edges = [0.0]
    for w in widths:
        edges.append(edges[-1] + w + ROW_GAP)
    for row in rows:
        x0, _, x1, _ = row.bbox()
        first, last = row.columns
        row.x = snap((edges[first] + edges[last + 1] - ROW_GAP) / 2 - (x0 + x1) / 2)
        row.span = (row.x + 0.3, row.x + row.width - 0.3)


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
# or else by a stub from each row to a met3 bus in the channel.
PADDED = [("g1", "g2")]    # bus pairs drawn to one length


def overlap(a, b):
    return min(a[1], b[1]) - max(a[0], b[0])


def centre(rows, net):
    xs = [r.x + x for r in rows for (n, _), cx in r.contacts.items() if n == net for x in cx]
    return (min(xs) + max(xs)) / 2


class Job:
    """One met2 wire: the tracks it joins, its x range and the x it prefers.

    A track that shares its level with another net must stop short of that
    net, and it is kept within its own contacts where the rows allow, so that
    the two halves of a stage are wired alike."""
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


def plan(rows):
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
        if len(members) == 1:
            if len(members[0].tracks[net]) > 1:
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
            slots = [c for c in slots if job.lo <= c <= job.hi] + [snap((job.lo + job.hi) / 2)]
        slots = sorted(slots, key=lambda c: (abs(c - prefer), c))
        for x in slots:
            if all(abs(x - tx) >= STUB_W + STUB_SPACE or net == job.net or high + 0.3 < ylo or yhi + 0.3 < low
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

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + "_label"]).insert(db.DText(text, snap(x), snap(y)))

    def ring(self, x0, y0, x1, y1, kind):
        w = RING_W
        for sx0, sy0, sx1, sy1 in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                                   (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
            self.box("tap", sx0, sy0, sx1, sy1)
            self.box("met1", sx0, sy0, sx1, sy1)
            inset = (w - CUT) / 2
            self.box("li", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
            self.box("psdm" if kind == "n" else "nsdm",
                     sx0 - IMPLANT_ENC, sy0 - IMPLANT_ENC, sx1 + IMPLANT_ENC, sy1 + IMPLANT_ENC)
        for horizontal, fixed, lo, hi in ((True, y0 + w / 2, x0 + w, x1 - w), (True, y1 - w / 2, x0 + w, x1 - w),
                                          (False, x0 + w / 2, y0 + w, y1 - w), (False, x1 - w / 2, y0 + w, y1 - w)):
            count = int((hi - lo - 0.4) / 0.5) + 1
            first = snap((lo + hi) / 2 - (count - 1) * 0.25)
            for k in range(count):
                cx, cy = (first + 0.5 * k, fixed) if horizontal else (fixed, first + 0.5 * k)
                self.cut("licon", cx, cy, CUT)
                self.cut("mcon", cx, cy, CUT)
        if kind == "p":
            self.box("nwell", x0 - WELL_ENC, y0 - WELL_ENC, x1 + WELL_ENC, y1 + WELL_ENC)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    devices = read_devices(NETLIST)
    rows = [build_row(name, line, columns, sequence, devices) for name, line, columns, sequence in ROWS]
    missing = sorted(set(devices) - {f["name"] for r in rows for f in r.fingers})
    if missing:
        sys.exit("devices not placed: " + " ".join(missing))

    place_columns(rows)
    place_lines(rows, 0)
    jobs, buses = plan(rows)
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

    # stubs, vias and buses
    bus_x = {}
    for net, x, points, ys, to_bus in stubs:
        canvas.box("met2", x - STUB_W / 2, min(ys) - 0.2, x + STUB_W / 2, max(ys) + 0.2)
        for row, y in points:
            canvas.cut("via1", x, row.to_global(y), 0.15)
        if to_bus:
            canvas.cut("via2", x, bus_y[net], 0.20)
            bus_x.setdefault(net, []).append(x)
    # The halves of the first stage lie side by side in its long rows, so the
    # bus of g1 runs half a row further than that of g2. The shorter bus of a
    # padded pair is drawn out at its far end to the same length, to keep the
    # pair's capacitance equal.
    ends = {net: [min(xs) - 0.3, max(xs) + 0.3] for net, xs in bus_x.items()}
    for pair in PADDED:
        if all(net in ends for net in pair):
            long, short = sorted(pair, key=lambda net: ends[net][1] - ends[net][0], reverse=True)
            ends[short][0] = ends[short][1] - (ends[long][1] - ends[long][0])
    for net, (x0, x1) in ends.items():
        canvas.box("met3", x0, bus_y[net] - BUS_W / 2, x1, bus_y[net] + BUS_W / 2)

    # guard rings, with the rail tracks of each line run into them
    rings = {}
    for kind in ("p", "n"):
        members = [r for r in rows if r.kind == kind]
        xs = [r.x + v for r in members for v in (r.bbox()[0], r.bbox()[2])]
        ys = [r.to_global(v) for r in members for v in (r.bbox()[1], r.bbox()[3])]
        box = rings[kind] = (min(xs) - RING_GAP - RING_W, min(ys) - RING_GAP - RING_W,
                             max(xs) + RING_GAP + RING_W, max(ys) + RING_GAP + RING_W)
        canvas.ring(*box, kind)
        for row in {r.line: r for r in members}.values():
            y = row.to_global(RAIL_Y)
            canvas.box("met1", box[0] + 0.1, y - TRACK_W / 2, box[2] - 0.1, y + TRACK_W / 2)

    # port labels
    for net in PORTS:
        if net in ("top", "vss"):
            box = rings["p" if net == "top" else "n"]
            y = box[3] - RING_W / 2 if net == "top" else box[1] + RING_W / 2
            canvas.label("met1", net, (box[0] + box[2]) / 2, y)
        elif net in bus_x:
            canvas.label("met3", net, (min(bus_x[net]) + max(bus_x[net])) / 2, bus_y[net])
        else:
            wires = [s for s in stubs if s[0] == net]
            if not wires:
                sys.exit("port %s has no met2 wire to carry its label" % net)
            _, x, _, ys, _ = wires[0]
            canvas.label("met2", net, x, (min(ys) + max(ys)) / 2)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    size = canvas.top.dbbox()
    print("%s: %.2f x %.2f um" % (os.path.relpath(OUTPUT, ROOT), size.width(), size.height()))


if __name__ == "__main__":
    main()
