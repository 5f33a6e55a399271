#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gatetime.py    phase driver timing from a transistor run
# ----------------------------------------------------------------------------
"""Delay and ramp of every gate line of the phase driver, per clock edge.

The input is an ngspice wrdata file whose columns pair time with v(clk) and
then with each gate line, in the order of LINES. Each transition of a line
is timed at half the supply from the last clock edge before it, and its
ramp is the 10 to 90% time. The medians over the run go into one row per
line, direction and edge, which tools/stepgen.py reads to drive the gate
lines of held-step benches.
"""

import argparse
import os
import statistics
import sys

GROUPS = ["a", "b", "rp", "rn", "rz", "x", "c1cm", "u", "c2cm", "c2y", "cdy",
          "cdcm", "cdx", "nrm", "crs", "cx", "phr", "phc"]
CLOCKED = ["strobe", "ph1", "ph1b", "ph2", "ph2b"]
LINES = [name for group in GROUPS for name in (f"g_{group}", f"gb_{group}")] + CLOCKED
CORNERS = ["tt", "ss_cold", "ff_hot"]

# Timing set of a run, chosen by its supply as the held-step decks choose it
SS_BELOW = 1.17
FF_ABOVE = 1.26

# The supply ramp and the first periods are left out of the medians.
SKIP = 1.2e-6
# Each line's level this long before the first clock edge starts its waveform.
START_BEFORE = 5e-9
# A transition further than this from its clock edge is not the driver's.
LATEST = 30e-9


class TimingError(Exception):
    pass


