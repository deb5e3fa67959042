# ----------------------------------------------------------------------------
# out_buffer.py   output buffer layout, drawn with klayout.db
# ----------------------------------------------------------------------------
import math
import os
import re
import sys

import klayout.db as db

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST  = os.path.join(ROOT, "circuit", "out_buffer.sp")
OUTPUT   = os.path.join(ROOT, "build", "gds", "out_buffer.gds")
CELL     = "out_buffer"
LEFT     = ["ibias", "en", "enb"]            # port labels on the left edge
RIGHT    = ["out", "inn"]                    # on the right edge, tied together outside
BUSSED   = LEFT + RIGHT + ["inp", "gp", "gn"]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Every well or guard ring is an island: the rows inside one ring, stacked in
# lines from the top down. The islands lie in bands above and below the bus
# channel, the first band of each list next to the channel. Fingers are
# listed as in the OTRA core: a device listed k times is drawn as k fingers
# of W/k, each repeated in place where that would be wider than FINGER_MAX,
# with a dummy tied to the ring's net at each end.
ISLANDS = {
    # name        kind  ring net  deep n-well
    "p_mirror":   ("p", "vdd",    False),
    "p_output":   ("p", "vdd",    False),
    "p_pair":     ("p", "inn",    False),
    "p_float":    ("p", "fl",     False),
    "p_ab":       ("p", "gp",     False),
    "p_replica":  ("p", "aq",     False),
    "n_main":     ("n", "vss",    False),
    "n_cascode":  ("n", "vss",    False),
    "n_pair":     ("n", "tn",     True),
}

UPPER = [["p_float", "p_ab", "p_replica", "p_output"], ["p_mirror"], ["p_pair", "n_pair"]]
LOWER = [["n_main", "n_cascode"]]

# Rows face the channel with their gates, except in the input pairs, which
# lie in the top band with their gates toward the top edge. The input comes
# in there, beside the PMOS pair's gate track, and runs on met3 to the NMOS
# pair only. Each um of input wiring outside the pairs adds some 0.05 fF to
# the follower's input capacitance, which has little room.
FLIPPED = {"p_pair", "n_pair"}
SHIELD  = "pair_p"

ROWS = [
    # name       island       line  columns  fingers
    ("top",      "p_mirror",  0,    "0-1",   "top_l top_r top_r top_l top_l top_r top_r top_l"),
    ("mirror",   "p_mirror",  1,    "0",     "tap_nb tap_cb bias bias tap_an tap_an bias bias tap_cb tap_nb"),
    ("tail_p",   "p_mirror",  1,    "1",     "tail tail tail tail tail tail pt pt pt tail tail tail tail tail tail"),
    ("out_p",    "p_output",  0,    "0",     "out"),
    ("misc_p",   "p_output",  0,    "1",     "bias_sw rep_out"),
    ("off_p",    "p_output",  0,    "2",     "off_pb off_pt off_ap off_gp"),
    ("pair_p",   "p_pair",    0,    "0",     "in_n in_p in_p in_n in_n in_p in_p in_n"),
    ("float_p",  "p_float",   0,    "0",     "float"),
    ("ab_p",     "p_ab",      0,    "0",     "ab"),
    ("rep_p",    "p_replica", 0,    "0",     "rep_ab"),
    ("out_n",    "n_main",    0,    "0",     "out"),
    ("ab_n",     "n_main",    0,    "1",     "rep_out rep_ab float ab bias_sw"),
    ("tail_n",   "n_main",    0,    "2",     "tail tail tap_pt nb tap_ap tail tail"),
    ("mirror_n", "n_cascode", 0,    "0",     "bot_l bot_r bot_r bot_l"),
    ("cas_n",    "n_cascode", 0,    "1",     "cas_l cas_r cas_r cas_l"),
    ("off_n",    "n_cascode", 0,    "2",     "cb off_nb off_cb off_an off_ml off_gn"),
    ("pair_n",   "n_pair",    0,    "0",     "in_n in_p in_p in_n"),
]

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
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
ISLAND_GAP  = 1.40    # outer edges of two islands; n-wells of two nets need 1.27
MIN_WIDTH   = 0.42

