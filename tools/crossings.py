#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    shortest benches at the crossings of the ranges
# ----------------------------------------------------------------------------
"""Run each block's shortest bench at the crossings that the ranges allow.

The locked corners pair slow with cold and fast with hot. The crossings
below pair them otherwise: fast and hot at the low supply, slow and cold
with fast passives, and fast and hot at the high supply with slow
passives. A configuration with these corners and the benches of
signoff/cricyc.toml is written to build/crossings/, each bench is run with
`signoff sim`, and every figure that has a limit is compared with it. The
table goes to doc/crossings.rst. A bench that prints no figure counts as
a miss. The residue gain comes from the model bench, whose residue deck is
the only one that gives it.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib

CROSSINGS = [
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.14, "temp": 85},
    {"name": "ss_cold_bcs", "process": "ss", "vdd": 1.14, "temp": -20,
     "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_hot_wcs", "process": "ff", "vdd": 1.32, "temp": 85,
     "res": "wcs", "cap": "wcs", "hbt": "wcs"},
]
DESCRIPTION = {
    "ff_hot_low": "ff, 1.14 V, 85 C, typical passives",
    "ss_cold_bcs": "ss, 1.14 V, -20 C, bcs passives",
    "ff_hot_wcs": "ff, 1.32 V, 85 C, wcs passives",
}
BENCHES = ["ota_ac", "settle", "model", "hold_loop", "unity_loop", "cmfb_loop", "cmp_threshold"]
RESULT = re.compile(r"^(\w+) (\w+): (.*)$")


def value(item):
    if isinstance(item, str):
        return '"' + item.replace('"', '\\"') + '"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(v) for v in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{k} = {value(v)}" for k, v in item.items()) + "}"
    raise TypeError(f"cannot write {item!r}")


def table(name, entries, array=False):
    lines = [f"[[{name}]]" if array else f"[{name}]"]
    lines += [f"{key} = {value(item)}" for key, item in entries.items()]
    return "\n".join(lines) + "\n"


def configuration(config, limits, benches):
    """Text of a configuration with the crossing corners and the benches."""
    parts = [f'kind = {value(limits["kind"])}\nkit = {value(limits["kit"])}\n',
             table("models", limits["models"]), table("library", config["library"])]
    parts += [table("cell", cell, True) for cell in config.get("cell", [])]
    parts.append(table("spice", config["spice"]))
    vref = limits["corner"][0]["params"]
    for corner in CROSSINGS:
        parts.append(table("corner", dict(corner, params=vref), True))
    by_name = {bench["name"]: bench for bench in config["bench"]}
    for name in benches:
        if name not in by_name:
            raise KeyError(f"no bench {name} in the configuration")
        parts.append(table("bench", by_name[name], True))
    return "\n".join(parts)


def limits_of(config, limits):
    """{figure: (min, max, row)} of every row, locked and own."""
    found = {}
    for row in limits.get("spec", []) + config.get("spec", []):
        if row.get("stretch"):
            continue
        found[row["figure"]] = (row.get("min"), row.get("max"), row["name"])
    return found


def parse(bench, output):
    """{figure: value} from the line 'BENCH CORNER: name=value, ...'."""
    figures = {}
    for line in output.splitlines():
        found = RESULT.match(line)
        if not found or found.group(1) != bench:
            continue
        for pair in found.group(3).split(", "):
            name, _, text = pair.partition("=")
            try:
                figures[f"{bench}.{name.strip()}"] = float(text)
            except ValueError:
                pass
    return figures


def judge(figure, number, bounds):
    low, high, _ = bounds
    if number is None:
        return "no figure"
    if low is not None and number < low:
        return "missed"
    if high is not None and number > high:
        return "missed"
    return "met"


def write_table(path, rows, run_name):
    title = "cricyc at crossings"
    lines = ["=" * len(title), title, "=" * len(title), "",
             "Each block's shortest bench was run once on the schematic at the",
             "crossings of the specification's ranges, outside CI, by `make crossings`",
             f"({run_name}). The corners are given in the following table.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Process, supply, temperature, passives"]
    for corner in CROSSINGS:
        lines += [f"   * - {corner['name']}", f"     - {DESCRIPTION[corner['name']]}"]
    lines += ["", "The figures with a limit are given in the following table.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Row", "     - Figure", "     - Limit", "     - Corner", "     - Value", "     - Result"]
    for row, figure, limit, corner, number, verdict in rows:
        shown = "none" if number is None else f"{number:.4g}"
        lines += [f"   * - {row}", f"     - {figure}", f"     - {limit}", f"     - {corner}",
                  f"     - {shown}", f"     - {verdict}"]
    misses = sum(1 for *_, verdict in rows if verdict != "met")
    lines += ["", f"{len(rows) - misses} figures met their limits and {misses} were missed or "
              "not printed. Every such case stands in signoff/pending with its reason."]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--output", default="doc/crossings.rst")
    parser.add_argument("--run-name", default="make crossings")
    args = parser.parse_args(argv)
    with open("signoff/cricyc.toml", "rb") as handle:
        config = tomllib.load(handle)
    with open(config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    os.makedirs("build/crossings", exist_ok=True)
    path = "build/crossings/crossings.toml"
    with open(path, "w") as handle:
        handle.write("# generated by tools/crossings.py\n" + configuration(config, limits, args.benches))
    bounds = limits_of(config, limits)
    rows = []
    misses = 0
    for corner in CROSSINGS:
        result = subprocess.run(["signoff", "sim", path, *args.benches, "--corner", corner["name"],
                                 "--samples", "0", "-j", str(args.jobs),
                                 "--out", f"build/crossings/{corner['name']}"],
                                capture_output=True, text=True)
        with open(f"build/crossings/{corner['name']}.log", "w") as handle:
            handle.write(result.stdout + result.stderr)
        for bench in args.benches:
            figures = parse(bench, result.stdout)
            for figure, bound in bounds.items():
                if not figure.startswith(bench + "."):
                    continue
                number = figures.get(figure)
                verdict = judge(figure, number, bound)
                low, high, row = bound
                limit = " to ".join(str(v) for v in (low, high) if v is not None)
                if low is not None and high is None:
                    limit = f"min {low}"
                if high is not None and low is None:
                    limit = f"max {high}"
                rows.append((row, figure, limit, corner["name"], number, verdict))
                misses += verdict != "met"
    write_table(args.output, rows, args.run_name)
    for row in rows:
        print(" ".join(str(v) for v in row))
    print(f"{len(rows) - misses} met, {misses} missed or without a figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
