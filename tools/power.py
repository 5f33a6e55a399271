#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py    total power, analog and logic runs on transistors
# ----------------------------------------------------------------------------
"""Total power of the macro at 25 kS/s, in two runs at the header's corner.

benches/power_analog.sp runs the whole macro on transistors with the FSM
co-simulated and averages what every bench source delivers over one
conversion. benches/power_logic.sp then runs the FSM alone as kit cells on
transistors, with the comparator outputs that the first run recorded, and
averages its power over a window of the same periods. Device evaluation
sets the run time, so the 3,000 transistors of the logic stay out of the
analog run's time points. The logic run must give the same code as the
analog run.

signoff runs this with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set,
from the project's root.
"""

import os
import re
import sys

from deck import DeckError, assemble, simulate

EDGE = 1e-9
DELAY = 2e-9
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
WINDOW = re.compile(r"^window = (\S+) (\S+)\s*$", re.MULTILINE)


class PowerError(Exception):
    pass


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)
            if re.fullmatch(r"[-+0-9.eE]+", value)}


def window(text):
    """Start and end of the averaged window that the analog run printed."""
    found = WINDOW.search(text)
    try:
        start, end = (float(value) for value in found.groups())
    except (AttributeError, ValueError):
        raise PowerError("the analog run printed no window")
    if not 0 < start < end:
        raise PowerError(f"the analog run's window {start:g} to {end:g} is empty")
    return start, end


def transitions(path, threshold):
    """Crossing times and new levels of two logic columns of a wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PowerError(f"cannot read {path}: {error}")
    if not lines or lines[0].split()[:1] != ["time"] or len(lines[0].split()) != 3:
        raise PowerError(f"{path}: expected the columns time, hi, lo")
    edges = ([], [])
    level = [None, None]
    last_time = None
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            time, *values = (float(w) for w in words)
        except ValueError:
            raise PowerError(f"{path}:{number}: not a number in '{line}'")
        if len(values) != 2 or (last_time is not None and time < last_time):
            raise PowerError(f"{path}:{number}: bad row '{line}'")
        last_time = time
        for k, value in enumerate(values):
            high = value > threshold
            if level[k] is None:
                edges[k].append((0.0, high))
            elif high != level[k]:
                edges[k].append((time, high))
            level[k] = high
    if last_time is None:
        raise PowerError(f"{path}: no data")
    return edges


def pwl_source(name, node, edges, vdd, start):
    """The recorded output, DELAY later and with EDGE-long edges.

    The comparator output moves about 1 ns after the falling clock edge, and
    the FSM samples it at the next rising edge. The replay keeps its edges
    off the clock edge, where ngspice met a Newton failure that it did not
    recover from. Times are written from tfrom, the logic run's own window
    start, because its reset is shorter than the analog run's. The FSM is in
    reset before the window, so earlier edges only set the first level."""
    level = False
    points = []
    for time, high in edges:
        time += DELAY
        if time <= start:
            level = high
        else:
            offset = time - start
            points.append(f"{{tfrom + {offset:.12g}}} {0 if high else vdd} "
                          f"{{tfrom + {offset + EDGE:.12g}}} {vdd if high else 0}")
    points.insert(0, f"0 {vdd if level else 0}")
    return (f"V{name} {node}_s 0 pwl({' '.join(points)})\n"
            f"R{name} {node}_s {node} 1k\n")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"power: the signoff environment is incomplete: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    try:
        output = simulate(folder, "analog",
                          assemble(os.path.join(root, "benches/power_analog.sp"), root,
                                   [header, netlist, cells]))
        analog = figures(output)
        start, _ = window(output)
        for name in ("analog_uw", "code", "done"):
            if name not in analog:
                raise PowerError(f"the analog run printed no {name}")
        if analog["done"] < vdd / 2:
            raise PowerError("the analog run's conversion gave no done pulse")
        hi, lo = transitions(os.path.join(folder, "comparators.txt"), vdd / 2)
        with open(os.path.join(folder, "comparators.inc"), "w") as handle:
            handle.write("* comparator outputs of the analog run, written by tools/power.py\n")
            handle.write(pwl_source("hi", "hi", hi, vdd, start))
            handle.write(pwl_source("lo", "lo", lo, vdd, start))
        logic = figures(simulate(folder, "logic",
                                 assemble(os.path.join(root, "benches/power_logic.sp"), root,
                                          [header, cells])))
        for name in ("logic_uw", "logic_code"):
            if name not in logic:
                raise PowerError(f"the logic run printed no {name}")
        if round(logic["logic_code"]) != round(analog["code"]):
            raise PowerError(f"the logic run gave code {logic['logic_code']:g}, "
                             f"the analog run {analog['code']:g}")
    except (PowerError, DeckError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print(f"code = {analog['code']:g}")
    print(f"analog_uw = {analog['analog_uw']:.3f}")
    print(f"logic_uw = {logic['logic_uw']:.3f}")
    print(f"total_uw = {analog['analog_uw'] + logic['logic_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
