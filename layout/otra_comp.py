# ----------------------------------------------------------------------------
# otra_comp.py   Miller RC layout, drawn with klayout.db
# ----------------------------------------------------------------------------
import os
import re
import sys

import klayout.db as db

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "circuit", "otra_comp.sp")
OUTPUT  = os.path.join(ROOT, "build", "gds", "otra_comp.gds")
CELL    = "otra_comp"
CAP     = "sky130_fd_pr__cap_mim_m3_1"
RES     = "sky130_fd_pr__res_high_po"

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The first capacitor and its resistor form the left half, the second pair
# the right half, drawn as its mirror image about x = 0. From the centre
# line outwards each half holds its resistor, a dummy strip, the guard ring
# and its capacitor. Every port leaves on the bottom edge, the top plates on
# met4 below their capacitors and the resistor ends on met3 below the ring.

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------
LAYERS = {
    "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "npc": (95, 20), "rpm": (86, 20), "psdm": (94, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "met1_label": (68, 5), "met3_label": (70, 5),
    "met4_label": (71, 5),
}
GRID        = 0.005
CUT         = 0.17    # licon and mcon
MCON_PITCH  = 0.36    # mcon spacing 0.19
HEAD        = 2.16    # resistor contact head beyond the body
SLOT_W      = 0.19    # resistor contact slot
SLOT_L      = 2.00
SLOT_INSET  = 0.08
HEAD_LI     = 0.35
NPC_ENC     = 0.095
RPM_ENC     = 0.20
STRIP_SPACE = 1.00    # poly to poly between strips
VIA1        = 0.15
VIA2        = 0.20
VIA3        = 0.20
VIA_PITCH   = 0.40
PAD_W       = 0.48    # met2 and met3 over a head
RING_W      = 0.41
RING_GAP    = 1.00    # resistor poly to ring tap
IMPLANT_ENC = 0.125
PLATE_ENC   = 0.20    # met3 around capm
CAPM_VIA    = 0.14    # capm around via3
CAP_GAP     = 1.50    # ring to bottom plate
Z_STRAP_W   = 1.00
H_STRAP_W   = 0.60
G_STRAP_W   = 2.00
PORT_DROP   = 2.00    # port straps below the lowest device
BAR_W       = 1.00
BAR_PITCH   = 1.60


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def read_block(path):
    text = re.sub(r"\n\+", " ", open(path).read())
    match = re.search(r"^\.subckt\s+%s\b(.*?)$(.*?)^\.ends" % CELL, text, re.M | re.S | re.I)
    ports = match.group(1).split()
    devices = []
    for line in match.group(2).splitlines():
        tokens = line.split("*")[0].split()
        if not tokens:
            continue
        if not tokens[0].lower().startswith("x"):
            sys.exit("%s: only subcircuit devices can be drawn here" % tokens[0])
        nets = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.lower().split("=") for t in tokens[1:] if "=" in t)
        model = nets.pop()
        if model not in (CAP, RES):
            sys.exit("%s: no drawing for model %s" % (tokens[0], model))
        devices.append({"name": tokens[0].lower(), "model": model, "nets": nets,
                        "w": snap(float(params["w"])), "l": snap(float(params["l"]))})
    return ports, devices


