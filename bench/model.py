#!/usr/bin/env python3
"""Block simulations at one corner, then the sampled loop model: lock time, bandwidth, peaking and jitter."""

import math
import multiprocessing
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# One thread, as for every simulation on the shared machine
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import sequencer, worst
from model.blocks import (CURVE_TEMPS, PLAN_DIVIDER_DELAY_S, RUN_CPU_MIN, curve_figures, geometric_step, measure,
                          measure_curves, shift_curves)
from model.noise import jitter_by_source
from model.params import save_params
from model.plant import Plant
from model.trim import lock_point
from rastank.deck import BenchError, corner_from_env
from rastank.raw import RawError
from rastank.spice import SpiceError

SEEDS = range(1, 9)          # tank start phase and divider state of each acquisition
WORKERS = 8                  # processes for the acquisitions and ramps, one thread each: one a seed
JITTER_CORNERS = ("tt",)
BANDWIDTH_ROW = (3e6, 6e6)   # the specification's bandwidth, to pick the case with the least margin


def jitter_figures(params, corner):
    """Estimated jitter by source from model/noise.py."""
    result = jitter_by_source(params, corner.run_dir, corner)
    figures = {"jitter_ps": result["total_ps"]}
    for source, value in result["jitter_ps"].items():
        figures["jitter_%s_ps" % source.replace(" ", "_")] = value
    for name, value in result.get("figures", {}).items():
        figures["noise_%s" % name] = value
    for name, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0) and name.startswith("jitter"):
            raise BenchError("%s is %r" % (name, value))
    return figures


def acquisition(params, seed):
    """Lock time, relocks, restarts, final case and last events of one acquisition."""
    plant = Plant(params, seed=seed)
    run = sequencer.acquire(params, seed=seed, plant=plant)
    case = None
    if math.isfinite(run.lock_time_s):
        case = worst.settled_case(params, run.status, plant, "acquisition %d" % seed)
    return run.lock_time_s, run.relocks, run.restarts, case, run.status.events[-3:]


def ramp_run(params, seed):
    try:
        ramp_cases, run = worst.ramp(params, seed)
    except ValueError as error:
        raise BenchError(str(error))
    return ramp_cases, run.relocks, run.restarts


def side_by_side(function, params, seeds):
    """function(params, seed) for every seed, in forked processes of one thread each."""
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=min(WORKERS, len(seeds)), mp_context=context) as pool:
        return list(pool.map(function, [params] * len(seeds), seeds))


def lock_cases(params):
    """Final lock state of every acquisition, then the ramp cases from each distinct lock state."""
    cases, states, times = [], {}, []
    figures = {"lock_relocks": 0, "lock_restarts": 0}
    for seed, (lock_time, relocks, restarts, case, events) in zip(SEEDS, side_by_side(acquisition, params, SEEDS)):
        if not math.isfinite(lock_time):
            raise BenchError("no lock within the run from seed %d (%s)" % (seed, events))
        times.append(lock_time)
        figures["lock_relocks"] += relocks
        figures["lock_restarts"] += restarts
        cases.append(case)
        states.setdefault((case["band"], case["tail"], case["count_error"]), seed)
    figures["lock_time_us"] = max(times) * 1e6
    figures["lock_time_min_us"] = min(times) * 1e6

    figures["ramp_runs"] = len(states)
    figures["ramp_relocks"] = figures["ramp_restarts"] = 0
    ramp_seeds = list(states.values())
    for seed, (ramp_cases, relocks, restarts) in zip(ramp_seeds, side_by_side(ramp_run, params, ramp_seeds)):
        for case in ramp_cases:
            case["source"] = "ramp %d" % seed
        cases += ramp_cases
        figures["ramp_relocks"] += relocks
        figures["ramp_restarts"] += restarts
    return cases, figures


def visited_codes(cases):
    """Trim codes of every lock case, and the codes the ramps held while the plant ran."""
    return {case["trim"] for case in cases} | {case["held_trim"] for case in cases if "held_trim" in case}


