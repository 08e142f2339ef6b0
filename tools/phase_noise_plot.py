#!/usr/bin/env python3
"""Phase noise by source at the output, from the CSV that the jitter estimate writes."""

import argparse
import csv
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_table(path):
    with open(path) as handle:
        caption = handle.readline()
        if not caption.startswith("# estimate"):
            raise ValueError("%s is not a phase noise estimate" % path)
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise ValueError("%s has no phase noise rows" % path)
    sources = rows[0][1:]
    values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    if values.shape[1] != len(sources) + 1 or not np.all(np.isfinite(values)):
        raise ValueError("%s has ragged or non-finite rows" % path)
    return caption[1:].strip(), sources, values[:, 0], values[:, 1:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="phase_noise.csv from a run of the estimate")
    parser.add_argument("out", type=Path, nargs="?", default=Path("doc/img/phase_noise.png"))
    parser.add_argument("--title", default="Phase noise at 4 GHz by source, tt, schematic (estimate)")
    args = parser.parse_args()
    caption, sources, freqs, levels = read_table(args.table)

    # TOTAL
    total = 10 * np.log10(np.sum(10 ** (levels / 10), axis=1))

    figure, axis = plt.subplots(figsize=(6, 3.8))
    for index, source in enumerate(sources):
        axis.semilogx(freqs, levels[:, index], label=source, linewidth=1)
    axis.semilogx(freqs, total, color="black", linewidth=1.6, label="total")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(args.title, fontsize=10)
    axis.grid(True, which="both", color="0.9")
    axis.set_ylim(max(np.min(total) - 40, -180), np.max(total) + 5)
    axis.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 110)), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)
    print("wrote %s" % args.out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print("phase noise plot failed: %s" % error, file=sys.stderr)
        sys.exit(1)
