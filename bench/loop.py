#!/usr/bin/env python3
"""Closed loop from preset codes and vtune with a phase error, at one corner."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rastank import measure
from rastank.deck import (BEHAVIOURAL, ROOT, BenchError, bits, code_sources,
                          corner_from_env, swap_cells)
from rastank.raw import RawError, read_raw
from rastank.spice import SpiceError, run_ngspice

# PRESETS
BAND = 3
TAIL = 5
TRIM = 8
AMP_SEL = 7
VTUNE = 0.83               # first guess, refined by the free-running runs
KVCO = 365e6               # band 3 at tt, from the oscillator bench
PHASE_STEP = 30e-12        # phase error at the first sample
REF_START = 10e-9          # the oscillator settles before the reference starts
F_REF = 125e6
RATIO = 32
PRE_STOP = 26e-9

# LOCK TEST
WINDOW = 2e-12              # phase error band about its final value
HOLD_CYCLES = 40            # reference cycles that must stay inside it
STOP = 0.85e-6
MAX_STEP = 5e-12            # fifty steps an oscillator cycle

STAGES = {
    "behavioural": {"vco": "vco_beh", "sspd": "sspd_beh", "tspc2": "tspc2_beh", "div16": "div16_beh"},
    "detector": {"vco": "vco_beh", "tspc2": "tspc2_beh", "div16": "div16_beh"},
    "oscillator": {"tspc2": "tspc2_beh", "div16": "div16_beh"},
    "transistor": {},
}

TOP_PORTS = ("refin clkp clkn fdiv lclk fired slip amp_hi en ss_en help_en preset "
             "b0 b1 b2 a0 a1 a2 t0 t1 t2 t3 s0 s1 s2 s3 vdd vss")


def write_deck(corner, stage, vtune, ref_delay, stop, closed, name):
    swaps = STAGES[stage]
    top = swap_cells((ROOT / "spice" / "rastank.spice").read_text(), swaps)
    (corner.run_dir / "top.spice").write_text(top)
    includes = [".include %s" % corner.header, ".include %s" % corner.netlist,
                ".include top.spice"]
    includes += [".include %s" % (BEHAVIOURAL / ("%s.spice" % cell)) for cell in sorted(set(swaps.values()))]

    codes = {"en": 1, "ss_en": int(closed), "help_en": 0, "preset": 0}
    codes.update(bits("b", BAND, 3))
    codes.update(bits("a", TAIL, 3))
    codes.update(bits("t", TRIM, 4))
    codes.update(bits("s", AMP_SEL, 4))
    kick = 0.05
    deck = """Rastank loop, stage %(stage)s, corner %(corner)s
%(includes)s

* SUPPLY
vdd vdd 0 %(vdd)g

* REFERENCE, 0.8 V PP THROUGH 50 OHM AND PAD
vref ref_src 0 sin(0.9 0.4 %(fref)g %(delay)g)
rref ref_src refin 50
cpad refin 0 2p

* CONTROLS
%(controls)s

* IP
xchip %(ports)s rastank

* ADC SAMPLER LOAD
xadcp 0 clkp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
xadcn 0 clkn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
cw_clkp clkp 0 40f
cw_clkn clkn 0 40f

* PRESETS
.ic v(xchip.vtune)=%(vtune)g v(xchip.xlpf.nz)=%(vtune)g v(xchip.vcop)=%(vp)g v(xchip.vcon)=%(vn)g

