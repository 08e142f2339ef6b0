#!/usr/bin/env python3
"""Closed loop from preset codes and vtune with a phase error, at one corner."""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rastank import measure, spectrum
from rastank.deck import (BEHAVIOURAL, ROOT, BenchError, bits, code_sources,
                          corner_from_env, swap_cells)
from rastank.raw import RawError, read_raw
from rastank.spice import SpiceError, _failure, run_ngspice

# PRESETS
BAND = 3
TAIL = 5
TRIM = 8
AMP_SEL = 7
VTUNE = 0.83               # first guess, refined by the open-loop runs
KVCO = 365e6               # band 3 at tt, from the oscillator bench
SECANT_MIN = 0.02          # smallest vtune move between the open-loop runs that gives a usable Kvco
AIM_LIMIT = 5e6            # guess error beyond which a second pump-off run aims the held-pump run
CLOSE_STEP = -7.5e6        # tank frequency step when ss_en rises

# Lock vtune, Kvco of band 3, frequency step at ss_en and lock phase at each corner. The sampler's
# coupling loads the tank once ss_en rises, so the guess run aims the held-pump run at the
# target less the step, and the held run then holds its phase near the lock phase and reads it.
# A value gone stale costs one more pump-off run (AIM_LIMIT). Other corners start from VTUNE,
# KVCO, CLOSE_STEP and LOCK_PHASE.
# The values are from runs of this bench with --from-presets on the schematic of the detector
# with the stronger refclkb driver and the unit-device pump. Those held runs were still aimed
# with the step of the detector before (7.5 to 8.4 MHz, 10.9 to 11.2 MHz now) and slid about
# 6 ps a cycle, so none gave a lock phase. The lock vtune is where their 0.40 us closed runs
# settled, and the lock phase where the closed runs from START_CORNERS settled. The preset runs moved
# vtune by less than SECANT_MIN, so Kvco is kept from the runs before.
VTUNE_CORNERS = {"tt": 0.952, "ss": 1.126, "ff": 0.826}
KVCO_CORNERS = {"tt": 359e6, "ss": 298e6, "ff": 406e6}
CLOSE_STEP_CORNERS = {"tt": -11.2e6, "ss": -11.2e6, "ff": -10.9e6}
LOCK_PHASE_CORNERS = {"tt": 0.1e-12, "ss": 1.4e-12, "ff": 1.6e-12}

# Closed-run start of the transistor loop at each corner: vtune, reference delay, and the open
# tank frequency and first closed sample's phase error that the closed run reads at PLACE_STOP,
# from runs of this bench with --from-presets. The closed run starts here, pauses at PLACE_STOP
# and goes on where it reads both within FRESH_FREQUENCY and FRESH_PHASE of the table. A start
# off by up to PLACE_LIMIT is moved and run again, and one farther off (a changed circuit) falls
# back to the preset runs. The operating point of the whole IP at ff fails at scattered vtune
# starts with either solver, so a line also names the start offset that converged and whether
# KLU is tried. The ff preset start converged with KLU only at +1.5 mV of OP_OFFSETS.
# After a change of the IP, run the bench with `--from-presets` (LOOP_FROM_PRESETS=1 in the
# environment of `signoff sim`), which starts from the preset runs and prints each corner's new
# line. With the present detector those lines put the first closed sample 21 to 25 ps from lock,
# and vtune settled 1.2 to 2.2 mV above its start, so every line was moved by hand: vtune onto
# the lock vtune, and the reference by the tank's advance at Kvco and onto about 10 ps from
# the lock phase. A start 1.2 mV below lock (ff) drifted 1.6 ps across the hold, and one 4.5 ps
# from lock (tt) corrected less than half the step, so neither locked and both were moved again.
# The ff line starts at its lock vtune without offset, where the operating point converged with
# KLU. The second CML pair in the output buffers then lowered the tank load, and the tables
# missed by 0.63 to 0.92 MHz and 18 to 23 ps. Each line now holds the start that the bench
# placed from its old line and what that closed run read at PLACE_STOP, printed to six digits.
START_CORNERS = {
    "tt": {"vtune": 0.94964, "delay": 2.01544e-09, "frequency_open": 4.01181e+09, "first_error": 1.1284e-11,
           "offset": 0, "klu": True, "loop_time": 0.32e-6},
    "ss": {"vtune": 1.12296, "delay": 1.84428e-09, "frequency_open": 4.01147e+09, "first_error": 1.25425e-11,
           "offset": 0, "klu": True, "loop_time": 0.32e-6},
    "ff": {"vtune": 0.824815, "delay": 1.91266e-09, "frequency_open": 4.01153e+09, "first_error": 1.10713e-11,
           "offset": 0, "klu": True, "loop_time": 0.30e-6},
}
FRESH_FREQUENCY = 0.1e6
FRESH_PHASE = 1e-12
PLACE_LIMIT = 1e6
KICK = 1e-3                # tank start, each side
LOCK_PHASE = -5.5e-12      # where the loop settles at tt, from the tank's falling zero crossing
PHASE_STEP = 10e-12        # first closed sample after the lock phase
F_REF = 125e6
RATIO = 32
F_TARGET = F_REF * RATIO

