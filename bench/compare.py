#!/usr/bin/env python3
"""Detector, pump and filter on transistors around a fitted oscillator, against the sampled model."""

import argparse
import dataclasses
import math
import resource
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH.parent))
sys.path.insert(0, str(BENCH))

import loop
from rastank import measure, steps
from rastank.deck import BEHAVIOURAL, TANK_NEXT_STAGES, BenchError, bits, code_sources, corner_from_env
from rastank.raw import RawError, read_raw
from rastank.spice import SpiceError, run_ngspice

F_REF = loop.F_REF
F_TARGET = loop.F_TARGET
PERIOD = 1.0 / F_TARGET
MAX_STEP = loop.MAX_STEP

# OSCILLATOR FIT
FIT_SPAN = 0.06             # vtune either side of the estimated lock point
SEGMENT = 50e-9             # each vtune level is held this long
FIT_FROM = 20e-9            # frequency and swing are read over the last part of a segment
CHARGE_TIME = 40e-9         # charge into vtune after its step

# CLOSED RUN
# The loop closes where the loop bench closes it, because refbuf's input coupling moves the
# reference edges by several ps a cycle until about 90 ns. Starting that node at its running
# level instead still left 1.3 ps (tt) and 2.4 ps (ss) of edge drift after an earlier close,
# against 0.1 and 0.8 ps here, and lengthened the phase step's settling by 11 and 34%.
CLOSE_AT = loop.CLOSE_AT
PLACE_STOP = CLOSE_AT + 12e-9
PHASE_STEP = loop.PHASE_STEP
LOCK_PHASE = loop.LOCK_PHASE
# Where this bench's loop settles, from its own closed runs. The fitted tank behind 50 Ohm
# takes a weaker kick from the sampler than the transistor tank, so its lock phase differs
# from the loop bench's.
LOCK_PHASE_CORNERS = {"tt": -0.6e-12, "ss": -0.3e-12, "ff": 0.6e-12}
PHASE_CYCLES = 62           # 0.5 us, as the loop bench runs
FREQUENCY_STEP = 0.8e6      # gives a peak phase error near 10 ps
FREQUENCY_STEP_DELAY = 0.2e-9
FREQUENCY_CYCLES = 56       # the slow undershoot at ss peaks near cycle 50
BAND_SHARE = 0.2            # settling band, a share of the largest error

TRIM = loop.TRIM
TAIL = loop.TAIL

FIT_LOADS = """
* BIAS
xbias en ivco icml1 icml2 ihelp vdd 0 bias

* NEXT STAGES OF THE TANK
%s
cw_dclk dclk 0 10f
cw_clk2g clk2g 0 15f
""" % TANK_NEXT_STAGES


# OSCILLATOR AND DIVIDER FIT

def fit_deck(corner, band, levels, name, klu):
    """Transistor oscillator with its loads, vtune stepped through `levels`, one SEGMENT each."""
    codes = {"en": 1, "ss_en": 0, "refclk": 0, "refclkb": 1, "lclk": 0}
    codes.update(bits("b", band, 3))
    codes.update(bits("a", TAIL, 3))
    codes.update(bits("t", TRIM, 4))
    codes.update(bits("s", loop.AMP_SEL, 4))
    points = []
    for index, level in enumerate(levels):
        start = index * SEGMENT
        points += ["%g %g" % (start + (100e-12 if index else 0.0), level), "%g %g" % (start + SEGMENT, level)]
    stop = SEGMENT * len(levels)
    deck = """Rastank oscillator fit, band %(band)d, corner %(corner)s
.include %(header)s
.include %(netlist)s

vdd vdd 0 %(vdd)g
v_vtune vtune_src 0 pwl(%(points)s)
r_vtune vtune_src vtune 1000
%(controls)s
xvco vcop vcon vtune b0 b1 b2 a0 a1 a2 ivco vdd 0 vco
%(loads)s
.ic v(vcop)=%(vp)g v(vcon)=%(vn)g v(vtune)=%(v0)g
.options method=trap%(klu)s
.control
set num_threads=1
save v(vcop) v(vcon) v(vtune) v(vtune_src) v(clk2g)
tran 1p %(stop).12g 0 %(step)g
write %(name)s.raw
.endc
.end
""" % {"band": band, "corner": corner.name, "header": corner.header, "netlist": corner.netlist,
       "vdd": corner.vdd, "points": " ".join(points), "controls": code_sources(codes, corner.vdd),
       "loads": FIT_LOADS, "vp": corner.vdd + loop.KICK, "vn": corner.vdd - loop.KICK,
       "v0": levels[0], "stop": stop, "step": MAX_STEP, "name": name, "klu": " klu" if klu else ""}
    path = corner.run_dir / ("%s.sp" % name)
    path.write_text(deck)
    return path


