#!/usr/bin/env python3
"""Ten reference cycles on transistors, started a small phase offset either side of the loop's balance point."""

import argparse
import ctypes
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH.parent))
sys.path.insert(0, str(BENCH))

import loop
from loop import bias_at
from rastank import measure, spectrum, steps
from rastank.deck import BenchError, corner_from_env
from rastank.raw import RawError, read_raw
from rastank.spice import SpiceError, _failure, run_ngspice

CYCLES = 10
OFFSETS = (5e-12, -5e-12)    # from the balance point, the lock phase of the preset run
STAGE = "transistor"

# TIMING
# ss_en rises 5.5 ns after the fourth reference edge, in a low phase of refclk, as in the spur
# bench. refbuf starts at its running bias (see buffer_bias). The guess run keeps the pump off
# and ends just after the first closed sample. The preset run raises ss_en at CLOSE_AT with the
# pump output held, because the detector's tail slows the tank, most of it at once. At ss the
# tank still slows by about 0.05 MHz a cycle after that. The preset run reads the frequency
# over its first six closed cycles, and the lock phase from the pump's charge from the third
# cycle on, after its first pulses. Every run stops EDGE_MARGIN after the source crosses for
# its last reference edge.
PERIOD = 1 / loop.F_REF
CLOSE_AT = 31.5e-9
GUESS_CYCLES = 2            # pump-off read window, the last whole pair before CLOSE_AT
PRESET_CYCLES = 6           # whole pairs from the first closed edge
LOCK_FROM = 2               # first closed cycle whose pump charge counts
LOCK_CYCLES = 4             # cycles whose charge gives the lock phase
EDGE_MARGIN = 1.5e-9        # beyond refbuf's delay and the tank crossing nearest the edge
BIAS_STOP = 25 * PERIOD     # refbuf alone, whole periods
SECANT_MIN = 0.02           # smallest vtune move that gives a usable Kvco
AIM_LIMIT = 10e6            # guess error beyond which a second pump-off run aims the preset run
AIM_SPAN = 5e-12            # phase slide across the fit beyond which the preset run is aimed again
MIN_MOVE_SHARE = 0.3        # of the start difference, that the two runs' phase moves must differ by
IC_TOLERANCE = 1e-4         # first sample against the .ic, V
PUMP_CURRENT = loop.PUMP_HELD_CURRENT
RUN_CPU = {}                # CPU minutes of each run by name

# HELD-PUMP PRESET AT EACH CORNER
# Lock vtune and the reference delay that puts the first closed sample on the balance point,
# with the charge slope, from the last runs of this bench (schematic, with the detector's new
# sampling clock and pump, the new reference buffer and the second CML pair in the output
# buffers). At ss and ff those runs slid and were aimed again, and the lines hold the second
# preset run's start. Kvco is the loop bench's. The preset run starts there without a pump-off
# guess and holds its phase within about 1.5 ps. A start gone stale slides the preset's phase,
# and the run is then aimed again once. Other corners start from a guess run.
PRESET_CORNERS = {
    "tt": {"vtune": 0.951806, "delay": 1.94548144e-9, "kvco": 359e6, "slope": -0.890115e-3},
    "ss": {"vtune": 1.12151, "delay": 2.03113e-9, "kvco": 298e6, "slope": -1.08048e-3},
    "ff": {"vtune": 0.823635, "delay": 2.09331e-9, "kvco": 406e6, "slope": -1.24143e-3},
}


def reference_source(delay):
    """0.9 V +- 0.4 V sine, running from t = 0 so that refbuf can start at its running bias."""
    return "vref ref_src 0 sin(0.9 0.4 %.9g %.9g)" % (loop.F_REF, source_delay(delay))


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError("the loop deck does not hold exactly one %r" % old.strip())
    return text.replace(old, new)