# TIMING
# The oscillator and the reference start at zero, and every run is the same until ss_en rises
# in a low phase of refclk. The guess run only aims the preset run, so it ends one reference
# cycle after CLOSE_AT with the pump off, while the oscillator is still within about 0.15 MHz of
# its settled frequency. The preset run raises ss_en at CLOSE_AT with the pump output held,
# because the detector's sampler, which ss_en switches on, slows the tank by about 8 MHz.
# The step settles within two reference cycles, so the preset is read from the fourth. The closed run lasts
# LOOP_TIME, so that the loop holds at least 30 cycles against the 25 of the test. The closed
# runs from START_CORNERS held 33 to 38 cycles in 0.30 us (ff) and 0.32 us (tt, ss), so each
# table line carries that shorter time.
REF_DELAY = 2e-9
CLOSE_AT = 95.5e-9
GUESS_FROM = 65e-9
GUESS_CYCLES = 4
GUESS_STOP = 105e-9
PRESET_FROM = CLOSE_AT + 24e-9
PRESET_CYCLES = 6
PRESET_STOP = PRESET_FROM + (PRESET_CYCLES + 1.5) / F_REF
LOOP_TIME = 0.40e-6
PLACE_STOP = CLOSE_AT + 6e-9   # just after the first closed sample
IC_TOLERANCE = 1e-3        # vtune at time zero against its .ic
OP_OFFSETS = (0.0, 0.5e-3, -0.5e-3, 1.0e-3, -1.0e-3, 1.5e-3, -3.8e-3)   # vtune starts tried while the operating point fails
MAX_STEP = 5e-12           # fifty steps an oscillator cycle, the same in every run

# LOCK TEST
WINDOW = 2e-12             # about the final phase
HOLD_CYCLES = 25
MAX_DRIFT = 1e-12          # across the hold
MIN_CORRECTION = 0.5       # share of the starting step

STAGES = {
    "behavioural": {"vco": "vco_beh", "sspd": "sspd_beh", "tspc2": "tspc2_beh", "div16": "div16_beh"},
    "detector": {"vco": "vco_beh", "tspc2": "tspc2_beh", "div16": "div16_beh"},
    "oscillator": {"tspc2": "tspc2_beh", "div16": "div16_beh"},
    "transistor": {},
}

# OPEN-LOOP RUNS
# The helper path (divider chain, PFD and helper pump) idles while the preset is read and is not
# a load of the tank, so the open-loop runs cut it out at its bias input, its clock and its outputs.
# This halves their cost a step. What stays is the pump's bias diode with its capacitor, and the
# clock gates of the first divider stage (6 um at l=0.15) on clk2g.
HELPER_PATH = ("xdiv16", "xfdiv", "xpfd", "xhelp", "cw_pdiv", "cw_up", "cw_dn")
HELPER_STANDINS = """xhelpbias ihelp ihelp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xhelpcap ihelp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
cdivclk clk2g vss 10f
rfired fired vss 1meg
rslip slip vss 1meg
rfdiv fdiv vss 1meg"""

PUMP = "xsspd"
PUMP_OUTPUT = 11           # vtune, after the instance name and ten other ports
PUMP_HELD_CURRENT = "i(v.xchip.vpump_held)"
LOCK_REACH = 15e-12        # farthest a held run's lock phase may lie beyond its sampled phases
AIM_SPAN = 10e-12          # largest phase slide across a held run's fit that still aims a closed run

TOP_PORTS = ("refin clkp clkn fdiv lclk fired slip amp_hi en ss_en help_en preset "
             "b0 b1 b2 a0 a1 a2 t0 t1 t2 t3 s0 s1 s2 s3 vdd vss")


def bias_at(t, a, delay):
    """The node's value at t = 0 of a run whose reference is delayed by `delay`.

    The record's reference has no delay, and the record ends on a whole period, so a delay
    moves the sample back into its last period by that much.
    """
    t = np.asarray(t, dtype=float)
    a = np.asarray(a, dtype=float)
    if t.size < 2 or t.shape != a.shape or not np.all(np.diff(t) > 0):
        raise ValueError("the bias record is garbled")
    if t[-1] < 2 / F_REF:
        raise ValueError("the bias record is shorter than two periods")
    return float(np.interp(t[-1] - delay % (1 / F_REF), t, a))


def without_helper_path(top):
    lines, found = [], set()
    for line in top.splitlines():
        fields = line.split()
        if fields and fields[0] in HELPER_PATH:
            found.add(fields[0])
            continue
        if fields and fields[0].lower() == ".ends":
            lines.extend(HELPER_STANDINS.splitlines())
        lines.append(line)
    missing = set(HELPER_PATH) - found
    if missing:
        raise BenchError("the IP netlist has no %s" % ", ".join(sorted(missing)))
    return "\n".join(lines) + "\n"


