#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loopgain.py    loop gain and phase margin from Tian probe runs
# ----------------------------------------------------------------------------
"""Loop gain from a voltage-injection and a current-injection transient.

The deck writes loop_setup.txt, loop_v.txt and loop_i.txt into its run
folder. Each data file has the columns time, va, vb and iab: the OTA side and
the network side of the split, and the current through the voltage probe from
the OTA side to the network side, all in the loop's mode (p - n or p + n).

With the probe voltage vb - va = vz and the probe current iz injected into
the OTA side, the OTA side is a Thevenin source -G vb behind Za and the
network side a load Zb. Then
    Tv = -Va/Vb = G + r           (voltage run, r = Za/Zb)
    Ia/Iz = r/(1 + Tv)            (current run)
    T = G/(1 + r) = (Tv - r)/(1 + r)
which is the return ratio of the loop with both sides loaded as in the
circuit.
"""

import cmath
import math
import os
import sys


class LoopError(Exception):
    pass


def read_setup(path):
    setup = {"windows": []}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        key, values = words[0], words[1:]
        try:
            if key == "tones":
                setup["tones"] = [float(v) for v in values]
            elif key in ("vtone", "itone", "ton"):
                (value,) = values
                setup[key] = float(value)
            elif key == "window":
                name, start, stop = values
                setup["windows"].append((name, float(start), float(stop)))
            else:
                raise ValueError(f"unknown key {key}")
        except ValueError as error:
            raise LoopError(f"{path}:{number}: cannot read '{line}': {error}")
    for key in ("tones", "vtone", "itone", "ton"):
        if key not in setup:
            raise LoopError(f"{path}: no {key}")
    if not setup["windows"]:
        raise LoopError(f"{path}: no window")
    if len(setup["tones"]) < 2:
        raise LoopError(f"{path}: fewer than two tones")
    return setup


def read_data(path):
    """Columns time, va, vb, iab from an ngspice wrdata file with a header."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}")
    if not lines:
        raise LoopError(f"{path} is empty")
    header = lines[0].split()
    if header != ["time", "va", "vb", "iab"]:
        raise LoopError(f"{path}: columns are {header}, not time va vb iab")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number in '{line}'")
        if len(row) != 4 or any(math.isnan(v) or math.isinf(v) for v in row):
            raise LoopError(f"{path}:{number}: bad row '{line}'")
        rows.append(row)
    if len(rows) < 16:
        raise LoopError(f"{path}: only {len(rows)} rows")
    return rows


def phasor(rows, column, frequency, start, stop, origin):
    """Complex amplitude of one tone over [start, stop), phase from origin."""
    total = 0j
    count = 0
    for row in rows:
        if start <= row[0] < stop:
            total += row[column] * cmath.exp(-2j * math.pi * frequency * (row[0] - origin))
            count += 1
    if count < 16:
        raise LoopError(f"window {start:g} to {stop:g} s holds {count} samples")
    return 2 * total / count


def loop_gain(run_v, run_i, setup, start, stop):
    """(frequency, T) at every tone for one window."""
    points = []
    for frequency in setup["tones"]:
        cycles = (stop - start) * frequency
        if abs(cycles - round(cycles)) > 1e-3:
            raise LoopError(f"tone {frequency:g} Hz is not periodic in the window")
        va = phasor(run_v, 1, frequency, start, stop, setup["ton"])
        vb = phasor(run_v, 2, frequency, start, stop, setup["ton"])
        current = phasor(run_i, 3, frequency, start, stop, setup["ton"])
        # both sides inject itone sin(w (t - ton)), so the mode current is 2 itone
        injected = -2j * setup["itone"]
        if abs(vb) == 0:
            raise LoopError(f"no voltage-run response at {frequency:g} Hz")
        tv = -va / vb
        ratio = (current / injected) * (1 + tv)
        points.append((frequency, (tv - ratio) / (1 + ratio)))
    return points


def margin(points):
    """Crossover frequency and phase margin, interpolated in log frequency."""
    phases = []
    previous = None
    for _, gain in points:
        angle = math.degrees(cmath.phase(gain))
        if previous is None:
            if angle > 90:
                angle -= 360
        else:
            while angle - previous > 180:
                angle -= 360
            while angle - previous < -180:
                angle += 360
        phases.append(angle)
        previous = angle
    magnitudes = [abs(gain) for _, gain in points]
    if magnitudes[0] <= 1:
        raise LoopError(f"|T| is {magnitudes[0]:.3g} at the lowest tone, below the crossover")
    for k in range(len(points) - 1):
        if magnitudes[k] > 1 >= magnitudes[k + 1]:
            f0, f1 = points[k][0], points[k + 1][0]
            m0, m1 = math.log(magnitudes[k]), math.log(magnitudes[k + 1])
            share = m0 / (m0 - m1)
            crossing = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            phase = phases[k] + share * (phases[k + 1] - phases[k])
            return crossing, 180 + phase
    raise LoopError(f"|T| is {magnitudes[-1]:.3g} at the highest tone, no crossover")


def worst(values):
    """The lowest margin of the named configurations."""
    if not values:
        raise LoopError("no configuration")
    return min(values, key=lambda item: item[1])


def analyse(folder):
    setup = read_setup(os.path.join(folder, "loop_setup.txt"))
    run_v = read_data(os.path.join(folder, "loop_v.txt"))
    run_i = read_data(os.path.join(folder, "loop_i.txt"))
    results = []
    for name, start, stop in setup["windows"]:
        crossing, phase_margin = margin(loop_gain(run_v, run_i, setup, start, stop))
        results.append((name, phase_margin, crossing))
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = analyse(folder)
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for name, phase_margin, crossing in results:
        print(f"{name}_pm_deg = {phase_margin:.2f}")
        print(f"{name}_fc_mhz = {crossing / 1e6:.3f}")
    _, phase_margin = worst([(n, p) for n, p, _ in results])
    print(f"pm_deg = {phase_margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
