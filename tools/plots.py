#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet curves from a finished signoff run
# ----------------------------------------------------------------------------
"""Draw the datasheet's curves from finished signoff run folders.

The hold-loop gain comes from the loop files of hold_loop at tt, the
spectrum, the DNL and the INL from the codes that the model bench wrote at
tt. The model's curves may come from another run folder than the loop's
(--model-run). A folder or file that is missing stops the script before
any picture is written.
"""

import argparse
import cmath
import math
import os
import sys

import numpy

import codes
import linearity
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


def ramp_linearity(folder):
    """DNL of the inner codes and INL at the transitions of the model's ramp."""
    record = read_codes(os.path.join(folder, "ramp_codes.txt"))
    try:
        figures = linearity.measure(record, 10)
    except linearity.LinearityError as error:
        raise PlotError(f"{folder}: {error}")
    if figures["missing_codes"]:
        raise PlotError(f"{folder}: the ramp record misses {figures['missing_codes']} codes")
    figures["samples"] = len(record)
    return figures


def limit_lines(axes, limit):
    axes.axhline(limit, color="0.6", linewidth=0.8)
    axes.axhline(-limit, color="0.6", linewidth=0.8)
    axes.set_xlim(0, 1023)


def model_dnl(folder, path, source):
    figures = ramp_linearity(folder)
    pyplot, fig, axes = figure()
    axes.plot(numpy.arange(1, 1023), figures["dnl"], linewidth=0.5)
    limit_lines(axes, 0.5)
    axes.set_xlabel("Code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title(f"Model DNL at tt, ramp histogram of {figures['samples']} conversions, "
                   f"largest {figures['dnl_lsb']:.3f} LSB", fontsize=9)
    save(pyplot, fig, path, source)


def model_inl(folder, path, source):
    figures = ramp_linearity(folder)
    pyplot, fig, axes = figure()
    axes.plot(numpy.arange(1, 1024), figures["inl"], linewidth=0.6)
    limit_lines(axes, 1.0)
    axes.set_xlabel("Code (its lower transition)")
    axes.set_ylabel("INL (LSB)")
    axes.set_title(f"Model INL at tt, end-point fit of the ramp histogram, "
                   f"largest {figures['inl_lsb']:.3f} LSB", fontsize=9)
    save(pyplot, fig, path, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff's output folder of hold_loop, such as build/signoff/cricyc")
    parser.add_argument("--source", required=True, help="the run's name on the pictures")
    parser.add_argument("--model-run", help="signoff's output folder of the model bench, if not RUN")
    parser.add_argument("--model-source", help="the model run's name on the pictures, if not SOURCE")
    parser.add_argument("-o", "--out", default="doc")
    args = parser.parse_args(argv)
    loop_folder = os.path.join(args.run, "spec", "hold_loop", "tt")
    model_folder = os.path.join(args.model_run or args.run, "spec", "model", "tt")
    model_source = args.model_source or args.source
    jobs = [
        (hold_loop, loop_folder, "plot_hold_loop.png", args.source),
        (model_spectrum, model_folder, "plot_spectrum.png", model_source),
        (model_dnl, model_folder, "plot_dnl.png", model_source),
        (model_inl, model_folder, "plot_inl.png", model_source),
    ]
    try:
        # Every input is read before the first picture
        for _, folder, _, _ in jobs:
            require(folder)
        ramp_linearity(model_folder)
        read_codes(os.path.join(model_folder, "sine_codes.txt"))
        require(os.path.join(loop_folder, "loop_setup.txt"))
        require(os.path.join(loop_folder, "loop.txt"))
        for draw, folder, name, source in jobs:
            draw(folder, os.path.join(args.out, name), source)
    except (PlotError, loopgain.LoopError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
