#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stepgen.py    enable waveforms for benches that hold a step
# ----------------------------------------------------------------------------
"""Write PWL sources for the FSM's enables from a list of conversion steps.

Each step lasts whole clock periods. The enables change ENABLE_DELAY after
each rising clock edge, as the FSM's registers would, and reach the
adc_analog subcircuit's f_* inputs. The rising edges sit at (k + 0.5) tclk,
and period k >= 1 starts at the edge (k + 0.5) tclk, so the first step also
holds the half period before the first edge.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gatetime  # noqa: E402

GROUPS = ["a", "b", "rp", "rn", "rz", "x", "c1cm", "u", "c2cm", "c2y", "cdy",
          "cdcm", "cdx", "nrm", "crs", "cx", "phr", "phc", "cmp"]

# Groups closed in each step of the conversion
STEPS = {
    "sample":   {"a", "x", "u", "c2cm", "nrm", "cx"},
    "hold":     {"b", "x", "c2cm", "nrm", "phr"},
    "compare":  {"b", "x", "c2cm", "nrm", "phc", "cmp"},
    "store":    {"b", "x", "c2cm", "cdy", "cdcm", "nrm"},
    "transfer": {"x", "c2y", "nrm"},
    "restore":  {"b", "c1cm", "cdy", "cdx", "crs", "cx", "phr"},
    "residue":  {"b", "x", "c2cm", "nrm", "phc", "cmp"},
}
REFERENCE = {"+1": "rp", "-1": "rn", "0": "rz"}

ENABLE_DELAY = 0.5e-9
EDGE = 0.2e-9

# Gate lines of groups that the timing runs leave still take the timing of
# a group with the same gate cell and driver.
SIBLING = {"rn": "rp"}
HOLD_END = 1e-3

# Corner of each timing set, chosen by the deck's supply
CORNER_SELECT = [
    ("gate_ss", "ss_cold", f"{{vdd < {gatetime.SS_BELOW} ? 1 : 0}}"),
    ("gate_ff", "ff_hot",  f"{{vdd > {gatetime.FF_ABOVE} ? 1 : 0}}"),
    ("gate_tt", "tt",      "{1 - gate_ss - gate_ff}"),
]


def parse(plan):
    """Turn 'sample*12 hold transfer:+1' into (step, decision, periods)."""
    steps = []
    for word in plan.split():
        name, _, count = word.partition("*")
        name, _, decision = name.partition(":")
        if name not in STEPS:
            raise ValueError(f"unknown step '{name}'")
        if name == "transfer":
            if decision not in REFERENCE:
                raise ValueError(f"transfer needs a decision of -1, 0 or +1: '{word}'")
        elif decision:
            raise ValueError(f"only transfer takes a decision: '{word}'")
        periods = int(count) if count else 1
        if periods < 1:
            raise ValueError(f"a step lasts at least one period: '{word}'")
        steps.append((name, decision, periods))
    if not steps:
        raise ValueError("the plan holds no step")
    return steps


def closed_groups(name, decision):
    groups = set(STEPS[name])
    if name == "transfer":
        groups.add(REFERENCE[decision])
    return groups


def waveforms(steps, tclk):
    """Breakpoints (time, level 0/1) of every group, one period per step slot."""
    points = {g: [] for g in GROUPS}
    level = {g: None for g in GROUPS}
    period = 0
    for name, decision, periods in steps:
        closed = closed_groups(name, decision)
        start = (period + 0.5) * tclk + ENABLE_DELAY if period else 0.0
        for g in GROUPS:
            new = 1 if g in closed else 0
            if level[g] is None:
                points[g].append((0.0, new))
            elif new != level[g]:
                points[g].append((start, level[g]))
                points[g].append((start + EDGE, new))
            level[g] = new
        period += periods
    return points, period


def first_periods(steps):
    """(first_STEP_N, period) for the Nth occurrence of each step, N from 1."""
    seen, first, found = {}, 0, []
    for name, _, periods in steps:
        seen[name] = seen.get(name, 0) + 1
        found.append((f"first_{name}_{seen[name]}", first))
        first += periods
    return found


def period_levels(steps):
    """Closed groups of each clock period, period 0 first."""
    levels = []
    for name, decision, periods in steps:
        levels += [closed_groups(name, decision)] * periods
    return levels


def timing(table, line, direction, edge):
    """(delay, ramp) of a line's transition, from the line or its sibling."""
    if (line, direction, edge) in table:
        return table[(line, direction, edge)]
    kind, _, group = line.partition("_")
    if group in SIBLING:
        twin = f"{kind}_{SIBLING[group]}"
        if (twin, direction, edge) in table:
            return table[(twin, direction, edge)]
    if direction == "s":
        raise ValueError(f"the timing table has no start level of {line}")
    raise ValueError(f"the timing table has no {direction} transition of {line} after a {edge} edge")