def pair(ports, devices):
    """Each capacitor with the resistor on its bottom plate, in netlist order."""
    caps = [d for d in devices if d["model"] == CAP]
    resistors = [d for d in devices if d["model"] == RES]
    if len(caps) != 2 or len(resistors) != 2:
        sys.exit("two capacitors and two resistors expected, found %d and %d" % (len(caps), len(resistors)))
    bodies = {r["nets"][2] for r in resistors}
    if len(bodies) != 1 or not bodies <= set(ports):
        sys.exit("the resistor bodies must share one port, the ring's net")
    halves = []
    for cap in caps:
        top, bottom = cap["nets"]
        found = [r for r in resistors if bottom in r["nets"][:2]]
        if len(found) != 1 or bottom in ports or top not in ports:
            sys.exit("%s: its bottom plate must meet exactly one resistor on an inner net, and its top plate a port"
                     % cap["name"])
        res = found[0]
        far = res["nets"][1] if res["nets"][0] == bottom else res["nets"][0]
        if far not in ports:
            sys.exit("%s: its free end must be a port" % res["name"])
        halves.append({"cap": cap, "res": res, "top": top, "inner": bottom, "end": far})
    if halves[0]["res"] is halves[1]["res"]:
        sys.exit("both capacitors land on %s" % halves[0]["res"]["name"])
    return halves, bodies.pop()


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

    def column(self, layer, x, y0, y1, size, pitch):
        count = int((y1 - y0 - size) / pitch + 1e-6) + 1
        first = snap((y0 + y1) / 2 - (count - 1) * pitch / 2)
        for k in range(count):
            self.cut(layer, x, first + k * pitch, size)

    def ring(self, x0, y0, x1, y1):
        w = RING_W
        for sx0, sy0, sx1, sy1 in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                                   (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
            self.box("tap", sx0, sy0, sx1, sy1)
            self.box("met1", sx0, sy0, sx1, sy1)
            inset = (w - CUT) / 2
            self.box("li", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
            self.box("psdm", sx0 - IMPLANT_ENC, sy0 - IMPLANT_ENC, sx1 + IMPLANT_ENC, sy1 + IMPLANT_ENC)
        for horizontal, fixed, lo, hi in ((True, y0 + w / 2, x0 + w, x1 - w), (True, y1 - w / 2, x0 + w, x1 - w),
                                          (False, x0 + w / 2, y0 + w, y1 - w), (False, x1 - w / 2, y0 + w, y1 - w)):
            count = int((hi - lo - 0.4) / 0.5) + 1
            first = snap((lo + hi) / 2 - (count - 1) * 0.25)
            for k in range(count):
                cx, cy = (first + 0.5 * k, fixed) if horizontal else (fixed, first + 0.5 * k)
                self.cut("licon", cx, cy, CUT)
                self.cut("mcon", cx, cy, CUT)


def strip(canvas, x, w, l):
    """One res_high_po strip centred on (x, 0); returns its two head spans in y."""
    canvas.box("poly", x - w / 2, -l / 2 - HEAD, x + w / 2, l / 2 + HEAD)
    canvas.box("polyres", x - w / 2, -l / 2, x + w / 2, l / 2)
    heads = [(l / 2, l / 2 + HEAD), (-l / 2 - HEAD, -l / 2)]
    for y0, y1 in heads:
        inner = y0 if y0 > 0 else y1
        sign = 1 if y0 > 0 else -1
        canvas.box("licon", x - SLOT_W / 2, inner + sign * SLOT_INSET, x + SLOT_W / 2, inner + sign * (SLOT_INSET + SLOT_L))
        canvas.box("li", x - HEAD_LI / 2, y0, x + HEAD_LI / 2, y1)
    return heads


def stack(canvas, x, y0, y1):
    """Contacts from a head's li up to a met3 pad."""
    canvas.column("mcon", x, y0 + 0.1, y1 - 0.1, CUT, MCON_PITCH)
    canvas.box("met1", x - HEAD_LI / 2, y0, x + HEAD_LI / 2, y1)
    canvas.column("via1", x, y0 + 0.1, y1 - 0.1, VIA1, VIA_PITCH)
    canvas.box("met2", x - PAD_W / 2, y0, x + PAD_W / 2, y1)
    canvas.column("via2", x, y0 + 0.1, y1 - 0.1, VIA2, VIA_PITCH)
    canvas.box("met3", x - PAD_W / 2, y0, x + PAD_W / 2, y1)


def capacitor(canvas, x0, x1, l):
    """MIM capacitor between x0 and x1 (capm), centred on y = 0; the top plate is met4."""
    canvas.box("capm", x0, -l / 2, x1, l / 2)
    canvas.box("met3", x0 - PLATE_ENC, -l / 2 - PLATE_ENC, x1 + PLATE_ENC, l / 2 + PLATE_ENC)
    canvas.box("met4", x0, -l / 2, x1, l / 2)
    inset = CAPM_VIA + VIA3 / 2
    xs = int((x1 - x0 - 2 * inset) / VIA_PITCH + 1e-6) + 1
    ys = int((l - 2 * inset) / VIA_PITCH + 1e-6) + 1
    fx = snap((x0 + x1) / 2 - (xs - 1) * VIA_PITCH / 2)
    fy = snap(-(ys - 1) * VIA_PITCH / 2)
    for i in range(xs):
        for j in range(ys):
            canvas.cut("via3", fx + i * VIA_PITCH, fy + j * VIA_PITCH, VIA3)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    ports, devices = read_block(NETLIST)
    halves, rail = pair(ports, devices)
    canvas = Canvas()

    # strips, outward from the centre line
    for half, sign in zip(halves, (-1, 1)):
        res = half["res"]
        half["x"] = sign * snap(STRIP_SPACE / 2 + res["w"] / 2)
        half["dummy"] = sign * snap(abs(half["x"]) + res["w"] + STRIP_SPACE)
        half["heads"] = strip(canvas, half["x"], res["w"], res["l"])
        half["dummy_heads"] = strip(canvas, half["dummy"], res["w"], res["l"])
    reach = max(abs(h["dummy"]) + h["res"]["w"] / 2 for h in halves)
    height = max(h["res"]["l"] / 2 + HEAD for h in halves)
    canvas.box("rpm", -reach - RPM_ENC, -height - RPM_ENC, reach + RPM_ENC, height + RPM_ENC)
    canvas.box("psdm", -reach - RPM_ENC, -height - RPM_ENC, reach + RPM_ENC, height + RPM_ENC)
    canvas.box("npc", -reach - NPC_ENC, -height - NPC_ENC, reach + NPC_ENC, height + NPC_ENC)

    # guard ring; the dummies' heads join its li
    ring = (snap(-reach - RING_GAP - RING_W), snap(-height - RING_GAP - RING_W),
            snap(reach + RING_GAP + RING_W), snap(height + RING_GAP + RING_W))
    canvas.ring(*ring)
    for half, sign in zip(halves, (-1, 1)):
        edge = ring[2] - RING_W / 2 if sign > 0 else ring[0] + RING_W / 2
        for y0, y1 in half["dummy_heads"]:
            middle = (y0 + y1) / 2
            canvas.box("li", half["dummy"], middle - 0.4, edge, middle + 0.4)

    # capacitors, their bottom plates strapped on met3 to the resistor heads
    straps = []      # (net, layer, x, width, upper y)
    low = ring[1]
    for half, sign in zip(halves, (-1, 1)):
        cap = half["cap"]
        inner = abs(ring[0] if sign < 0 else ring[2]) + CAP_GAP + PLATE_ENC
        x0, x1 = sorted((sign * inner, sign * (inner + cap["w"])))
        capacitor(canvas, x0, x1, cap["l"])
        low = min(low, -cap["l"] / 2 - PLATE_ENC)
        top, bottom = half["heads"]
        for y0, y1 in half["heads"]:
            stack(canvas, half["x"], y0, y1)
        # a small capacitor ends below the head, so the strap turns down into its plate
        middle = (top[0] + top[1]) / 2
        corner = sign * (inner + Z_STRAP_W)
        canvas.box("met3", half["x"], middle - Z_STRAP_W / 2, corner, middle + Z_STRAP_W / 2)
        canvas.box("met3", sign * inner, min(middle, 0), corner, max(middle, 0) + Z_STRAP_W / 2)
        straps.append((half["top"], "met4", (x0 + x1) / 2, G_STRAP_W, -cap["l"] / 2))
        straps.append((half["end"], "met3", half["x"], H_STRAP_W, bottom[1]))

    # port straps down to the bottom edge; a net drawn from two places
    # (a patched schematic) is joined by a bar below the others
    edge = snap(low - PORT_DROP)
    nets = {}
    for net, layer, x, width, upper in straps:
        nets.setdefault(net, []).append((layer, x, width, upper))
    joined = [net for net in nets if len(nets[net]) > 1]
    bars = {net: snap(edge - BAR_PITCH * k) for k, net in enumerate(joined)}
    bottom_edge = min([edge] + [y - BAR_W for y in bars.values()])
    placed = {}
    for net, pieces in nets.items():
        end = bars[net] - BAR_W if net in bars else edge
        for layer, x, width, upper in pieces:
            canvas.box(layer, x - width / 2, upper, x + width / 2, end)
        if net in bars:
            layer = pieces[0][0]
            if any(p[0] != layer for p in pieces):
                sys.exit("net %s leaves on two metals and cannot be joined" % net)
            xs = [p[1] for p in pieces]
            canvas.box(layer, min(xs) - pieces[0][2] / 2, bars[net], max(xs) + pieces[0][2] / 2, end)
        placed[net] = (pieces[0][0], pieces[0][1], end)

    # port labels; a port that no device reaches gets a stub at the centre
    spare = 0
    for net in ports:
        if net == rail:
            canvas.label("met1", net, 0, ring[1] + RING_W / 2)
            continue
        if net not in placed:
            x = snap(spare * 3.0)
            spare += 1
            canvas.box("met4", x - G_STRAP_W / 2, bottom_edge - 2.0, x + G_STRAP_W / 2, bottom_edge - 0.5)
            placed[net] = ("met4", x, bottom_edge - 2.0)
            print("%s: port %s reaches no device" % (CELL, net), file=sys.stderr)
        layer, x, y = placed[net]
        canvas.label(layer, net, x, y + 0.3)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    size = canvas.top.dbbox()
    print("%s: %.2f x %.2f um" % (os.path.relpath(OUTPUT, ROOT), size.width(), size.height()))


if __name__ == "__main__":
    main()
