# ----------------------------------------------------------------------------
# floorplan.py   block placement and the wire loads between blocks
# ----------------------------------------------------------------------------
# Places every block of the filter, draws doc/floorplan.png and prints the
# half-perimeter length of each net between blocks with its estimated load.
# A drawn block takes its size and its port labels from build/gds (make
# layout first); a block not drawn yet takes the size below and has its
# ports at its centre. The wire loads in circuit/rodotra.sp and
# circuit/otra.sp are typed from this printout.
import os
import re
import sys

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PICTURE = os.path.join(ROOT, "doc", "floorplan.png")

# met2 0.4 um wide over substrate in Magic's sky130A rules: 17.5 aF/um2 of
# area and 37.8 aF/um of fringe a side, rounded up for neighbours
WIRE_FF_PER_UM = 0.09

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# instance path, cell, lower-left x and y (um), orientation: R0, MX (flipped
# top to bottom) or MY (flipped left to right). The OTRA core lies under the
# network with its outputs at the network's end; the test switches sit
# between the two buffers, which face them, on the input side.
PLACES = [
    ("xnet",        "rc_network",   0,    60,  "R0"),
    ("xotra.xcore", "otra_core",   -30,   0,   "MY"),
    ("xotra.xcomp", "otra_comp",   -10,  -41,  "MX"),
    ("xotra.xgate", "otra_gate",    83,  -41,  "R0"),
    ("xswitch",     "test_switch", -150,  100, "R0"),
    ("xbufp",       "out_buffer",  -180,  155, "MX"),
    ("xbufn",       "out_buffer",  -180, -12,  "R0"),
    ("xbias",       "bias_ref",    -275,  100, "R0"),
    ("xsource",     "test_source", -280, -80,  "R0"),
    ("xlogic",      "mode_logic",   140, -80,  "R0"),
]

# Blocks not drawn here: the mode logic takes the flow's 60 um die.
ESTIMATED = {
    "mode_logic":  (60.0, 60.0),
}

RAILS = {"vdd", "vss"}


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
def drawn(cell):
    """Size and port positions of a drawn cell, relative to its lower left."""
    path = os.path.join(ROOT, "build", "gds", cell + ".gds")
    if not os.path.exists(path):
        return None
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = top.dbbox()
    ports = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                ports.setdefault(text.string.lower(), []).append((text.x - box.left, text.y - box.bottom))
    return box.width(), box.height(), ports


class Block:
    def __init__(self, path, cell, x, y, orientation):
        if orientation not in ("R0", "MX", "MY"):
            sys.exit("%s: orientation %s is not R0, MX or MY" % (path, orientation))
        self.path, self.cell, self.x, self.y, self.orientation = path, cell, x, y, orientation
        found = drawn(cell)
        if found:
            self.w, self.h, self.ports = found
            self.drawn = True
        elif cell in ESTIMATED:
            self.w, self.h = ESTIMATED[cell]
            self.ports = {}
            self.drawn = False
        else:
            sys.exit("%s: no layout in build/gds and no estimated size" % cell)

    def pin(self, port):
        """Placed position of PORT, the mean of its labels or the centre."""
        points = self.ports.get(port.lower())
        if not points:
            if self.drawn:
                sys.exit("%s: port %s has no label" % (self.cell, port))
            return self.x + self.w / 2, self.y + self.h / 2
        px = sum(p[0] for p in points) / len(points)
        py = sum(p[1] for p in points) / len(points)
        if self.orientation == "MX":
            py = self.h - py
        if self.orientation == "MY":
            px = self.w - px
        return self.x + px, self.y + py


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def subcircuit(path, name):
    text = re.sub(r"\n\+", " ", open(os.path.join(ROOT, path)).read())
    body = re.search(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends" % name, text, re.M | re.S | re.I)
    ports = body.group(1).split()
    instances = []
    for line in body.group(2).splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            instances.append((tokens[0].lower(), tokens[-1], tokens[1:-1]))
    return ports, instances


def port_names(cell):
    for path in os.listdir(os.path.join(ROOT, "circuit")):
        text = re.sub(r"\n\+", " ", open(os.path.join(ROOT, "circuit", path)).read())
        match = re.search(r"^\.subckt\s+%s\s+(.*?)$" % cell, text, re.M | re.I)
        if match:
            return match.group(1).split()
    sys.exit("no subcircuit %s in circuit/" % cell)


def nets(blocks):
    """Net name and (block, port) list of every net between placed blocks."""
    found = {}

    def add(net, path, cell, nodes):
        for port, node in zip(port_names(cell), nodes):
            found.setdefault(net(node), []).append((blocks[path], port))

    _, top = subcircuit("circuit/rodotra.sp", "rodotra")
    otra_ports, otra = subcircuit("circuit/otra.sp", "otra")
    for name, cell, nodes in top:
        if cell == "otra":
            outer = dict(zip(otra_ports, nodes))
            for inner_name, inner_cell, inner_nodes in otra:
                add(lambda node: outer.get(node, "xotra." + node), "xotra." + inner_name, inner_cell, inner_nodes)
        else:
            add(lambda node: node, name, cell, nodes)
    return {net: pins for net, pins in found.items() if net not in RAILS and len(pins) > 1}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    blocks = {place[0]: Block(*place) for place in PLACES}
    print("%-12s %-12s %8s %8s %10s  %s" % ("instance", "cell", "w um", "h um", "area um2", "size from"))
    for block in blocks.values():
        print("%-12s %-12s %8.1f %8.1f %10.0f  %s" % (block.path, block.cell, block.w, block.h, block.w * block.h,
                                                      "layout" if block.drawn else "estimate"))
    print()
    print("%-14s %8s %8s  %s" % ("net", "hpwl um", "load fF", "blocks"))
    for net, pins in sorted(nets(blocks).items()):
        points = [block.pin(port) for block, port in pins]
        xs, ys = [p[0] for p in points], [p[1] for p in points]
        length = (max(xs) - min(xs)) + (max(ys) - min(ys))
        print("%-14s %8.0f %8.1f  %s" % (net, length, length * WIRE_FF_PER_UM,
                                         " ".join(sorted({block.path for block, _ in pins}))))

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    for block in blocks.values():
        axes.add_patch(plt.Rectangle((block.x, block.y), block.w, block.h, fill=block.drawn,
                                     facecolor="#dde6f0", edgecolor="k", linestyle="-" if block.drawn else "--"))
        axes.text(block.x + block.w / 2, block.y + block.h / 2,
                  "%s\n%.0f um2" % (block.path.split(".")[-1][1:], block.w * block.h),
                  ha="center", va="center", fontsize=7)
    right = max(b.x + b.w for b in blocks.values())
    top = max(b.y + b.h for b in blocks.values())
    left = min(b.x for b in blocks.values())
    bottom = min(b.y for b in blocks.values())
    axes.set_xlim(left - 10, right + 10)
    axes.set_ylim(bottom - 10, top + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("rodotra floorplan, %.0f x %.0f um" % (right - left, top - bottom), fontsize=9)
    figure.tight_layout()
    figure.savefig(PICTURE)
    print()
    print("%s: %d kB" % (os.path.relpath(PICTURE, ROOT), os.path.getsize(PICTURE) // 1024))


if __name__ == "__main__":
    main()
