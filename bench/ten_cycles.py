#!/usr/bin/env python3
"""Ten reference cycles on transistors, started in lock with a small phase offset either way."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH.parent))
sys.path.insert(0, str(BENCH))

import loop
from rastank import measure, steps
from rastank.deck import BenchError, corner_from_env
from rastank.raw import RawError, read_raw
from rastank.spice import SpiceError, run_ngspice

CYCLES = 10
OFFSETS = (5e-12, -5e-12)    # from the lock phase
STAGE = "transistor"

# TIMING
# The pump-off runs end one reference cycle after CLOSE_AT, which is as late as the first
# closed sample can fall, and read the frequency over their last 50 ns.
PRESET_STOP = loop.CLOSE_AT + 1 / loop.F_REF + 1e-9
PRESET_FROM = PRESET_STOP - 50e-9
CLOSED_STOP = loop.CLOSE_AT + (CYCLES + 1.5) / loop.F_REF
SECANT_MIN = 0.02           # smallest vtune move that gives a usable Kvco


def simulate(corner, vtune, ref_delay, stop, closed, name):
    """The loop bench's deck, with the node between R1 and C1 saved as well."""
    deck = loop.write_deck(corner, STAGE, vtune, ref_delay, stop, closed, name)
    text = deck.read_text()
    if "\nsave v(xchip.refclk)" not in text:
        raise BenchError("the loop deck has no save line to extend")
    deck.write_text(text.replace("\nsave v(xchip.refclk)", "\nsave v(xchip.xlpf.nz) v(xchip.refclk)"))
    log = run_ngspice(deck, corner.run_dir, timeout_s=3600)
    (corner.run_dir / ("%s.log" % name)).write_text(log)
    plot = read_raw(corner.run_dir / ("%s.raw" % name))[0]
    if plot["time"][-1] < stop * (1 - 1e-6):
        raise BenchError("%s stopped at %.3g s of %.3g s" % (name, plot["time"][-1], stop))
    return plot


def pump_off(corner, vtune, ref_delay, name):
    plot = simulate(corner, vtune, ref_delay, PRESET_STOP, False, name)
    reference, falling, _ = loop.edges(plot, corner.vdd)
    if reference.size == 0:
        raise BenchError("no reference edge after closing in %s" % name)
    t = plot["time"]
    tank = plot["v(xchip.vcop)"] - plot["v(xchip.vcon)"]
    frequency = measure.frequency(t, tank, 0.0, PRESET_FROM, t[-1])
    first_error = measure.phase_error(reference[:1], falling, 1.0 / frequency)[0]
    vtune_read = measure.time_average(t, plot["v(xchip.vtune)"], PRESET_FROM, t[-1])
    return frequency, first_error, vtune_read


def cycle_figures(plot, vdd):
    """Counts, phase errors and filter moves over the first CYCLES closed reference cycles."""
    t = plot["time"]
    reference, falling, rising = loop.edges(plot, vdd)
    if reference.size < CYCLES + 1:
        raise BenchError("only %d reference edges after closing" % reference.size)
    reference = reference[:CYCLES + 1]
    counts = measure.cycle_counts(reference, rising)
    errors = measure.phase_error(reference, falling, 1.0 / loop.F_TARGET)

    # vtune is averaged over a whole reference cycle so the pump pulse and the sampler kick drop out
    cycle = 1.0 / loop.F_REF
    vtune = plot["v(xchip.vtune)"]
    zero = plot["v(xchip.xlpf.nz)"]
    before = measure.time_average(t, vtune, reference[0] - cycle, reference[0])
    after = measure.time_average(t, vtune, reference[-2], reference[-1])
    return {
        "counts": counts,
        "errors": errors,
        "vtune_move": after - before,
        "zero_move": float(np.interp(reference[-1], t, zero) - np.interp(reference[0] - cycle / 2, t, zero)),
        "phase_move": errors[-1] - errors[0],
    }


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    corner = corner_from_env()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {}

    # PRESET VTUNE AND REFERENCE PHASE
    # Each step starts from the vtune that the run read, not the one it was given, because at ff
    # the operating point put vtune at 0.53 V against an initial condition of 0.83 V.
    frequency, first_error, vtune_read = pump_off(corner, loop.VTUNE, loop.REF_DELAY, "preset_guess")
    vtune = vtune_read - (frequency - loop.F_TARGET) / loop.KVCO
    delay = loop.place_reference(loop.REF_DELAY, first_error, frequency, loop.F_TARGET, loop.LOCK_PHASE)
    frequency_set, first_error, vtune_set = pump_off(corner, vtune, delay, "preset")
    kvco = loop.KVCO
    if abs(vtune_set - vtune_read) > SECANT_MIN:
        kvco = (frequency_set - frequency) / (vtune_set - vtune_read)
    vtune_lock = vtune_set - (frequency_set - loop.F_TARGET) / kvco
    figures.update({"f_guess_ghz": frequency / 1e9, "vtune_guess_read_v": vtune_read,
                    "f_preset_ghz": frequency_set / 1e9, "vtune_preset_read_v": vtune_set,
                    "kvco_mhz_per_v": kvco / 1e6, "vtune_preset_v": vtune_lock})
    if not 0 < kvco < 2e9:
        raise BenchError("the pump-off runs give a Kvco of %.3g Hz/V" % kvco)

    # TEN CLOSED CYCLES EITHER WAY
    runs = []
    for offset in OFFSETS:
        name = "closed_%s" % ("late" if offset > 0 else "early")
        delay_run = loop.place_reference(delay, first_error, frequency_set, loop.F_TARGET, loop.LOCK_PHASE + offset)
        plot = simulate(corner, vtune_lock, delay_run, CLOSED_STOP, True, name)
        run = cycle_figures(plot, corner.vdd)
        runs.append(run)
        label = "plus" if offset > 0 else "minus"
        figures["%s_start_phase_ps" % label] = run["errors"][0] * 1e12
        figures["%s_phase_move_ps" % label] = run["phase_move"] * 1e12
        figures["%s_vtune_move_mv" % label] = run["vtune_move"] * 1e3
        figures["%s_zero_move_uv" % label] = run["zero_move"] * 1e6
        figures["%s_count_min" % label] = int(np.min(run["counts"]))
        figures["%s_count_max" % label] = int(np.max(run["counts"]))

    # A late reference (a larger error) asks for a slower tank, so vtune, the charge on C1
    # and the error itself must all come out lower in the run with the larger offset.
    starts = [run["errors"][0] for run in runs]
    vtune_ok = steps.corrects(starts, [run["vtune_move"] for run in runs], -1)
    charge_ok = steps.corrects(starts, [run["zero_move"] for run in runs], -1)
    phase_ok = steps.corrects(starts, [run["phase_move"] for run in runs], -1)
    counts = np.concatenate([run["counts"] for run in runs])

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["count"] = steps.worst_count(counts, loop.RATIO)
    figures["count_min"] = int(np.min(counts))
    figures["count_max"] = int(np.max(counts))
    figures["vtune_sign_ok"] = int(vtune_ok)
    figures["charge_sign_ok"] = int(charge_ok)
    figures["phase_sign_ok"] = int(phase_ok)
    figures["sign_ok"] = int(vtune_ok and charge_ok and phase_ok)
    figures["cpu_min"] = ((end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)) / 60.0
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, RawError, ValueError) as error:
        print("ten_cycles bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
