#!/usr/bin/env python3
"""Oscillator bands, vtune ends, swing, settling, pushing and device stress at one corner and temperature."""

import itertools
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rastank import measure, spice
from rastank.deck import (TANK_NEXT_STAGES, BenchError, bits, code_sources, corner_from_env,
                          device_terminals, subckt_ports)
from rastank.raw import RawError, read_raw
from rastank.spice import SpiceError, run_ngspice

BANDS = range(8)
TAIL = 5                   # the code the loop runs at
TAIL_LOW, TAIL_HIGH = 0, 7
SEARCH_BAND = 3
VTUNE_LOW, VTUNE_MID, VTUNE_HIGH = 0.5, 0.9, 1.3
SWING_WINDOW = (0.32, 0.40)
PUSH_SUPPLIES = (1.71, 1.89)

# TIMING
# Every transient starts from the balanced operating point, and a charge of 10 fC across the
# tank starts it. An initial condition on the tank would drive tens of mA into the coil from
# the operating point and leave a recovery of tens of ns. Codes then step on the fly, and each
# figure is read over the last WINDOW of its segment.
STEP = 5e-12               # fifty steps an oscillator cycle, as in the loop
FINE_STEP = 2.5e-12
SETTLE_STEP = 10e-12       # reads 16 MHz low, but its change from 50 to 200 ns is within 0.01 MHz of 5 ps
KICK_CURRENT = 100e-6
KICK_LENGTH = 50e-12
START = 10e-9
FINE_START = 7e-9         # the 2.5 ps run stops here, against the same span of the 5 ps run
SEGMENT = 2e-9
TAIL_SEGMENT = 4e-9       # the swing takes longer than the frequency to follow a code
WINDOW = 1.5e-9
EDGE = 50e-12              # code edges, through 1 kOhm
SETTLE_TIMES = (50e-9, 200e-9)
SETTLE_HALF_WINDOW = 2e-9

# VTUNE THROUGH THE FILTER
# The level is set through 1 MOhm, so the filter and not the source carries the tank's RF
# current on vtune. The operating point charges the filter's capacitors to the level.
VTUNE_SOURCE_OHM = 1e6

LOADS = """
* NEXT STAGES
xlpf vtune 0 lpf
cw_vtune vtune 0 30f
%s
i_cml1 vdd icml1 50u
i_cml2 vdd icml2 50u
i_vco vdd ivco 50u
""" % TANK_NEXT_STAGES


# REDUCTIONS

def tank_frequency(t, vp, vn, start, stop):
    """Mean frequency of vp - vn from its rising zero crossings inside [start, stop]."""
    t, vp = measure._series(t, vp)
    t, vn = measure._series(t, vn)
    slack = 1e-6 * (t[-1] - t[0])
    if not (t[0] - slack <= start < stop <= t[-1] + slack):
        raise ValueError("window %.4g to %.4g s is not inside the record" % (start, stop))
    return measure.frequency(t, vp - vn, 0.0, start, stop)


def swing(t, vp, vn, start, stop):
    """Single-ended peak swing, half the peak-to-peak of each side, averaged over both sides."""
    t, vp = measure._series(t, vp)
    t, vn = measure._series(t, vn)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the window")
    return 0.25 * (np.ptp(vp[inside]) + np.ptp(vn[inside]))


def pair_key(first, second):
    """One order for a pair of terminal vectors; None stands for ground and sorts first."""
    return tuple(sorted((first, second), key=lambda vector: vector or ""))


def stress_pairs(devices):
    """Every pair of different nets that share a device, each once."""
    pairs = set()
    for _, vectors in devices:
        for first, second in itertools.combinations(vectors, 2):
            if first != second:
                pairs.add(pair_key(first, second))
    if not pairs:
        raise ValueError("no device has two different nets")
    return sorted(pairs, key=lambda pair: (pair[0] or "", pair[1]))


