#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py    long offset and linearity records for doc/
# ----------------------------------------------------------------------------
"""Tables of the long records that run outside CI.

    python3 tools/records.py mismatch RUN -o doc/mismatch.rst
    python3 tools/records.py linearity RUN -o doc/linearity.rst

RUN is the --out folder of `signoff sim`. The mismatch table reads vos_lsb
from every sample of the offset bench, and the linearity table reads the
model bench's figures at each corner. A run that printed no figure, or the
bench's failure value, is listed as a failure and left out of the
statistics.
"""

import argparse
import glob
import os
import re
import statistics
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
FAILED_VOS = 1000.0
CORNERS = ["tt", "ss_cold", "ff_hot"]


class RecordError(Exception):
    pass


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def read_log(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")


def sample_number(folder):
    found = re.search(r"_sample_(\d+)$", folder)
    if not found:
        raise RecordError(f"{folder}: not a sample folder")
    return int(found.group(1))


def mismatch(run):
    """(values by sample, failed samples) of vos_lsb in a run folder."""
    folders = sorted(glob.glob(os.path.join(run, "spec", "offset", "*_sample_*")),
                     key=lambda f: sample_number(os.path.basename(f)))
    if not folders:
        raise RecordError(f"{run}: no sample of the offset bench")
    values, failed = {}, []
    for folder in folders:
        number = sample_number(os.path.basename(folder))
        found = figures(read_log(os.path.join(folder, "run.log")))
        if "vos_lsb" not in found or found["vos_lsb"] == FAILED_VOS:
            failed.append(number)
        else:
            values[number] = found["vos_lsb"]
    if len(values) < 2:
        raise RecordError(f"{run}: fewer than two samples gave vos_lsb")
    return values, failed


def mismatch_table(values, failed, source):
    mean = statistics.mean(values.values())
    sigma = statistics.stdev(values.values())
    lines = [
        "Offset over mismatch",
        "====================",
        "",
        f"The offset bench (vos_lsb) was run over {len(values) + len(failed)} mismatch samples at "
        f"tt, {source}. The statistics are given in the following table.",
        "",
        "=========================  ============",
        "Statistic                  Value",
        "=========================  ============",
        f"Samples with a figure      {len(values)}",
        f"Mean (LSB)                 {mean:.4f}",
        f"Sigma (LSB)                {sigma:.4f}",
        f"3 sigma (LSB)              {3 * sigma:.4f}",
        f"Mean - 3 sigma (LSB)       {mean - 3 * sigma:.4f}",
        f"Mean + 3 sigma (LSB)       {mean + 3 * sigma:.4f}",
        f"Smallest (LSB)             {min(values.values()):.4f}",
        f"Largest (LSB)              {max(values.values()):.4f}",
        "=========================  ============",
        "",
    ]
    if failed:
        lines.append("Samples without a figure or with the bench's failure value: "
                     + ", ".join(str(n) for n in failed) + ".")
    else:
        lines.append("Every sample gave a figure.")
    return "\n".join(lines) + "\n"


def linearity(run):
    """{corner: figures} of the model bench at each corner."""
    found = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "model", corner, "run.log")
        if os.path.exists(path):
            found[corner] = figures(read_log(path))
    if not found:
        raise RecordError(f"{run}: no run of the model bench")
    return found


def linearity_table(found, source, hits):
    names = [("dnl_lsb", "Largest abs(DNL) (LSB)"), ("inl_lsb", "Largest abs(INL) (LSB)"),
             ("missing_codes", "Missing codes"), ("sndr_db", "SNDR (dB)")]
    lines = [
        "Model linearity",
        "===============",
        "",
        f"The model bench converted a slow ramp with about {hits} samples a code at each "
        f"corner, {source}. The figures are given in the following table.",
        "",
        "========================  ==========  ==========  ==========",
        "Figure                    tt          ss_cold     ff_hot",
        "========================  ==========  ==========  ==========",
    ]
    failed = []
    for name, label in names:
        cells = []
        for corner in CORNERS:
            value = found.get(corner, {}).get(name)
            cells.append("failed" if value is None else f"{value:.4g}")
            if value is None and corner not in failed:
                failed.append(corner)
        lines.append(f"{label:24s}  " + "  ".join(f"{cell:10s}" for cell in cells).rstrip())
    lines += ["========================  ==========  ==========  ==========", ""]
    if failed:
        lines.append("No figure at " + ", ".join(failed) + ".")
    else:
        lines.append("Every corner gave its figures.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["mismatch", "linearity"])
    parser.add_argument("run")
    parser.add_argument("--source", required=True, help="the command and commit, for the text")
    parser.add_argument("--hits", type=int, default=1024)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        if args.kind == "mismatch":
            text = mismatch_table(*mismatch(args.run), args.source)
        else:
            text = linearity_table(linearity(args.run), args.source, args.hits)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as out:
        out.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
