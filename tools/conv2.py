#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# conv2.py    two DC conversions on transistors and in the model
# ----------------------------------------------------------------------------
"""Convert two DC inputs with the whole macro and with the model.

benches/conv2.sp converts its two inputs with the whole macro on
transistors and the co-simulated FSM, and prints each code against the
ideal one. The block decks of tools/model.py then give the model's
parameters at the header's corner, and the model converts the same inputs.
The worst error against the ideal code and the larger difference between
model and transistor codes are printed. A failure of either part exits
non-zero.

signoff runs this with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set,
from the project's root.
"""

import os
import re
import sys

import model
import residue
from deck import DeckError, assemble, simulate

CONVERSION = re.compile(r"^conversion (\d+) vin (\S+) code (\S+) ideal (\S+)\s*$", re.MULTILINE)
ERROR = re.compile(r"^error_lsb = (\S+)\s*$", re.MULTILINE)
INPUTS = 2


def conversions(text):
    """[(vin, code, ideal)] of the conversions in a conv2 log, in order."""
    found = {}
    for index, vin, code, ideal in CONVERSION.findall(text):
        try:
            value, level, target = float(vin), float(code), float(ideal)
        except ValueError:
            raise model.ModelError(f"unreadable conversion line for conversion {index}")
        for number in (level, target):
            if number != int(number) or not 0 <= number <= 1023:
                raise model.ModelError(f"conversion {index} gave code {code} against ideal {ideal}")
        found[int(index)] = (value, int(level), int(target))
    if sorted(found) != list(range(INPUTS)):
        raise model.ModelError(f"the transistor run gave conversions {sorted(found)}, "
                               f"expected 0 to {INPUTS - 1}")
    return [found[k] for k in range(INPUTS)]


def error_lsb(text, converted):
    """The deck's worst error, which may not be below any code's own error."""
    found = ERROR.findall(text)
    if len(found) != 1:
        raise model.ModelError(f"the transistor run printed error_lsb {len(found)} times")
    try:
        worst = float(found[0])
    except ValueError:
        raise model.ModelError(f"unreadable error_lsb '{found[0]}'")
    least = max(abs(code - ideal) for _, code, ideal in converted)
    if worst < least:
        raise model.ModelError(f"error_lsb {worst:g} lies below a code error of {least}")
    return worst


def difference(transistor, modelled):
    """Largest |model code - transistor code|."""
    if len(transistor) != len(modelled) or not transistor:
        raise model.ModelError("the two runs converted different numbers of inputs")
    return max(abs(a - b) for a, b in zip(transistor, modelled))


def main():
    root = os.getcwd()
    try:
        folder, header, netlist, vref = model.environment()
        log = simulate(folder, "conv2",
                       assemble(os.path.join(root, "benches/conv2.sp"), root,
                                [header, netlist, model.stdcells()]))
        converted = conversions(log)
        worst = error_lsb(log, converted)
    except (model.ModelError, DeckError) as error:
        print(f"conv2: transistor run: {error}", file=sys.stderr)
        return 1
    for k, (vin, code, ideal) in enumerate(converted):
        print(f"conv2: input {k} vin {vin:g} V transistor code {code} ideal {ideal}")
    print(f"error_lsb = {worst:g}")

    try:
        parameters = model.block_parameters(folder, root, header, netlist, model.stdcells())
        binary = model.compile_model(folder, root)
        _, modelled = model.convert(folder, binary, "dc", [vin for vin, _, _ in converted],
                                    model.plusargs(parameters, vref))
        diff = difference([code for _, code, _ in converted], modelled)
    except (model.ModelError, DeckError, residue.ResidueError) as error:
        print(f"conv2: model run: {error}", file=sys.stderr)
        return 1
    print("conv2: the model runs without noise, because devices are silent in the transistor run")
    model.print_parameters(parameters)
    for k, level in enumerate(modelled):
        print(f"conv2: input {k} model code {level}")
        print(f"model_code_{k} = {level}")
    print(f"code_diff_lsb = {diff}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
