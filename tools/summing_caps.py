#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# summing_caps.py    wiring capacitance of the core's summing nodes
# ----------------------------------------------------------------------------
"""Print the extracted wiring capacitance of the summing nodes, the bottom
plates and the output lines of the drawn core, from the netlist that signoff extracts
(signoff extract signoff/core.toml core).

Each figure is the sum of the wiring capacitors on the net (Magic's C
elements), split into the part to vss and the part to every other net, with
the largest coupling named. Device capacitance is not included.
"""

import argparse
import re
import sys

# Summing side of the network (crossbar, X switches and top plates), then the output lines
SUMMING = ["xnet_xp", "xnet_xn", "inp", "inn", "xnet_c1rp", "xnet_c1rn",
           "xnet_c2ap", "xnet_c2an", "xnet_cdbp", "xnet_cdbn"]
BOTTOMS = ["xnet_c1lp", "xnet_c1ln", "xnet_c2bp", "xnet_c2bn", "xnet_cdtp", "xnet_cdtn"]
OUTPUTS = ["oap", "oan", "onp", "onn", "yp", "yn"]

VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnu]?)f?$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def farads(word):
    match = VALUE.match(word)
    if not match:
        raise ValueError(f"not a capacitance: {word!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def read(text):
    """{net: {other net: farads}} from the wiring capacitors of a netlist."""
    if not re.search(r"(?im)^\.subckt\s+core\b", text):
        raise ValueError("no .subckt core in the netlist")
    caps = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line without a value: {line!r}")
        a, b, value = words[1], words[2], farads(words[3])
        caps.setdefault(a, {}).setdefault(b, 0.0)
        caps[a][b] += value
        caps.setdefault(b, {}).setdefault(a, 0.0)
        caps[b][a] += value
    if not caps:
        raise ValueError("the netlist holds no wiring capacitor")
    return caps


def summary(caps, net, ground="vss"):
    """(total, to ground, largest other net, its share) in fF."""
    if net not in caps:
        raise KeyError(f"the net {net} carries no wiring capacitor")
    links = caps[net]
    others = {other: value for other, value in links.items() if other != ground}
    largest = max(others, key=others.get) if others else "-"
    return (sum(links.values()) * 1e15, links.get(ground, 0.0) * 1e15, largest,
            others.get(largest, 0.0) * 1e15)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", nargs="?", default="build/extracted/core.spice")
    args = parser.parse_args(argv)
    with open(args.netlist) as handle:
        caps = read(handle.read())

    print(f"{'net':<12}{'total fF':>10}{'to vss fF':>11}  largest coupling")
    for group, names in (("summing nodes", SUMMING), ("bottom plates", BOTTOMS), ("output lines", OUTPUTS)):
        print(f"# {group}")
        for net in names:
            total, ground, largest, share = summary(caps, net)
            print(f"{net:<12}{total:>10.2f}{ground:>11.2f}  {largest} {share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