def pair_maxima(log, run_name, pairs):
    """Largest voltage across each pair over one run, as the deck printed it."""
    printed = spice.figures("\n".join(line for line in log.splitlines() if line.startswith("pair_")))
    maxima = {}
    for index, pair in enumerate(pairs):
        name = "pair_%s_%d" % (run_name, index)
        if name not in printed:
            raise BenchError("%s is missing from the log" % name)
        if not printed[name] >= 0:
            raise ValueError("%s is %g" % (name, printed[name]))
        maxima[pair] = printed[name]
    return maxima


def run_stress(maxima, devices):
    """Largest voltage between two terminals of any device."""
    stress = 0.0
    for _, vectors in devices:
        for first, second in itertools.combinations(vectors, 2):
            if first != second:
                stress = max(stress, maxima[pair_key(first, second)])
    return stress


def _band_edges(low, high):
    bands = sorted(low)
    if sorted(high) != bands or len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError("low and high ends must cover the same run of adjacent bands")
    values = [low[band] for band in bands] + [high[band] for band in bands]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError("band ends must be positive and finite")
    for band in bands:
        if high[band] <= low[band]:
            raise ValueError("band %d does not tune upwards" % band)
    return bands


def band_overlaps(low, high):
    """Overlap of each pair of adjacent bands in % of the narrower; low and high map band to Hz."""
    bands = _band_edges(low, high)
    overlaps = []
    for band, upper in zip(bands, bands[1:]):
        overlap = min(high[band], high[upper]) - max(low[band], low[upper])
        narrower = min(high[band] - low[band], high[upper] - low[upper])
        overlaps.append(100.0 * overlap / narrower)
    return overlaps


def band_spans(low, high):
    """Tuning span of each band in % of its low end."""
    bands = _band_edges(low, high)
    return [100.0 * (high[band] - low[band]) / low[band] for band in bands]


def kvco_spread(vtunes, frequencies):
    """Largest deviation in % of a segment's slope from the slope across the whole range."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtunes.ndim != 1 or vtunes.shape != frequencies.shape or vtunes.size < 3:
        raise ValueError("at least three vtune points with one frequency each are needed")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(frequencies))):
        raise ValueError("points must be finite")
    if np.any(np.diff(vtunes) <= 0):
        raise ValueError("vtune must rise")
    slopes = np.diff(frequencies) / np.diff(vtunes)
    mean = (frequencies[-1] - frequencies[0]) / (vtunes[-1] - vtunes[0])
    if not mean > 0:
        raise ValueError("the band does not tune upwards")
    return 100.0 * float(np.max(np.abs(slopes / mean - 1)))


def settle_mhz(early_hz, late_hz):
    """Frequency change between two instants of one run, in MHz, either sign."""
    if not (np.isfinite(early_hz) and np.isfinite(late_hz) and early_hz > 0 and late_hz > 0):
        raise ValueError("frequencies must be positive and finite")
    return abs(late_hz - early_hz) / 1e6


def pushing_mhz_per_v(supplies, frequencies):
    """Frequency change per volt of supply between two supplies."""
    (v_low, v_high), (f_low, f_high) = supplies, frequencies
    if not v_high > v_low:
        raise ValueError("supplies must be given low first")
    if not all(np.isfinite(value) and value > 0 for value in (f_low, f_high)):
        raise ValueError("frequencies must be positive and finite")
    return (f_high - f_low) / (v_high - v_low) / 1e6


def window_reached(swings, window):
    """True when the trim codes measured reach from below the window's top to above its bottom."""
    low, high = window
    if not low < high:
        raise ValueError("window must be given low first")
    values = list(swings.values())
    if len(values) < 2:
        raise ValueError("at least two codes are needed")
    if not all(np.isfinite(value) and value >= 0 for value in values):
        raise ValueError("swings must be finite and not negative")
    return min(values) <= high and max(values) >= low


