#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    block runs, model parameters and model records
# ----------------------------------------------------------------------------
"""SNDR and DNL of the real-number model, from block runs at the corner.

Two short block decks run at the header's corner. benches/model_residue.sp
holds seven cycles on the transistor core and gives the residue gain error,
the offsets at D = -1, 0 and +1 (tools/residue.py) and the settling of the
hold step. benches/cmp_threshold.sp searches both comparator thresholds at
the nominal sample. model/cricyc_model.sv then converts a coherent sine and
a slow ramp in Icarus around rtl/cyclic_fsm.sv, and tools/spectrum.py and
tools/linearity.py measure the two records.

The noise of the model (kT/C and the sampled OTA noise) comes from the
.noise decks of tools/noise.py at the same corner, as noise_sample and
noise_store.

signoff runs this with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set,
from the project's root.
"""

import math
import os
import re
import subprocess
import sys

import noise
import residue
from deck import DeckError, assemble, simulate

FULL_SCALE = 1.0
LSB = FULL_SCALE / 1024
SINE_SAMPLES = 4096
SINE_BIN = 127
SINE_AMPLITUDE = 0.49
RAMP_SAMPLES = 72000
RAMP_LIMIT = 0.51
SEED = 1
SOURCES = ["model/cricyc_model.sv", "model/cricyc_bench.sv", "rtl/cyclic_fsm.sv"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# Settling is fitted only on cycles whose step is this large, so that the
# error 200 ns after the edge stands clear of the fit's own scatter.
SETTLE_STEP = 0.05
SETTLE_FLOOR = 20e-6


class ModelError(Exception):
    pass


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)
            if NUMBER.fullmatch(value)}


# Block parameters --------------------------------------------------------------

