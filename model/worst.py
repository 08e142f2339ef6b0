import json
import math
from pathlib import Path

import numpy as np

from model import linear, sequencer
from model.plant import Plant
from model.trim import LockPoint, amp_reading, lock_point, trim_code

TEMP_RANGE = (-40.0, 125.0)
RAMP_CYCLES_PER_K = 300             # about 25 watch windows over 165 K
RAMP_HOLD_CYCLES = 3 * 2048         # three watch windows at each end
RAMP_SETTLE_CYCLES = 500            # after handoff, before the ramp starts
RECORD_CYCLES = 512
CASE_KEYS = ("source", "temp", "band", "tail", "trim", "amp_code", "count_error", "vtune")


# LOCK STATES

def settled_case(params, status, plant, source):
    """The lock state an acquisition ends in once the in-lock reread has stepped the trim to its code."""
    temp = plant.temp
    swing = params.swing_at(status.tail, temp, plant.vtune)
    amp = amp_reading(params.thresholds_at(temp), swing)
    return {"source": source, "temp": float(temp), "band": int(status.band), "tail": int(status.tail),
            "trim": int(trim_code(amp, status.band, status.count_error)), "amp_code": int(amp),
            "count_error": int(status.count_error), "vtune": float(plant.vtune)}


def expected_codes(params, tail):
    """Trim codes that the in-lock reread steps to over the temperature range, in the locking band."""
    band = params.lock_band()
    point = lock_point(params, band=band, tail=tail)
    codes = set()
    for temp in np.linspace(TEMP_RANGE[0], TEMP_RANGE[1], 34):
        drift = 1.0 + params.f_temp_ppm_per_k * 1e-6 * (temp - params.temp)
        vtune = min(max(params.vtune_for(band, params.f_target / drift), params.vtune_min), params.vtune_max)
        swing = params.swing_at(tail, temp, vtune)
        codes.add(trim_code(amp_reading(params.thresholds_at(temp), swing), band, point.count_error))
    return codes


def loop_at(params, case, gain_scale=1.0):
    """Parameters and lock point of one case at the case's temperature.

    The detector's slope is the curve's at the case's code and temperature. Where the curve has
    one temperature alone, kd.R1 is held, as the constant-gm bias is designed to hold it.
    """
    missing = [key for key in CASE_KEYS if key not in case]
    if missing:
        raise ValueError("lock case lacks %s" % ", ".join(missing))
    temp = float(case["temp"])
    if not (math.isfinite(temp) and math.isfinite(case["vtune"]) and gain_scale > 0):
        raise ValueError("lock case %r is not finite" % (case,))
    r1 = params.r1_at(temp)
    swing = params.swing_at(case["tail"], temp, case["vtune"])
    drift = 1.0 + params.f_temp_ppm_per_k * 1e-6 * (temp - params.temp)
    kd = params.kd_at(case["trim"], swing, temp) * gain_scale
    curve = params.detector()
    if curve is None or not curve.spans_temperature:
        kd *= params.r1 / r1
    point = LockPoint(band=case["band"], tail=case["tail"], trim=case["trim"], amp_code=case["amp_code"],
                      count_error=case["count_error"], vtune=case["vtune"], swing=swing,
                      kvco=params.kvco_at(case["band"], case["vtune"]) * drift, kd=kd)
    return params.replace(r1=r1), point


def evaluate(params, cases, gain_scale=1.0):
    """(bandwidth in Hz, peaking in dB) of every case."""
    results = []
    for case in cases:
        at_temp, point = loop_at(params, case, gain_scale)
        results.append(linear.bandwidth_peaking(at_temp, point))
    return results


def least_margin(values, low, high):
    """Index of the value with the least margin inside [low, high]; one outside has a negative margin."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("no finite values to judge")
    margins = [min(value - low, high - value) for value in values]
    return min(range(len(values)), key=lambda index: margins[index])


# TEMPERATURE RAMP

def ramp_schedule(start):
    """(cycle, temperature) corners of a ramp from `start` to the cold end, the hot end and back."""
    cold, hot = TEMP_RANGE
    points = [(0, start)]
    for target in (cold, hot, start):
        cycle, temp = points[-1]
        if target != temp:
            points.append((cycle + int(round(abs(target - temp) * RAMP_CYCLES_PER_K)), target))
        if target in (cold, hot):
            points.append((points[-1][0] + RAMP_HOLD_CYCLES, target))
    return points


def temperature_at(schedule, cycle):
    for (c0, t0), (c1, t1) in zip(schedule, schedule[1:]):
        if cycle <= c1:
            return t0 + (t1 - t0) * max(0.0, cycle - c0) / (c1 - c0)
    return schedule[-1][1]


def ramp(params, seed, max_lock_s=30e-6):
    """Acquisition from reset at the corner, then a -40 to 125 C ramp in lock.

    Returns (cases, run), with one case every RECORD_CYCLES reference cycles while locked. The
    ramp is compressed, so the trim lags its code by up to a step, and `held_trim` keeps it.
    """
    plant = Plant(params, seed=seed)
    schedule = ramp_schedule(params.temp)
    length = schedule[-1][0]
    state = {"start": None, "cycles": 0}
    cases = []

    def follow(plant, controls, obs):
        locked = controls["ss_en"] and not controls["help_en"]
        if state["start"] is None:
            if locked:
                state["cycles"] += 1
                if state["cycles"] >= RAMP_SETTLE_CYCLES:
                    state["start"] = plant.cycle
            return
        elapsed = plant.cycle - state["start"]
        plant.temp = temperature_at(schedule, elapsed)
        if locked and elapsed % RECORD_CYCLES == 0:
            swing = params.swing_at(controls["tail"], plant.temp, plant.vtune)
            cases.append({"source": "ramp", "temp": float(plant.temp), "band": int(controls["band"]),
                          "tail": int(controls["tail"]), "trim": None, "held_trim": int(controls["trim"]),
                          "amp_code": int(amp_reading(params.thresholds_at(plant.temp), swing)),
                          "count_error": 0, "vtune": float(plant.vtune)})

    max_s = max_lock_s + (RAMP_SETTLE_CYCLES + length) * params.t_ref
    run = sequencer.acquire(params, plant=plant, max_s=max_s, after_lock_s=max_s, on_step=follow)
    if state["start"] is None or not cases:
        raise ValueError("the ramp from seed %d never started: no lock within %.3g s" % (seed, max_lock_s))
    if plant.cycle - state["start"] < length:
        raise ValueError("the ramp from seed %d ended early" % seed)
    # A real ramp is slow against the watch, so each case takes the code the reread steps to.
    for case in cases:
        case["count_error"] = int(run.status.count_error)
        case["trim"] = int(trim_code(case["amp_code"], case["band"], case["count_error"]))
    return cases, run


# CASE FILES

def save_cases(cases, path):
    Path(path).write_text(json.dumps(cases, indent=1) + "\n")


def load_cases(path):
    try:
        cases = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError("cannot read lock cases from %s: %s" % (path, error))
    if not isinstance(cases, list) or not cases:
        raise ValueError("%s holds no lock cases" % path)
    for case in cases:
        if not isinstance(case, dict) or any(key not in case for key in CASE_KEYS):
            raise ValueError("%s: garbled lock case %r" % (path, case))
    return cases