def tuning_figures(low, mid, high):
    """Band union, least overlap, least span and largest Kvco spread; each maps band to Hz."""
    bands = _band_edges(low, high)
    if sorted(mid) != bands:
        raise ValueError("mid points must cover the same bands")
    figures = {
        "f_low_ghz": min(low.values()) / 1e9,
        "f_high_ghz": max(high.values()) / 1e9,
        "overlap_min_pct": min(band_overlaps(low, high)),
        "span_min_pct": min(band_spans(low, high)),
        "kvco_spread_pct": max(kvco_spread((VTUNE_LOW, VTUNE_MID, VTUNE_HIGH), (low[band], mid[band], high[band]))
                               for band in bands),
    }
    for band in bands:
        figures["kvco_b%d_mhz_per_v" % band] = (high[band] - low[band]) / (VTUNE_HIGH - VTUNE_LOW) / 1e6
    return figures


# RUN PLAN

@dataclass
class Segment:
    label: str
    band: int
    tail: int
    length: float


@dataclass
class Run:
    name: str
    vtune: float
    step: float
    segments: list
    vdd: float = None      # the corner's supply when None

    @property
    def stop(self):
        return sum(segment.length for segment in self.segments)


def plan(corner):
    def sweep(label, tail):
        return [Segment("%s_b%d" % (label, band), band, tail, SEGMENT) for band in BANDS]

    edge_runs = []
    for name, vtune in (("low", VTUNE_LOW), ("high", VTUNE_HIGH)):
        segments = [Segment("%s_b0_t%d" % (name, TAIL_HIGH), 0, TAIL_HIGH, START)]
        segments += sweep(name, TAIL)
        segments.append(Segment("%s_b7_t%d" % (name, TAIL_HIGH), 7, TAIL_HIGH, TAIL_SEGMENT))
        edge_runs.append(Run(name, vtune, STEP, segments))

    mid = [Segment("mid_early", SEARCH_BAND, TAIL, FINE_START),
           Segment("mid_start", SEARCH_BAND, TAIL, START - FINE_START),
           Segment("mid_t%d" % TAIL_HIGH, SEARCH_BAND, TAIL_HIGH, TAIL_SEGMENT),
           Segment("mid_t%d" % TAIL_LOW, SEARCH_BAND, TAIL_LOW, TAIL_SEGMENT)]
    mid += sweep("mid", TAIL)
    runs = [edge_runs[0], Run("mid", VTUNE_MID, STEP, mid), edge_runs[1]]

    runs.append(Run("fine", VTUNE_MID, FINE_STEP, [Segment("fine_early", SEARCH_BAND, TAIL, FINE_START)]))
    for supply in PUSH_SUPPLIES:
        name = "push%03d" % round(supply * 100)
        if abs(supply - corner.vdd) < 1e-6:
            continue
        runs.append(Run(name, VTUNE_MID, STEP, [Segment(name, SEARCH_BAND, TAIL, START)], vdd=supply))

    settle_stop = SETTLE_TIMES[-1] + SETTLE_HALF_WINDOW
    runs.append(Run("settle", VTUNE_MID, SETTLE_STEP, [Segment("settle", SEARCH_BAND, TAIL, settle_stop)]))
    return runs


def code_waves(run, vdd):
    """PWL points of each code source, switching at every segment boundary."""
    points = {}
    time = 0.0
    for index, segment in enumerate(run.segments):
        levels = dict(bits("b", segment.band, 3), **bits("a", segment.tail, 3))
        for net, level in levels.items():
            wave = points.setdefault(net, [])
            if index == 0:
                wave += [0.0, vdd * level]
            elif wave[-1] != vdd * level:
                wave += [time, wave[-1], time + EDGE, vdd * level]
        time += segment.length
    for wave in points.values():
        wave += [time, wave[-1]]
    return points


