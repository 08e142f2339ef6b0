#!/usr/bin/env python3
"""Oscillator bands, vtune ends, swing and device stress at one corner and temperature."""

import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rastank import measure
from rastank.deck import (BenchError, bits, code_sources, corner_from_env,
                          device_terminals, subckt_ports)
from rastank.raw import read_raw
from rastank.spice import run_ngspice

BANDS = range(8)
TAILS = range(8)
SEARCH_BAND = 3
VTUNE_POINTS = (0.5, 0.9, 1.3)
SWING_WINDOW = (0.32, 0.40)
STOP = 14e-9
MEASURE_FROM = 9e-9
MAX_STEP = 5e-12

LOADS = """
* NEXT STAGES
xadc vcop vcon clkp clkn icml1 vdd 0 cml2cmos
xdbuf vcop vcon dclk dclkb icml2 vdd 0 cml2cmos
xdiv2 dclk clk2g clk2gb vdd 0 tspc2
xsspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd 0 sspd
xamp vcop vcon lclk s0 s1 s2 s3 amp_hi vdd 0 ampdet
xadcp 0 clkp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
xadcn 0 clkn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
cw_clkp clkp 0 40f
cw_clkn clkn 0 40f
cw_vcop vcop 0 20f
cw_vcon vcon 0 20f
i_cml1 vdd icml1 50u
i_cml2 vdd icml2 50u
i_vco vdd ivco 50u

* SAMPLER TRACKING, DUMMY HOLDING, PUMP IDLE
"""


def stress_nodes(netlist_text):
    """Saved vectors for every terminal of every oscillator device."""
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


def write_deck(corner, runs, tail, devices, name):
    codes = {"ss_en": 0, "refclk": 0, "refclkb": 1, "lclk": 0}
    codes.update(bits("t", 8, 4))
    codes.update(bits("s", 7, 4))
    codes.update(bits("a", tail, 3))
    codes.update(bits("b", 0, 3))
    saved = sorted({vector for _, vectors in devices for vector in vectors if vector})
    lines = ["Rastank oscillator at %s, %g C" % (corner.name, corner.temp),
             ".include %s" % corner.header, ".include %s" % corner.netlist,
             "vdd vdd 0 %g" % corner.vdd,
             "v_vtune vtune_src 0 0.9", "r_vtune vtune_src vtune 1000",
             code_sources(codes, corner.vdd),
             "xvco vcop vcon vtune b0 b1 b2 a0 a1 a2 ivco vdd 0 vco",
             LOADS,
             ".ic v(vcop)=%g v(vcon)=%g" % (corner.vdd + 0.05, corner.vdd - 0.05),
             ".options method=trap",
             ".control", "set num_threads=1", "save %s" % " ".join(saved)]
    for label, settings in runs:
        for source, volts in settings.items():
            lines.append("alter %s dc = %g" % (source, volts))
        lines.append("tran 1p %g 0 %g" % (STOP, MAX_STEP))
        lines.append("write %s.raw" % label)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    path = corner.run_dir / ("%s.sp" % name)
    path.write_text("\n".join(lines) + "\n")
    return path


def band_settings(band, vtune, vdd):
    settings = {"v_vtune": vtune}
    for net, level in bits("b", band, 3).items():
        settings["v_%s" % net] = vdd * level
    return settings


def tail_settings(tail, vdd):
    return {"v_%s" % net: vdd * level for net, level in bits("a", tail, 3).items()}


def analyse(plot, devices):
    t = plot["time"]
    if t[-1] < STOP * (1 - 1e-6):
        raise BenchError("transient stopped at %.3g s of %.3g s" % (t[-1], STOP))
    window = t >= MEASURE_FROM
    vp, vn = plot["v(vcop)"], plot["v(vcon)"]
    frequency = measure.frequency(t, vp - vn, 0.0, MEASURE_FROM, t[-1])
    swing = 0.5 * (np.ptp(vp[window]) + np.ptp(vn[window])) / 2
    stress = 0.0
    for _, vectors in devices:
        waves = [plot[vector][window] if vector else np.zeros(np.count_nonzero(window)) for vector in vectors]
        for a, b in itertools.combinations(waves, 2):
            stress = max(stress, float(np.max(np.abs(a - b))))
    return frequency, swing, stress