def with_pump_held(top, vtune):
    """The detector's pump output on a source at `vtune` instead of the filter.

    Holding vtune itself is no stand-in: an ideal source on vtune shorts the varactor wells, which
    moves the tank by about 2 MHz. The samplers, pulser and pump run as in the closed loop.
    """
    lines, found = [], 0
    for line in top.splitlines():
        fields = line.split()
        if fields and fields[0] == PUMP:
            if len(fields) <= PUMP_OUTPUT or fields[PUMP_OUTPUT] != "vtune":
                raise BenchError("%s has no vtune port at position %d" % (PUMP, PUMP_OUTPUT))
            fields[PUMP_OUTPUT] = "vtune_held"
            line = " ".join(fields)
            found += 1
        if fields and fields[0].lower() == ".ends":
            lines.append("vpump_held vtune_held vss %.9g" % vtune)
        lines.append(line)
    if found != 1:
        raise BenchError("the IP netlist has %d instances %s" % (found, PUMP))
    return "\n".join(lines) + "\n"


def write_deck(corner, stage, vtune, ref_delay, stop, closed, name, helper=True, pump_held=False,
               saves=(), klu=False, offset=0.0, pause=None):
    swaps = STAGES[stage]
    top = swap_cells((ROOT / "spice" / "rastank.spice").read_text(), swaps)
    if not helper:
        top = without_helper_path(top)
    if pump_held:
        top = with_pump_held(top, vtune)
    (corner.run_dir / ("%s_top.spice" % name)).write_text(top)
    includes = [".include %s" % corner.header, ".include %s" % corner.netlist,
                ".include %s_top.spice" % name]
    includes += [".include %s" % (BEHAVIOURAL / ("%s.spice" % cell)) for cell in sorted(set(swaps.values()))]

    # A paused run writes its record so far and waits at the prompt for run_paused. The pause
    # puts one breakpoint at its time, where the step restarts small as at a PWL corner, and
    # ngspice reports the interrupt as "too many iterations without convergence", which is no failure.
    tran = "tran 1p %g 0 %g" % (stop, MAX_STEP)
    if pause is None:
        run = "%s\nwrite %s.raw" % (tran, name)
    else:
        run = "set noaskquit\nstop when time > %.9g\n%s\nwrite %s_pause.raw\nshell touch %s_pause.done" % (
            pause, tran, name, name)

    codes = {"en": 1, "help_en": 0, "preset": 0}
    codes.update(bits("b", BAND, 3))
    codes.update(bits("a", TAIL, 3))
    codes.update(bits("t", TRIM, 4))
    codes.update(bits("s", AMP_SEL, 4))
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
v_ss_en ss_en_src 0 pwl(0 0 %(close)g 0 %(close_end)g %(ss_en)g)
r_ss_en ss_en_src ss_en 1000

* IP
xchip %(ports)s rastank

* ADC SAMPLER LOAD
xadcp 0 clkp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
xadcn 0 clkn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
cw_clkp clkp 0 40f
cw_clkn clkn 0 40f

* PRESETS
* The kick is the smallest that starts the tank. A larger one drives the coil far beyond
* its running current, and the tank then takes tens of ns to recover.
.ic v(xchip.vtune)=%(start)g v(xchip.xlpf.nz)=%(vtune)g v(xchip.vcop)=%(vp)g v(xchip.vcon)=%(vn)g