RUN_CPU_MIN = {}
KLU_RETRIES = []


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(corner, path, stop, name):
    start = cpu_seconds()
    try:
        log = run_ngspice(path, corner.run_dir, timeout_s=3600)
    finally:
        RUN_CPU_MIN[name] = RUN_CPU_MIN.get(name, 0.0) + (cpu_seconds() - start) / 60.0
    (corner.run_dir / ("%s.log" % name)).write_text(log)
    plot = read_raw(corner.run_dir / ("%s.raw" % name))[0]
    if plot["time"][-1] < stop * (1 - 1e-6):
        raise BenchError("%s stopped at %.3g s of %.3g s" % (name, plot["time"][-1], stop))
    return plot


def solve(corner, deck, stop, name):
    """One run with KLU, run again without it where KLU aborts it or stops it early.

    KLU gives these decks the same waveforms for an eighth to a fifth less CPU, but it has stopped
    decks of this IP early, which the stop-time check catches. `deck(name, klu)` writes the deck.
    """
    try:
        return run_deck(corner, deck(name, True), stop, name)
    except (SpiceError, BenchError, RawError) as error:
        print("%s: %s, run again without KLU" % (name, error), file=sys.stderr)
    KLU_RETRIES.append(name)
    retry = "%s_noklu" % name
    return run_deck(corner, deck(retry, False), stop, retry)


def segment_figures(plot, index, vdd):
    """Frequency, single-ended swing and divider delay over the settled end of one segment."""
    t = plot["time"]
    t_from, t_to = index * SEGMENT + FIT_FROM, (index + 1) * SEGMENT
    vp, vn = plot["v(vcop)"], plot["v(vcon)"]
    tank = vp - vn
    frequency = measure.frequency(t, tank, 0.0, t_from, t_to)
    window = (t >= t_from) & (t <= t_to)
    swing = 0.5 * (np.ptp(vp[window]) + np.ptp(vn[window])) / 2

    # Divider delay, from each rising tank crossing to the next clk2g edge, within one tank cycle
    rising = measure.crossings(t, tank, 0.0, "rise")
    rising = rising[(rising >= t_from) & (rising <= t_to)]
    divided = measure.crossings(t, plot["v(clk2g)"], vdd / 2, "rise")
    divided = divided[(divided > rising[0]) & (divided <= t_to)]
    if rising.size < 10 or divided.size < 5:
        raise BenchError("too few tank or divider edges in fit segment %d" % index)
    before = rising[np.searchsorted(rising, divided) - 1]
    delay = float(np.median(divided - before))
    return frequency, swing, delay


def vtune_capacitance(plot, index, step):
    """Charge into vtune through the 1 kOhm feed over CHARGE_TIME after a step, over the step."""
    t = plot["time"]
    current = (plot["v(vtune_src)"] - plot["v(vtune)"]) / 1000.0
    start = index * SEGMENT
    leak = measure.time_average(t, current, start - 10e-9, start)
    charge = measure.time_average(t, current, start, start + CHARGE_TIME) * CHARGE_TIME - leak * CHARGE_TIME
    return charge / step


