#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    sampled noise of the held steps from .noise decks
# ----------------------------------------------------------------------------
"""Noise that each sampling step of the core freezes, estimated from .noise.

ngspice has no periodic noise analysis and its devices are silent in
transient, so each step whose opening switch freezes a charge is held with
static enables and analysed with .noise. benches/noise_settle.sp first runs
one sample and one cycle in transient and writes the settled levels of the
four steps. Each deck benches/noise_STEP.sp then gets noiseless DC paths
set from those levels, and its operating point must match the transient
within VOLTAGE_BOUND and TAIL_BOUND, or the run fails.

The output q of each deck is the frozen charge over its capacitor,
differential. Its density is integrated over BAND. Below 10 kHz the offset
cancellation removes the OTA's slow noise, while above it the flicker
noise is counted in full, so the figures are upper estimates. The
contributions are split by instance: the switch network (kT/C with the
on-resistance of each closed switch), the OTA, the CMFB, the other macro
devices, and the bench's own source resistors, which are left out.

The model takes noise_sample at the input sample and noise_store at every
store of CD. The residue of each cycle is y = 2 x - D Vref with C2's charge
from step 5 and C1's from step 6 added at unity gain, so these count at x
with half their rms.
"""

import math
import os
import sys

import stepgen
from deck import DeckError, assemble, simulate

BOLTZMANN = 1.380649e-23
UNIT_CAPACITANCE = 1e-12
STEPS = ("sample", "store", "transfer", "restore")
DECISION = {"transfer": "0"}
LEVELS = ("yp", "yn", "xp", "xn", "cmc", "xa", "xb", "cdtp", "cdtn", "cdbp", "cdbn",
          "c2ap", "c2an", "c2bp", "c2bn", "itail")
COMPARED = ("yp", "yn", "xp", "xn", "cmc", "itail")
BAND = (1e4, 1e11)
STORES = 9

# Operating point against the settled transient. An OTA without its DC
# loop sits hundreds of mV away, so 2 mV still leaves the bias exact. The
# tail current (main tail and boost device) of the transient lay up to 4.2%
# from the operating point (restore, ss_cold), so its bound is 5%.
VOLTAGE_BOUND = 2e-3
TAIL_BOUND = 0.05

# Contributions by instance path, first match wins; the rest is the bench
GROUPS = (("network", "xdut.xcore.xnet."), ("ota", "xdut.xcore.xota."),
          ("cmfb", "xdut.xcore.xcmfb."), ("other", "xdut."))
MACRO = ("network", "ota", "cmfb", "other")
SPLIT_TOLERANCE = 0.02

# Switch groups whose gate pairs the .noise decks check
GATES = ("a", "b", "rp", "rn", "rz", "x", "c1cm", "u", "c2cm", "c2y", "cdy", "cdcm", "cdx",
         "nrm", "crs", "cx", "phr", "phc")
VECTORS = ("frequency", "onoise_", "inoise_")


class NoiseError(Exception):
    pass


# Files -------------------------------------------------------------------------

def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}")


def number(word, path, index):
    try:
        value = float(word)
    except ValueError:
        raise NoiseError(f"{path}:{index}: '{word}' is not a number")
    if not math.isfinite(value):
        raise NoiseError(f"{path}:{index}: '{word}' is not finite")
    return value


def read_levels(path, steps=STEPS, names=LEVELS):
    """Settled levels {step: {name: value}} from lines 'STEP NAME VALUE'."""
    levels = {step: {} for step in steps}
    for index, line in enumerate(read_lines(path), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in levels or words[1] not in names:
            raise NoiseError(f"{path}:{index}: cannot read '{line}'")
        value = number(words[2], path, index)
        if abs(value) > 10:
            raise NoiseError(f"{path}:{index}: {words[1]} = {value} is no level of the macro")
        levels[words[0]][words[1]] = value
    for step in steps:
        missing = [name for name in names if name not in levels[step]]
        if missing:
            raise NoiseError(f"{path}: step {step} lacks {', '.join(missing)}")
    return levels


def read_operating_point(path, names=COMPARED, groups=GATES):
    """({name: value}, {group: (gate, inverted gate)}) from 'op' and 'gate' lines."""
    point, gates = {}, {}
    for index, line in enumerate(read_lines(path), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 3 and words[0] == "op" and words[1] in names:
            point[words[1]] = number(words[2], path, index)
        elif len(words) == 4 and words[0] == "gate" and words[1] in groups:
            gates[words[1]] = (number(words[2], path, index), number(words[3], path, index))
        else:
            raise NoiseError(f"{path}:{index}: cannot read '{line}'")
    missing = [name for name in names if name not in point] + \
        [group for group in groups if group not in gates]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)}")
    return point, gates