def first_closed_edge(delay):
    """The source's rising crossing for the first reference edge after CLOSE_AT."""
    return delay + math.ceil((CLOSE_AT - delay) / PERIOD) * PERIOD


def stop_after(t):
    """A stop time at or after t on a 0.1 ns grid, which the deck's %g keeps exactly."""
    return math.ceil(round(t * 1e10, 6)) / 1e10


def write_deck(corner, vtune, delay, stop, closed, name, bias, held=False):
    """The loop bench's deck without the helper path, with its own reference, close time and start check.

    The helper path idles in lock with help_en low and loads neither the tank nor the sampler.
    With `held` ss_en rises and the detector's pump output drives a source at `vtune`.
    """
    deck = loop.write_deck(corner, STAGE, vtune, delay, stop, closed or held, name, helper=False,
                           pump_held=held)
    text = deck.read_text()

    old_source = "vref ref_src 0 sin(0.9 0.4 %g %g)" % (loop.F_REF, delay)
    text = replace_once(text, old_source, reference_source(delay))
    old_enable = "pwl(0 0 %g 0 %g " % (loop.CLOSE_AT, loop.CLOSE_AT + 100e-12)
    text = replace_once(text, old_enable, "pwl(0 0 %g 0 %g " % (CLOSE_AT, CLOSE_AT + 100e-12))
    text = replace_once(text, "\n.ic v(xchip.vtune)", "\n.ic v(xchip.xref.a)=%.6g v(xchip.vtune)" % bias)
    saves = "v(xchip.xlpf.nz) %s" % (PUMP_CURRENT if held else "")
    text = replace_once(text, "\nsave v(xchip.refclk)", "\nsave %s v(xchip.refclk)" % saves.strip())

    # KLU cuts the cost of a step by about 16% here with the same waveforms. It has stopped other
    # decks early, which the stop-time check after every run catches.
    text = replace_once(text, "\n.options method=trap\n", "\n.options method=trap klu\n")

    # When the operating point fails, ngspice falls back to a transient op that drops every
    # .ic. The run is paused after two steps, and ends there if vtune missed its preset.
    old_run = "tran 1p %g 0 %g\n" % (stop, loop.MAX_STEP)
    text = replace_once(text, old_run, """stop when time > %(check)g
%(run)slet ic_miss = abs(v(xchip.vtune)[0] - %(vtune).6g)
if ic_miss > %(tolerance)g
  echo "initial condition missed"
else
  delete all
  resume
end
""" % {"check": 2 * loop.MAX_STEP, "run": old_run, "vtune": vtune, "tolerance": IC_TOLERANCE})
    deck.write_text(text)
    return deck


def simulate(corner, vtune, delay, stop, closed, name, bias, held=False):
    """One run, retried from a vtune 0.3 mV higher while the operating point drops the .ic."""
    before = loop.child_cpu()
    try:
        for _ in range(3):
            deck = write_deck(corner, vtune, delay, stop, closed, name, bias, held)
            log = run_ngspice(deck, corner.run_dir, timeout_s=3600)
            (corner.run_dir / ("%s.log" % name)).write_text(log)
            if "initial condition missed" not in log:
                break
            print("%s: operating point dropped the .ic at vtune %.6g V" % (name, vtune), file=sys.stderr)
            vtune += 3e-4
        else:
            raise BenchError("%s: the operating point dropped the .ic three times" % name)
    finally:
        RUN_CPU[name] = (loop.child_cpu() - before) / 60.0
    plot = read_raw(corner.run_dir / ("%s.raw" % name))[0]
    if plot["time"][-1] < stop * (1 - 1e-6):
        raise BenchError("%s stopped at %.3g s of %.3g s" % (name, plot["time"][-1], stop))
    if abs(plot["v(xchip.vtune)"][0] - vtune) > IC_TOLERANCE:
        raise BenchError("%s started at vtune %.6g V against %.6g V" % (name, plot["v(xchip.vtune)"][0], vtune))
    return plot, vtune