def fit_oscillator(corner, band, estimate):
    # two vtune levels either side of the estimate, then a third, in one run
    levels = [estimate - FIT_SPAN, estimate + FIT_SPAN, estimate]
    stop = SEGMENT * len(levels)
    plot = solve(corner, lambda name, klu: fit_deck(corner, band, levels, name, klu), stop, "fit_band")
    figures = [segment_figures(plot, index, corner.vdd) for index in range(len(levels))]
    volts = np.array(levels)
    hertz = np.array([f for f, _, _ in figures])
    curve = np.polyfit(volts - estimate, hertz, 2)
    roots = np.roots(curve - np.array([0.0, 0.0, F_TARGET]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise BenchError("band %d does not reach %.4g Hz near vtune %.3g V" % (band, F_TARGET, estimate))
    offset = float(roots[np.argmin(np.abs(roots))])
    v_lock = estimate + offset
    kvco = float(np.polyval(np.polyder(curve), offset))
    if not (0.3 < v_lock < 1.5 and kvco > 0):
        raise BenchError("fit gives vtune %.3g V and Kvco %.3g Hz/V" % (v_lock, kvco))
    return {
        "band": band,
        "v_lock": v_lock,
        "kvco": kvco,
        "swing": float(np.mean([s for _, s, _ in figures])),
        "swings": np.array([s for _, s, _ in figures]),
        "delay": float(np.median([d for _, _, d in figures])),
        "cvtune": vtune_capacitance(plot, 2, levels[2] - levels[1]),
        "f_levels": hertz,
        "levels": volts,
    }


# CLOSED RUN

def closed_deck(corner, fit, phase0, stop, closed, frequency_at, name, klu):
    codes = bits("t", TRIM, 4)
    deck = """Rastank detector, pump and filter with fitted oscillator, corner %(corner)s
.include %(header)s
.include %(netlist)s
.include %(behavioural)s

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

* BLOCKS
xref refin refclk refclkb vdd 0 refbuf
xsspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd 0 sspd
xlpf vtune 0 lpf
xosc vcop vcon vtune clk2g pdiv vdd 0 vco_fit_beh f0=%(f0)g v0=%(v0)g kvco=%(kvco)g amp=%(amp)g
+ phase0=%(phase0)g delay=%(divider)g cshunt=%(cshunt)g rbranch=%(rbranch)g cbranch=%(cbranch)g fstep=%(fstep)g tstep=%(tstep)g

* REFERENCE LOADS
xlbuf refclk lclk_clk vdd 0 clkbuf
xlclk lclk_clk lclk lclkb vdd 0 tspc2
xpfd refclk pdiv up dn vdd 0 pfd

* WIRING
cw_vcop vcop 0 20f
cw_vcon vcon 0 20f
cw_refclk refclk 0 50f
cw_refclkb refclkb 0 30f
cw_clk2g clk2g 0 15f
cw_pdiv pdiv 0 15f
cw_up up 0 10f
cw_dn dn 0 10f
cw_lclk lclk 0 10f
cw_vtune vtune 0 30f

.ic v(vtune)=%(v0)g v(xlpf.nz)=%(v0)g v(xosc.vtb)=%(v0)g
.options method=trap%(klu)s
.control
set num_threads=1
save v(refclk) v(vcop) v(vcon) v(vtune) v(xlpf.nz) v(clk2g)
tran 1p %(stop).12g 0 %(step)g
write %(name)s.raw
.endc
.end
""" % {"corner": corner.name, "header": corner.header, "netlist": corner.netlist,
       "behavioural": BEHAVIOURAL / "vco_fit_beh.spice", "vdd": corner.vdd, "fref": F_REF,
       "delay": loop.REF_DELAY, "controls": code_sources(codes, corner.vdd),
       "close": CLOSE_AT, "close_end": CLOSE_AT + 100e-12, "ss_en": corner.vdd if closed else 0.0,
       "f0": F_TARGET, "v0": fit["v_lock"], "kvco": fit["kvco"], "amp": fit["swing"],
       "phase0": phase0, "divider": fit["delay"], "cshunt": fit["cshunt"], "rbranch": fit["rbranch"], "cbranch": fit["cbranch"],
       "fstep": FREQUENCY_STEP if frequency_at else 0.0, "tstep": frequency_at or 1.0,
       "stop": stop, "step": MAX_STEP, "name": name, "klu": " klu" if klu else ""}
    path = corner.run_dir / ("%s.sp" % name)
    path.write_text(deck)
    return path


def phase_errors(plot, vdd, t_from):
    t = plot["time"]
    reference = measure.crossings(t, plot["v(refclk)"], vdd / 2, "rise")
    reference = reference[reference > t_from]
    tank = plot["v(vcop)"] - plot["v(vcon)"]
    falling = measure.crossings(t, tank, 0.0, "fall")
    return reference, measure.phase_error(reference, falling, PERIOD)


def place(corner, fit):
    """Oscillator phase that puts the first closed sample PHASE_STEP after the lock phase."""
    stop = PLACE_STOP
    plot = solve(corner, lambda name, klu: closed_deck(corner, fit, 0.0, stop, False, None, name, klu), stop,
                 "place")
    reference, errors = phase_errors(plot, corner.vdd, CLOSE_AT)
    if errors.size == 0:
        raise BenchError("no reference edge after closing in the placement run")

    # Advancing the tank by 2 pi f d moves its crossings d earlier and the error d up
    lock_phase = LOCK_PHASE_CORNERS.get(corner.name, LOCK_PHASE)
    shift = lock_phase + PHASE_STEP - errors[0]
    timing = detector_timing(plot, corner.vdd, errors[0], lock_phase)
    return 2 * math.pi * F_TARGET * shift, errors[0], reference[0], timing


def detector_timing(plot, vdd, first_error, lock_phase=LOCK_PHASE):
    """refclk ramp and clk2g timing for the model's detector runs, as this loop has them in lock.

    The ramp is the 20 to 80% rise of refclk over 0.6. clk2g follows the tank, so in lock its
    edges sit (first_error - lock_phase) later against refclk than in this pump-off run. The
    detector runs centre their reference ramp at 1.02 ns and start a clk2g ramp of 40 ps at the
    returned time, so the two cross mid-swing as far apart as here.
    """
    t = plot["time"]
    low = measure.crossings(t, plot["v(refclk)"], 0.2 * vdd, "rise")
    high = measure.crossings(t, plot["v(refclk)"], 0.8 * vdd, "rise")
    reference = measure.crossings(t, plot["v(refclk)"], 0.5 * vdd, "rise")
    divided = measure.crossings(t, plot["v(clk2g)"], 0.5 * vdd, "rise")
    reference = reference[reference > CLOSE_AT - 40e-9]
    if reference.size < 3 or divided.size < 10:
        raise BenchError("too few refclk or clk2g edges in the placement run")
    rise = float(np.median([high[high > r][0] - low[low < r][-1] for r in reference]))
    after = [divided[divided > r][0] - r for r in reference]
    lead = float(np.median(after)) + first_error - lock_phase
    ramp = rise / 0.6
    return {"ramp_s": ramp, "clk2g_s": (1.02e-9 + lead - 20e-12) % 0.5e-9, "rise_s": rise, "lead_s": lead}


# MODEL
# Every model module is loaded before the first simulation, so the run uses one version of it.
try:
    import model.blocks  # noqa: F401
    from model import steps as model_steps
    from model.blocks import measure as measure_params
    from model.trim import lock_point
except ImportError as error:
    print("compare bench failed: the sampled model is missing: %s" % error, file=sys.stderr)
    sys.exit(1)


def model_params(corner):
    """Block simulations for the model at the corner, in a folder of their own.

    The model's Kvco runs are the oscillator fit, and its detector runs take the refclk ramp and
    clk2g timing of the placement run, so the model describes the loop that this bench closes.
    """
    run_dir = corner.run_dir / "model"
    run_dir.mkdir(exist_ok=True)
    shared = {}

    def tuning(band, tail, estimate):
        fit = fit_oscillator(corner, band, estimate)
        shared["fit"] = fit
        return fit["levels"], fit["f_levels"], fit["swings"]

    def detector(lock_vtune):
        # The pump is off, so the vtune load of this run does not matter.
        fit = dict(shared["fit"], cshunt=shared["fit"]["cvtune"], rbranch=18e3, cbranch=1e-12)
        shared["place"] = place(corner, fit)
        return shared["place"][3]

    # The closed runs hold the corner's temperature, so the detector curves are run there alone.
    params, figures = measure_params(dataclasses.replace(corner, run_dir=run_dir), run_dir, tail=TAIL, trim=TRIM,
                                     tuning=tuning, detector=detector, temps=(corner.temp,))
    point = lock_point(params, tail=TAIL, trim=TRIM)
    load = {"cshunt": figures["c2_load_pf"] * 1e-12, "rbranch": params.load_r, "cbranch": params.load_c}
    return params, point, load, shared, figures


def reference_lateness(reference):
    """How late each refclk edge comes against the source's own zero crossings, in ps."""
    cycles = np.round((reference - loop.REF_DELAY) * F_REF)
    return (reference - loop.REF_DELAY - cycles / F_REF) * 1e12


# REDUCTIONS

def frequency_error(errors_s):
    """Tank frequency against the target, from the phase error two samples apart.

    The difference spans two reference cycles because refclk alternates by about a
    picosecond from one cycle to the next with the state of the logic clock divider.
    """
    errors_s = np.asarray(errors_s, dtype=float)
    return F_TARGET * (errors_s[2:] - errors_s[:-2]) * F_REF / 2


def reduce(record, final, scale):
    t = np.arange(record.size) / F_REF
    return {
        "settle_ns": steps.settling_time(t, record, final, BAND_SHARE) * 1e9,
        "overshoot_pct": steps.overshoot(record, final) * 100,
        "peak": steps.peak(record, final) * scale,
    }


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    corner = corner_from_env()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {}

    # MODEL PARAMETERS AND OSCILLATOR FIT AT THE CORNER
    # The model's band search picks the band. The tail and trim codes are the loop bench's presets.
    params, point, load, shared, measured = model_params(corner)
    fit = shared["fit"]
    fit.update(load)
    figures.update({
        "fit_band": fit["band"], "fit_vtune_lock_v": fit["v_lock"], "fit_kvco_mhz_per_v": fit["kvco"] / 1e6,
        "fit_swing_v": fit["swing"], "fit_divider_delay_ps": fit["delay"] * 1e12,
        "fit_cvtune_pf": fit["cvtune"] * 1e12, "load_shunt_pf": load["cshunt"] * 1e12,
        "load_branch_kohm": load["rbranch"] / 1e3, "load_branch_pf": load["cbranch"] * 1e12,
        "model_vtune_lock_v": point.vtune, "model_kvco_mhz_per_v": point.kvco / 1e6,
        "model_swing_v": point.swing, "model_kd_fc_per_ps": point.kd * 1e3,
        "model_c2_pf": params.c2 * 1e12, "model_r1_kohm": params.r1 / 1e3, "model_c1_pf": params.c1 * 1e12,
    })

    # PHASE STEP, THEN FREQUENCY STEP, IN ONE CLOSED RUN
    # The frequency steps just after a sample, as it does in the model.
    phase0, first_error, first_edge, timing = shared["place"]
    figures.update({"refclk_rise_ps": timing["rise_s"] * 1e12, "clk2g_after_refclk_ps": timing["lead_s"] * 1e12})
    for name in ("kd_enable_gain_0", "kd_enable_gain_1", "kd_enable_gain_2", "kd_enable_gain_3"):
        figures["model_" + name] = measured[name]
    step_at = first_edge + PHASE_CYCLES / F_REF + FREQUENCY_STEP_DELAY
    stop = step_at + FREQUENCY_CYCLES / F_REF + 1e-9
    plot = solve(corner, lambda name, klu: closed_deck(corner, fit, phase0, stop, True, step_at, name, klu), stop,
                 "closed")
    reference, errors = phase_errors(plot, corner.vdd, CLOSE_AT)
    if abs(reference[0] - first_edge) > 20e-12 or reference.size < PHASE_CYCLES + FREQUENCY_CYCLES + 1:
        raise BenchError("reference edges of the closed run do not match the placement run")
    settling = errors[:PHASE_CYCLES + 1]
    after = errors[PHASE_CYCLES:PHASE_CYCLES + FREQUENCY_CYCLES + 1]

    state = measure.lock_state(settling, PHASE_STEP, loop.WINDOW, loop.HOLD_CYCLES, loop.MAX_DRIFT,
                               loop.MIN_CORRECTION)
    final = state["final"]
    figures.update({
        "locked": int(state["locked"]),
        "lock_correction": state["correction"],
        "lock_spread_ps": state["spread"] * 1e12,
        "lock_drift_ps": state["drift"] * 1e12,
        "lock_phase_ps": final * 1e12,
        "place_error_ps": first_error * 1e12,
        "phase_step_ps": (settling[0] - final) * 1e12,
    })
    t = plot["time"]
    hold_from = reference[PHASE_CYCLES - loop.HOLD_CYCLES]
    hold = (t > hold_from) & (t < step_at)
    figures["swing_at_sampler_v"] = 0.5 * (np.ptp(plot["v(vcop)"][hold]) + np.ptp(plot["v(vcon)"][hold])) / 2
    figures["vtune_lock_v"] = measure.time_average(t, plot["v(vtune)"], hold_from, step_at)

    # MODEL
    transistor_phase = settling * 1e12
    # The model's sampler sees the same late refclk edges, taken against their settled value.
    late = reference_lateness(reference[:PHASE_CYCLES + 1])
    late -= np.mean(late[-loop.HOLD_CYCLES:])
    figures["refclk_settling_ps"] = late[0]
    model_phase = np.asarray(model_steps.phase_step(params, (settling[0] - final) * 1e12, PHASE_CYCLES, point,
                                                    reference_ps=late, closing=True))
    model_frequency = np.asarray(model_steps.frequency_step(params, FREQUENCY_STEP, FREQUENCY_CYCLES, point))

    # Phase against the mean of the last cycles before the frequency step, frequency against the target.
    # Neighbouring phase samples are averaged so the refclk alternation does not read as overshoot.
    transistor_phase = steps.two_cycle_mean(transistor_phase)
    model_phase = steps.two_cycle_mean(model_phase)
    phase = reduce(transistor_phase, steps.final_value(transistor_phase, loop.HOLD_CYCLES), 1.0)
    phase_model = reduce(model_phase, steps.final_value(model_phase, loop.HOLD_CYCLES), 1.0)
    frequency = reduce(frequency_error(after), 0.0, 1e-6)
    frequency_model = reduce(frequency_error(model_frequency * 1e-12), 0.0, 1e-6)

    for label, transistor, model in (("phase", phase, phase_model), ("freq", frequency, frequency_model)):
        for key, value in transistor.items():
            figures["%s_%s_transistor" % (label, key)] = value
        for key, value in model.items():
            figures["%s_%s_model" % (label, key)] = value
        figures["%s_settle_err_pct" % label] = steps.agreement_pct(model["settle_ns"], transistor["settle_ns"])
        # The row holds the relative error, so a transistor run with no overshoot prints no figure and fails
        figures["%s_overshoot_points" % label] = steps.agreement_points(model["overshoot_pct"], transistor["overshoot_pct"])
        if transistor["overshoot_pct"] > 0:
            figures["%s_overshoot_err_pct" % label] = steps.agreement_pct(model["overshoot_pct"], transistor["overshoot_pct"])

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["steps"] = len(t)
    figures["klu_retries"] = len(KLU_RETRIES)
    for name, minutes in list(measured.items()):
        if name.startswith("cpu_"):
            figures["model_" + name] = minutes
    for name, minutes in RUN_CPU_MIN.items():
        figures["cpu_%s_min" % name] = minutes
    figures["cpu_min"] = ((end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)) / 60.0
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, RawError, ValueError) as error:
        print("compare bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