def read_spectrum(path):
    """(frequencies, {name: density in V/sqrt(Hz)}) of an ngspice wrdata file."""
    lines = [line for line in read_lines(path) if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: no spectrum")
    # Some noise sources of the kit's resistor model carry spaces in their
    # names, so a word that starts no vector name continues the last one.
    names = []
    for word in lines[0].split():
        if word.startswith(VECTORS):
            names.append(word)
        elif names:
            names[-1] += " " + word
        else:
            raise NoiseError(f"{path}: the header starts with '{word}'")
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: the header names no frequency and onoise_spectrum")
    columns = [[] for _ in names]
    for index, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise NoiseError(f"{path}:{index}: {len(words)} values for {len(names)} names")
        for column, word in zip(columns, words):
            column.append(number(word, path, index))
    frequencies = columns[0]
    if frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise NoiseError(f"{path}: the frequencies do not rise from above zero")
    densities = {}
    for name, column in zip(names[1:], columns[1:]):
        if any(value < 0 for value in column):
            raise NoiseError(f"{path}: {name} has a negative density")
        if name in densities:
            densities[name] = [math.hypot(a, b) for a, b in zip(densities[name], column)]
        else:
            densities[name] = column
    return frequencies, densities


# Arithmetic --------------------------------------------------------------------

def integrate(frequencies, density, band=BAND):
    """Variance in V^2 of a density in V/sqrt(Hz) over the band.

    The trapezoid runs over ln f on density^2 * f, which is exact for a
    power law between the points of a logarithmic sweep to second order.
    """
    low, high = band
    inside = [k for k, f in enumerate(frequencies) if low * (1 - 1e-9) <= f <= high * (1 + 1e-9)]
    if len(inside) < 2 or abs(frequencies[inside[0]] / low - 1) > 1e-6 \
            or abs(frequencies[inside[-1]] / high - 1) > 1e-6:
        raise NoiseError(f"the sweep from {frequencies[0]:g} to {frequencies[-1]:g} Hz "
                         f"has no points at both ends of {low:g} to {high:g} Hz")
    total = 0.0
    for a, b in zip(inside, inside[1:]):
        fa, fb = frequencies[a], frequencies[b]
        total += 0.5 * (density[a] ** 2 * fa + density[b] ** 2 * fb) * math.log(fb / fa)
    return total


def ktc_uv(capacitance=UNIT_CAPACITANCE, temperature=27.0):
    """rms of kT/C on both sides of a differential pair, in uV."""
    return math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / capacitance) * 1e6


def group_of(name):
    path = name[len("onoise_"):].partition(".")[2]
    for group, prefix in GROUPS:
        if path.startswith(prefix):
            return group
    return "bench"


def sources(densities):
    """Names of single noise sources, without the sums that ngspice adds per device."""
    names = [name for name in densities if name.startswith("onoise_") and name != "onoise_spectrum"]
    # A sum is a name that another name extends by "_"; a set of every such
    # prefix keeps this linear in the 10,000 names of a deck.
    extended = {name[:k] for name in names for k, letter in enumerate(name) if letter == "_"}
    return [name for name in names if name not in extended]


def split(frequencies, densities, band=BAND):
    """Variance of each group and of the whole output; they must add up."""
    leaves = sources(densities)
    if not leaves:
        raise NoiseError("the spectrum holds no noise source")
    variances = {group: 0.0 for group, _ in GROUPS}
    variances["bench"] = 0.0
    for name in leaves:
        variances[group_of(name)] += integrate(frequencies, densities[name], band)
    total = integrate(frequencies, densities["onoise_spectrum"], band)
    parts = sum(variances.values())
    if total <= 0 or abs(parts / total - 1) > SPLIT_TOLERANCE:
        raise NoiseError(f"the sources add to {parts:.4g} V^2 against {total:.4g} V^2 in all")
    return variances


def check_operating_point(step, settled, operating_point):
    """Fail unless the .noise operating point is the settled transient."""
    found = []
    for name in COMPARED:
        want, got = settled[name], operating_point[name]
        if name == "itail":
            if abs(got - want) > TAIL_BOUND * abs(want):
                found.append(f"tail current {got * 1e6:.4f} uA against {want * 1e6:.4f} uA")
        elif abs(got - want) > VOLTAGE_BOUND:
            found.append(f"{name} {got:.6f} V against {want:.6f} V")
    if found:
        raise NoiseError(f"the operating point of noise_{step} is not the settled transient: "
                         + "; ".join(found))


def check_gates(step, gates):
    """Fail unless every gate pair is at its rails as the step's enables say."""
    closed = stepgen.closed_groups(step, DECISION.get(step, ""))
    wrong = []
    for group in GATES:
        on, off = gates[group]
        if group not in closed:
            on, off = off, on
        if on + off < 0.5 or off > 0.1 * (on + off):
            wrong.append(f"{group} ({gates[group][0]:.3f} V, {gates[group][1]:.3f} V)")
    if wrong:
        raise NoiseError(f"the gates of noise_{step} do not match its enables: " + ", ".join(wrong))


