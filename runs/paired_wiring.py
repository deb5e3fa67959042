#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# paired_wiring.py   extracted wiring of the OTRA core's paired nets
# ----------------------------------------------------------------------------
# Reads the core's extracted netlist (capacitance only, Magic) and prints,
# for each net and its mirror in the other half, the sum of every wiring
# capacitor that touches it and the difference of the pair. A capacitor
# between the two nets of a pair counts for both.
#
#   python3 runs/paired_wiring.py FOLDER/netlists/otra_core.spice
import sys
from collections import defaultdict

# the two halves of the differential core: inputs, the three gain stages
# (first-stage mirror nodes d1, their outputs g, the Miller stage's h and
# d2, the third stage's d3) and the outputs
PAIRS = [("n", "p"), ("d1a", "d1b"), ("g1", "g2"), ("h1", "h2"),
         ("d2a", "d2b"), ("d3a", "d3b"), ("voa", "vob")]

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale letter, in farads."""
    text = text.lower()
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def wiring(path):
    """Sum of the wiring capacitors on each net."""
    caps = defaultdict(float)
    found = 0
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or fields[0][0] not in "cC":
                continue
            if len(fields) < 4:
                raise NetlistError("unreadable capacitor: %s" % line.strip())
            try:
                c = value(fields[3])
            except ValueError:
                raise NetlistError("unreadable capacitor: %s" % line.strip())
            caps[fields[1]] += c
            caps[fields[2]] += c
            found += 1
    if not found:
        raise NetlistError("%s holds no capacitors" % path)
    return caps


def main(path):
    caps = wiring(path)
    print("net    fF      net    fF      difference")
    for a, b in PAIRS:
        if a not in caps or b not in caps:
            raise NetlistError("pair %s/%s is not in %s" % (a, b, path))
        ca, cb = caps[a] * 1e15, caps[b] * 1e15
        print("%-5s %6.2f   %-5s %6.2f   %+5.1f%%" % (a, ca, b, cb, 100 * (ca - cb) / ((ca + cb) / 2)))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: paired_wiring.py NETLIST")
    try:
        main(sys.argv[1])
    except (OSError, NetlistError) as error:
        sys.exit("paired_wiring: %s" % error)