FINGER_MAX  = 14.0

# The PMOS pair's contacts stand 0.8 um further from its gates, which cuts
# the coupling of the input to the pair's drains and to its tail from about
# 2.4 fF each to 0.6 fF.
SPREAD      = {"pair_p": 0.80}

# deep n-well of the NMOS pair
HOLE_GAP    = 0.60    # p-tap ring to the n-well ring's inner edge
DNW_INSIDE  = 1.10    # n-well ring inside the deep n-well edge, 1.03 at least
DNW_OUTSIDE = 0.50    # n-well ring outside it, 0.4 at least
DNW_SPACE   = 4.60    # deep n-well to any other n-well, 4.5 at least

# Miller capacitors
CAP_ENC     = 0.14    # met3 around capm
CAP_CLEAR   = 2.20    # capm to the nearest bus, 1.34 at least to other met3
CAP_GAP     = 1.00    # between the islands, the gn strap and the bottom plate
CAP_VIA     = 2.00    # via3 pitch on the top plate
CAP_SPACE   = 1.20    # capm to capm
STRAP_W     = 0.60    # met4 from a gate bus to its top plate


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def read_devices(path):
    text = re.sub(r"\n\+", " ", open(path).read())
    body = re.search(r"^\.subckt\s+out_buffer\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I).group(1)
    devices = {}
    capacitors = {}
    for line in body.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        name = tokens[0].lower()
        if name.startswith("xm"):
            params = dict(t.lower().split("=") for t in tokens[6:] if "=" in t)
            devices[name] = {
                "d": tokens[1], "g": tokens[2], "s": tokens[3], "b": tokens[4],
                "model": tokens[5], "w": float(params["w"]), "l": float(params["l"]),
            }
        elif name.startswith("xc"):
            params = dict(t.lower().split("=") for t in tokens[4:] if "=" in t)
            capacitors[name] = {"top": tokens[1], "bottom": tokens[2],
                                "w": float(params["w"]), "l": float(params["l"])}
        elif name[0] in "rclv":
            sys.exit("%s: ideal element in the schematic, which the layout cannot hold" % tokens[0])
    return devices, capacitors


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
class Row:
    def __init__(self, name, island, line, columns):
        self.name = name
        self.island = island
        self.line = line
        self.kind = ISLANDS[island][0]
        self.mirrored = any(island in band for band in UPPER) != (island in FLIPPED)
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


def build_row(name, island, line, columns, sequence, devices):
    row = Row(name, island, line, columns)
    prefix = "xm%s_" % row.kind
    names = ["dummy" if token == "dummy" else prefix + token for token in sequence.split()]
    unknown = [n for n in names if n != "dummy" and n not in devices]
    if unknown:
        sys.exit("%s: no such device in the schematic: %s" % (name, " ".join(unknown)))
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
        if not devices[n]["model"].startswith("sky130_fd_pr__%sfet_01v8" % row.kind):
            sys.exit("%s: %s is a %s, not of the row's kind" % (name, n, devices[n]["model"]))
        fingers.append(dict(devices[n], name=n, w=w))
    low = {f["model"].endswith("_lvt") for f in fingers if f}
    if len(low) > 1:
        sys.exit("%s: standard and low-threshold devices in one row, which takes lvtn whole" % name)
    rail = row.rail = next(f for f in fingers if f)["b"]
    if rail != ISLANDS[island][1] or any(f and f["b"] != rail for f in fingers):
        sys.exit("%s: a body is not on the ring net %s of island %s" % (name, ISLANDS[island][1], island))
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
    spread = SPREAD.get(name, 0.0)
    islands = []      # (x0, x1, w)
    x = start = 0.0
    for i, f in enumerate(fingers):
        left = sides[i][0]
        fence = f.get("fence") or fingers[i - 1].get("fence")
        if i == 0 or fence or not (sides[i - 1][1] == left and fingers[i - 1]["w"] == f["w"]):
            if i > 0:
                before = fingers[i - 1]
                regions.append((snap(x + GATE_GAP + spread + CUT / 2), sides[i - 1][1], before["w"], [before["l"]]))
                x = snap(x + OUTER_SD + spread)
                islands.append((start, x, before["w"]))
                x = snap(x + DIFF_SPACE)
            start = x
            regions.append((snap(x + DIFF_ENC + CUT / 2), left, f["w"], [f["l"]]))
            x = snap(x + OUTER_SD + spread)
        else:
            before = fingers[i - 1]["l"]
            over = (max(before, HEAD_W) - before) / 2 + (max(f["l"], HEAD_W) - f["l"]) / 2
            width = snap(max(INNER_SD + 2 * spread, POLY_SPACE + over))
            regions.append((snap(x + width / 2), left, f["w"], [before, f["l"]]))
            x = snap(x + width)
        gates.append((x, f))
        x = snap(x + f["l"])
    regions.append((snap(x + GATE_GAP + spread + CUT / 2), sides[-1][1], fingers[-1]["w"], [fingers[-1]["l"]]))
    x = row.width = snap(x + OUTER_SD + spread)
    islands.append((start, x, fingers[-1]["w"]))

    for x0, x1, w in islands:
        row.add("diff", x0, 0, x1, w)
    row.add("nsdm" if row.kind == "n" else "psdm", -IMPLANT_ENC, -IMPLANT_ENC, x + IMPLANT_ENC, w_max + IMPLANT_ENC)
    if low == {True}:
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


def place_lines(rows):
    cursor = 0.0
    for line in sorted({r.line for r in rows}, reverse=True):
        members = [r for r in rows if r.line == line]
        lo = min(r.bbox()[1] for r in members)
        hi = max(r.bbox()[3] for r in members)
        origin = snap(cursor + hi if members[0].mirrored else cursor - lo)
        for r in members:
            r.y = origin
        cursor = (origin - lo if members[0].mirrored else origin + hi) + LINE_GAP


class Island:
    """Rows inside one guard ring; the deep n-well adds a second ring."""
    def __init__(self, name, rows):
        self.name = name
        self.kind, self.net, self.deep = ISLANDS[name]
        self.rows = rows
        place_columns(rows)
        place_lines(rows)
        xs = [r.x + v for r in rows for v in (r.bbox()[0], r.bbox()[2])]
        ys = [r.to_global(v) for r in rows for v in (r.bbox()[1], r.bbox()[3])]
        pad = RING_GAP + RING_W
        self.ring = [min(xs) - pad, min(ys) - pad, max(xs) + pad, max(ys) + pad]
        if self.deep:
            edge = HOLE_GAP + DNW_INSIDE + DNW_OUTSIDE
        else:
            edge = WELL_ENC if self.kind == "p" else IMPLANT_ENC
        self.outer = [self.ring[0] - edge, self.ring[1] - edge, self.ring[2] + edge, self.ring[3] + edge]

    def move(self, dx, dy):
        for r in self.rows:
            r.x = snap(r.x + dx)
            r.y = snap(r.y + dy)
        for box in (self.ring, self.outer):
            box[:] = [snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy)]