def read_settle(path):
    """Rows (y at the edge, at 100 ns, at 200 ns, at the strobe, at the end)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] != "settle" or len(words) != 7:
                raise ValueError("expected 'settle K Y0 Y100 Y200 YSTROBE YEND'")
            values = [float(w) for w in words[2:]]
            if not all(math.isfinite(v) and abs(v) < 1 for v in values):
                raise ValueError("a value is not a residue")
        except ValueError as error:
            raise ModelError(f"{path}:{number}: cannot read '{line}': {error}")
        rows.append(values)
    if not rows:
        raise ModelError(f"{path}: no cycle")
    return rows


def settling(rows):
    """(time constant in s, worst error at the strobe in V) of the hold step."""
    taus = []
    for start, at100, at200, _, end in rows:
        first, second = abs(at100 - end), abs(at200 - end)
        if abs(start - end) >= SETTLE_STEP and second > SETTLE_FLOOR and first > second:
            taus.append(100e-9 / math.log(first / second))
    if not taus:
        raise ModelError("no cycle of the residue deck gives a settling time constant")
    strobe_error = max(abs(strobe - end) for *_, strobe, end in rows)
    return max(taus), strobe_error


def block_parameters(folder, root, header, netlist, cells):
    """Model parameters from the two block decks of this corner."""
    simulate(folder, "residue", assemble(os.path.join(root, "benches/model_residue.sp"),
                                         root, [header, netlist, cells]))
    gain_error, offsets, _ = residue.fit(residue.read_cycles(os.path.join(folder, "residue.txt")))
    tau, strobe_error = settling(read_settle(os.path.join(folder, "settle.txt")))

    found = figures(simulate(folder, "threshold",
                             assemble(os.path.join(root, "benches/cmp_threshold.sp"),
                                      root, [header, netlist])))
    for name in ("threshold_hi_mv", "threshold_lo_mv"):
        if name not in found:
            raise ModelError(f"the threshold run printed no {name}")
    return {
        "gain_error": gain_error,
        "offset_minus": offsets[-1],
        "offset_zero": offsets[0],
        "offset_plus": offsets[1],
        "settle_tau": tau,
        "settle_strobe_error": strobe_error,
        "threshold_hi": found["threshold_hi_mv"] * 1e-3,
        "threshold_lo": found["threshold_lo_mv"] * 1e-3,
    }


def ideal_parameters(vref=0.5):
    return {
        "gain_error": 0.0, "offset_minus": 0.0, "offset_zero": 0.0, "offset_plus": 0.0,
        "settle_tau": 0.0, "threshold_hi": vref / 4, "threshold_lo": -vref / 4,
    }


# Model runs --------------------------------------------------------------------

def sine(samples=SINE_SAMPLES, cycles=SINE_BIN, amplitude=SINE_AMPLITUDE):
    return [amplitude * math.sin(2 * math.pi * cycles * n / samples) for n in range(samples)]


def ramp(samples=RAMP_SAMPLES, limit=RAMP_LIMIT):
    return [-limit + 2 * limit * n / (samples - 1) for n in range(samples)]


def plusargs(parameters, vref, noise_sample=0.0, noise_store=0.0, seed=SEED):
    names = ("gain_error", "offset_minus", "offset_zero", "offset_plus",
             "threshold_hi", "threshold_lo")
    words = [f"+{name}={parameters[name]:.9e}" for name in names]
    words += [f"+settle_tau={parameters['settle_tau'] * 1e9:.6f}", f"+vref={vref:.6f}",
              f"+noise_sample={noise_sample:.6e}", f"+noise_store={noise_store:.6e}",
              f"+seed={seed}"]
    return words


def compile_model(folder, root):
    binary = os.path.join(folder, "cricyc_model.vvp")
    status = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary]
                            + [os.path.join(root, path) for path in SOURCES],
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise ModelError(f"the model does not compile:\n{status.stderr}")
    return binary


def convert(folder, binary, name, inputs, arguments):
    """Codes of the model for a list of inputs, one conversion each."""
    source = os.path.join(folder, f"{name}_inputs.txt")
    target = os.path.join(folder, f"{name}_codes.txt")
    with open(source, "w") as handle:
        handle.write("".join(f"{value:.12e}\n" for value in inputs))
    status = subprocess.run(["vvp", "-n", binary, f"+inputs={source}", f"+codes={target}",
                             f"+count={len(inputs)}"] + arguments,
                            capture_output=True, text=True)
    if status.returncode != 0 or "model_bench: done" not in status.stdout:
        raise ModelError(f"the {name} run of the model failed:\n{status.stdout}{status.stderr}")
    try:
        with open(target) as handle:
            codes = [int(line) for line in handle.read().split()]
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the {name} codes: {error}")
    if len(codes) != len(inputs):
        raise ModelError(f"the {name} run gave {len(codes)} codes for {len(inputs)} inputs")
    return target, codes


def measure(root, tool, path):
    status = subprocess.run([sys.executable, os.path.join(root, "tools", tool), path],
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise ModelError(f"{tool} failed: {status.stderr.strip()}")
    return figures(status.stdout)


def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ.get("SIGNOFF_VREF", "0.5")))
    except (KeyError, ValueError) as error:
        raise ModelError(f"the signoff environment is incomplete: {error}")


def stdcells():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def print_parameters(parameters):
    print(f"gain_error_pct = {parameters['gain_error'] * 100:.5f}")
    for name in ("minus", "zero", "plus"):
        print(f"offset_{name}_lsb = {parameters['offset_' + name] / 2 / LSB:.4f}")
    print(f"settle_tau_ns = {parameters['settle_tau'] * 1e9:.3f}")
    print(f"settle_strobe_error_mv = {parameters['settle_strobe_error'] * 1e3:.4f}")
    print(f"threshold_hi_mv = {parameters['threshold_hi'] * 1e3:.3f}")
    print(f"threshold_lo_mv = {parameters['threshold_lo'] * 1e3:.3f}")


def main():
    root = os.getcwd()
    try:
        folder, header, netlist, vref = environment()
        parameters = block_parameters(folder, root, header, netlist, stdcells())
        noise_sample, noise_store, noise_figures = noise.run(
            os.path.join(folder, "noise"), root, [header, netlist, stdcells()], noise.temperature())
        binary = compile_model(folder, root)
        arguments = plusargs(parameters, vref, noise_sample, noise_store)
        sine_path, _ = convert(folder, binary, "sine", sine(), arguments)
        ramp_path, _ = convert(folder, binary, "ramp", ramp(), arguments)
        spectrum = measure(root, "spectrum.py", sine_path)
        linearity = measure(root, "linearity.py", ramp_path)
        for name, found in (("sndr_db", spectrum), ("dnl_lsb", linearity)):
            if name not in found:
                raise ModelError(f"no {name} was measured")
    except (ModelError, DeckError, residue.ResidueError, noise.NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_parameters(parameters)
    noise.print_figures(noise_figures)
    print(f"sndr_db = {spectrum['sndr_db']:.3f}")
    print(f"sfdr_db = {spectrum['sfdr_db']:.3f}")
    print(f"enob = {spectrum['enob']:.3f}")
    print(f"dnl_lsb = {linearity['dnl_lsb']:.4f}")
    print(f"inl_lsb = {linearity['inl_lsb']:.4f}")
    print(f"missing_codes = {linearity['missing_codes']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