# SHARED START OF THE CLOSED RUNS
# The two closed runs are the same up to their first closed edge except for the reference
# delay, so they run as one up to the minimum of the source before that edge, in ngspice as a
# library, and fork there. Each fork moves the source by its own offset, which moves the edge
# and leaves the tank as it was. At the minimum the source barely moves, so refbuf sees no step.
# ngspice runs in this thread only, so a fork taken while it is paused holds a whole copy of it.
# The start pauses after two steps as the batch runs do, which checks the .ic and keeps their
# time steps.
class SharedStartRefused(Exception):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class SharedSpice:
    """ngspice loaded into this process, its printed lines kept in `lines`."""

    def __init__(self):
        os.environ["OMP_NUM_THREADS"] = "1"
        self.library = ctypes.CDLL("libngspice.so.0")
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lines = []
        self.callbacks = (SEND_CHAR(self._print), SEND_STAT(lambda text, ident, user: 0),
                          EXIT(self._exit))
        if self.library.ngSpice_Init(*self.callbacks, None, None, None, None) != 0:
            raise SpiceError("ngspice did not start as a library")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for stream in ("stdout ", "stderr "):
            if line.startswith(stream):
                line = line[len(stream):]
        self.lines.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.lines.append("ngspice exited with %d" % status)
        return 0

    def command(self, text):
        if self.library.ngSpice_Command(text.encode()) != 0:
            raise SpiceError("ngspice refused %r" % text)
        failure = _failure("\n".join(self.lines))
        if failure:
            raise SpiceError("%s: %s" % (text, failure))

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SpiceError("ngspice has no vector %s" % name)
        return np.ctypeslib.as_array(info.contents.real, (info.contents.length,)).copy()

    def log(self):
        return "".join(line + "\n" for line in self.lines)


