#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cputime.py    CPU seconds of each signoff run, from /proc
# ----------------------------------------------------------------------------
"""CPU seconds of every process of a check, summed by the run it belongs to.

'watch' samples /proc once a second while a check runs. A process belongs
to the run folder named by its SIGNOFF_DIR, or else to the folder that it
works in, when that lies in the project's build/signoff tree or in a
copy that signoff made to plant a fault. Its user and system time
are read from /proc/PID/stat, the counters that /usr/bin/time reports for
a child that has ended, and the last reading of each process counts. A process that
lives less than a second between two readings is missed, and so is the
part of a second after the last reading.

'report' prints the table of a finished watch, one line a run folder and a
total, with the CPU seconds of each.
"""

import argparse
import os
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")
MARK = "/build/signoff/"
COPIES = "/var/tmp/signoff-"


class CpuError(Exception):
    pass


def stat_seconds(text):
    """User plus system seconds from the text of /proc/PID/stat."""
    # The command name in parentheses may hold spaces, so split after it.
    closing = text.rfind(")")
    fields = text[closing + 1:].split() if closing > 0 else []
    if len(fields) < 13:
        raise CpuError(f"unreadable stat line '{text.strip()[:60]}'")
    try:
        utime, stime = int(fields[11]), int(fields[12])
    except ValueError:
        raise CpuError(f"unreadable stat times in '{text.strip()[:60]}'")
    return (utime + stime) / TICK


def run_of(environ, cwd, root):
    """The run folder that a process belongs to, or None.

    Runs of the project at root lie under root/build/signoff/. signoff
    plants a fault in a copy of the project under /var/tmp/signoff-*, so the
    copy's own folder is kept in front of such a run.
    """
    own = os.path.join(os.path.abspath(root), "build", "signoff") + "/"
    for place in (environ.get("SIGNOFF_DIR", ""), cwd):
        at = place.find(MARK)
        if not place or at < 0 or not (place.startswith(own) or place.startswith(COPIES)):
            continue
        run = place[at + len(MARK):].rstrip("/")
        if place.startswith(COPIES):
            copy = place[len(COPIES):].split("/")
            run = f"copy {copy[1] if len(copy) > 1 else copy[0]}/{run}"
        return run
    return None


def read_environ(data):
    pairs = (item.split(b"=", 1) for item in data.split(b"\0") if b"=" in item)
    return {key.decode(errors="replace"): value.decode(errors="replace") for key, value in pairs}


def sample(root, seen):
    """One reading of every process that belongs to a run of root."""
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        base = os.path.join("/proc", name)
        try:
            with open(os.path.join(base, "stat")) as handle:
                stat = handle.read()
            with open(os.path.join(base, "environ"), "rb") as handle:
                environ = read_environ(handle.read())
            cwd = os.readlink(os.path.join(base, "cwd"))
            start = stat[stat.rfind(")") + 1:].split()[19]
        except (OSError, IndexError):
            continue
        run = run_of(environ, cwd, root)
        if run is None:
            continue
        seen[(name, start)] = (run, stat_seconds(stat))


def write(seen, path):
    with open(path, "w") as handle:
        for (pid, start), (run, seconds) in sorted(seen.items()):
            handle.write(f"{pid}\t{start}\t{run}\t{seconds:.2f}\n")


def totals(path):
    """{run folder: CPU seconds} from a watch file."""
    found = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CpuError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        words = line.split("\t")
        try:
            if len(words) != 4:
                raise ValueError("expected four columns")
            seconds = float(words[3])
            if seconds < 0:
                raise ValueError("negative time")
        except ValueError as error:
            raise CpuError(f"{path}:{number}: {error}")
        found[words[2]] = found.get(words[2], 0.0) + seconds
    if not found:
        raise CpuError(f"{path}: no process was seen")
    return found


def watch(root, path, period=1.0):
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    while not stop:
        sample(root, seen)
        write(seen, path)
        time.sleep(period)
    write(seen, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="action", required=True)
    watching = sub.add_parser("watch")
    watching.add_argument("--root", default=".", help="the project's root")
    watching.add_argument("-o", "--output", required=True)
    reporting = sub.add_parser("report")
    reporting.add_argument("path")
    args = parser.parse_args(argv)
    if args.action == "watch":
        watch(args.root, args.output)
        return 0
    try:
        found = totals(args.path)
    except CpuError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    for run, seconds in sorted(found.items()):
        print(f"{seconds:10.1f}  {run}")
    print(f"{sum(found.values()):10.1f}  all runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