def gap(first, second):
    """Space between the outer edges of two islands, or of two bands."""
    wells = [i for i in first + second if i.kind == "p" or i.deep]
    if any(i.deep for i in wells) and len(wells) > 1:
        return DNW_SPACE - DNW_OUTSIDE
    return ISLAND_GAP


def place_islands(islands, channel):
    """Upper bands upwards from the channel's top edge, lower bands downwards from 0."""
    for bands, up in ((UPPER, True), (LOWER, False)):
        edge = channel if up else 0.0
        for k, band in enumerate(bands):
            x = 0.0
            for m, name in enumerate(band):
                island = islands[name]
                if m:
                    x += gap([islands[band[m - 1]]], [island])
                y = edge - island.outer[1] if up else edge - island.outer[3]
                island.move(x - island.outer[0], y)
                x = island.outer[2]
            # the top band is aligned at the top edge
            if up and k + 1 == len(bands):
                top = max(islands[n].outer[3] for n in band)
                for name in band:
                    islands[name].move(0.0, top - islands[name].outer[3])
            if k + 1 < len(bands):
                space = gap([islands[n] for n in band], [islands[n] for n in bands[k + 1]])
                if up:
                    edge = max(islands[n].outer[3] for n in band) + space
                else:
                    edge = min(islands[n].outer[1] for n in band) - space
    for island in islands.values():
        for r in island.rows:
            r.span = (r.x + 0.3, r.x + r.width - 0.3)