def main():
    corner = corner_from_env()
    netlist_text = corner.netlist.read_text()
    devices = stress_nodes(netlist_text)

    # tail code, as the swing search picks it in the search band
    runs = [("tail%d" % tail, dict(band_settings(SEARCH_BAND, 0.9, corner.vdd), **tail_settings(tail, corner.vdd)))
            for tail in TAILS]
    log = run_ngspice(write_deck(corner, runs, 0, devices, "tail"), corner.run_dir, timeout_s=3600)
    (corner.run_dir / "tail.log").write_text(log)
    swings = {}
    stress = 0.0
    for tail in TAILS:
        _, swings[tail], device_stress = analyse(read_raw(corner.run_dir / ("tail%d.raw" % tail))[0], devices)
        stress = max(stress, device_stress)
    inside = [tail for tail in TAILS if SWING_WINDOW[0] <= swings[tail] <= SWING_WINDOW[1]]
    centre = sum(SWING_WINDOW) / 2
    tail = min(inside or TAILS, key=lambda code: abs(swings[code] - centre))

    # bands over the vtune range
    runs = [("b%d_v%02d" % (band, round(vtune * 10)), band_settings(band, vtune, corner.vdd))
            for band in BANDS for vtune in VTUNE_POINTS]
    log = run_ngspice(write_deck(corner, runs, tail, devices, "bands"), corner.run_dir, timeout_s=3600)
    (corner.run_dir / "bands.log").write_text(log)
    curves = {}
    for band in BANDS:
        for vtune in VTUNE_POINTS:
            plot = read_raw(corner.run_dir / ("b%d_v%02d.raw" % (band, round(vtune * 10))))[0]
            curves[band, vtune], _, device_stress = analyse(plot, devices)
            stress = max(stress, device_stress)
    with open(corner.run_dir / "tuning.csv", "w") as table:
        table.write("band,vtune,f_hz\n")
        for (band, vtune), frequency in sorted(curves.items()):
            table.write("%d,%g,%.6e\n" % (band, vtune, frequency))

    low = {band: curves[band, VTUNE_POINTS[0]] for band in BANDS}
    high = {band: curves[band, VTUNE_POINTS[-1]] for band in BANDS}
    overlaps = []
    for band in BANDS[:-1]:
        lower = (low[band], high[band])
        upper = (low[band + 1], high[band + 1])
        overlap = min(lower[1], upper[1]) - max(lower[0], upper[0])
        narrower = min(lower[1] - lower[0], upper[1] - upper[0])
        if narrower <= 0:
            raise BenchError("band %d or %d does not tune upwards" % (band, band + 1))
        overlaps.append(100.0 * overlap / narrower)

    spreads = []
    for band in BANDS:
        frequencies = [curves[band, vtune] for vtune in VTUNE_POINTS]
        slopes = np.diff(frequencies) / np.diff(VTUNE_POINTS)
        spreads.append(100.0 * float(np.max(np.abs(slopes / np.mean(slopes) - 1))))

    figures = {
        "f_low_ghz": min(low.values()) / 1e9,
        "f_high_ghz": max(high.values()) / 1e9,
        "overlap_min_pct": min(overlaps),
        "stress_v": stress,
        "tail_code": tail,
        "swing_v": swings[tail],
        "swing_in_window": int(bool(inside)),
        "kvco_spread_pct": max(spreads),
        "span_min_pct": min(100.0 * (high[band] - low[band]) / low[band] for band in BANDS),
    }
    for band in BANDS:
        figures["kvco_b%d_mhz_per_v" % band] = (high[band] - low[band]) / (VTUNE_POINTS[-1] - VTUNE_POINTS[0]) / 1e6
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print("vco bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