.options method=trap%(klu)s
.control
set num_threads=1
save %(saves)sv(xchip.refclk) v(xchip.vcop) v(xchip.vcon) v(xchip.vtune) i(vdd) v(fdiv) v(clkp) v(clkn)
%(run)s
.endc
.end
""" % {
        "stage": stage, "corner": corner.name, "includes": "\n".join(includes),
        "vdd": corner.vdd, "fref": F_REF, "delay": ref_delay,
        "controls": code_sources(codes, corner.vdd), "ports": TOP_PORTS.replace("vss", "0"),
        "vtune": vtune, "start": vtune + offset, "vp": corner.vdd + KICK, "vn": corner.vdd - KICK,
        "close": CLOSE_AT, "close_end": CLOSE_AT + 100e-12, "ss_en": corner.vdd if closed else 0.0,
        "klu": " klu" if klu else "", "saves": "".join("%s " % vector for vector in saves),
        "run": run,
    }
    path = corner.run_dir / ("%s.sp" % name)
    path.write_text(deck)
    return path


RUN_CPU = {}                # CPU minutes of each run by name, retries included
RUN_OFFSET = {}             # vtune start offset on which each run's operating point converged


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class StartRefused(Exception):
    """A paused run whose check refused to let it go on."""


def run_paused(deck, cwd, name, check, timeout_s):
    """ngspice on a deck written with a pause, and its log, or None where `check` refuses the
    record written at the pause.

    ngspice runs in pipe mode, which leaves it at its prompt after the deck's control block, and
    then goes on or quits on the commands sent here.
    """
    deck, cwd = Path(deck).resolve(), Path(cwd)
    marker = cwd / ("%s_pause.done" % name)
    marker.unlink(missing_ok=True)
    (cwd / ("%s.raw" % name)).unlink(missing_ok=True)
    output, errors = cwd / ("%s.out" % name), cwd / ("%s.err" % name)
    deadline = time.monotonic() + timeout_s
    with open(output, "w") as out, open(errors, "w") as err:
        try:
            process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=cwd, env=dict(os.environ, OMP_NUM_THREADS="1"),
                                       stdin=subprocess.PIPE, stdout=out, stderr=err, text=True)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
        going_on, problem = False, None
        try:
            while not marker.exists() and process.poll() is None and time.monotonic() < deadline:
                time.sleep(0.5)
            if marker.exists():
                try:
                    going_on = bool(check(read_raw(cwd / ("%s_pause.raw" % name))[0]))
                except (RawError, BenchError, ValueError, KeyError, OSError) as error:
                    problem = error
            commands = "delete all\nresume\nwrite %s.raw\nquit\n" % name if going_on else "quit\n"
            if process.poll() is None:
                try:
                    process.stdin.write(commands)
                    process.stdin.close()
                except BrokenPipeError:
                    pass
            process.wait(timeout=max(deadline - time.monotonic(), 1.0))
        except subprocess.TimeoutExpired:
            pass
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
                raise SpiceError("%s: no result after %d s" % (deck.name, timeout_s))

    log = output.read_text(errors="replace")
    failure = _failure(log + "\n" + errors.read_text(errors="replace"))
    if failure:
        raise SpiceError("%s: %s" % (deck.name, failure))
    if process.returncode != 0:
        raise SpiceError("%s: ngspice exited with %d (no error line)" % (deck.name, process.returncode))
    if not marker.exists():
        raise SpiceError("%s: ngspice quit before its pause" % deck.name)
    if problem is not None:
        raise BenchError("%s: the record at the pause is unreadable, %s" % (name, problem))
    return log if going_on else None


def simulate(corner, stage, vtune, ref_delay, stop, closed, name, helper=True, pump_held=False,
             saves=(), klu=False, pause=None, check=None, offsets=OP_OFFSETS):
    """One run and the vtune it started from.

    The operating point of the whole IP fails at scattered vtunes (at ff it failed from 0.8195
    to 0.8203 V and at 0.818 V, and converged at 0.819 and 0.821 V), so a run whose operating
    point fails is repeated with vtune alone started at the next of OP_OFFSETS. C1 keeps its
    level, and the offset shares out onto it within a few ns, so the tank's frequency and
    the reference placement hold.

    With `pause` the run stops there, `check` reads its record so far, and StartRefused is
    raised where the check refuses it. The start offset that converged is kept in RUN_OFFSET.
    """
    before = child_cpu()
    try:
        for attempt, offset in enumerate(offsets):
            try:
                if pause is None:
                    deck = write_deck(corner, stage, vtune, ref_delay, stop, closed, name, helper, pump_held, saves,
                                      klu, offset)
                    log = run_ngspice(deck, corner.run_dir, timeout_s=4 * 3600)
                else:
                    deck = write_deck(corner, stage, vtune, ref_delay, stop, closed, name, helper, pump_held, saves,
                                      klu, offset, pause=pause)
                    log = run_paused(deck, corner.run_dir, name, check, timeout_s=4 * 3600)
                    if log is None:
                        raise StartRefused(name)
                break
            except SpiceError as error:
                if "op failed" not in str(error) or attempt == len(offsets) - 1:
                    raise
                print("%s: operating point failed at vtune %.6g V" % (name, vtune + offset), file=sys.stderr)
    finally:
        RUN_CPU[name] = RUN_CPU.get(name, 0.0) + (child_cpu() - before) / 60.0
    (corner.run_dir / ("%s.log" % name)).write_text(log)
    plot = read_raw(corner.run_dir / ("%s.raw" % name))[0]
    if plot["time"][-1] < stop * (1 - 1e-6):
        raise BenchError("%s stopped at %.3g s of %.3g s" % (name, plot["time"][-1], stop))

    # When every operating-point method fails, ngspice falls back to a transient op that drops the .ic
    start = plot["v(xchip.vtune)"][0]
    if abs(start - vtune - offset) > IC_TOLERANCE:
        raise BenchError("%s started with vtune at %.4f V against its initial condition of %.4f V"
                         % (name, start, vtune + offset))
    RUN_OFFSET[name] = offset
    return plot, vtune


def closed_run(corner, stage, vtune, delay, check=None, klu=True, offsets=OP_OFFSETS, loop_time=LOOP_TIME):
    """The closed run with KLU, run again without it where KLU aborts it or stops it early.

    KLU cuts the cost of a step by about a sixth with the same waveforms, but it has stopped
    other decks of this IP early, which the stop-time check catches. With `check` the run
    pauses at PLACE_STOP for it, and StartRefused passes through. Without `klu` the run goes
    straight to the default solver, and the retry count stays at zero. A tabled start near
    lock may shorten the run with `loop_time`.
    """
    paused = {} if check is None else {"pause": PLACE_STOP, "check": check}
    if offsets is not OP_OFFSETS:
        paused["offsets"] = offsets
    if klu:
        try:
            plot, vtune = simulate(corner, stage, vtune, delay, CLOSE_AT + loop_time, True, "loop", klu=True,
                                   **paused)
            return plot, vtune, 0
        except (SpiceError, BenchError) as error:
            print("loop: %s, run again without KLU" % error, file=sys.stderr)
    plot, vtune = simulate(corner, stage, vtune, delay, CLOSE_AT + loop_time, True, "loop_noklu", **paused)
    return plot, vtune, int(klu)


def held_vtune(vtune, frequency_open, step, kvco):
    """vtune that puts the tank on the target once ss_en has slowed it by `step` from `frequency_open`."""
    if not kvco > 0:
        raise ValueError("Kvco must be positive, not %r" % kvco)
    return vtune - (frequency_open + step - F_TARGET) / kvco


def edges(plot, vdd):
    """Reference edges after CLOSE_AT, and the falling (lock) and rising zero crossings of vcop - vcon."""
    t = plot["time"]
    reference = measure.crossings(t, plot["v(xchip.refclk)"], vdd / 2, "rise")
    reference = reference[reference > CLOSE_AT]
    tank = plot["v(xchip.vcop)"] - plot["v(xchip.vcon)"]
    return reference, measure.crossings(t, tank, 0.0, "fall"), measure.crossings(t, tank, 0.0, "rise")


def read_window(reference, t_from, cycles):
    """Whole pairs of reference cycles, from half a cycle after the first edge at or after t_from.

    The samplers kick the tank at every reference edge and the swing detector at every second
    one, so a window of whole pairs that starts and ends between kicks reads no part of a kick.
    """
    reference = np.asarray(reference, dtype=float)
    if cycles < 2 or cycles % 2:
        raise ValueError("a read window needs an even number of reference cycles, not %r" % cycles)
    later = reference[reference >= t_from]
    if later.size < cycles + 1:
        raise ValueError("%d reference edges after %.4g s, %d needed" % (later.size, t_from, cycles + 1))
    half = (later[cycles] - later[0]) / cycles / 2
    return later[0] + half, later[cycles] + half


def open_loop(corner, stage, vtune, ref_delay, name, stop, read_from, cycles, pump_held, fallback=LOCK_PHASE):
    """Tank frequency over a read window, the frequency over the last GUESS_CYCLES before CLOSE_AT,
    and the error of the first edge after CLOSE_AT.

    With `pump_held` ss_en rises at CLOSE_AT and the pump drives a held source, otherwise the
    pump stays off. A held run also fits its lock phase to the cycles of the read window.
    """
    saves = (PUMP_HELD_CURRENT,) if pump_held else ()
    plot, vtune = simulate(corner, stage, vtune, ref_delay, stop, pump_held, name, helper=False,
                           pump_held=pump_held, saves=saves, klu=True)
    t = plot["time"]
    reference, falling, _ = edges(plot, corner.vdd)
    if reference.size == 0:
        raise BenchError("no reference edge in %s" % name)
    tank = plot["v(xchip.vcop)"] - plot["v(xchip.vcon)"]
    every_edge = measure.crossings(t, plot["v(xchip.refclk)"], corner.vdd / 2, "rise")
    start, end = read_window(every_edge, read_from, cycles)
    if end > t[-1]:
        raise BenchError("%s ends before its read window" % name)
    frequency = measure.frequency(t, tank, 0.0, start, end)

    open_edges = every_edge[every_edge < CLOSE_AT - 0.5 / F_REF][-(GUESS_CYCLES + 1):]
    result = {
        "vtune": vtune,
        "frequency": frequency,
        "frequency_open": measure.frequency(t, tank, 0.0, *read_window(open_edges, 0.0, GUESS_CYCLES)),
        "first_error": measure.phase_error(reference[:1], falling, 1.0 / frequency)[0],
    }
    if pump_held:
        lock_edges = every_edge[every_edge >= read_from][1:cycles + 1]
        result.update(aim_phase(t, plot[PUMP_HELD_CURRENT], lock_edges, falling, name, fallback))
    return result


def aim_phase(t, current, lock_edges, falling, name, fallback=LOCK_PHASE):
    """The held run's lock phase where its fit holds and its phase slid at most AIM_SPAN, else `fallback`.

    A held run that slides far reads a lock phase several ps away from where the closed loop
    settles, and the detector's saturation can leave no fit at all. The closed run is then
    aimed at the corner's typical lock phase, and the lock test still judges it.
    """
    current = np.asarray(current, dtype=float)
    if current.shape != np.shape(t) or not np.all(np.isfinite(current)):
        raise ValueError("the pump current of %s is garbled" % name)
    phases = measure.phase_error(lock_edges, falling, 1.0 / F_TARGET)
    span = float(np.ptp(phases))
    try:
        lock_phase, slope, _ = held_lock_phase(t, current, lock_edges, falling, name)
    except (BenchError, ValueError) as error:
        print("%s: no lock phase, %s" % (name, error), file=sys.stderr)
        lock_phase, slope = float("nan"), float("nan")
    fitted = bool(np.isfinite(lock_phase)) and span <= AIM_SPAN
    return {"lock_phase": lock_phase, "slope": slope, "phase_span": span,
            "aim": lock_phase if fitted else fallback, "aimed": fitted}


def secant_kvco(vtune_first, frequency_first, vtune_second, frequency_second, kvco=KVCO):
    """Oscillator gain from two pump-off readings, or `kvco` where they lie too close in vtune."""
    if abs(vtune_second - vtune_first) < SECANT_MIN:
        return kvco
    kvco = (frequency_second - frequency_first) / (vtune_second - vtune_first)
    if not 0.3 * KVCO < kvco < 3 * KVCO:
        raise BenchError("the open-loop runs give a Kvco of %.3g Hz/V" % kvco)
    return kvco


def nearest_reference(delay, first_error, frequency, frequency_next, target, close_at):
    """Reference delay that puts the next run's first closed sample `target` after a falling crossing.

    The next run starts from the same state at another vtune, so by `close_at` its tank has
    gained (frequency_next - frequency) * close_at cycles and its crossings come that much earlier.
    The delay moves by less than half a tank period either way, because the samplers kick the
    starting tank at every reference edge and its phase at the close partly follows the reference.
    """
    period = 1.0 / F_TARGET
    advance = close_at * (frequency_next - frequency) / frequency
    return delay + (target - first_error - advance + period / 2) % period - period / 2


def held_lock_phase(t, current, lock_edges, falling, name):
    """Lock phase and slope from the held pump's charge a cycle against each cycle's sampled phase.

    The pump must source charge into vtune, which speeds the tank, when the tank is late. The
    detector saturates some 30 ps from lock, so a line through charges far from it says little.
    """
    phases = measure.phase_error(lock_edges, falling, 1.0 / F_TARGET)
    lock_phase, slope = spectrum.lock_phase_fit(phases, spectrum.edge_charges(t, current, lock_edges))
    check_held_lock(lock_phase, slope, phases, name)
    return lock_phase, slope, phases


def check_held_lock(lock_phase, slope, phases, name):
    """Refuse a lock phase that a held run's charges do not support."""
    if not slope < 0:
        raise BenchError("the held pump's charge does not fall with the phase in %s" % name)
    reach = spectrum.lock_phase_reach(lock_phase, phases)
    if reach > LOCK_REACH:
        raise BenchError("%s puts the lock phase %.1f ps beyond its phases" % (name, reach * 1e12))


