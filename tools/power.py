#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py    total power, analog and logic runs on transistors
# ----------------------------------------------------------------------------
"""Total power of the macro at 25 kS/s, in two runs at the header's corner.

benches/power_analog.sp runs the whole macro on transistors with the FSM
co-simulated and averages what every bench source delivers over one
conversion, and the power that each block draws from vdd. For that split
this script places a 0 V source in series with each block's supply pin in
its own copy of the netlist, as ngspice's .probe does at the top level.
benches/power_logic.sp then runs the FSM alone as kit cells on transistors,
with the comparator outputs that the first run recorded, and averages its
power over a window of the same periods. Device evaluation sets the run
time, so the 3,000 transistors of the logic stay out of the analog run's
time points.

The logic run must take the decisions of the analog run. Its 19 enables
are compared with the analog run's in every period of the window, the
reference selection (rp, rn, rz) of each transfer in both runs with the
decision read from the recorded comparator outputs, and both codes with
the code of those decisions. Any difference fails the bench.

signoff runs this with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set,
from the project's root.
"""

import bisect
import fnmatch
import os
import re
import sys

from deck import DeckError, assemble, simulate

EDGE = 1e-9
DELAY = 2e-9
COMB = 0.25e-9
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
WINDOW = re.compile(r"^window = (\S+) (\S+)\s*$", re.MULTILINE)

# Conversion schedule of rtl/cyclic_fsm.sv, periods of the 50-period window
PERIODS = 50
TAKES = tuple(range(11, 48, 4))
TRANSFERS = tuple(range(13, 46, 4))
ENABLES = ("a", "b", "rp", "rn", "rz", "x", "c1cm", "u", "c2cm", "c2y", "cdy",
           "cdcm", "cdx", "nrm", "crs", "cx", "phr", "phc", "cmp")
SELECT = {+1: "rp", -1: "rn", 0: "rz"}

# A level more than this fraction of vdd away from both rails is no level
LEVEL = 0.2

# Supply sensors: scope (None for the top level), instances, node, name
SENSORS = (
    (None, ("xadc",), "ibias", "bias"),
    ("adc_analog", ("xhi",), "vdd", "hi"),
    ("adc_analog", ("xlo",), "vdd", "lo"),
    ("adc_analog", ("xphase",), "vdd", "phasegen"),
    ("adc_analog", ("xbuf_*",), "vdd", "buffers"),
    ("core", ("xota",), "vdd", "ota"),
    ("core", ("xcmfb",), "vdd", "cmfb"),
    ("core", ("xnet",), "vdd", "scnet"),
    ("ota", ("xmc1",), "vdd", "cmpbias1"),
    ("ota", ("xmc2",), "vdd", "cmpbias2"),
    ("ota", ("xmc3",), "vdd", "cmref"),
)

# Parts of the total, from the analog run's pins and sources
# The OTA's mirror branches XMC1 and XMC2 bias the comparators and XMC3 sets
# the CMFB's reference, so their power is counted with those blocks. The
# clock source drives only the phase driver in the analog run. References
# and inputs feed no single block and stay parts of their own.
PARTS = {
    "ota_uw":         {"pin_ota": 1, "pin_bias": 1, "pin_cmpbias1": -1,
                       "pin_cmpbias2": -1, "pin_cmref": -1},
    "cmfb_uw":        {"pin_cmfb": 1, "pin_cmref": 1},
    "scnet_uw":       {"pin_scnet": 1},
    "comparators_uw": {"pin_hi": 1, "pin_lo": 1, "pin_cmpbias1": 1, "pin_cmpbias2": 1},
    "phasegen_uw":    {"pin_phasegen": 1, "source_clk": 1},
    "buffers_uw":     {"pin_buffers": 1},
    "references_uw":  {"source_vcm": 1, "source_vrefp": 1, "source_vrefn": 1},
    "inputs_uw":      {"source_vinp": 1, "source_vinn": 1, "source_rst": 1},
}
SPLIT_BOUND_UW = 0.01


class PowerError(Exception):
    pass


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)
            if re.fullmatch(r"[-+0-9.eE]+", value)}