class RingTap:
    """The channel side of a ring, as a row with one track."""
    def __init__(self, name, net, x0, x1, y):
        self.name = name
        self.net = net
        self.rail = None
        self.x = 0.0
        self.y = y
        self.width = x1 - x0
        self.span = (x0 + 0.6, x1 - 0.6)
        self.tracks = {net: [0.0]}
        self.contacts = {(net, 0.0): [x0 + 0.6, x1 - 0.6]}
        self.room = {}
        self.extent = {}

    def to_global(self, y):
        return snap(self.y + y)


def ring_taps(islands):
    taps = []
    for island in islands.values():
        up = any(island.name in band for band in UPPER)
        x0, y0, x1, y1 = island.ring
        taps.append(RingTap(island.name + "_ring", island.net, x0, x1, y0 + RING_W / 2 if up else y1 - RING_W / 2))
        if island.deep:
            x0, y0, x1, y1 = nwell_ring(island)
            taps.append(RingTap(island.name + "_well", "vdd", x0, x1, y0 + RING_W / 2 if up else y1 - RING_W / 2))
    return taps


def nwell_ring(island):
    """Box of the n-tap ring that ties the deep n-well's n-well ring to vdd."""
    inner = DNW_INSIDE + DNW_OUTSIDE
    x0, y0, x1, y1 = island.outer
    inset = snap(inner / 2 - RING_W / 2 + 0.0)
    return (x0 + inset, y0 + inset, x1 - inset, y1 - inset)


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Every net of more than one row is joined on met2: by one trunk where all
# its rows overlap, by trunks into a spine row that overlaps all the others,
# or else by a stub from each row to a met3 bus in the channel. A ring joins
# through its side that faces the channel, and the rows' rail tracks run
# into their ring.
def overlap(a, b):
    return min(a[1], b[1]) - max(a[0], b[0])


def centre(rows, net):
    xs = [r.x + x for r in rows for (n, _), cx in r.contacts.items() if n == net for x in cx]
    return (min(xs) + max(xs)) / 2


class NoRoom(Exception):
    pass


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
            raise NoRoom("net %s: no room for its wire between its neighbours on shared track levels" % net)
        if self.tight and inside[0] <= inside[1]:
            self.prefer = min(max(self.prefer, inside[0]), inside[1])


def plan(rows):
    nets = {}
    for row in rows:
        for net, ys in row.tracks.items():
            if net == row.rail and ys == [RAIL_Y]:
                continue
            nets.setdefault(net, []).append(row)
    jobs = []
    buses = []
    for net, members in nets.items():
        try:
            jobs += [] if net in BUSSED else direct(net, members)
        except NoRoom:
            pass
        else:
            if net not in BUSSED:
                continue
        # A net that the rows cannot join directly goes down to a bus.
        buses.append(net)
        for row in members:
            others = [o for o in members if o is not row] or [row]
            jobs.append(Job(net, tracks(row, net), [row], others, to_bus=True))
    return jobs, buses