def start_up_lines():
    """Commands of the start-up file that ngspice -b reads, which the library does not read itself.

    Without them the library ran in no compatibility mode and without the PDK's scale, and the
    closed runs at tt started 12 ps below their placed phase.
    """
    folders = [os.environ.get("SPICE_USERINIT_DIR"), os.getcwd(), os.environ.get("HOME")]
    for folder in folders:
        if folder and (Path(folder) / ".spiceinit").is_file():
            text = (Path(folder) / ".spiceinit").read_text()
            return [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    return []


def source_delay(delay):
    """The sine's own delay, negative, for a reference delayed by `delay` that runs from t = 0."""
    return delay - math.ceil(delay / PERIOD) * PERIOD


def forked_runs(corner, vtune, delay, offsets, names, stop, bias):
    """Closed runs that share their start and differ by `offsets` in the reference delay."""
    deck = write_deck(corner, vtune, delay, stop, True, "closed_start", bias)
    text = deck.read_text()
    netlist = text[:text.index("\n.control\n")] + "\n.end\n"
    saves = [line for line in text.splitlines() if line.startswith("save ")]
    if len(saves) != 1:
        raise BenchError("the closed deck does not hold exactly one save line")
    (corner.run_dir / "closed_start_netlist.sp").write_text(netlist)
    split = first_closed_edge(delay) - PERIOD / 4

    here = os.getcwd()
    os.chdir(corner.run_dir)
    try:
        spice = SharedSpice()
        before = self_cpu()
        try:
            for line in start_up_lines():
                spice.command(line)
            spice.command("source closed_start_netlist.sp")
            spice.command("set num_threads=1")
            spice.command(saves[0])
            spice.command("stop when time > %g" % (2 * loop.MAX_STEP))
            spice.command("tran 1p %g 0 %g" % (stop, loop.MAX_STEP))
            start = spice.vector("v(xchip.vtune)")[0]
            if abs(start - vtune) > IC_TOLERANCE:
                raise SharedStartRefused("the shared start began at vtune %.6g V against %.6g V" % (start, vtune))
            spice.command("delete all")
            spice.command("stop when time > %.9g" % split)
            spice.command("resume")
            if spice.vector("time")[-1] < split:
                raise BenchError("the shared start stopped at %.4g s before %.4g s" % (spice.vector("time")[-1], split))
            spice.command("delete all")
        finally:
            RUN_CPU["closed_start"] = (self_cpu() - before) / 60.0
            (corner.run_dir / "closed_start.log").write_text(spice.log())

        for offset, name in zip(offsets, names):
            before = loop.child_cpu()
            pid = os.fork()
            if pid == 0:
                status = 1
                try:
                    spice.lines.clear()
                    spice.command("alter @vref[sin] = [ 0.9 0.4 %.9g %.9g ]"
                                  % (loop.F_REF, source_delay(delay) + offset))
                    spice.command("resume")
                    spice.command("write %s.raw" % name)
                    status = 0
                except Exception as error:
                    spice.lines.append("fork failed: %s" % error)
                finally:
                    Path("%s.log" % name).write_text(spice.log())
                    os._exit(status)
            _, status = os.waitpid(pid, 0)
            RUN_CPU[name] = (loop.child_cpu() - before) / 60.0
            if status != 0:
                raise SpiceError("%s failed after the shared start, see %s.log" % (name, name))
    finally:
        os.chdir(here)

    plots = []
    for name in names:
        plot = read_raw(corner.run_dir / ("%s.raw" % name))[0]
        if plot["time"][-1] < stop * (1 - 1e-6):
            raise BenchError("%s stopped at %.3g s of %.3g s" % (name, plot["time"][-1], stop))
        if abs(plot["v(xchip.vtune)"][0] - vtune) > IC_TOLERANCE:
            raise BenchError("%s started at vtune %.6g V against %.6g V" % (name, plot["v(xchip.vtune)"][0], vtune))
        plots.append(plot)
    return plots


def self_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def buffer_bias(corner):
    """refbuf's input node over one period of its running state, from a run of refbuf alone.

    The coupling node settles with about 17 ns, so a run from the operating point moves the
    reference edges by 190 ps at first. Every later run starts that node where it runs instead.
    """
    deck = corner.run_dir / "refbuf_bias.sp"
    deck.write_text("""Reference buffer running bias, corner %(corner)s
.include %(header)s
.include %(netlist)s
vdd vdd 0 %(vdd)g
%(source)s
rref ref_src refin 50
cpad refin 0 2p
xref refin refclk refclkb vdd 0 refbuf
* sspd, the logic clock divider and the wiring of the analog top
cw_refclk refclk 0 80f
cw_refclkb refclkb 0 40f
.options method=trap
.control
set num_threads=1
save v(xref.a)
tran 1p %(stop)g 0 %(step)g
write refbuf_bias.raw
.endc
.end
""" % {"corner": corner.name, "header": corner.header, "netlist": corner.netlist, "vdd": corner.vdd,
       "source": reference_source(0.0), "stop": BIAS_STOP, "step": loop.MAX_STEP})
    before = loop.child_cpu()
    log = run_ngspice(deck, corner.run_dir, timeout_s=600)
    RUN_CPU["refbuf_bias"] = (loop.child_cpu() - before) / 60.0
    (corner.run_dir / "refbuf_bias.log").write_text(log)
    plot = read_raw(corner.run_dir / "refbuf_bias.raw")[0]
    if plot["time"][-1] < BIAS_STOP * (1 - 1e-6):
        raise BenchError("refbuf_bias stopped at %.3g s" % plot["time"][-1])
    return plot["time"], plot["v(xref.a)"]


def edges(plot, vdd):
    """Reference edges after CLOSE_AT, and the falling and rising zero crossings of vcop - vcon."""
    t = plot["time"]
    reference = measure.crossings(t, plot["v(xchip.refclk)"], vdd / 2, "rise")
    tank = plot["v(xchip.vcop)"] - plot["v(xchip.vcon)"]
    return (reference[reference > CLOSE_AT], measure.crossings(t, tank, 0.0, "fall"),
            measure.crossings(t, tank, 0.0, "rise"))


def place_reference(delay, first_error, frequency, frequency_next, target):
    """Reference delay that puts the next run's first closed sample `target` after a falling crossing."""
    return loop.nearest_reference(delay, first_error, frequency, frequency_next, target, CLOSE_AT)


def open_frequency(t, tank, every_edge):
    """Tank frequency over the last GUESS_CYCLES whole reference cycles before CLOSE_AT."""
    early = every_edge[every_edge < CLOSE_AT - PERIOD / 2][-(GUESS_CYCLES + 1):]
    return measure.frequency(t, tank, 0.0, *loop.read_window(early, 0.0, GUESS_CYCLES))


def guess_run(corner, vtune, delay, name, bias):
    """Pump-off frequency before CLOSE_AT, and the error of the first edge after it."""
    stop = stop_after(first_closed_edge(delay) + EDGE_MARGIN)
    plot, vtune = simulate(corner, vtune, delay, stop, False, name, bias)
    reference, falling, _ = edges(plot, corner.vdd)
    if reference.size == 0:
        raise BenchError("no reference edge after closing in %s" % name)
    t = plot["time"]
    tank = plot["v(xchip.vcop)"] - plot["v(xchip.vcon)"]
    every_edge = measure.crossings(t, plot["v(xchip.refclk)"], corner.vdd / 2, "rise")
    frequency = open_frequency(t, tank, every_edge)
    first_error = measure.phase_error(reference[:1], falling, 1.0 / frequency)[0]
    return frequency, first_error, vtune


def preset_run(corner, vtune, delay, name, bias):
    """Held-pump run over the closed cycles: frequency, lock phase and the first edge's error."""
    stop = stop_after(first_closed_edge(delay) + (PRESET_CYCLES + 0.5) * PERIOD + EDGE_MARGIN)
    plot, vtune = simulate(corner, vtune, delay, stop, True, name, bias, held=True)
    reference, falling, _ = edges(plot, corner.vdd)
    t = plot["time"]
    tank = plot["v(xchip.vcop)"] - plot["v(xchip.vcon)"]
    start, end = loop.read_window(reference, CLOSE_AT, PRESET_CYCLES)
    if end > t[-1]:
        raise BenchError("%s ends before its read window" % name)
    frequency = measure.frequency(t, tank, 0.0, start, end)
    every_edge = measure.crossings(t, plot["v(xchip.refclk)"], corner.vdd / 2, "rise")

    lock_edges = reference[LOCK_FROM:LOCK_FROM + LOCK_CYCLES]
    phases = measure.phase_error(lock_edges, falling, 1.0 / loop.F_TARGET)
    charges = spectrum.edge_charges(t, plot[PUMP_CURRENT], lock_edges)
    try:
        lock_phase, slope, phases = loop.held_lock_phase(t, plot[PUMP_CURRENT], lock_edges, falling, name)
    except (BenchError, ValueError) as error:
        print("%s: no lock phase, %s" % (name, error), file=sys.stderr)
        lock_phase, slope = float("nan"), float("nan")
    return {
        "vtune": vtune,
        "frequency": frequency,
        "frequency_open": open_frequency(t, tank, every_edge),
        "first_error": measure.phase_error(reference[:1], falling, 1.0 / frequency)[0],
        "lock_phase": lock_phase,
        "slope": slope,
        "phase_span": float(np.ptp(phases)),
        "phases": phases,
        "charges": charges,
    }


def lock_phase_at(phases, charges, slope):
    """Phase of zero charge a cycle from cycles that barely slid, through a slope read elsewhere.

    A preset run that is well aimed holds its phase within a ps or so, too little for a line of
    its own, but its mean charge still says how far it sits from zero charge.
    """
    phases, charges = spectrum.phase_charge_pairs(phases, charges, 2, "two cycles")
    if not (math.isfinite(slope) and slope < 0):
        raise ValueError("the slope must be finite and negative, not %r" % slope)
    return float(np.mean(phases) - np.mean(charges) / slope)


def segment_figures(t, vtune, zero, reference, falling, rising):
    """Counts, phase errors and filter moves over the reference edges given, CYCLES + 1 of them."""
    if reference.size != CYCLES + 1:
        raise ValueError("a segment needs %d reference edges, not %d" % (CYCLES + 1, reference.size))
    errors = measure.phase_error(reference, falling, 1.0 / loop.F_TARGET)

    # vtune is averaged over a whole reference cycle so the pump pulse and the sampler kick drop out
    before = measure.time_average(t, vtune, reference[0] - PERIOD, reference[0])
    after = measure.time_average(t, vtune, reference[-2], reference[-1])
    return {
        "counts": measure.cycle_counts(reference, rising),
        "errors": errors,
        "vtune_start": before,
        "vtune_move": after - before,
        "zero_move": float(np.interp(reference[-1], t, zero) - np.interp(reference[0] - PERIOD / 2, t, zero)),
        "phase_move": errors[-1] - errors[0],
    }


def cycle_figures(plot, vdd):
    reference, falling, rising = edges(plot, vdd)
    if reference.size < CYCLES + 1:
        raise BenchError("only %d reference edges after closing" % reference.size)
    return segment_figures(plot["time"], plot["v(xchip.vtune)"], plot["v(xchip.xlpf.nz)"],
                           reference[:CYCLES + 1], falling, rising)


def sign_figures(runs, balance):
    """Whether the closed runs correct their starts, each run a dict as from segment_figures.

    A late reference (a larger error) asks for a slower tank, so vtune, the charge on C1 and the
    error itself must come out lower in the run with the later start. The errors must also move
    towards the balance point from either side, apart by MIN_MOVE_SHARE of their start difference,
    so that a drift shared by both runs fails.
    """
    starts = [run["errors"][0] for run in runs]
    phase_moves = [run["phase_move"] for run in runs]
    vtune_ok = steps.corrects(starts, [run["vtune_move"] for run in runs], -1)
    charge_ok = steps.corrects(starts, [run["zero_move"] for run in runs], -1)
    phase_ok = steps.corrects_towards(starts, phase_moves, balance, MIN_MOVE_SHARE)
    order = np.argsort(starts)
    share = -(phase_moves[order[-1]] - phase_moves[order[0]]) / (starts[order[-1]] - starts[order[0]])
    return {
        "balance_phase_ps": balance * 1e12,
        "move_share": share,
        "vtune_sign_ok": int(vtune_ok),
        "charge_sign_ok": int(charge_ok),
        "phase_sign_ok": int(phase_ok),
        "sign_ok": int(vtune_ok and charge_ok and phase_ok),
    }


def guessed_preset(corner, bias_t, bias_a, lock_phase, figures):
    """vtune, delay and Kvco of a preset run aimed by pump-off runs, and that run.

    The guess run starts from the loop bench's lock vtune for the corner and aims the preset
    run at the target frequency with ss_en high, and at the loop bench's lock phase. A guess
    far from the target is followed by a second pump-off run, because Kvco would then leave
    the preset run several MHz off, and its phase would slide through the detector's range.
    """
    delay = loop.REF_DELAY
    kvco = loop.KVCO_CORNERS.get(corner.name, loop.KVCO)
    step = loop.CLOSE_STEP_CORNERS.get(corner.name, loop.CLOSE_STEP)
    frequency, first_error, vtune_guess = guess_run(
        corner, loop.VTUNE_CORNERS.get(corner.name, loop.VTUNE), delay, "preset_guess",
        bias_at(bias_t, bias_a, delay))
    vtune = loop.held_vtune(vtune_guess, frequency, step, kvco)
    delay = place_reference(delay, first_error, frequency, loop.F_TARGET - step, lock_phase)
    if abs(frequency + step - loop.F_TARGET) > AIM_LIMIT:
        frequency_aim, first_error, vtune_aim = guess_run(
            corner, vtune, delay, "preset_aim", bias_at(bias_t, bias_a, delay))
        kvco_aim = (frequency_aim - frequency) / (vtune_aim - vtune_guess)
        if not 0 < kvco_aim < 2e9:
            raise BenchError("the pump-off runs give a Kvco of %.3g Hz/V" % kvco_aim)
        figures.update({"f_aim_ghz": frequency_aim / 1e9, "vtune_aim_v": vtune_aim})
        vtune = loop.held_vtune(vtune_aim, frequency_aim, step, kvco_aim)
        delay = place_reference(delay, first_error, frequency_aim, loop.F_TARGET - step, lock_phase)
    preset = preset_run(corner, vtune, delay, "preset", bias_at(bias_t, bias_a, delay))

    # Kvco from the pump-off parts of the guess and preset runs, before the tail step
    if abs(preset["vtune"] - vtune_guess) > SECANT_MIN:
        kvco = (preset["frequency_open"] - frequency) / (preset["vtune"] - vtune_guess)
    if not 0 < kvco < 2e9:
        raise BenchError("the preset runs give a Kvco of %.3g Hz/V" % kvco)
    figures.update({"f_guess_ghz": frequency / 1e9, "vtune_guess_v": vtune_guess})
    return vtune, delay, kvco, preset


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    corner = corner_from_env()
    start = self_cpu() + loop.child_cpu()
    figures = {}

    # REFERENCE BUFFER BIAS
    bias_t, bias_a = buffer_bias(corner)

    # PRESET VTUNE, REFERENCE PHASE AND BALANCE POINT
    # The preset run finds this corner's own lock phase, the balance point about which the
    # closed runs start.
    lock_phase = loop.LOCK_PHASE_CORNERS.get(corner.name, loop.LOCK_PHASE)
    table = PRESET_CORNERS.get(corner.name)
    if table is not None:
        vtune, delay, kvco = table["vtune"], table["delay"], table["kvco"]
        preset = preset_run(corner, vtune, delay, "preset", bias_at(bias_t, bias_a, delay))
        figures["preset_from_table"] = 1
    else:
        vtune, delay, kvco, preset = guessed_preset(corner, bias_t, bias_a, lock_phase, figures)
        figures["preset_from_table"] = 0
    vtune_lock = preset["vtune"] - (preset["frequency"] - loop.F_TARGET) / kvco
    figures.update({
        "f_preset_ghz": preset["frequency"] / 1e9, "f_preset_open_ghz": preset["frequency_open"] / 1e9,
        "close_step_mhz": (preset["frequency"] - preset["frequency_open"]) / 1e6,
        "vtune_set_v": preset["vtune"], "kvco_mhz_per_v": kvco / 1e6,
        "first_lock_phase_span_ps": preset["phase_span"] * 1e12,
    })

    # A well-aimed preset run barely slides, too little for a line of its own, so its lock
    # phase goes through the tabled slope.
    slope = table["slope"] if table is not None else float("nan")
    if preset["phase_span"] <= AIM_SPAN and not np.isfinite(preset["lock_phase"]) and np.isfinite(slope):
        preset["lock_phase"] = lock_phase_at(preset["phases"], preset["charges"], slope)
        preset["slope"] = slope
        loop.check_held_lock(preset["lock_phase"], slope, preset["phases"], "preset")
        figures["slope_from_table"] = 1

    # A preset run that slid far reads a lock phase away from where the closed loop settles, so
    # it is run again at the lock vtune, placed on the lock phase it read. This happens once.
    preset_runs = 1
    if not preset["phase_span"] <= AIM_SPAN or not np.isfinite(preset["lock_phase"]):
        target = preset["lock_phase"] if np.isfinite(preset["lock_phase"]) else lock_phase
        delay = place_reference(delay, preset["first_error"], preset["frequency"], loop.F_TARGET, target)
        first_slope = preset["slope"]
        preset = preset_run(corner, vtune_lock, delay, "preset_again", bias_at(bias_t, bias_a, delay))
        vtune_lock = preset["vtune"] - (preset["frequency"] - loop.F_TARGET) / kvco
        preset_runs = 2
        figures["f_preset_again_ghz"] = preset["frequency"] / 1e9
        if not np.isfinite(preset["lock_phase"]) and np.isfinite(first_slope):
            preset["lock_phase"] = lock_phase_at(preset["phases"], preset["charges"], first_slope)
            preset["slope"] = first_slope
            loop.check_held_lock(preset["lock_phase"], first_slope, preset["phases"], "preset_again")
            figures["slope_from_first_preset"] = 1
    if not np.isfinite(preset["lock_phase"]):
        raise BenchError("no held-pump run gives a lock phase")
    balance = preset["lock_phase"]
    figures.update({
        "preset_runs": preset_runs,
        "lock_phase_ps": balance * 1e12, "lock_slope_fc_per_ps": preset["slope"] * 1e3,
        "lock_phase_span_ps": preset["phase_span"] * 1e12,
        "preset_vtune_v": preset["vtune"], "preset_delay_ps": delay * 1e12,
    })
    figures["vtune_preset_v"] = vtune_lock

    # TEN CLOSED CYCLES EITHER WAY
    names = ["closed_%s" % ("late" if offset > 0 else "early") for offset in OFFSETS]
    centre = place_reference(delay, preset["first_error"], preset["frequency"], loop.F_TARGET, balance)
    stop = stop_after(first_closed_edge(centre + max(OFFSETS)) + CYCLES * PERIOD + EDGE_MARGIN)
    try:
        plots = forked_runs(corner, vtune_lock, centre, OFFSETS, names, stop, bias_at(bias_t, bias_a, centre))
        figures["closed_start_shared"] = 1
    except (OSError, SharedStartRefused) as error:
        print("closed runs each from time zero: %s" % error, file=sys.stderr)
        plots = []
        for offset, name in zip(OFFSETS, names):
            plot, _ = simulate(corner, vtune_lock, centre + offset, stop, True, name,
                               bias_at(bias_t, bias_a, centre + offset))
            plots.append(plot)
        figures["closed_start_shared"] = 0

    runs = []
    for offset, plot in zip(OFFSETS, plots):
        run = cycle_figures(plot, corner.vdd)
        runs.append(run)
        label = "plus" if offset > 0 else "minus"
        figures["%s_start_phase_ps" % label] = run["errors"][0] * 1e12
        figures["%s_phase_move_ps" % label] = run["phase_move"] * 1e12
        figures["%s_vtune_move_mv" % label] = run["vtune_move"] * 1e3
        figures["%s_zero_move_uv" % label] = run["zero_move"] * 1e6
        figures["%s_count_min" % label] = int(np.min(run["counts"]))
        figures["%s_count_max" % label] = int(np.max(run["counts"]))

    counts = np.concatenate([run["counts"] for run in runs])
    figures.update(sign_figures(runs, balance))
    end = self_cpu() + loop.child_cpu()
    figures["count"] = steps.worst_count(counts, loop.RATIO)
    figures["count_min"] = int(np.min(counts))
    figures["count_max"] = int(np.max(counts))
    figures["cpu_min"] = (end - start) / 60.0
    for name, minutes in RUN_CPU.items():
        figures["cpu_%s_min" % name] = minutes
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, RawError, ValueError) as error:
        print("ten_cycles bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