def combine(rms):
    """Model figures in V from the rms of each step, referred as the model adds them."""
    sample = rms["sample"]
    store = math.sqrt(rms["store"] ** 2 + (rms["transfer"] ** 2 + rms["restore"] ** 2) / 4)
    weight = sum(4.0 ** -k for k in range(STORES))
    return {"sample": sample, "store": store,
            "input": math.sqrt(sample ** 2 + weight * store ** 2)}


# Runs --------------------------------------------------------------------------

def write_groups(path, frequencies, densities):
    """Density of each group in V/sqrt(Hz), for the record of the run."""
    leaves = sources(densities)
    groups = [group for group, _ in GROUPS] + ["bench"]
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency", "total"] + groups) + "\n")
        for k, frequency in enumerate(frequencies):
            power = {group: 0.0 for group in groups}
            for name in leaves:
                power[group_of(name)] += densities[name][k] ** 2
            values = [densities["onoise_spectrum"][k]] + [math.sqrt(power[g]) for g in groups]
            handle.write(" ".join(f"{v:.6e}" for v in [frequency] + values) + "\n")


def enable_lines(step):
    closed = stepgen.closed_groups(step, DECISION.get(step, ""))
    return [f"Ven_{group} f_{group} 0 {{{1 if group in closed else 0}*vdd}}"
            for group in stepgen.GROUPS]


def noise_deck(root, step, includes, levels):
    """The .noise deck of one step, with its enables, levels and Sparse."""
    text = assemble(os.path.join(root, "benches", f"noise_{step}.sp"), root, includes)
    lines = text.splitlines()
    options = next((k for k, line in enumerate(lines) if line.startswith(".option ")), None)
    if options is None:
        raise NoiseError(f"noise_{step}.sp has no .option line after assembly")
    # KLU breaks .noise, so Sparse follows the shared options.
    lines.insert(options + 1, ".option sparse")
    added = [f"* enables of step {step} and levels of noise_settle.sp, from tools/noise.py"]
    added += enable_lines(step)
    for name, value in levels.items():
        added += [f".param lvl_{name} = {value:.9e}", f".csparam lvl_{name} = {value:.9e}"]
    return "\n".join(lines[:1] + added + lines[1:]) + "\n"


def take(folder, name, target):
    source = os.path.join(folder, name)
    if not os.path.exists(source):
        raise NoiseError(f"the run wrote no {name}")
    os.replace(source, os.path.join(folder, target))
    return os.path.join(folder, target)


def run(folder, root, includes, temperature):
    """Figures of every step at the corner that the includes set."""
    os.makedirs(folder, exist_ok=True)
    simulate(folder, "noise_settle",
             assemble(os.path.join(root, "benches", "noise_settle.sp"), root, includes))
    levels = read_levels(os.path.join(folder, "noise_state.txt"))

    figures, rms = {}, {}
    for step in STEPS:
        simulate(folder, f"noise_{step}", noise_deck(root, step, includes, levels[step]))
        point, gates = read_operating_point(take(folder, "noise_op.txt", f"noise_{step}_op.txt"))
        check_gates(step, gates)
        check_operating_point(step, levels[step], point)
        spectrum_path = take(folder, "noise_spectrum.txt", f"noise_{step}_spectrum.txt")
        frequencies, densities = read_spectrum(spectrum_path)
        variances = split(frequencies, densities)
        # The whole spectrum holds every noise source of about 600 devices.
        write_groups(os.path.join(folder, f"noise_{step}_groups.txt"), frequencies, densities)
        os.remove(spectrum_path)
        for group, variance in variances.items():
            figures[f"noise_{step}_{group}_uv"] = math.sqrt(variance) * 1e6
        rms[step] = math.sqrt(sum(variances[group] for group in MACRO))
        figures[f"noise_{step}_uv"] = rms[step] * 1e6

    model = combine(rms)
    figures["noise_ktc_ideal_uv"] = ktc_uv(UNIT_CAPACITANCE, temperature)
    figures["noise_input_uv"] = model["input"] * 1e6
    figures["model_noise_sample_uv"] = model["sample"] * 1e6
    figures["model_noise_store_uv"] = model["store"] * 1e6
    return model["sample"], model["store"], figures


def temperature():
    """Temperature of the corner in C, from the signoff environment."""
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"no corner temperature in SIGNOFF_TEMP: {error}")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"noise: the signoff environment is incomplete: {error}", file=sys.stderr)
        return 1
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    try:
        _, _, figures = run(os.path.join(folder, "noise"), os.getcwd(),
                            [header, netlist, cells], temperature())
    except (NoiseError, DeckError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