def tracks(row, net):
    """A row's tracks of a net, less the rail track, which the ring joins."""
    return [(row, y) for y in row.tracks[net] if not (net == row.rail and y == RAIL_Y)]


def direct(net, members):
    """Jobs that join a net's rows without a bus; raises NoRoom when they can't."""
    spines = [r for r in members if all(overlap(r.span, o.span) >= 2 * SLOT for o in members)]
    if len(members) == 1:
        return [Job(net, tracks(members[0], net), members)] if len(tracks(members[0], net)) > 1 else []
    if max(r.span[0] for r in members) + 2 * SLOT <= min(r.span[1] for r in members):
        return [Job(net, [p for r in members for p in tracks(r, net)], members)]
    if not spines:
        raise NoRoom(net)
    spine = max(spines, key=lambda r: r.width)
    jobs = [Job(net, tracks(spine, net), [spine])] if len(tracks(spine, net)) > 1 else []
    for row in members:
        if row is not spine:
            ys = [row.to_global(y) for _, y in tracks(row, net)]
            target = min([y for _, y in tracks(spine, net)], key=lambda y: min(abs(spine.to_global(y) - v) for v in ys))
            jobs.append(Job(net, tracks(row, net) + [(spine, target)], [row, spine], prefer_rows=[row]))
    return jobs