def bandwidth_figures(params, cases):
    """Bandwidth and peaking of every acquisition, the ramps' extremes, and the worst of all."""
    figures = {}
    results = worst.evaluate(params, cases)
    bandwidths = [bandwidth for bandwidth, _ in results]
    peaks = [peaking for _, peaking in results]
    for index, (case, (bandwidth, peaking)) in enumerate(zip(cases, results)):
        if case["source"].startswith("acquisition"):
            seed = case["source"].split()[-1]
            figures["acquisition%s_trim_code" % seed] = case["trim"]
            figures["acquisition%s_count_error" % seed] = case["count_error"]
            figures["acquisition%s_bandwidth_mhz" % seed] = bandwidth / 1e6
            figures["acquisition%s_peaking_db" % seed] = peaking

    ramp = [index for index, case in enumerate(cases) if case["source"].startswith("ramp")]
    for label, pick in (("min", min), ("max", max)):
        index = pick(ramp, key=lambda i: bandwidths[i])
        figures["ramp_bandwidth_%s_mhz" % label] = bandwidths[index] / 1e6
        figures["ramp_bandwidth_%s_temp_c" % label] = cases[index]["temp"]
        figures["ramp_bandwidth_%s_trim_code" % label] = cases[index]["trim"]
    index = max(ramp, key=lambda i: peaks[i])
    figures["ramp_peaking_db"] = peaks[index]
    figures["ramp_peaking_temp_c"] = cases[index]["temp"]

    # the figure the row judges: least margin inside the row, so either end fails it
    index = worst.least_margin(bandwidths, *BANDWIDTH_ROW)
    figures["bandwidth_mhz"] = bandwidths[index] / 1e6
    figures["bandwidth_min_mhz"] = min(bandwidths) / 1e6
    figures["bandwidth_max_mhz"] = max(bandwidths) / 1e6
    figures["bandwidth_worst_from_ramp"] = int(cases[index]["source"].startswith("ramp"))
    figures["bandwidth_worst_seed"] = int(cases[index]["source"].split()[-1])
    figures["bandwidth_worst_temp_c"] = cases[index]["temp"]
    figures["bandwidth_worst_trim_code"] = cases[index]["trim"]
    index = max(range(len(peaks)), key=lambda i: peaks[i])
    figures["peaking_db"] = peaks[index]
    figures["peaking_worst_from_ramp"] = int(cases[index]["source"].startswith("ramp"))
    figures["peaking_worst_seed"] = int(cases[index]["source"].split()[-1])
    figures["peaking_worst_temp_c"] = cases[index]["temp"]
    return figures


def main():
    corner = corner_from_env()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    params, measured = measure(corner, corner.run_dir, expected=worst.expected_codes)
    figures = dict(measured)
    figures["plan_divider_delay_ps"] = PLAN_DIVIDER_DELAY_S * 1e12

    # nominal lock point, rounded count
    point = lock_point(params)
    figures.update({
        "lock_trim_code": point.trim,
        "lock_tail_code": point.tail,
        "lock_amp_code": point.amp_code,
        "lock_count_error": point.count_error,
        "lock_vtune_v": point.vtune,
        "lock_swing_v": point.swing,
        "lock_kvco_mhz_per_v": point.kvco / 1e6,
        "lock_kd_fc_per_ps": point.kd * 1e3,
    })

    # acquisitions and temperature ramps, then detector curves at any code they reached that the
    # expected codes missed; new curves can move the cases, so this repeats
    cases, ramps = lock_cases(params)
    for _ in range(3):
        codes = visited_codes(cases) - set(params.detector().codes)
        if not codes:
            break
        entries, _ = measure_curves(corner, params.kd_swing_v, set(), codes, measured["load_vtune_v"], CURVE_TEMPS)
        curve = params.detector_curve + shift_curves(entries, params.lock_offset_ps)
        params = params.replace(detector_curve=curve).check()
        kd_codes = {code: params.detector().slope(code, params.temp) for code in params.detector().codes}
        params = params.replace(kd_codes=kd_codes, trim_ratio=geometric_step(kd_codes)).check()
        cases, ramps = lock_cases(params)
    else:
        raise BenchError("the lock cases keep moving to trim codes without a detector curve")
    figures["curve_codes"] = len(params.detector().codes)
    figures["curve_codes_rerun"] = len(params.detector().codes) - measured["curve_codes_first"]
    figures.update(curve_figures(params))
    for code, value in sorted(params.kd_codes.items()):
        figures["kd_code%d_fc_per_ps" % code] = value
    figures.update(ramps)
    figures.update(bandwidth_figures(params, cases))
    save_params(params, Path(corner.run_dir) / "params.json")
    worst.save_cases(cases, Path(corner.run_dir) / "lock_cases.json")

    if corner.name in JITTER_CORNERS:
        figures.update(jitter_figures(params, corner))
        print("model bench: jitter figures are estimates from the model", file=sys.stderr)

    for name, minutes in RUN_CPU_MIN.items():
        figures["cpu_%s_min" % name] = minutes
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["spice_cpu_min"] = ((end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)) / 60.0
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, RawError, ValueError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