def lock_figures(plot, vdd):
    t = plot["time"]
    reference, falling, rising = edges(plot, vdd)
    if reference.size < HOLD_CYCLES + 5:
        raise BenchError("only %d reference edges" % reference.size)
    errors = measure.phase_error(reference, falling, 1.0 / F_TARGET)
    state = measure.lock_state(errors, PHASE_STEP, WINDOW, HOLD_CYCLES, MAX_DRIFT, MIN_CORRECTION)

    # hold window: the last HOLD_CYCLES reference cycles
    hold_from = reference[-HOLD_CYCLES - 1]
    counts = measure.cycle_counts(reference[-HOLD_CYCLES - 1:], rising)
    count_ok = bool(np.all(counts == RATIO))
    locked = state["locked"] and count_ok

    vtune = plot["v(xchip.vtune)"]
    inside = t >= hold_from
    cycle = 1.0 / F_TARGET
    figures = {
        "locked": int(locked),
        "start_error_ps": (errors[0] - state["final"]) * 1e12,
        "correction": state["correction"],
        "final_phase_ps": state["final"] * 1e12,
        "hold_spread_ps": state["spread"] * 1e12,
        "hold_drift_ps": state["drift"] * 1e12,
        "held_cycles": state["held"],
        "settle_us": (reference[state["settled_from"]] - reference[0]) * 1e6 if state["held"] else float("nan"),
        "cycles_per_ref": float(np.mean(counts)),
        "count_ok": int(count_ok),
        "f_vco_ghz": measure.frequency(t, plot["v(xchip.vcop)"] - plot["v(xchip.vcon)"], 0.0, hold_from, t[-1]) / 1e9,
        "vtune_start_v": measure.time_average(t, vtune, reference[0] - cycle, reference[0] + cycle),
        "vtune_lock_v": measure.time_average(t, vtune, hold_from, t[-1]),
        "vtune_ripple_mv": float(np.ptp(vtune[inside])) * 1e3,
    }

    # Power is read in the hold window, and only from a locked run
    if locked:
        figures["power_mw"] = measure.average_power(t, -plot["i(vdd)"], np.full_like(t, vdd), hold_from, t[-1]) * 1e3
    return figures, reference, errors


