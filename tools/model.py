#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    block runs, model parameters and model records
# ----------------------------------------------------------------------------
"""SNDR and DNL of the real-number model, from block runs at the corner.

Two short block decks run at the header's corner. benches/model_residue.sp
holds nine cycles on the transistor core, three for each decision at
levels over +-0.41 V. tools/residue.py fits them twice: one gain error and
an offset for each decision give the residue_gain row, and the level fit,
which adds a saturating step in the output of the transfer step, gives
the model's residue. The level fit's worst residual is printed as
fit_residual_mv, and the project row residue_fit fails it beyond
LEVEL_RESIDUAL. The bench does not stop there: it still converts with the
fit, so that a residue the fit cannot follow reaches the SNDR and DNL rows
as well (the model_dnl fault). The same run gives the settling of the hold
step.
benches/cmp_threshold.sp searches both comparator thresholds at the
nominal sample. model/cricyc_model.sv, built with Verilator around
rtl/cyclic_fsm.sv, then converts a coherent sine and a slow ramp, and
tools/spectrum.py and tools/linearity.py measure the two records. A sweep
is converted once more with each threshold moved by the
comparator_threshold row's limit in both directions, and its codes may
move by no more than SHIFT_BOUND.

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
import tomllib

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
SWEEP_SAMPLES = 8192
SEED = 1
SOURCES = ["model/cricyc_model.sv", "model/cricyc_bench.sv", "rtl/cyclic_fsm.sv"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# Settling is fitted only on cycles whose step is this large, so that the
# error 200 ns after the edge stands clear of the fit's own scatter.
SETTLE_STEP = 0.05
SETTLE_FLOOR = 20e-6

# The level fit may leave 0.1 LSB in y, which the first cycle refers to the
# input as 0.05 LSB, a tenth of the dnl row's limit.
LEVEL_RESIDUAL = 0.1 * LSB

# Bound of the output common mode at the residue read points, as in the
# offset bench (doc/design_notes.rst 5.14). A collapsed loop reads 600 mV.
CM_BOUND = 50e-3

# A moved threshold may change the last decision, which no later cycle
# corrects (1 LSB), and the decisions before it, whose different residue
# errors add well under 1 LSB. A threshold beyond the redundancy gives
# errors of more than 8 LSB.
SHIFT_BOUND = 2
THRESHOLD_ROW = "comparator_threshold"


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


def parameters_from(cycles, rows, residue_figures, threshold_figures):
    """Model parameters from the cycles, settle rows and printed figures."""
    gain_error, _, gain_residual = residue.fit(cycles)
    gain, offsets, step, width, level_residual = residue.fit_step(cycles)
    if "cm_error_mv" not in residue_figures:
        raise ModelError("the residue run printed no cm_error_mv")
    cm_error = residue_figures["cm_error_mv"] * 1e-3
    if not 0 <= cm_error <= CM_BOUND:
        raise ModelError(f"the output common mode of the residue run lies {cm_error * 1e3:.2f} mV "
                         f"from vcm, beyond {CM_BOUND * 1e3:.0f} mV")
    tau, strobe_error = settling(rows)
    for name in ("threshold_hi_mv", "threshold_lo_mv"):
        if name not in threshold_figures:
            raise ModelError(f"the threshold run printed no {name}")
    return {
        "gain_error": gain_error,
        "gain_fit_residual": gain_residual,
        "gain": gain,
        "offset_minus": offsets[-1],
        "offset_zero": offsets[0],
        "offset_plus": offsets[1],
        "step": step,
        "step_width": width,
        "level_residual": level_residual,
        "cycle_error": residue.cycle_error(cycles),
        "cm_error": cm_error,
        "settle_tau": tau,
        "settle_strobe_error": strobe_error,
        "threshold_hi": threshold_figures["threshold_hi_mv"] * 1e-3,
        "threshold_lo": threshold_figures["threshold_lo_mv"] * 1e-3,
    }


def block_parameters(folder, root, header, netlist, cells):
    """Model parameters from the two block decks of this corner."""
    log = simulate(folder, "residue", assemble(os.path.join(root, "benches/model_residue.sp"),
                                               root, [header, netlist, cells]))
    cycles = residue.read_cycles(os.path.join(folder, "residue.txt"))
    rows = read_settle(os.path.join(folder, "settle.txt"))
    found = figures(simulate(folder, "threshold",
                             assemble(os.path.join(root, "benches/cmp_threshold.sp"),
                                      root, [header, netlist])))
    return parameters_from(cycles, rows, figures(log), found)


def ideal_parameters(vref=0.5):
    return {
        "gain": 0.0, "offset_minus": 0.0, "offset_zero": 0.0, "offset_plus": 0.0,
        "step": 0.0, "step_width": 0.0,
        "settle_tau": 0.0, "threshold_hi": vref / 4, "threshold_lo": -vref / 4,
    }


def threshold_limit(root):
    """Limit in V of the comparator_threshold row of signoff/cricyc.toml."""
    path = os.path.join(root, "signoff", "cricyc.toml")
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}")
    for row in rows:
        if row.get("name") == THRESHOLD_ROW:
            try:
                limit = min(abs(float(row["min"])), abs(float(row["max"])))
            except (KeyError, TypeError, ValueError):
                raise ModelError(f"the {THRESHOLD_ROW} row of {path} has no min and max")
            if row.get("unit") != "mV" or not limit > 0:
                raise ModelError(f"the {THRESHOLD_ROW} row of {path} is not a limit in mV")
            return limit * 1e-3
    raise ModelError(f"{path} holds no {THRESHOLD_ROW} row")


def moved_thresholds(parameters, vref, limit):
    """Parameters with each threshold at +-Vref/4 moved by the limit, four ways."""
    moved = []
    for high in (+limit, -limit):
        for low in (+limit, -limit):
            changed = dict(parameters)
            changed["threshold_hi"] = vref / 4 + high
            changed["threshold_lo"] = -vref / 4 + low
            moved.append(changed)
    return moved


# Model runs --------------------------------------------------------------------

def sine(samples=SINE_SAMPLES, cycles=SINE_BIN, amplitude=SINE_AMPLITUDE):
    return [amplitude * math.sin(2 * math.pi * cycles * n / samples) for n in range(samples)]


def ramp(samples=RAMP_SAMPLES, limit=RAMP_LIMIT):
    return [-limit + 2 * limit * n / (samples - 1) for n in range(samples)]


def plusargs(parameters, vref, noise_sample=0.0, noise_store=0.0, seed=SEED):
    names = ("gain", "offset_minus", "offset_zero", "offset_plus", "step", "step_width",
             "threshold_hi", "threshold_lo")
    words = [f"+{name}={parameters[name]:.9e}" for name in names]
    words += [f"+settle_tau={parameters['settle_tau'] * 1e9:.6f}", f"+vref={vref:.6f}",
              f"+noise_sample={noise_sample:.6e}", f"+noise_store={noise_store:.6e}",
              f"+seed={seed}"]
    return words


def compile_model(folder, root):
    """Build the model bench with Verilator; warnings stop the build."""
    objects = os.path.join(folder, "model_obj")
    status = subprocess.run(["verilator", "--binary", "--timing", "--build-jobs", "1",
                             "--top-module", "cricyc_bench", "-Mdir", objects, "-CFLAGS", "-O2"]
                            + [os.path.join(root, path) for path in SOURCES],
                            capture_output=True, text=True)
    binary = os.path.join(objects, "Vcricyc_bench")
    if status.returncode != 0 or not os.path.isfile(binary):
        raise ModelError(f"the model does not compile:\n{status.stdout}{status.stderr}")
    return binary


def convert(folder, binary, name, inputs, arguments):
    """Codes of the model for a list of inputs, one conversion each."""
    source = os.path.join(folder, f"{name}_inputs.txt")
    target = os.path.join(folder, f"{name}_codes.txt")
    with open(source, "w") as handle:
        handle.write("".join(f"{value:.12e}\n" for value in inputs))
    try:
        status = subprocess.run([binary, f"+inputs={source}", f"+codes={target}",
                                 f"+count={len(inputs)}"] + arguments,
                                capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"the {name} run of the model did not start: {error}")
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


def ramp_samples():
    """Length of the ramp record; make linearity asks for a longer one."""
    text = os.environ.get("MODEL_RAMP_SAMPLES", str(RAMP_SAMPLES))
    try:
        samples = int(text)
    except ValueError:
        raise ModelError(f"MODEL_RAMP_SAMPLES is no integer: {text}")
    if samples < RAMP_SAMPLES:
        raise ModelError(f"MODEL_RAMP_SAMPLES is below the check's {RAMP_SAMPLES}")
    return samples


def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ.get("SIGNOFF_VREF", "0.5")))
    except (KeyError, ValueError) as error:
        raise ModelError(f"the signoff environment is incomplete: {error}")


def stdcells():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def threshold_shift(folder, binary, parameters, vref, limit, samples=SWEEP_SAMPLES):
    """Largest code change of a sweep with the thresholds moved, four ways."""
    inputs = ramp(samples)
    _, reference = convert(folder, binary, "sweep", inputs, plusargs(parameters, vref))
    worst = 0
    for k, moved in enumerate(moved_thresholds(parameters, vref, limit)):
        _, codes = convert(folder, binary, f"sweep_moved_{k}", inputs, plusargs(moved, vref))
        shift = max(abs(a - b) for a, b in zip(codes, reference))
        print(f"model: thresholds {moved['threshold_hi'] * 1e3:.1f} and "
              f"{moved['threshold_lo'] * 1e3:.1f} mV move the sweep's codes by up to {shift} LSB")
        worst = max(worst, shift)
    return worst


def print_parameters(parameters):
    print(f"gain_error_pct = {parameters['gain_error'] * 100:.5f}")
    print(f"gain_fit_residual_mv = {parameters['gain_fit_residual'] * 1e3:.4f}")
    print(f"model_gain_pct = {parameters['gain'] * 100:.5f}")
    for name in ("minus", "zero", "plus"):
        print(f"offset_{name}_lsb = {parameters['offset_' + name] / 2 / LSB:.4f}")
    print(f"step_mv = {parameters['step'] * 1e3:.4f}")
    print(f"step_width_mv = {parameters['step_width'] * 1e3:.2f}")
    print(f"fit_residual_mv = {parameters['level_residual'] * 1e3:.4f}")
    print(f"cycle_error_mv = {parameters['cycle_error'] * 1e3:.4f}")
    print(f"cm_error_mv = {parameters['cm_error'] * 1e3:.3f}")
    print(f"settle_tau_ns = {parameters['settle_tau'] * 1e9:.3f}")
    print(f"settle_strobe_error_mv = {parameters['settle_strobe_error'] * 1e3:.4f}")
    print(f"threshold_hi_mv = {parameters['threshold_hi'] * 1e3:.3f}")
    print(f"threshold_lo_mv = {parameters['threshold_lo'] * 1e3:.3f}")


def main():
    root = os.getcwd()
    try:
        folder, header, netlist, vref = environment()
        parameters = block_parameters(folder, root, header, netlist, stdcells())
        limit = threshold_limit(root)
        noise_sample, noise_store, noise_figures = noise.run(
            os.path.join(folder, "noise"), root, [header, netlist, stdcells()], noise.temperature())
        binary = compile_model(folder, root)
        arguments = plusargs(parameters, vref, noise_sample, noise_store)
        sine_path, _ = convert(folder, binary, "sine", sine(), arguments)
        samples = ramp_samples()
        ramp_path, _ = convert(folder, binary, "ramp", ramp(samples), arguments)
        spectrum = measure(root, "spectrum.py", sine_path)
        linearity = measure(root, "linearity.py", ramp_path)
        for name, found in (("sndr_db", spectrum), ("dnl_lsb", linearity)):
            if name not in found:
                raise ModelError(f"no {name} was measured")
        shift = threshold_shift(folder, binary, parameters, vref, limit)
        if shift > SHIFT_BOUND:
            raise ModelError(f"thresholds moved by {limit * 1e3:.0f} mV move codes by {shift} LSB, "
                             f"more than the {SHIFT_BOUND} LSB that the redundancy allows")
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
    print(f"ramp_samples = {samples}")
    print(f"threshold_shift_lsb = {shift}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