def stress_nodes(netlist_text):
    """Vectors for every terminal of every oscillator device."""
    ports = subckt_ports(netlist_text, "vco")
    top = dict(zip(ports, ["vcop", "vcon", "vtune", "b0", "b1", "b2", "a0", "a1", "a2", "ivco", "vdd", "0"]))
    devices = []
    for instance, nets in device_terminals(netlist_text, "vco"):
        vectors = []
        for net in nets:
            if net in top:
                vectors.append("v(%s)" % top[net] if top[net] != "0" else None)
            else:
                vectors.append("v(xvco.%s)" % net)
        devices.append((instance, vectors))
    return devices


def stress_lines(run_name, pairs):
    """Control lines that print the largest voltage across each pair over the run just simulated."""
    names = ["pair_%s_%d" % (run_name, index) for index in range(len(pairs))]
    lines = []
    for name, (first, second) in zip(names, pairs):
        across = second if first is None else "%s - %s" % (first, second)
        lines.append("let %s = vecmax(abs(%s))" % (name, across))
    for start in range(0, len(names), 8):
        lines.append("print %s" % " ".join(names[start:start + 8]))
    return lines


def write_deck(corner, runs, pairs):
    first = runs[0]
    codes = {"ss_en": 0, "refclk": 0, "refclkb": 1, "lclk": 0}
    codes.update(bits("t", 8, 4))
    codes.update(bits("s", 7, 4))
    saved = sorted({vector for pair in pairs for vector in pair if vector} | {"v(vcop)", "v(vcon)"})
    lines = ["Rastank oscillator at %s, %g C" % (corner.name, corner.temp),
             ".include %s" % corner.header, ".include %s" % corner.netlist,
             "vdd vdd 0 %g" % corner.vdd,
             "v_vtune vtune_src 0 %g" % first.vtune,
             "r_vtune vtune_src vtune %g" % VTUNE_SOURCE_OHM,
             code_sources(codes, corner.vdd)]
    for net in sorted(code_waves(first, corner.vdd)):
        lines.append("v_%s %s_src 0 pwl(0 0 1 0)" % (net, net))
        lines.append("r_%s %s_src %s 1000" % (net, net, net))
    lines += ["xvco vcop vcon vtune b0 b1 b2 a0 a1 a2 ivco vdd 0 vco", LOADS,
              "* KICK", "i_kick vcon vcop pwl(0 0 %g %g %g %g %g 0)" % (
                  EDGE, KICK_CURRENT, EDGE + KICK_LENGTH, KICK_CURRENT, 2 * EDGE + KICK_LENGTH),
              ".options method=trap",
              ".control", "set num_threads=1", "set numdgt=15"]

    # Each run is reset first, because an operating point solved from the last state of the
    # previous run can land on a false solution with the tank nodes below ground. A reset also
    # clears the save list, so it is given again after each one. The stress is reduced in
    # ngspice over every point of the run, and only the tank is written.
    for run in runs:
        vdd = run.vdd or corner.vdd
        lines.append("reset")
        lines.append("save %s" % " ".join(saved))
        lines.append("alter vdd dc = %g" % vdd)
        lines.append("alter v_vtune dc = %g" % run.vtune)
        for net, level in sorted(codes.items()):
            lines.append("alter v_%s dc = %g" % (net, vdd * level))
        for net, wave in sorted(code_waves(run, vdd).items()):
            lines.append("alter @v_%s[pwl] = [ %s ]" % (net, " ".join("%.6g" % value for value in wave)))
        lines.append("tran 1p %g 0 %g" % (run.stop, run.step))
        lines += stress_lines(run.name, pairs)
        lines.append("write %s.raw v(vcop) v(vcon)" % run.name)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    path = corner.run_dir / "vco.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# ANALYSIS

def read_run(corner, run):
    plot = read_raw(corner.run_dir / ("%s.raw" % run.name))[0]
    t = plot["time"]
    if t[-1] < run.stop * (1 - 1e-6):
        raise BenchError("%s stopped at %.4g s of %.4g s" % (run.name, t[-1], run.stop))
    return plot