.options method=trap
.control
set num_threads=1
save v(xchip.refclk) v(xchip.vcop) v(xchip.vcon) v(xchip.vtune) i(vdd) v(fdiv) v(clkp) v(clkn)
tran 1p %(stop)g 0 %(step)g
write %(name)s.raw
.endc
.end
""" % {
        "stage": stage, "corner": corner.name, "includes": "\n".join(includes),
        "vdd": corner.vdd, "fref": F_REF, "delay": ref_delay, "name": name,
        "controls": code_sources(codes, corner.vdd), "ports": TOP_PORTS.replace("vss", "0"),
        "vtune": vtune, "vp": corner.vdd + kick, "vn": corner.vdd - kick,
        "stop": stop, "step": MAX_STEP,
    }
    path = corner.run_dir / ("%s.sp" % name)
    path.write_text(deck)
    return path


def lock_figures(plot, vdd):
    t = plot["time"]
    ref_edges = measure.crossings(t, plot["v(xchip.refclk)"], vdd / 2, "rise")
    tank = plot["v(xchip.vcop)"] - plot["v(xchip.vcon)"]
    period = 1.0 / (F_REF * RATIO)
    ref_edges = ref_edges[ref_edges > REF_START]
    if len(ref_edges) < HOLD_CYCLES + 10:
        raise BenchError("only %d reference edges" % len(ref_edges))

    # the loop settles on one crossing polarity; pick it from the end
    candidates = {}
    for edge in ("rise", "fall"):
        crossings = measure.crossings(t, tank, 0.0, edge)
        error = measure.phase_error(ref_edges, crossings, period)
        candidates[edge] = (np.std(error[-HOLD_CYCLES:]), error, crossings)
    edge = min(candidates, key=lambda key: candidates[key][0])
    _, error, crossings = candidates[edge]

    final = float(np.mean(error[-10:]))
    deviation = error - final
    outside = np.nonzero(np.abs(deviation) > WINDOW)[0]
    first_inside = outside[-1] + 1 if len(outside) else 0
    held = len(error) - first_inside

    rising = measure.crossings(t, tank, 0.0, "rise")
    counts = [np.count_nonzero((rising >= a) & (rising < b))
              for a, b in zip(ref_edges[-HOLD_CYCLES - 1:-1], ref_edges[-HOLD_CYCLES:])]
    count_ok = all(count == RATIO for count in counts)

    tail_from = t[-1] - 200e-9
    power = measure.average_power(t, -plot["i(vdd)"], np.full_like(t, vdd), tail_from, t[-1])
    return {
        "locked": int(held >= HOLD_CYCLES and count_ok),
        "settle_us": (ref_edges[first_inside] - ref_edges[0]) * 1e6 if held else float("nan"),
        "phase_step_ps": deviation[0] * 1e12,
        "hold_cycles": held,
        "final_spread_ps": float(np.ptp(error[-HOLD_CYCLES:])) * 1e12,
        "sample_offset_ps": final * 1e12,
        "lock_edge_rising": int(edge == "rise"),
        "cycles_per_ref": float(np.mean(counts)),
        "f_vco_ghz": measure.frequency(t, tank, 0.0, tail_from, t[-1]) / 1e9,
        "vtune_v": float(np.mean(plot["v(xchip.vtune)"][t > tail_from])),
        "power_mw": power * 1e3,
    }, ref_edges, error


def simulate(corner, stage, vtune, ref_delay, stop, closed, name):
    deck = write_deck(corner, stage, vtune, ref_delay, stop, closed, name)
    log = run_ngspice(deck, corner.run_dir, timeout_s=4 * 3600)
    (corner.run_dir / ("%s.log" % name)).write_text(log)
    plot = read_raw(corner.run_dir / ("%s.raw" % name))[0]
    if plot["time"][-1] < stop * (1 - 1e-6):
        raise BenchError("%s stopped at %.3g s of %.3g s" % (name, plot["time"][-1], stop))
    return plot


def free_run(corner, stage, vtune, name):
    """Frequency and first-sample phase error with the pump off."""
    plot = simulate(corner, stage, vtune, REF_START, PRE_STOP, False, name)
    t = plot["time"]
    tank = plot["v(xchip.vcop)"] - plot["v(xchip.vcon)"]
    frequency = measure.frequency(t, tank, 0.0, PRE_STOP - 10e-9, t[-1])
    ref_edges = measure.crossings(t, plot["v(xchip.refclk)"], corner.vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > REF_START]
    if len(ref_edges) == 0:
        raise BenchError("no reference edge in %s" % name)
    falling = measure.crossings(t, tank, 0.0, "fall")
    first_error = measure.phase_error(ref_edges[:1], falling, 1.0 / frequency)[0]
    return frequency, first_error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=sorted(STAGES), default="transistor")
    parser.add_argument("--trace", help="write the phase error of every reference cycle to this file")
    args = parser.parse_args()
    corner = corner_from_env()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # PRESET VTUNE AND REFERENCE PHASE
    # The sampler locks to the falling zero crossing of vcop - vcon. Two short runs with the pump
    # off put the oscillator on 4.000 GHz and place the first sample PHASE_STEP after that crossing.
    frequency, _ = free_run(corner, args.stage, VTUNE, "free_guess")
    vtune = VTUNE - (frequency - F_REF * RATIO) / KVCO
    frequency, first_error = free_run(corner, args.stage, vtune, "free_preset")
    period = 1.0 / frequency
    ref_delay = REF_START + (PHASE_STEP - first_error) % period

    plot = simulate(corner, args.stage, vtune, ref_delay, STOP, True, "loop")
    figures, _, error = lock_figures(plot, corner.vdd)
    if args.trace:
        np.savetxt(args.trace, error * 1e12, header="phase error per reference cycle, ps")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["vtune_preset_v"] = vtune
    figures["f_preset_ghz"] = frequency / 1e9
    figures["steps"] = len(plot["time"])
    figures["cpu_min"] = ((end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)) / 60.0
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, RawError, ValueError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