def clearance(first, second):
    """Centre distance of two met2 stubs; the input keeps a free slot on each side."""
    nets = {first, second}
    if "inp" in nets and nets != {"inp", "inn"}:
        return 2 * SLOT
    return STUB_W + STUB_SPACE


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
            if all(abs(x - tx) >= clearance(net, job.net) or net == job.net or high + 0.3 < ylo or yhi + 0.3 < low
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

    def frame(self, layer, x0, y0, x1, y1, w):
        for box in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
            self.box(layer, *box)

    def ring(self, x0, y0, x1, y1, tap):
        """Tap ring on li and met1; tap is the well it ties, "n" or "p"."""
        w = RING_W
        for sx0, sy0, sx1, sy1 in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                                   (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
            self.box("tap", sx0, sy0, sx1, sy1)
            self.box("met1", sx0, sy0, sx1, sy1)
            inset = (w - CUT) / 2
            self.box("li", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
            self.box("nsdm" if tap == "n" else "psdm",
                     sx0 - IMPLANT_ENC, sy0 - IMPLANT_ENC, sx1 + IMPLANT_ENC, sy1 + IMPLANT_ENC)
        for horizontal, fixed, lo, hi in ((True, y0 + w / 2, x0 + w, x1 - w), (True, y1 - w / 2, x0 + w, x1 - w),
                                          (False, x0 + w / 2, y0 + w, y1 - w), (False, x1 - w / 2, y0 + w, y1 - w)):
            count = int((hi - lo - 0.4) / 0.5) + 1
            first = snap((lo + hi) / 2 - (count - 1) * 0.25)
            for k in range(count):
                cx, cy = (first + 0.5 * k, fixed) if horizontal else (fixed, first + 0.5 * k)
                self.cut("licon", cx, cy, CUT)
                self.cut("mcon", cx, cy, CUT)


def draw_island(canvas, island):
    x0, y0, x1, y1 = island.ring
    canvas.ring(x0, y0, x1, y1, "n" if island.kind == "p" else "p")
    if island.kind == "p":
        canvas.box("nwell", *island.outer)
    for row in {r.line: r for r in island.rows}.values():
        y = row.to_global(RAIL_Y)
        canvas.box("met1", x0 + 0.1, y - TRACK_W / 2, x1 - 0.1, y + TRACK_W / 2)

    # The isolated p-well is the deep n-well inside an n-well ring, which
    # holds its own n-tap ring on vdd.
    if island.deep:
        ox0, oy0, ox1, oy1 = island.outer
        canvas.box("dnwell", ox0 + DNW_OUTSIDE, oy0 + DNW_OUTSIDE, ox1 - DNW_OUTSIDE, oy1 - DNW_OUTSIDE)
        canvas.frame("nwell", ox0, oy0, ox1, oy1, DNW_INSIDE + DNW_OUTSIDE)
        canvas.ring(*nwell_ring(island), "n")


def draw_capacitor(canvas, x0, y0, x1, y1):
    """MIM capacitor: capm, the top plate on met4 and its via3 array."""
    canvas.box("capm", x0, y0, x1, y1)
    canvas.box("met4", x0, y0, x1, y1)
    count_x = int((x1 - x0 - 2 * 0.3) / CAP_VIA) + 1
    count_y = int((y1 - y0 - 2 * 0.3) / CAP_VIA) + 1
    fx = (x0 + x1) / 2 - (count_x - 1) * CAP_VIA / 2
    fy = (y0 + y1) / 2 - (count_y - 1) * CAP_VIA / 2
    for i in range(count_x):
        for j in range(count_y):
            canvas.cut("via3", fx + i * CAP_VIA, fy + j * CAP_VIA, 0.20)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    devices, capacitors = read_devices(NETLIST)
    rows = [build_row(name, island, line, columns, sequence, devices)
            for name, island, line, columns, sequence in ROWS]
    missing = sorted(set(devices) - {f["name"] for r in rows for f in r.fingers})
    if missing:
        sys.exit("devices not placed: " + " ".join(missing))
    islands = {name: Island(name, [r for r in rows if r.island == name]) for name in ISLANDS}
    tops = {c["top"]: name for name, c in capacitors.items()}
    if sorted(tops) != ["gn", "gp"] or any(c["bottom"] != "out" for c in capacitors.values()):
        sys.exit("the Miller capacitors must run from gp and gn to out")

    # channel height from the bus count, and clear of the deep n-well
    place_islands(islands, 0.0)
    jobs, buses = plan(rows + ring_taps(islands))
    height = BUS_PITCH * len([net for net in buses if net != "inp"]) + 0.6
    if any(islands[n].deep for n in UPPER[0] + LOWER[0]):
        height = max(height, DNW_SPACE + DNW_OUTSIDE)
    place_islands(islands, snap(height))
    taps = ring_taps(islands)
    jobs, buses = plan(rows + taps)
    channel = [net for net in buses if net != "inp"]
    bus_y = {net: snap(0.3 + BUS_W / 2 + BUS_PITCH * k) for k, net in enumerate(channel)}
    shield = next(r for r in rows if r.name == SHIELD)
    bus_y["inp"] = shield.to_global(shield.tracks["inp"][0])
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
            if net != row.rail or y != RAIL_Y:
                xs = [row.x + x for x in xs] + reach.get((row.name, net, y), [])
                gy = row.to_global(y)
                canvas.box("met1", min(xs) - 0.2, gy - TRACK_W / 2, max(xs) + 0.2, gy + TRACK_W / 2)

    # stubs and their vias
    bus_x = {}
    for net, x, points, ys, to_bus in stubs:
        canvas.box("met2", x - STUB_W / 2, min(ys) - 0.2, x + STUB_W / 2, max(ys) + 0.2)
        for row, y in points:
            canvas.cut("via1", x, row.to_global(y), 0.15)
        if to_bus:
            canvas.cut("via2", x, bus_y[net], 0.20)
            bus_x.setdefault(net, []).append(x)

    # guard rings and wells
    for island in islands.values():
        draw_island(canvas, island)

    # Miller capacitors right of the islands and above the channel, gp's
    # first, on one met3 bottom plate. gn's strap runs up beside gp's
    # capacitor and turns onto its top plate.
    gate_x = snap(max(i.outer[2] for i in islands.values()) + CAP_GAP + STRAP_W / 2)
    cap_x0 = snap(gate_x + STRAP_W / 2 + CAP_GAP)
    bus_hi = max(bus_y[net] for net in channel) + BUS_W / 2
    order = sorted(capacitors.values(), key=lambda c: c["top"] != "gp")
    y0 = snap(bus_hi + CAP_CLEAR)
    plate_y0 = snap(y0 - CAP_ENC - 0.8)
    strap_x = {"gp": snap(cap_x0 + 1.0), "gn": gate_x, "out": snap(cap_x0 + 3.0)}
    for k, c in enumerate(order):
        y1 = snap(y0 + c["l"])
        draw_capacitor(canvas, cap_x0, y0, snap(cap_x0 + c["w"]), y1)
        gate = c["top"]
        canvas.cut("via3", strap_x[gate], bus_y[gate], 0.20)
        canvas.box("met4", strap_x[gate] - STRAP_W / 2, bus_y[gate] - STRAP_W / 2,
                   strap_x[gate] + STRAP_W / 2, y0 + 1.0)
        if k:
            canvas.box("met4", strap_x[gate] - STRAP_W / 2, y0 + 0.4, cap_x0 + 1.0, y0 + 1.0)
        y0 = snap(y1 + CAP_SPACE)
    cap_x1 = snap(cap_x0 + max(c["w"] for c in order))
    canvas.box("met3", cap_x0 - CAP_ENC, plate_y0, cap_x1 + CAP_ENC, snap(y1 + CAP_ENC))
    canvas.cut("via2", strap_x["out"], plate_y0 + 0.4, 0.20)
    canvas.box("met2", strap_x["out"] - STUB_W / 2, bus_y["out"] - 0.2, strap_x["out"] + STUB_W / 2, plate_y0 + 0.6)
    canvas.cut("via2", strap_x["out"], bus_y["out"], 0.20)
    for net in ("out", "gp", "gn"):
        bus_x[net].append(strap_x[net])

    # buses; the port buses run out to their edge of the cell
    left = min(i.outer[0] for i in islands.values())
    right = cap_x1 + CAP_ENC
    ends = {net: [min(xs) - 0.3, max(xs) + 0.3] for net, xs in bus_x.items()}
    for net in LEFT:
        ends[net][0] = left
    for net in RIGHT:
        ends[net][1] = right
    for net, (x0, x1) in ends.items():
        canvas.box("met3", x0, bus_y[net] - BUS_W / 2, x1, bus_y[net] + BUS_W / 2)

    # port labels
    for net in LEFT:
        canvas.label("met3", net, left + 0.2, bus_y[net])
    for net in RIGHT:
        canvas.label("met3", net, right - 0.2, bus_y[net])
    # inp and vdd on the top edge, inp from the PMOS pair's gate track and
    # vdd from the deep n-well's ring
    edge = max(i.outer[3] for i in islands.values())
    riser = next(x for net, x, points, _, _ in stubs if net == "inp" and points[0][0].name == SHIELD)
    canvas.box("met2", riser - STUB_W / 2, bus_y["inp"] - 0.2, riser + STUB_W / 2, edge)
    canvas.label("met2", "inp", riser, edge - 0.2)
    deep = next(i for i in islands.values() if i.deep)
    x0, _, x1, y1 = nwell_ring(deep)
    canvas.box("met1", x1 - RING_W, y1 - RING_W, x1, edge)
    canvas.label("met1", "vdd", x1 - RING_W / 2, edge - 0.2)
    ground = [n for n in LOWER[-1] if islands[n].net == "vss"]
    bottom = min(ground, key=lambda n: islands[n].ring[1])
    canvas.label("met1", "vss", (islands[bottom].ring[0] + islands[bottom].ring[2]) / 2,
                 islands[bottom].ring[1] + RING_W / 2)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    size = canvas.top.dbbox()
    print("%s: %.2f x %.2f um" % (os.path.relpath(OUTPUT, ROOT), size.width(), size.height()))


if __name__ == "__main__":
    try:
        main()
    except NoRoom as error:
        sys.exit(str(error))