def preset_start(corner, stage):
    """Closed-run vtune and reference delay from the guess, aim and held-pump preset runs."""
    vtune_guess = VTUNE_CORNERS.get(corner.name, VTUNE)
    kvco = KVCO_CORNERS.get(corner.name, KVCO)
    step = CLOSE_STEP_CORNERS.get(corner.name, CLOSE_STEP)
    lock_phase = LOCK_PHASE_CORNERS.get(corner.name, LOCK_PHASE)
    guess = open_loop(corner, stage, vtune_guess, REF_DELAY, "preset_guess",
                      GUESS_STOP, GUESS_FROM, GUESS_CYCLES, False)
    vtune = held_vtune(guess["vtune"], guess["frequency"], step, kvco)
    delay = nearest_reference(REF_DELAY, guess["first_error"], guess["frequency"], F_TARGET - step,
                              lock_phase, CLOSE_AT)
    first = guess

    # A guess far off (a corner or circuit without its own presets above) leaves the held-pump
    # run MHz off, sliding through the detector's range, so a second pump-off run aims it.
    if abs(guess["frequency"] + step - F_TARGET) > AIM_LIMIT:
        first = open_loop(corner, stage, vtune, delay, "preset_aim", GUESS_STOP, GUESS_FROM, GUESS_CYCLES, False)
        kvco = secant_kvco(guess["vtune"], guess["frequency_open"], first["vtune"], first["frequency_open"], kvco)
        vtune = held_vtune(first["vtune"], first["frequency"], step, kvco)
        delay = nearest_reference(delay, first["first_error"], first["frequency"], F_TARGET - step,
                                  lock_phase, CLOSE_AT)
    preset = open_loop(corner, stage, vtune, delay, "preset", PRESET_STOP, PRESET_FROM, PRESET_CYCLES, True,
                       lock_phase)
    kvco = secant_kvco(first["vtune"], first["frequency_open"], preset["vtune"], preset["frequency_open"], kvco)
    vtune_loop = preset["vtune"] - (preset["frequency"] - F_TARGET) / kvco
    delay = nearest_reference(delay, preset["first_error"], preset["frequency"], F_TARGET,
                              preset["aim"] + PHASE_STEP, CLOSE_AT)

    figures = {
        "kvco_mhz_per_v": kvco / 1e6,
        "f_preset_ghz": preset["frequency"] / 1e9,
        "f_preset_open_ghz": preset["frequency_open"] / 1e9,
        "close_step_mhz": (preset["frequency"] - preset["frequency_open"]) / 1e6,
        "f_guess_ghz": guess["frequency"] / 1e9,
    }
    if first is not guess:
        figures["f_aim_ghz"] = first["frequency"] / 1e9
    figures["vtune_guess_v"] = vtune_guess
    if np.isfinite(preset["lock_phase"]):
        figures["held_lock_phase_ps"] = preset["lock_phase"] * 1e12
    figures["held_phase_span_ps"] = preset["phase_span"] * 1e12
    figures["aim_phase_ps"] = preset["aim"] * 1e12
    figures["aimed_at_held_lock"] = int(preset["aimed"])
    print("loop: closed run started from the guess, %sheld-pump preset runs"
          % ("aim and " if first is not guess else ""), file=sys.stderr)
    return vtune_loop, delay, figures


