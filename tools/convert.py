#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# convert.py    one whole-macro conversion at the typical corner
# ----------------------------------------------------------------------------
"""Convert one DC input with the whole macro on transistors (tt, 1.2 V, 27 C).

The run folder is build/convert. It holds the deck, the log and the
.spiceinit that loads the kit's compiled device models.
"""

import argparse
import os
import re
import sys

from deck import DeckError, expand, failed, settings, simulate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice"
CELLS = ["ota", "cmfb", "scnet", "core", "comparator", "phasegen"]
FULL_SCALE = 0.5

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

HEADER = f"""convert: one conversion at tt
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.lib {MODELS}/models/cornerRES.lib res_typ
.lib {MODELS}/models/cornerCAP.lib cap_typ
.temp 27
.param vdd = 1.2
.param vref = 0.5
.include {PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
"""


def spiceinit():
    _, init = settings(ROOT)
    lines = ["set num_threads=1"] + init
    lines += [f"osdi '{MODELS}/osdi/{name}.osdi'" for name in OSDI]
    return "\n".join(lines) + "\n"


def deck(vin):
    """The conv2 bench at one input, with the cells and the tt header."""
    options, _ = settings(ROOT)
    lines = [HEADER]
    lines += [f".include {ROOT}/spice/{cell}.sp" for cell in CELLS]
    lines += [options]
    for line in expand(os.path.join(ROOT, "benches", "conv2.sp"), ROOT)[1:]:
        if re.match(r"\.param (nconv|vin\d)\b", line):
            continue
        if line.startswith(".param tramp"):
            lines += [line, ".param nconv = 1"] + [f".param vin{k} = {vin}" for k in range(4)]
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_result(text):
    """(code, ideal) from the log of a conversion run, or None if it failed."""
    found = re.search(r"conversion 0 vin (\S+) code (\S+) ideal (\S+)", text)
    if not found or failed(text) or "gave no done pulse" in text:
        return None
    try:
        code, ideal = int(float(found.group(2))), int(float(found.group(3)))
    except ValueError:
        return None
    if not 0 <= code <= 1023:
        return None
    return code, ideal


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vin", help="differential input in volts, full scale +-0.5 V")
    args = parser.parse_args(argv)
    try:
        vin = float(args.vin)
    except ValueError:
        print(f"convert: VIN must be a number of volts, not '{args.vin}'", file=sys.stderr)
        return 2
    if not -2 * FULL_SCALE <= vin <= 2 * FULL_SCALE:
        print(f"convert: VIN = {vin} V lies beyond twice the +-{FULL_SCALE} V full scale",
              file=sys.stderr)
        return 2
    if not os.path.exists(os.path.join(ROOT, "build", "fsm_top.so")):
        print("convert: build/fsm_top.so is missing; run 'make build'", file=sys.stderr)
        return 2

    folder = os.path.join(ROOT, "build", "convert")
    try:
        init, text = spiceinit(), deck(vin)
    except DeckError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init)
    try:
        result = read_result(simulate(folder, "convert", text))
    except DeckError:
        result = None
    if result is None:
        print(f"convert: the simulation failed; see {folder}/convert.log", file=sys.stderr)
        return 1
    code, ideal = result
    print(f"vin {vin:+.4f} V  code {code}  ideal {ideal}  error {code - ideal:+d} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