def read_columns(path, count):
    """Time and voltage arrays of count vectors from a wrdata file.

    The file holds either one time column (wr_singlescale) or a time column
    before every vector."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    raise TimingError(f"{path}:{number}: not a number")
                if len(values) == 2 * count:
                    values = [values[0]] + values[1::2]
                elif len(values) != 1 + count:
                    raise TimingError(f"{path}:{number}: {len(fields)} columns, "
                                      f"expected {1 + count} or {2 * count}")
                rows.append(values)
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}")
    if len(rows) < 10:
        raise TimingError(f"{path}: too few rows")
    time = [row[0] for row in rows]
    return time, [[row[k + 1] for row in rows] for k in range(count)]


def crossings(time, values, level):
    """Times where values cross level, with True for a rising crossing."""
    found = []
    for i in range(1, len(time)):
        below, above = values[i - 1] - level, values[i] - level
        if below == 0 or below * above >= 0:
            continue
        fraction = -below / (above - below)
        found.append((time[i - 1] + fraction * (time[i] - time[i - 1]), above > 0))
    return found


def ramp(time, values, centre, rising, vdd):
    """10 to 90% time of the transition at centre."""
    low = crossings(time, values, 0.1 * vdd)
    high = crossings(time, values, 0.9 * vdd)
    low = [t for t, up in low if up == rising and abs(t - centre) < 5e-9]
    high = [t for t, up in high if up == rising and abs(t - centre) < 5e-9]
    if not low or not high:
        return None
    first = min(low, key=lambda t: abs(t - centre))
    last = min(high, key=lambda t: abs(t - centre))
    return abs(last - first)


def measure(time, clock, lines, vdd):
    """{(line, 'r'|'f', 'r'|'f'): (delay, ramp)} medians over the run, and
    {(line, 's', 's'): (level, 0)} for the level before the first clock edge."""
    all_edges = crossings(time, clock, vdd / 2)
    edges = [(t, up) for t, up in all_edges if t > SKIP]
    if len(edges) < 4 or not all_edges:
        raise TimingError("the clock has fewer than four edges after the supply ramp")
    before_first = next(k for k, t in enumerate(time) if t >= all_edges[0][0] - START_BEFORE)
    samples = {}
    found = {}
    for name, values in lines.items():
        found[(name, "s", "s")] = (1 if values[before_first] > vdd / 2 else 0, 0.0)
        for centre, rising in crossings(time, values, vdd / 2):
            if centre <= SKIP:
                continue
            before = [edge for edge in edges if edge[0] <= centre]
            if not before:
                continue
            edge_time, edge_rising = before[-1]
            delay = centre - edge_time
            if delay > LATEST:
                continue
            width = ramp(time, values, centre, rising, vdd)
            if width is None:
                continue
            key = (name, "r" if rising else "f", "r" if edge_rising else "f")
            samples.setdefault(key, []).append((delay, width))
    for key, taken in samples.items():
        found[key] = (statistics.median(d for d, _ in taken), statistics.median(w for _, w in taken))
    return found


def corner_for(vdd):
    if vdd < SS_BELOW:
        return "ss_cold"
    if vdd > FF_ABOVE:
        return "ff_hot"
    return "tt"


def compare(measured, table):
    """Worst delay and ramp differences of measured transitions against table."""
    missing = sorted(key for key in measured if key not in table)
    if missing:
        name, direction, edge = missing[0]
        raise TimingError(f"the table has no {direction} transition of {name} after a {edge} edge")
    if not measured:
        raise TimingError("the run shows no transition of a gate line")
    for key in measured:
        if key[1] == "s" and measured[key][0] != table[key][0]:
            raise TimingError(f"{key[0]} starts at level {measured[key][0]}, the table at {table[key][0]}")
    timed = [key for key in measured if key[1] != "s"]
    if not timed:
        raise TimingError("the run shows no transition of a gate line")
    delays = {key: abs(measured[key][0] - table[key][0]) for key in timed}
    ramps = {key: abs(measured[key][1] - table[key][1]) for key in timed}
    worst = max(delays, key=delays.get)
    return delays[worst], max(ramps.values()), worst


def write_table(tables, out, source):
    out.write("# Phase driver timing: corner, line, direction and clock edge, delay and\n")
    out.write("# 10-90% ramp in ns. Rows with direction and edge s give the level before\n")
    out.write("# the first clock edge in the delay column.\n")
    out.write("# Generated by tools/gatetime.py from " + source + ".\n")
    out.write("corner,line,direction,edge,delay_ns,ramp_ns\n")
    for corner in CORNERS:
        for (name, direction, edge), (delay, width) in sorted(tables[corner].items(),
                                                             key=lambda item: (LINES.index(item[0][0]), item[0][1:])):
            if direction == "s":
                out.write(f"{corner},{name},s,s,{delay},0\n")
            else:
                out.write(f"{corner},{name},{direction},{edge},{delay * 1e9:.3f},{width * 1e9:.3f}\n")


def read_table(path):
    """{corner: {(line, direction, edge): (delay, ramp)}} in seconds."""
    tables = {corner: {} for corner in CORNERS}
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}")
    header_seen = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        if not header_seen:
            if line.strip() != "corner,line,direction,edge,delay_ns,ramp_ns":
                raise TimingError(f"{path}:{number}: unexpected header")
            header_seen = True
            continue
        fields = line.split(",")
        if len(fields) != 6 or fields[0] not in tables or fields[1] not in LINES \
                or fields[2] not in ("r", "f", "s") or fields[3] not in ("r", "f", "s") \
                or (fields[2] == "s") != (fields[3] == "s"):
            raise TimingError(f"{path}:{number}: garbled row")
        if fields[2] == "s":
            if fields[4] not in ("0", "1"):
                raise TimingError(f"{path}:{number}: a start level is 0 or 1")
            tables[fields[0]][(fields[1], "s", "s")] = (int(fields[4]), 0.0)
            continue
        try:
            delay, width = float(fields[4]) * 1e-9, float(fields[5]) * 1e-9
        except ValueError:
            raise TimingError(f"{path}:{number}: not a number")
        if not 0 < delay < LATEST or not 0 < width < 5e-9:
            raise TimingError(f"{path}:{number}: delay or ramp out of range")
        tables[fields[0]][(fields[1], fields[2], fields[3])] = (delay, width)
    for corner, table in tables.items():
        if not table:
            raise TimingError(f"{path}: no row for corner {corner}")
    return tables


def measure_file(path, vdd):
    time, columns = read_columns(path, 1 + len(LINES))
    return measure(time, columns[0], dict(zip(LINES, columns[1:])), vdd)


def check(table_path, run_path, vdd):
    """Print the run's worst differences from the timing set of its supply."""
    corner = corner_for(vdd)
    delay, width, _ = compare(measure_file(run_path, vdd), read_table(table_path)[corner])
    print(f"timing_set = {CORNERS.index(corner)}")
    print(f"timing_error_ps = {delay * 1e12:.1f}")
    print(f"ramp_error_ps = {width * 1e12:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="write the table from runs at the three corners")
    table.add_argument("runs", nargs=3, help="wrdata files at tt, ss_cold and ff_hot")
    table.add_argument("--vdd", nargs=3, type=float, default=[1.20, 1.14, 1.32])
    table.add_argument("--source", required=True, help="the runs, for the table's header")
    table.add_argument("-o", "--output", required=True)
    checking = commands.add_parser("check", help="compare a settle run with the table")
    checking.add_argument("--table", default="benches/gate_timing.csv")
    checking.add_argument("--run", help="wrdata file (default: gates.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            tables = {corner: measure_file(path, vdd)
                      for corner, path, vdd in zip(CORNERS, args.runs, args.vdd)}
            with open(args.output, "w") as out:
                write_table(tables, out, args.source)
        else:
            if "SIGNOFF_VDD" not in os.environ:
                raise TimingError("SIGNOFF_VDD is not set")
            run = args.run or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "gates.txt")
            check(args.table, run, float(os.environ["SIGNOFF_VDD"]))
    except (TimingError, ValueError) as error:
        print(f"gatetime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