def window(text):
    """Start and end of the averaged window that a run printed."""
    found = WINDOW.search(text)
    try:
        start, end = (float(value) for value in found.groups())
    except (AttributeError, ValueError):
        raise PowerError("the run printed no window")
    if not 0 < start < end:
        raise PowerError(f"the window {start:g} to {end:g} is empty")
    return start, end


# Recorded waveforms ------------------------------------------------------------

def table(path, names):
    """Rows (time, values...) of a wrdata file with the columns time and names."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PowerError(f"cannot read {path}: {error}")
    if not lines or lines[0].split() != ["time", *names]:
        raise PowerError(f"{path}: expected the columns time {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            row = tuple(float(w) for w in words)
        except ValueError:
            raise PowerError(f"{path}:{number}: not a number in '{line}'")
        if len(row) != len(names) + 1 or (rows and row[0] < rows[-1][0]):
            raise PowerError(f"{path}:{number}: bad row '{line}'")
        rows.append(row)
    if not rows:
        raise PowerError(f"{path}: no data")
    return rows


def transitions(path, threshold):
    """Crossing times and new levels of the hi and lo columns of a wrdata file."""
    edges = ([], [])
    level = [None, None]
    for time, *values in table(path, ("hi", "lo")):
        for k, value in enumerate(values):
            high = value > threshold
            if level[k] is None:
                edges[k].append((0.0, high))
            elif high != level[k]:
                edges[k].append((time, high))
            level[k] = high
    return edges


def levels(rows, times, vdd, what):
    """Logic levels of every column at each time, interpolated between rows."""
    stamps = [row[0] for row in rows]
    found = []
    for time in times:
        k = bisect.bisect_left(stamps, time)
        if k == len(rows) or (k == 0 and stamps[0] > time):
            raise PowerError(f"{what}: no data at {time:.6g} s")
        after = rows[k]
        before = rows[k - 1] if k > 0 and stamps[k] > time else after
        span = after[0] - before[0]
        share = (time - before[0]) / span if span > 0 else 0.0
        state = []
        for column in range(1, len(after)):
            value = before[column] + share * (after[column] - before[column])
            if LEVEL * vdd < value < (1 - LEVEL) * vdd:
                raise PowerError(f"{what}: column {column} is at {value:.3f} V "
                                 f"at {time:.6g} s, not a logic level")
            state.append(value > 0.5 * vdd)
        found.append(tuple(state))
    return found


def period_times(start, end):
    """A quarter period after the rising edge that starts each period."""
    period = (end - start) / PERIODS
    return [start + (p + 0.25) * period for p in range(PERIODS)]


# Decisions ---------------------------------------------------------------------

def decisions(rows, start, end, vdd):
    """D1 to D10 from the recorded comparator outputs, as the FSM samples them.

    Each decision is read a quarter period before the rising edge that ends
    its period, where the comparators have long settled."""
    period = (end - start) / PERIODS
    times = [start + (p + 0.75) * period for p in TAKES]
    found = []
    for p, (hi, lo) in zip(TAKES, levels(rows, times, vdd, "comparators")):
        if hi and not lo:
            raise PowerError(f"the analog run's comparators gave hi without lo in period {p}")
        found.append(+1 if hi else 0 if lo else -1)
    return found


def signed(ds):
    return " ".join(f"{d:+d}" if d else "0" for d in ds)


def code_of(ds):
    """(1024 + S) >> 1 with S the weighted sum of the decisions."""
    return (1024 + sum(d * (512 >> k) for k, d in enumerate(ds))) >> 1


def selected(state):
    """Decision that one period's enables select, or None for no single one."""
    chosen = [d for d, name in SELECT.items() if state[ENABLES.index(name)]]
    return chosen[0] if len(chosen) == 1 else None


def check_run(name, states, ds, code):
    """The run's transfers select D1 to D9 and its code is that of D1 to D10.

    D10 selects no reference, so it enters through the code alone."""
    for k, p in enumerate(TRANSFERS):
        if selected(states[p]) != ds[k]:
            on = [n for n in SELECT.values() if states[p][ENABLES.index(n)]] or ["none"]
            raise PowerError(f"the {name} run's transfer in period {p} selected "
                             f"{'+'.join(on)} where D{k + 1} = {signed(ds[k:k + 1])} needs {SELECT[ds[k]]}")
    if round(code) != code_of(ds):
        raise PowerError(f"the {name} run gave code {code:g}, the decisions "
                         f"{signed(ds)} give {code_of(ds)}")


