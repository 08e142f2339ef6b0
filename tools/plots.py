#!/usr/bin/env python3
"""Lock transient and tuning curves from the run folders of the loop and oscillator benches."""

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import loop
from rastank.measure import time_average
from rastank.raw import read_raw


def lock_transient(run_dir, out):
    plot = read_raw(run_dir / "loop.raw")[0]
    t = plot["time"]
    figures, ref_edges, error = loop.lock_figures(plot, 1.8)
    final = figures["final_phase_ps"]
    window = loop.WINDOW * 1e12

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(ref_edges * 1e6, error * 1e12, ".-", markersize=3)
    top.axhspan(final - window, final + window, color="0.9")
    top.axvline(ref_edges[-loop.HOLD_CYCLES - 1] * 1e6, color="0.5", linestyle=":")
    top.set_ylabel("phase error (ps)")
    top.set_title("Transistor loop at tt, from preset codes (schematic)")
    # vtune carries the tank at 4 GHz, so it is shown as its mean over each reference cycle
    vtune = plot["v(xchip.vtune)"]
    means = [time_average(t, vtune, a, b) for a, b in zip(ref_edges[:-1], ref_edges[1:])]
    bottom.plot((ref_edges[:-1] + ref_edges[1:]) * 0.5e6, means, ".-", markersize=3)
    bottom.set_ylabel("vtune, cycle mean (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def tuning_curves(run_dirs, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for run_dir, style in zip(run_dirs, ("-", "--")):
        rows = list(csv.DictReader(open(run_dir / "tuning.csv")))
        label = run_dir.name.replace("_temp_", " at ") + " C"
        for band in sorted({int(row["band"]) for row in rows}):
            points = sorted((float(row["vtune"]), float(row["f_hz"])) for row in rows if int(row["band"]) == band)
            vtune, frequency = zip(*points)
            axis.plot(vtune, np.array(frequency) / 1e9, style, color="C%d" % band,
                      label="band %d, %s" % (band, label) if band in (0, 7) else None)
    axis.axhspan(3.90, 4.10, color="0.92")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Oscillator bands at tt (schematic)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: plots.py IMAGE_FOLDER LOOP_RUN_FOLDER VCO_RUN_FOLDER...")
    images, loop_run, *vco_runs = (Path(arg) for arg in sys.argv[1:])
    images.mkdir(parents=True, exist_ok=True)
    lock_transient(loop_run, images / "lock_transient.png")
    tuning_curves(sorted(vco_runs), images / "tuning.png")


if __name__ == "__main__":
    main()
