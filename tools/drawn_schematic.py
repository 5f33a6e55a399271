#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drawn_schematic.py    core schematic without estimated wire loads
# ----------------------------------------------------------------------------
"""Write the core's schematic as drawn, without the estimated wire loads.

The schematic files carry the kit's cparasitic elements as estimates of the
wiring. Layout versus schematic refuses them, and an extracted netlist holds
the drawn wiring in their place, so the netlist that the drawn core is
compared with drops every cparasitic instance and keeps all else.
"""

import argparse
import re
import sys

ESTIMATE = "cparasitic"


def logical_lines(text):
    """Lines with their continuations joined, each as (first line, all lines)."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1].append(line)
        else:
            lines.append([line])
    return lines


def model_of(words):
    """The subcircuit of an instance line: the last word that is no parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1].lower() if plain else ""


def strip(text, top):
    """The text without estimate instances, and how many were dropped."""
    kept, dropped, depth, found = [], 0, 0, False
    for group in logical_lines(text):
        joined = " ".join(line.lstrip("+") for line in group)
        words = re.sub(r"\s\$\s.*", "", joined).split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            if len(words) < 2:
                raise ValueError(f"subcircuit without a name: {group[0]!r}")
            depth += 1
            found = found or words[1].lower() == (top or "").lower()
        elif first == ".ends":
            depth -= 1
            if depth < 0:
                raise ValueError(".ends without .subckt")
        elif first.startswith("x") and model_of(words) == ESTIMATE:
            if depth == 0:
                raise ValueError(f"estimate outside a subcircuit: {group[0]!r}")
            dropped += 1
            continue
        kept.extend(group)
    if depth != 0:
        raise ValueError("unbalanced .subckt and .ends")
    if top and not found:
        raise ValueError(f"no subcircuit {top}")
    return "\n".join(kept), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("files", nargs="+", help="schematic files, leaf cells first")
    parser.add_argument("--top", default="core")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    parts, total = [], 0
    for path in args.files:
        with open(path) as handle:
            text, dropped = strip(handle.read(), args.top if path == args.files[-1] else "")
        parts.append(text)
        total += dropped
    if total == 0:
        raise SystemExit("no estimated wire load found, so the input is not the estimated schematic")

    header = ["* " + "-" * 76,
              f"* {args.top}.sp    {args.top} as drawn, without estimated wire loads",
              "* " + "-" * 76,
              f"* Written by tools/drawn_schematic.py from {' '.join(args.files)},",
              f"* with {total} cparasitic instances left out.", ""]
    with open(args.output, "w") as handle:
        handle.write("\n".join(header + parts) + "\n")
    print(f"{args.output}: {total} estimated wire loads left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