def compare_states(analog, logic):
    """Every enable of the logic run equals the analog run's in every period."""
    if len(analog) != len(logic):
        raise PowerError("the runs read a different number of periods")
    for p, (a, b) in enumerate(zip(analog, logic)):
        if a != b:
            names = [ENABLES[k] for k in range(len(ENABLES)) if a[k] != b[k]]
            raise PowerError(f"in period {p} the logic run's enables {', '.join(names)} "
                             f"differ from the analog run's")


# Replay of the comparator outputs ----------------------------------------------

def replayed(edges, start):
    """First level and the replayed edge times after start (from tfrom)."""
    level = False
    times = []
    for time, high in edges:
        time += DELAY
        if time <= start:
            level = high
        else:
            times.append((time - start, high))
    return level, times


def pwl_source(name, node, edges, vdd, start):
    """The recorded output, DELAY later and with EDGE-long edges.

    The comparator output moves about 1 ns after the falling clock edge, and
    the FSM samples it at the next rising edge. The replay keeps its edges
    off the clock edge, where ngspice met a Newton failure that it did not
    recover from. Times are written from tfrom, the logic run's own window
    start, because its reset is shorter than the analog run's. The FSM is in
    reset before the window, so earlier edges only set the first level."""
    level, times = replayed(edges, start)
    points = [f"0 {vdd if level else 0}"]
    for offset, high in times:
        points.append(f"{{tfrom + {offset:.12g}}} {0 if high else vdd} "
                      f"{{tfrom + {offset + EDGE:.12g}}} {vdd if high else 0}")
    return (f"V{name} {node}_s 0 pwl({' '.join(points)})\n"
            f"R{name} {node}_s {node} 1k\n")


def comb_source(edge_lists, start):
    """Breakpoints COMB before, at and after the middle of every replayed edge.

    A flop of the FSM once fell from 1.2 to 0.1 V within one accepted 0.4 ns
    step while a replayed edge ramped, and the run read a wrong code without
    stopping, so the step is bounded there as it is at the clock edges."""
    corners = set()
    for edges in edge_lists:
        for offset, _ in replayed(edges, start)[1]:
            middle = offset + 0.5 * EDGE
            corners.update(round(middle + k * COMB, 12) for k in (-1, 0, 1))
    points = ["0 0"]
    for k, time in enumerate(sorted(corners), 1):
        points.append(f"{{tfrom + {time:.12g}}} {'1m' if k % 2 else '0'}")
    return (f"Vcomb_replay comb_replay 0 pwl({' '.join(points)})\n"
            f"Rcomb_replay comb_replay 0 1G\n")


# Supply sensors ----------------------------------------------------------------

def logical_lines(text):
    """Deck lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def place_sensors(text, sensors=SENSORS):
    """The deck with a 0 V source in series with each sensed instance's node.

    Each sensed node of an instance becomes NODE_NAME, and one source
    Vsense_NAME NODE NODE_NAME 0 per sensor joins it to the node in the same
    scope, so the source's current is the current into those instances."""
    lines = logical_lines(text)
    scope = None
    control = False
    hits = {name: 0 for _, _, _, name in sensors}
    out = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            pass
        elif keyword == ".subckt":
            if scope is not None:
                raise PowerError(f"nested .subckt {words[1]} in {scope}")
            scope = words[1].lower()
        elif keyword == ".ends":
            out += [f"Vsense_{name} {node} {node}_{name} 0"
                    for s, _, node, name in sensors if s == scope and hits[name]]
            scope = None
        elif keyword == ".end" and scope is None:
            out += [f"Vsense_{name} {node} {node}_{name} 0"
                    for s, _, node, name in sensors if s is None and hits[name]]
        elif keyword[:1] == "x":
            for s, patterns, node, name in sensors:
                if s == scope and any(fnmatch.fnmatchcase(keyword, p) for p in patterns):
                    line = rename_node(words, node, f"{node}_{name}")
                    hits[name] += 1
        out.append(line)
    missing = [name for name, count in hits.items() if count == 0]
    if missing:
        raise PowerError(f"no instance found for the supply sensors {', '.join(missing)}")
    return "\n".join(out) + "\n"