def placement(plot, vdd):
    """Open tank frequency over the last GUESS_CYCLES before CLOSE_AT and the phase error of the
    first closed sample, from a closed run's record up to PLACE_STOP."""
    t = plot["time"]
    reference, falling, _ = edges(plot, vdd)
    if reference.size == 0 or reference[0] + 1.0 / F_TARGET > t[-1]:
        raise BenchError("the record ends before the first closed sample")
    tank = plot["v(xchip.vcop)"] - plot["v(xchip.vcon)"]
    every_edge = measure.crossings(t, plot["v(xchip.refclk)"], vdd / 2, "rise")
    open_edges = every_edge[every_edge < CLOSE_AT - 0.5 / F_REF][-(GUESS_CYCLES + 1):]
    return {
        "frequency_open": measure.frequency(t, tank, 0.0, *read_window(open_edges, 0.0, GUESS_CYCLES)),
        "first_error": float(measure.phase_error(reference[:1], falling, 1.0 / F_TARGET)[0]),
    }


def start_miss(start, placed):
    """Open frequency and first closed phase by which a closed run misses its tabled start."""
    period = 1.0 / F_TARGET
    phase = (placed["first_error"] - start["first_error"] + period / 2) % period - period / 2
    return placed["frequency_open"] - start["frequency_open"], phase


