#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet curves from a finished signoff run
# ----------------------------------------------------------------------------
"""Draw the datasheet's curves from the run folders of one `signoff run`.

The hold-loop gain comes from the loop files of hold_loop at tt, the
spectrum and the DNL from the codes that the model bench wrote at tt. A
folder or file that is missing stops the script, and no picture is kept
from an incomplete run.
"""

import argparse
import cmath
import math
import os
import sys

import numpy

import codes
import loopgain

FULL_SCALE = 1.0


class PlotError(Exception):
    pass


def require(path):
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    return path


def figure(width=6.0, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    fig, axes = pyplot.subplots(figsize=(width, height), dpi=100)
    return pyplot, fig, axes


def save(pyplot, fig, path, source):
    fig.text(0.99, 0.01, f"tools/plots.py, {source}", ha="right", va="bottom", fontsize=6,
             color="0.4")
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": "tools/plots.py"})
    pyplot.close(fig)


def hold_loop(folder, path, source):
    setup = loopgain.read_setup(require(os.path.join(folder, "loop_setup.txt")))
    rows = loopgain.read_data(require(os.path.join(folder, "loop.txt")))
    pyplot, fig, axes = figure()
    phase_axes = axes.twinx()
    for window in setup["windows"]:
        points = loopgain.loop_gain(rows, setup, window)
        crossing, margin = loopgain.margin(points)
        frequencies = [f / 1e6 for f, _ in points]
        gains = [20 * math.log10(abs(t)) for _, t in points]
        phases = numpy.unwrap([cmath.phase(t) for _, t in points])
        axes.semilogx(frequencies, gains, "o-", label=f"{window.name}: |T|, {margin:.1f} deg at "
                      f"{crossing / 1e6:.2f} MHz")
        phase_axes.semilogx(frequencies, numpy.degrees(phases), "x--")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg, dashed)")
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title("Hold-step loop gain, tt (Tian probe at the split)", fontsize=9)
    save(pyplot, fig, path, source)


def read_codes(path):
    return codes.read_codes(require(path), 10, PlotError)


def model_spectrum(folder, path, source):
    record = read_codes(os.path.join(folder, "sine_codes.txt")).astype(float)
    values = record - record.mean()
    power = numpy.abs(numpy.fft.rfft(values)) ** 2
    power[0] = 0
    peak = power.max()
    decibels = 10 * numpy.log10(numpy.maximum(power / peak, 1e-16))
    bins = numpy.arange(len(power)) / len(values)
    pyplot, fig, axes = figure()
    axes.plot(bins, decibels, linewidth=0.6)
    axes.set_xlim(0, 0.5)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("Frequency (fraction of the 25 kS/s rate)")
    axes.set_ylabel("Power (dB to the tone)")
    axes.set_title(f"Model spectrum at tt, {len(values)} coherent samples, no window", fontsize=9)
    save(pyplot, fig, path, source)


def model_dnl(folder, path, source):
    record = read_codes(os.path.join(folder, "ramp_codes.txt"))
    counts = numpy.bincount(record, minlength=1024).astype(float)
    inner = counts[1:-1]
    if inner.min() <= 0:
        raise PlotError("the ramp record misses codes")
    dnl = inner / inner.mean() - 1
    pyplot, fig, axes = figure()
    axes.plot(numpy.arange(1, 1023), dnl, linewidth=0.5)
    axes.axhline(0.5, color="0.6", linewidth=0.8)
    axes.axhline(-0.5, color="0.6", linewidth=0.8)
    axes.set_xlim(0, 1023)
    axes.set_xlabel("Code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title(f"Model DNL at tt, ramp histogram of {len(record)} conversions", fontsize=9)
    save(pyplot, fig, path, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff's output folder, such as build/signoff/cricyc")
    parser.add_argument("--source", required=True, help="the run's name on the pictures")
    parser.add_argument("-o", "--out", default="doc")
    args = parser.parse_args(argv)
    spec = os.path.join(args.run, "spec")
    jobs = [
        (hold_loop, os.path.join(spec, "hold_loop", "tt"), "plot_hold_loop.png"),
        (model_spectrum, os.path.join(spec, "model", "tt"), "plot_spectrum.png"),
        (model_dnl, os.path.join(spec, "model", "tt"), "plot_dnl.png"),
    ]
    try:
        for draw, folder, name in jobs:
            draw(require(folder), os.path.join(args.out, name), args.source)
    except (PlotError, loopgain.LoopError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
