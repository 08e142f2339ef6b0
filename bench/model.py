#!/usr/bin/env python3
"""Block simulations at one corner, then the sampled loop model: lock time, bandwidth, peaking and jitter."""

import math
import os
import resource
import sys
from pathlib import Path

# One thread, as for every simulation on the shared machine
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import linear, sequencer
from model.blocks import PLAN_DIVIDER_DELAY_S
from model.noise import jitter_by_source
from model.params import measure_params
from model.trim import lock_point
from rastank.deck import BenchError, corner_from_env
from rastank.raw import RawError
from rastank.spice import SpiceError

SEEDS = range(1, 9)          # tank start phase and divider state of each acquisition
JITTER_CORNERS = ("tt",)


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


def main():
    corner = corner_from_env()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    params, measured = measure_params(corner, corner.run_dir)
    figures = dict(measured)
    figures["plan_divider_delay_ps"] = PLAN_DIVIDER_DELAY_S * 1e12

    # locked point and the linear loop
    point = lock_point(params)
    bandwidth, peaking = linear.bandwidth_peaking(params, point)
    figures.update({
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "lock_trim_code": point.trim,
        "lock_tail_code": point.tail,
        "lock_amp_code": point.amp_code,
        "lock_count_error": point.count_error,
        "lock_vtune_v": point.vtune,
        "lock_swing_v": point.swing,
        "lock_kvco_mhz_per_v": point.kvco / 1e6,
        "lock_kd_fc_per_ps": point.kd * 1e3,
    })

    # acquisition from reset, several start states
    times, relocks, restarts = [], 0, 0
    for seed in SEEDS:
        run = sequencer.acquire(params, seed=seed)
        if not math.isfinite(run.lock_time_s):
            raise BenchError("no lock within the run from seed %d (%s)" % (seed, run.status.events[-3:]))
        times.append(run.lock_time_s)
        relocks += run.relocks
        restarts += run.restarts
    figures.update({
        "lock_time_us": max(times) * 1e6,
        "lock_time_min_us": min(times) * 1e6,
        "lock_relocks": relocks,
        "lock_restarts": restarts,
    })

    if corner.name in JITTER_CORNERS:
        figures.update(jitter_figures(params, corner))
        print("model bench: jitter figures are estimates from the model", file=sys.stderr)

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