def placed_start(start, placed, kvco):
    """vtune and reference delay that bring a run from the tabled start back onto the tabled
    open frequency and first closed phase."""
    if not kvco > 0:
        raise ValueError("Kvco must be positive, not %r" % kvco)
    shift, _ = start_miss(start, placed)
    vtune = start["vtune"] - shift / kvco
    delay = nearest_reference(start["delay"], placed["first_error"], placed["frequency_open"],
                              start["frequency_open"], start["first_error"], CLOSE_AT)
    return vtune, delay


def refused(names):
    """Book the CPU of closed runs that a check stopped at their pause under their own names."""
    for name in names:
        if name in RUN_CPU:
            RUN_CPU["refused_%s" % name] = RUN_CPU.pop(name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=sorted(STAGES), default="transistor")
    parser.add_argument("--trace", help="write the phase error of every reference cycle to this file")
    parser.add_argument("--from-presets", action="store_true",
                        help="start from the preset runs and print the corner's line of START_CORNERS")
    args = parser.parse_args()
    from_presets = args.from_presets or os.environ.get("LOOP_FROM_PRESETS") == "1"
    corner = corner_from_env()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    placed = {}

    def keep(plot):
        placed.update(placement(plot, corner.vdd))
        return True

    # START FROM THE TABLES
    # The closed run reads its placement at PLACE_STOP and goes on only from a fresh table.
    table = START_CORNERS.get(corner.name) if args.stage == "transistor" and not from_presets else None
    run, start_figures = None, {"start_tables": 0, "start_moved": 0, "klu_tried": 1}
    if table is not None:
        def fresh(plot):
            keep(plot)
            shift, phase = start_miss(table, placed)
            return abs(shift) <= FRESH_FREQUENCY and abs(phase) <= FRESH_PHASE

        vtune_loop, delay = table["vtune"], table["delay"]
        first = table.get("offset", 0.0)
        solver = {"klu": table.get("klu", True),
                  "offsets": (first,) + tuple(offset for offset in OP_OFFSETS if offset != first),
                  "loop_time": table.get("loop_time", LOOP_TIME)}
        start_figures["klu_tried"] = int(solver["klu"])
        try:
            run = closed_run(corner, args.stage, vtune_loop, delay, check=fresh, **solver)
            start_figures["start_tables"] = 1
        except StartRefused:
            refused(("loop", "loop_noklu"))
        shift, phase = start_miss(table, placed)
        start_figures.update({"table_shift_mhz": shift / 1e6, "table_phase_miss_ps": phase * 1e12})
        if run is None and abs(shift) <= PLACE_LIMIT:
            vtune_loop, delay = placed_start(table, placed, KVCO_CORNERS.get(corner.name, KVCO))
            print("loop: the %s table misses by %.3f MHz and %.2f ps, closed run moved to vtune %.6g V and "
                  "reference delay %.6g ns" % (corner.name, shift / 1e6, phase * 1e12, vtune_loop, delay * 1e9),
                  file=sys.stderr)
            run = closed_run(corner, args.stage, vtune_loop, delay, check=keep, **solver)
            start_figures.update({"start_tables": 1, "start_moved": 1})
        elif run is None:
            print("loop: the %s table misses by %.3f MHz, beyond %.1f MHz, so the preset runs find the start"
                  % (corner.name, shift / 1e6, PLACE_LIMIT / 1e6), file=sys.stderr)
        else:
            print("loop: closed run started from the %s table (vtune %.6g V, reference delay %.6g ns)"
                  % (corner.name, vtune_loop, delay * 1e9), file=sys.stderr)

    # START FROM THE PRESET RUNS
    if run is None:
        vtune_loop, delay, preset_figures = preset_start(corner, args.stage)
        start_figures.update(preset_figures, klu_tried=1)
        run = closed_run(corner, args.stage, vtune_loop, delay, check=keep)
        name = "loop_noklu" if run[2] else "loop"
        print('loop: START_CORNERS line, "%s": {"vtune": %.9g, "delay": %.9g, "frequency_open": %.9g, '
              '"first_error": %.6g, "offset": %g, "klu": %s},'
              % (corner.name, vtune_loop, delay, placed["frequency_open"], placed["first_error"],
                 RUN_OFFSET[name], not run[2]), file=sys.stderr)

    # CLOSED LOOP
    plot, vtune_loop, klu_retries = run
    figures, _, errors = lock_figures(plot, corner.vdd)
    if args.trace:
        np.savetxt(args.trace, errors * 1e12, header="phase error per reference cycle, ps")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["vtune_preset_v"] = vtune_loop
    figures["delay_ns"] = delay * 1e9
    figures["loop_time_us"] = (plot["time"][-1] - CLOSE_AT) * 1e6
    figures["f_place_open_ghz"] = placed["frequency_open"] / 1e9
    figures["place_error_ps"] = placed["first_error"] * 1e12
    figures.update(start_figures)
    figures["steps"] = len(plot["time"])
    figures["klu_retries"] = klu_retries
    for name, minutes in RUN_CPU.items():
        figures["cpu_%s_min" % name] = minutes
    figures["cpu_min"] = ((end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)) / 60.0
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, RawError, ValueError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
