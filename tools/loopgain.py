#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loopgain.py    loop gain and phase margin from Tian probe runs
# ----------------------------------------------------------------------------
"""Loop gain from voltage and current injection in one transient.

The deck writes loop_setup.txt and loop.txt into its run folder. loop.txt
has the columns time, va, vb and iab: the OTA side and the network side of
the split, and the current through the voltage probe from the OTA side to
the network side, all in the loop's mode (p - n or p + n).

Each window of the setup names two spans of the run, one in which only the
voltage tones play and one in which only the current tones play, each with
the time at which its tones started:
    window NAME VSTART VSTOP VORIGIN ISTART ISTOP IORIGIN [TONE TONE ...]
A window without tones of its own takes those of the tones line. The later
span's tones must start at or after the end of the earlier span, so that
neither span holds the other's tones.

With the probe voltage vb - va = vz and the probe current iz injected into
the OTA side, the OTA side is a Thevenin source -G vb behind Za and the
network side a load Zb. Then
    Tv = -Va/Vb = G + r           (voltage span, r = Za/Zb)
    Ia/Iz = r/(1 + Tv)            (current span)
    T = G/(1 + r) = (Tv - r)/(1 + r)
which is the return ratio of the loop with both sides loaded as in the
circuit.

A switched loop such as the CMFB is periodically time-varying, and every
tone also appears at its clock images f + k fs and k fs - f. Its setup names
the clock period (clock), and each of its windows carries its own tones. The
reduction refuses a span that is not a whole number of clock periods, a
tone on a multiple of fs/2, and two tones whose sum or difference is a
multiple of fs. The background of such a span is a periodic waveform of any
shape, the clock ripple, on a mean that still drifts as the refresh
settles. Both are fitted together with the tones by least squares, the
drift as a straight line.
"""

import cmath
import collections
import math
import os
import re
import sys

import linalg

Span = collections.namedtuple("Span", "start stop origin")
Window = collections.namedtuple("Window", "name voltage current tones")


class LoopError(Exception):
    pass


def read_setup(path):
    setup = {"windows": [], "clock": None, "tones": None}
    seen = set()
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
            if key in seen and key != "window":
                raise ValueError(f"{key} is given twice")
            seen.add(key)
            if key == "tones":
                setup["tones"] = [float(v) for v in values]
                if len(setup["tones"]) < 2:
                    raise ValueError("fewer than two tones")
            elif key in ("vtone", "itone"):
                (value,) = values
                setup[key] = float(value)
                if setup[key] <= 0:
                    raise ValueError(f"{key} must be positive")
            elif key == "clock":
                (value,) = values
                setup["clock"] = float(value)
                if setup["clock"] <= 0:
                    raise ValueError("the clock period must be positive")
            elif key == "window":
                window = read_window(values)
                if window.name in [w.name for w in setup["windows"]]:
                    raise ValueError(f"window {window.name} is given twice")
                setup["windows"].append(window)
            else:
                raise ValueError(f"unknown key {key}")
        except ValueError as error:
            raise LoopError(f"{path}:{number}: cannot read '{line}': {error}")
    for key in ("vtone", "itone"):
        if key not in setup:
            raise LoopError(f"{path}: no {key}")
    if not setup["windows"]:
        raise LoopError(f"{path}: no window")
    for window in setup["windows"]:
        if window.tones is None and setup["tones"] is None:
            raise LoopError(f"{path}: no tones for window {window.name}")
    return setup


def read_window(values):
    """NAME, the voltage span and the current span, and tones of its own if any."""
    if len(values) < 7:
        raise ValueError("a window needs a name and two spans of start, stop and origin")
    name = values[0]
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise ValueError(f"'{name}' is not a window name")
    numbers = [float(v) for v in values[1:7]]
    tones = [float(v) for v in values[7:]] or None
    if tones is not None and len(tones) < 2:
        raise ValueError("a window with tones of its own needs at least two")
    voltage, current = Span(*numbers[:3]), Span(*numbers[3:])
    for kind, span in (("voltage", voltage), ("current", current)):
        if not span.origin <= span.start < span.stop:
            raise ValueError(f"the {kind} span must start after its tones and end after it starts")
    first, second = sorted((voltage, current), key=lambda span: span.start)
    if first.stop > second.origin:
        raise ValueError("the second span's tones start before the first span ends")
    return Window(name, voltage, current, tones)


def check_images(tones, start, stop, clock):
    """Refuse spans where a tone meets a clock image of itself or another."""
    periods = (stop - start) / clock
    if periods < 2 or abs(periods - round(periods)) > 1e-3:
        raise LoopError(f"span {start:g} to {stop:g} s is not a whole number of clock periods")
    for k, first in enumerate(tones):
        if abs(2 * first * clock - round(2 * first * clock)) < 1e-3:
            raise LoopError(f"tone {first:g} Hz sits on a multiple of half the clock frequency")
        for second in tones[k + 1:]:
            for combined in (first - second, first + second):
                if abs(combined * clock - round(combined * clock)) < 1e-3:
                    raise LoopError(f"tones {first:g} and {second:g} Hz are clock images of each other")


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