def gate_points(steps, tclk, table):
    """Normalised PWL points (time, level) of every gate line at one corner."""
    levels = period_levels(steps)
    points = {}

    def ramp_to(line, level, edge_time, edge, new):
        direction = "r" if new else "f"
        delay, width = timing(table, line, direction, edge)
        span = width / 0.8
        centre = edge_time + delay
        points[line] += [(centre - span / 2, level), (centre + span / 2, new)]

    # Every line holds its power-up level until the first clock edge, at 0.5 tclk
    for group in gatetime.GROUPS:
        for line, closed_level in ((f"g_{group}", 1), (f"gb_{group}", 0)):
            level = timing(table, line, "s", "s")[0]
            points[line] = [(0.0, level)]
            for period in range(len(levels)):
                new = closed_level if group in levels[period] else 1 - closed_level
                if new != level:
                    ramp_to(line, level, (period + 0.5) * tclk, "r", new)
                    level = new

    # Clock phases: one rule for each direction, each after its own edge
    for line in gatetime.CLOCKED:
        level = timing(table, line, "s", "s")[0]
        points[line] = [(0.0, level)]
        edges = sorted([((k + 0.5) * tclk, "r", k) for k in range(len(levels))]
                       + [(k * tclk, "f", k - 1) for k in range(1, len(levels) + 1)])
        for edge_time, edge, period in edges:
            new = 1 - level
            direction = "r" if new else "f"
            if line == "strobe" and new and "cmp" not in levels[period]:
                continue
            try:
                timing(table, line, direction, edge)
            except ValueError:
                continue
            ramp_to(line, level, edge_time, edge, new)
            level = new

    # a last point holds each line to the end, as a PWL needs two
    for line, found in points.items():
        found.append((found[-1][0] + HOLD_END, found[-1][1]))
    return points


def write_gates(steps, tclk, tables, out):
    out.write("\n* Gate lines of the phase driver on the drv_* nets of benches/held.inc, as\n")
    out.write("* timed on transistors at each corner (tools/gatetime.py), so that held\n")
    out.write("* steps run without the driver's devices.\n")
    for name, _, value in CORNER_SELECT:
        out.write(f".param {name} = {value}\n")
    sets = {corner: gate_points(steps, tclk, tables[corner]) for _, corner, _ in CORNER_SELECT}
    for line in gatetime.LINES:
        out.write(f"Bdrv_{line} drv_{line} 0 V = v(vdd, vss) * (\n")
        terms = []
        for name, corner, _ in CORNER_SELECT:
            pairs = ", ".join(f"{t * 1e9:.4f}n, {level}" for t, level in sets[corner][line])
            terms.append(f"+   {name} * pwl(time, {pairs})")
        out.write(" +\n".join(terms) + ")\n")


def write(steps, tclk, out, title, tables=None):
    points, periods = waveforms(steps, tclk)
    out.write("* " + "-" * 76 + "\n")
    out.write(f"* {title}    enables for a held-step bench\n")
    out.write("* " + "-" * 76 + "\n\n")
    out.write("* Generated by tools/stepgen.py; edit the plan in the Makefile, not this file.\n")
    plan = " ".join(f"{n}{':' + d if d else ''}{'*' + str(p) if p > 1 else ''}"
                    for n, d, p in steps)
    out.write(f"* plan: {plan}\n")
    first = 0
    for name, decision, periods_of in steps:
        out.write(f"* period {first:3d} from {(first + 0.5) * tclk * 1e6 if first else 0.0:8.3f} us: {name}{' ' + decision if decision else ''}\n")
        first += periods_of
    out.write(f".csparam plan_periods = {periods}\n")
    for name, first in first_periods(steps):
        out.write(f".csparam {name} = {first}\n")
    out.write("\n")
    for g in GROUPS:
        pairs = " ".join(f"{t * 1e9:.3f}n {{{lvl}*vdd}}" for t, lvl in points[g])
        out.write(f"Ven_{g} f_{g} 0 pwl({pairs})\n")
    if tables is not None:
        write_gates(steps, tclk, tables, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan", help="steps, e.g. 'sample*12 hold compare store transfer:0'")
    parser.add_argument("--tclk", type=float, default=800e-9)
    parser.add_argument("--title", default="sequence.inc")
    parser.add_argument("--timing", help="phase driver timing table; gate lines are written too")
    parser.add_argument("-o", "--output")
    args = parser.parse_args(argv)
    try:
        steps = parse(args.plan)
        tables = gatetime.read_table(args.timing) if args.timing else None
        if tables is not None:
            for corner in tables:
                gate_points(steps, args.tclk, tables[corner])
    except (ValueError, gatetime.TimingError) as error:
        print(f"stepgen: {error}", file=sys.stderr)
        return 2
    if args.output:
        with open(args.output, "w") as out:
            write(steps, args.tclk, out, args.title, tables)
    else:
        write(steps, args.tclk, sys.stdout, args.title, tables)
    return 0


if __name__ == "__main__":
    sys.exit(main())