def rename_node(words, node, new):
    """An instance line with every connection to node renamed."""
    count = next((k for k, w in enumerate(words) if "=" in w), len(words))
    nodes = words[1:count - 1]
    if node not in [n.lower() for n in nodes]:
        raise PowerError(f"instance {words[0]} has no node {node}")
    renamed = [new if n.lower() == node else n for n in nodes]
    return " ".join([words[0], *renamed, *words[count - 1:]])


def split(analog, logic_uw):
    """Parts of the total and the total itself, in uW."""
    parts = {}
    for part, terms in PARTS.items():
        try:
            parts[part] = sum(sign * analog[f"{name}_uw"] for name, sign in terms.items())
        except KeyError as error:
            raise PowerError(f"the analog run printed no {error.args[0]}")
    parts["logic_uw"] = logic_uw
    total = analog["analog_uw"] + logic_uw
    error = sum(parts.values()) - total
    if abs(error) > SPLIT_BOUND_UW:
        raise PowerError(f"the parts add up to {sum(parts.values()):.4f} uW, "
                         f"the sources deliver {total:.4f} uW")
    return parts, total, error


# Runs --------------------------------------------------------------------------

def require(found, names, run):
    for name in names:
        if name not in found:
            raise PowerError(f"the {run} run printed no {name}")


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
        # Analog run with the supply sensors in its own netlist
        try:
            with open(netlist) as handle:
                blocks = handle.read()
        except OSError as error:
            raise PowerError(f"cannot read {netlist}: {error}")
        text = assemble(os.path.join(root, "benches/power_analog.sp"), root, [header, cells])
        title, rest = text.split("\n", 1)
        output = simulate(folder, "analog", place_sensors(f"{title}\n{blocks}\n{rest}"))
        analog = figures(output)
        start, end = window(output)
        require(analog, ("analog_uw", "code", "done"), "analog")
        if analog["done"] < vdd / 2:
            raise PowerError("the analog run's conversion gave no done pulse")
        recorded = table(os.path.join(folder, "comparators.txt"), ("hi", "lo"))
        ds = decisions(recorded, start, end, vdd)
        analog_states = levels(table(os.path.join(folder, "analog_enables.txt"), ENABLES),
                               period_times(start, end), vdd, "analog enables")
        check_run("analog", analog_states, ds, analog["code"])

        # Logic run with the recorded comparator edges
        hi, lo = transitions(os.path.join(folder, "comparators.txt"), vdd / 2)
        with open(os.path.join(folder, "comparators.inc"), "w") as handle:
            handle.write("* comparator outputs of the analog run, written by tools/power.py\n")
            handle.write(pwl_source("hi", "hi", hi, vdd, start))
            handle.write(pwl_source("lo", "lo", lo, vdd, start))
            handle.write(comb_source((hi, lo), start))
        output = simulate(folder, "logic",
                          assemble(os.path.join(root, "benches/power_logic.sp"), root,
                                   [header, cells]))
        logic = figures(output)
        require(logic, ("logic_uw", "logic_code", "logic_done"), "logic")
        logic_start, logic_end = window(output)
        if abs((logic_end - logic_start) - (end - start)) > 1e-12:
            raise PowerError("the logic run's window is not as long as the analog run's")
        if logic["logic_done"] < vdd / 2:
            raise PowerError("the logic run's conversion gave no done pulse")
        logic_states = levels(table(os.path.join(folder, "logic_enables.txt"), ENABLES),
                              period_times(logic_start, logic_end), vdd, "logic enables")
        compare_states(analog_states, logic_states)
        check_run("logic", logic_states, ds, logic["logic_code"])
        parts, total, error = split(analog, logic["logic_uw"])
    except (PowerError, DeckError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print(f"code = {analog['code']:g}")
    print(f"D1 to D10 of both runs: {signed(ds)}")
    print(f"analog_uw = {analog['analog_uw']:.3f}")
    for part, value in parts.items():
        print(f"{part} = {value:.3f}")
    print(f"split_error_uw = {error:.5f}")
    print(f"total_uw = {total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