def covered(rows, span):
    """Refuse a span that the run does not hold on an even grid."""
    step = rows[1][0] - rows[0][0]
    if span.start < rows[0][0] - 0.5 * step or span.stop > rows[-1][0] + 0.5 * step:
        raise LoopError(f"span {span.start:g} to {span.stop:g} s lies outside the run, "
                        f"{rows[0][0]:g} to {rows[-1][0]:g} s")
    inside = sum(1 for row in rows if span.start - 0.5 * step <= row[0] < span.stop - 0.5 * step)
    if abs(inside - (span.stop - span.start) / step) > 1:
        raise LoopError(f"span {span.start:g} to {span.stop:g} s holds {inside} samples, "
                        f"not one every {step:g} s")


def phasor(rows, column, frequency, span):
    """Complex amplitude of one tone over the span, phase from its origin."""
    total = 0j
    count = 0
    # half a sample of slack, because the printed times carry rounding
    slack = 0.5 * (rows[1][0] - rows[0][0])
    for row in rows:
        if span.start - slack <= row[0] < span.stop - slack:
            total += row[column] * cmath.exp(-2j * math.pi * frequency * (row[0] - span.origin))
            count += 1
    if count < 16:
        raise LoopError(f"span {span.start:g} to {span.stop:g} s holds {count} samples")
    return 2 * total / count


def period_grid(rows, start, stop, clock):
    """Rows of the span as periods x samples, or an error if the grid is uneven."""
    periods = round((stop - start) / clock)
    # half a sample of slack, because the printed times carry rounding
    slack = 0.5 * (rows[1][0] - rows[0][0])
    inside = [row for row in rows if start - slack <= row[0] < stop - slack]
    if len(inside) < 16 * periods or len(inside) % periods:
        raise LoopError(f"span {start:g} to {stop:g} s holds {len(inside)} samples, "
                        f"not an even grid over {periods} periods")
    width = len(inside) // periods
    step = clock / width
    for p in range(periods):
        offset = inside[p * width][0] - start - p * clock
        if abs(offset) > 0.5 * step:
            raise LoopError(f"span {start:g} to {stop:g} s: samples do not repeat every period")
    return [inside[p * width:(p + 1) * width] for p in range(periods)]


def without_periodic(values):
    """Subtract the mean period, so that no waveform of the clock period remains.

    values[p][j] is sample j of period p.
    """
    periods = len(values)
    mean = [sum(values[p][j] for p in range(periods)) / periods for j in range(len(values[0]))]
    return [v - m for period in values for v, m in zip(period, mean)]


def solve(matrix, vector):
    try:
        return linalg.solve(matrix, vector, 1e-30)
    except linalg.SingularError:
        raise LoopError("tones cannot be told apart in the span")


def fitted_phasors(rows, columns, tones, span, clock):
    """Tone phasors of several columns, fitted with the clock ripple and a drift."""
    start, stop, origin = span
    grid = period_grid(rows, start, stop, clock)
    middle = (start + stop) / 2
    waves = []
    for frequency in tones:
        for shift in (0.0, math.pi / 2):
            waves.append([[math.cos(2 * math.pi * frequency * (row[0] - origin) - shift)
                           for row in period] for period in grid])
    waves.append([[(row[0] - middle) / (stop - start) for row in period] for period in grid])
    regressors = [without_periodic(wave) for wave in waves]
    normal = [[sum(a * b for a, b in zip(first, second)) for second in regressors]
              for first in regressors]
    result = []
    for column in columns:
        data = without_periodic([[row[column] for row in period] for period in grid])
        coefficients = solve(normal, [sum(a * b for a, b in zip(wave, data)) for wave in regressors])
        result.append([complex(coefficients[2 * k], -coefficients[2 * k + 1])
                       for k in range(len(tones))])
    return result


def loop_gain(rows, setup, window):
    """(frequency, T) at every tone of one window."""
    tones = setup["tones"] if window.tones is None else window.tones
    clock = setup["clock"]
    for span in (window.voltage, window.current):
        covered(rows, span)
        for frequency in tones:
            cycles = (span.stop - span.start) * frequency
            if abs(cycles - round(cycles)) > 1e-3:
                raise LoopError(f"tone {frequency:g} Hz is not periodic in span "
                                f"{span.start:g} to {span.stop:g} s")
        if clock:
            check_images(tones, span.start, span.stop, clock)
    if clock:
        va_all, vb_all = fitted_phasors(rows, (1, 2), tones, window.voltage, clock)
        (current_all,) = fitted_phasors(rows, (3,), tones, window.current, clock)
    else:
        va_all = [phasor(rows, 1, f, window.voltage) for f in tones]
        vb_all = [phasor(rows, 2, f, window.voltage) for f in tones]
        current_all = [phasor(rows, 3, f, window.current) for f in tones]
    points = []
    for frequency, va, vb, current in zip(tones, va_all, vb_all, current_all):
        # both sides inject itone sin(w (t - origin)), so the mode current is 2 itone
        injected = -2j * setup["itone"]
        if abs(vb) == 0:
            raise LoopError(f"no voltage-span response at {frequency:g} Hz")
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
    rows = read_data(os.path.join(folder, "loop.txt"))
    results = []
    for window in setup["windows"]:
        crossing, phase_margin = margin(loop_gain(rows, setup, window))
        results.append((window.name, phase_margin, crossing))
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
