#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# deck.py    bench decks assembled outside signoff
# ----------------------------------------------------------------------------
"""Turn a bench deck that names $ROOT into one that ngspice runs as it is.

signoff sets $ROOT and inlines includes in the decks that it runs. The
commands that run ngspice themselves (tools/power.py, tools/convert.py) do
the same here, with the simulator settings of signoff/cricyc.toml.
"""

import os
import re
import subprocess
import tomllib

CONFIG = os.path.join("signoff", "cricyc.toml")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
# ngspice's own spellings; figure names such as error_lsb must not match
FAILED = re.compile(r"Timestep too small|simulation\(s\) aborted|^(?i:error)\b|Simulation interrupted|"
                    r"no such vector|(?i:\bmeas(?:ure)?\b.*\bfailed)", re.MULTILINE)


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


def settings(root):
    """(.option line, init lines) from the [spice] table of signoff/cricyc.toml."""
    path = os.path.join(root, CONFIG)
    try:
        with open(path, "rb") as handle:
            spice = tomllib.load(handle)["spice"]
        options, init = spice["options"], spice.get("init", [])
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise DeckError(f"cannot read the [spice] options of {path}: {error}")
    if not isinstance(options, str) or not isinstance(init, list):
        raise DeckError(f"{path}: [spice] options must be a string and init a list")
    return f".option {options}", list(init)


def failed(text):
    """True if an ngspice log shows an error, a stopped run or a failed measure."""
    return FAILED.search(text) is not None


def assemble(body_path, root, includes):
    """A runnable deck: title, includes and options, then the body."""
    body = expand(body_path, root)
    if not body or body[-1].strip().lower() != ".end":
        raise DeckError(f"{body_path} does not end with .end")
    options, _ = settings(root)
    lines = [body[0]] + [f".include {path}" for path in includes] + [options]
    return "\n".join(lines + body[1:]) + "\n"


def simulate(folder, name, text):
    """Write NAME.sp into folder, run ngspice on it and return its log."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        output = handle.read()
    if status != 0 or failed(output):
        raise DeckError(f"the {name} run failed; see {log}")
    return output
