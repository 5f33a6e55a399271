#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# agree.py    model codes against transistor codes, conv2 inputs
# ----------------------------------------------------------------------------
"""Codes of the model and of the whole macro on transistors, same inputs.

The block decks of tools/model.py give the model's parameters at the
header's corner, and benches/conv2.sp converts its two DC inputs with the
whole macro on transistors and the co-simulated FSM. The model then
converts the same inputs, and the larger code difference is printed.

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
INPUTS = 2


def transistor_codes(text):
    """[(vin, code)] of the conversions in a conv2 log, in order."""
    found = {}
    for index, vin, code, _ in CONVERSION.findall(text):
        try:
            value, level = float(vin), float(code)
        except ValueError:
            raise model.ModelError(f"unreadable conversion line for conversion {index}")
        if level != int(level) or not 0 <= level <= 1023:
            raise model.ModelError(f"conversion {index} gave code {code}")
        found[int(index)] = (value, int(level))
    if sorted(found) != list(range(INPUTS)):
        raise model.ModelError(f"the transistor run gave conversions {sorted(found)}, "
                               f"expected 0 to {INPUTS - 1}")
    return [found[k] for k in range(INPUTS)]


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
        converted = transistor_codes(log)
        parameters = model.block_parameters(folder, root, header, netlist, model.stdcells())
        binary = model.compile_model(folder, root)
        _, modelled = model.convert(folder, binary, "dc", [vin for vin, _ in converted],
                                    model.plusargs(parameters, vref))
        worst = difference([code for _, code in converted], modelled)
    except (model.ModelError, DeckError, residue.ResidueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print("agree: the model runs without noise, no .noise deck yet")
    model.print_parameters(parameters)
    for k, ((vin, code), level) in enumerate(zip(converted, modelled)):
        print(f"agree: input {k} vin {vin:g} V transistor code {code} model code {level}")
        print(f"transistor_code_{k} = {code}")
        print(f"model_code_{k} = {level}")
    print(f"code_diff_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