def segment_figures(plot, run):
    """Frequency and swing over the last WINDOW of each segment."""
    t, vp, vn = plot["time"], plot["v(vcop)"], plot["v(vcon)"]
    figures = {}
    end = 0.0
    for segment in run.segments:
        end += segment.length
        start = end - WINDOW
        figures[segment.label] = (tank_frequency(t, vp, vn, start, end), swing(t, vp, vn, start, end))
    return figures


def main():
    corner = corner_from_env()
    netlist_text = corner.netlist.read_text()
    devices = stress_nodes(netlist_text)
    pairs = stress_pairs(devices)
    runs = plan(corner)
    log = run_ngspice(write_deck(corner, runs, pairs), corner.run_dir, timeout_s=3600)
    (corner.run_dir / "vco.log").write_text(log)

    segments = {}
    stresses = []
    plots = {}
    for run in runs:
        plot = read_run(corner, run)
        stresses.append(run_stress(pair_maxima(log, run.name, pairs), devices))
        if run.name == "settle":
            plots[run.name] = plot
        else:
            segments.update(segment_figures(plot, run))

    stress = max(stresses)
    stress_corner = max(value for run, value in zip(runs, stresses) if run.vdd is None)
    with open(corner.run_dir / "stress.csv", "w") as table:
        table.write("run,stress_v\n")
        for run, value in zip(runs, stresses):
            table.write("%s,%.5f\n" % (run.name, value))
    low = {band: segments["low_b%d" % band][0] for band in BANDS}
    mid = {band: segments["mid_b%d" % band][0] for band in BANDS}
    high = {band: segments["high_b%d" % band][0] for band in BANDS}
    with open(corner.run_dir / "tuning.csv", "w") as table:
        table.write("band,vtune,f_hz\n")
        for band in BANDS:
            for vtune, frequency in ((VTUNE_LOW, low[band]), (VTUNE_MID, mid[band]), (VTUNE_HIGH, high[band])):
                table.write("%d,%g,%.6e\n" % (band, vtune, frequency))

    settle = plots["settle"]
    t, vp, vn = settle["time"], settle["v(vcop)"], settle["v(vcon)"]
    early, late = (tank_frequency(t, vp, vn, moment - SETTLE_HALF_WINDOW, moment + SETTLE_HALF_WINDOW)
                   for moment in SETTLE_TIMES)

    swings = {code: segments["mid_t%d" % code][1] for code in (TAIL_LOW, TAIL_HIGH)}
    swings[TAIL] = segments["mid_start"][1]
    pushed = [segments.get("push%03d" % round(supply * 100), segments["mid_start"])[0] for supply in PUSH_SUPPLIES]
    coarse, fine = segments["mid_early"][0], segments["fine_early"][0]

    figures = {"step_ps": STEP * 1e12}
    figures.update(tuning_figures(low, mid, high))
    figures.update({
        "stress_v": stress,
        "stress_corner_vdd_v": stress_corner,
        "tail_code": TAIL,
        "swing_v": swings[TAIL],
        "swing_t%d_v" % TAIL_LOW: swings[TAIL_LOW],
        "swing_t%d_v" % TAIL_HIGH: swings[TAIL_HIGH],
        "swing_window_reached": int(window_reached(swings, SWING_WINDOW)),
        "rerun_b%d_mhz" % SEARCH_BAND: (segments["mid_b%d" % SEARCH_BAND][0] - segments["mid_start"][0]) / 1e6,
        "f_step5_ghz": coarse / 1e9,
        "f_step2p5_ghz": fine / 1e9,
        "step_error_mhz": (coarse - fine) / 1e6,
        "settle_step_ps": SETTLE_STEP * 1e12,
        "f_50ns_ghz": early / 1e9,
        "f_200ns_ghz": late / 1e9,
        "settle_mhz": settle_mhz(early, late),
        "pushing_mhz_per_v": pushing_mhz_per_v(PUSH_SUPPLIES, pushed),
    })
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, RawError, ValueError, KeyError) as error:
        print("vco bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
