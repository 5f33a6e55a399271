#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# deck.py    bench decks assembled outside signoff
# ----------------------------------------------------------------------------
"""Turn a bench deck that names $ROOT into one that ngspice runs as it is.

signoff sets $ROOT and inlines includes in the decks that it runs. The
commands that run ngspice themselves (tools/power.py, tools/convert.py) do
the same here, with the simulator options of signoff/cricyc.toml.
"""

import re

OPTIONS = ".option method=trap reltol=3e-4 abstol=1e-10 rshunt=1e12"
INIT = "set xtrtol=7"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class DeckError(Exception):
    pass


def expand(path, root):
    """Deck lines with $ROOT set and every project include inlined."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}")
    out = []
    for line in lines:
        found = INCLUDE.match(line)
        if found and found.group(1).startswith("$ROOT/"):
            out += expand(found.group(1).replace("$ROOT", root, 1), root)
        else:
            out.append(line.replace("$ROOT", root))
    return out


def assemble(body_path, root, includes, extra=()):
    """A runnable deck: title, includes, options and extra lines, then the body."""
    body = expand(body_path, root)
    if not body or body[-1].strip().lower() != ".end":
        raise DeckError(f"{body_path} does not end with .end")
    lines = [body[0]] + [f".include {path}" for path in includes] + [OPTIONS]
    return "\n".join(lines + list(extra) + body[1:]) + "\n"
