import argparse
import itertools
import math
import sys

import numpy as np

from model import linear, sequencer, steps
from model.params import LoopParams
from model.plant import Plant
from model.blocks import kvco_curve
from model.trim import LockPoint, amp_reading, count_of, lock_point, trim_code

BANDWIDTH = (3e6, 6e6)
PEAKING_DB = 1.5
LOCK_TIME_S = 12e-6
LOCK_RANGE = (0.5, 1.3)
GAIN_WINDOW = 0.20
MIM_C2 = 0.4e-12             # the MIM part of C2; the rest is the varactor and wiring load

# CORNER POINTS
# Figures printed by the model bench (signoff sim build/dev/model.toml model --corner NAME,
# schematic), copied by hand. The sweeps build their corner parameters from these with the
# bench's own reductions and simulate nothing themselves.
CORNER_FIGURES = {
    "tt": {
        "f_b0_mhz": 4329.93, "f_b1_mhz": 4223.32, "f_b2_mhz": 4122.95, "f_b3_mhz": 4028.45,
        "f_b4_mhz": 3940.66, "f_b5_mhz": 3856.91, "f_b6_mhz": 3778.05, "f_b7_mhz": 3703.47,
        "swing_a0_v": 0.187439, "swing_a1_v": 0.217527, "swing_a2_v": 0.247194, "swing_a3_v": 0.276595,
        "swing_a4_v": 0.305751, "swing_a5_v": 0.334586, "swing_a6_v": 0.36284, "swing_a7_v": 0.389999,
        "lock_band": 3.0, "f_lock_band_kvco040_mhz": 3925.15, "vtune_lock_band_kvco040_v": 0.586887,
        "swing_lock_band_kvco040_v": 0.330851, "f_lock_band_kvco065_mhz": 3978.4,
        "vtune_lock_band_kvco065_v": 0.743394, "swing_lock_band_kvco065_v": 0.345303,
        "f_lock_band_kvco090_mhz": 4029.29, "vtune_lock_band_kvco090_v": 0.900463,
        "swing_lock_band_kvco090_v": 0.36284, "f_lock_band_kvco115_mhz": 4073.99,
        "vtune_lock_band_kvco115_v": 1.05813, "swing_lock_band_kvco115_v": 0.37667,
        "f_lock_band_kvco140_mhz": 4117.45, "vtune_lock_band_kvco140_v": 1.21665,
        "swing_lock_band_kvco140_v": 0.389462, "kd_fc_per_ps": 1.34729, "kd_lock_code": 8.0,
        "kd_lock_code_fc_per_ps": 1.34729, "kd_code15_fc_per_ps": 2.2446, "swing_v": 0.36284,
        "trim_ratio": 1.07564, "lock_offset_ps": -2.30311, "r1_kohm": 1.77489, "c1_pf": 269.673,
        "c2_pf": 2.55639, "load_branch_kohm": 28.1382, "load_branch_pf": 0.954239,
    },
    "ss": {
        "f_b0_mhz": 4312.22, "f_b1_mhz": 4192.33, "f_b2_mhz": 4081.74, "f_b3_mhz": 3977.28,
        "f_b4_mhz": 3883.79, "f_b5_mhz": 3792.41, "f_b6_mhz": 3707.91, "f_b7_mhz": 3627.48,
        "swing_a0_v": 0.149439, "swing_a1_v": 0.17825, "swing_a2_v": 0.206496, "swing_a3_v": 0.233172,
        "swing_a4_v": 0.259208, "swing_a5_v": 0.284731, "swing_a6_v": 0.309964, "swing_a7_v": 0.334812,
        "lock_band": 3.0, "f_lock_band_kvco040_mhz": 3883.06, "vtune_lock_band_kvco040_v": 0.565457,
        "swing_lock_band_kvco040_v": 0.303247, "f_lock_band_kvco065_mhz": 3933.26,
        "vtune_lock_band_kvco065_v": 0.732693, "swing_lock_band_kvco065_v": 0.319499,
        "f_lock_band_kvco090_mhz": 3980.8, "vtune_lock_band_kvco090_v": 0.900423,
        "swing_lock_band_kvco090_v": 0.334812, "f_lock_band_kvco115_mhz": 4028.28,
        "vtune_lock_band_kvco115_v": 1.06907, "swing_lock_band_kvco115_v": 0.358097,
        "f_lock_band_kvco140_mhz": 4065.84, "vtune_lock_band_kvco140_v": 1.23807,
        "swing_lock_band_kvco140_v": 0.384959, "kd_fc_per_ps": 0.983469, "kd_lock_code": 8.0,
        "kd_lock_code_fc_per_ps": 0.983469, "kd_code15_fc_per_ps": 1.3529, "swing_v": 0.334812,
        "trim_ratio": 1.04661, "lock_offset_ps": -7.96619, "r1_kohm": 2.11012, "c1_pf": 301.346,
        "c2_pf": 2.15362, "load_branch_kohm": 87.0544, "load_branch_pf": 0.333595,
    },
    "ff": {
        "f_b0_mhz": 4340.54, "f_b1_mhz": 4246.59, "f_b2_mhz": 4156.75, "f_b3_mhz": 4072.53,
        "f_b4_mhz": 3991.41, "f_b5_mhz": 3915.8, "f_b6_mhz": 3843.32, "f_b7_mhz": 3775.18,
        "swing_a0_v": 0.213027, "swing_a1_v": 0.244109, "swing_a2_v": 0.274866, "swing_a3_v": 0.305485,
        "swing_a4_v": 0.335834, "swing_a5_v": 0.366164, "swing_a6_v": 0.395464, "swing_a7_v": 0.423541,
        "lock_band": 4.0, "f_lock_band_kvco040_mhz": 3895.49, "vtune_lock_band_kvco040_v": 0.609275,
        "swing_lock_band_kvco040_v": 0.315832, "f_lock_band_kvco065_mhz": 3940.16,
        "vtune_lock_band_kvco065_v": 0.754548, "swing_lock_band_kvco065_v": 0.323453,
        "f_lock_band_kvco090_mhz": 3990.68, "vtune_lock_band_kvco090_v": 0.900479,
        "swing_lock_band_kvco090_v": 0.335837, "f_lock_band_kvco115_mhz": 4040.28,
        "vtune_lock_band_kvco115_v": 1.04699, "swing_lock_band_kvco115_v": 0.350662,
        "f_lock_band_kvco140_mhz": 4083.59, "vtune_lock_band_kvco140_v": 1.19407,
        "swing_lock_band_kvco140_v": 0.364585, "kd_fc_per_ps": 1.3697, "kd_lock_code": 9.0,
        "kd_lock_code_fc_per_ps": 1.52641, "kd_code15_fc_per_ps": 2.51592, "swing_v": 0.335834,
        "trim_ratio": 1.09075, "lock_offset_ps": 2.50933, "r1_kohm": 1.49149, "c1_pf": 239.482,
        "c2_pf": 2.72875, "load_branch_kohm": 16.4661, "load_branch_pf": 1.45295,
    },
}

KVCO_LABELS = ("kvco040", "kvco065", "kvco090", "kvco115", "kvco140")


def params_from_figures(figures):
    """LoopParams from the model bench's printed figures, as the bench builds them."""
    band_f0 = [figures["f_b%d_mhz" % band] * 1e6 for band in range(8)]
    lock_band = int(figures["lock_band"])
    vtunes = [figures["vtune_lock_band_%s_v" % label] for label in KVCO_LABELS]
    frequencies = [figures["f_lock_band_%s_mhz" % label] * 1e6 for label in KVCO_LABELS]
    swings = [figures["swing_lock_band_%s_v" % label] for label in KVCO_LABELS]
    kvco_lock, shape = kvco_curve(vtunes, frequencies)
    shift = figures["f_lock_band_kvco090_mhz"] * 1e6 - band_f0[lock_band]
    band_f0 = [f + shift for f in band_f0]
    reference = swings[KVCO_LABELS.index("kvco090")]
    return LoopParams(
        band_f0=band_f0,
        kvco=[kvco_lock * (f / band_f0[lock_band]) ** 3 for f in band_f0],
        kvco_shape=shape,
        swing_v=[figures["swing_a%d_v" % code] for code in range(8)],
        swing_shape=sorted((v, a / reference) for v, a in zip(vtunes, swings)),
        kd_fc_per_ps=figures["kd_fc_per_ps"], kd_swing_v=figures["swing_v"],
        kd_codes={8: figures["kd_fc_per_ps"], int(figures["kd_lock_code"]): figures["kd_lock_code_fc_per_ps"],
                  15: figures["kd_code15_fc_per_ps"]},
        trim_ratio=figures["trim_ratio"], lock_offset_ps=figures["lock_offset_ps"],
        r1=figures["r1_kohm"] * 1e3, c1=figures["c1_pf"] * 1e-12, c2=figures["c2_pf"] * 1e-12,
        load_r=figures["load_branch_kohm"] * 1e3, load_c=figures["load_branch_pf"] * 1e-12,
        temp={"tt": 27.0, "ss": 125.0, "ff": -40.0}[figures["corner"]],
        vdd={"tt": 1.8, "ss": 1.71, "ff": 1.89}[figures["corner"]],
        corner=figures["corner"]).check()


def corner_params(name, base=None):
    if name in CORNER_FIGURES:
        return params_from_figures(dict(CORNER_FIGURES[name], corner=name))
    if name == "tt":
        return base or LoopParams.typical()
    raise ValueError("no bench figures for corner %s" % name)


def design_product(params):
    """kd.R1.Kvco at trim code 8, the swing target and the preset, in the locking band."""
    band = params.lock_band()
    return params.kd_at(8, 0.36) * params.r1 * params.kvco_at(band, params.vtune_preset)


def report(name, value, limit_text, ok):
    print("%-44s %12s   %s%s" % (name, value, limit_text, "" if ok else "   MISS"))
    return ok


# DR1

def dr1(base):
    """Trim window ends x resistor and MIM corners x temperature ends, varactor load in C2."""
    print("DR1: bandwidth and peaking over the trim window, the res and cap corners and both temperature ends")
    print("point: %s, gain product at the trim window ends +-%d%%" % (base.corner, GAIN_WINDOW * 100))
    point = lock_point(base)
    worst = {"bw_min": math.inf, "bw_max": 0.0, "peak_max": 0.0}
    ok = True
    for gain, res, temp, cap in itertools.product((1 - GAIN_WINDOW, 1.0, 1 + GAIN_WINDOW), (0.9, 1.1),
                                                  (-40.0, 125.0), (0.885, 1.115)):
        temp_factor = 0.92 if temp < 0 else 1.10
        r1 = base.r1 * res * temp_factor
        params = base.replace(r1=r1, c1=base.c1 * cap, c2=base.c2 - MIM_C2 + MIM_C2 * cap)
        # gm tracks 1/R1 through the constant-gm bias, so kd.R1 is held
        kd = point.kd * gain * base.r1 / r1
        bandwidth, peaking = linear.bandwidth_peaking(params, LockPoint(**dict(point.__dict__, kd=kd)))
        print("  gain %.2f  R1 x%.3f  cap x%.3f  %4d C   bandwidth %.2f MHz  peaking %.2f dB"
              % (gain, res * temp_factor, cap, temp, bandwidth / 1e6, peaking))
        worst["bw_min"] = min(worst["bw_min"], bandwidth)
        worst["bw_max"] = max(worst["bw_max"], bandwidth)
        worst["peak_max"] = max(worst["peak_max"], peaking)
    ok &= report("dr1 least bandwidth", "%.2f MHz" % (worst["bw_min"] / 1e6), ">= 3", worst["bw_min"] >= BANDWIDTH[0])
    ok &= report("dr1 largest bandwidth", "%.2f MHz" % (worst["bw_max"] / 1e6), "<= 6", worst["bw_max"] <= BANDWIDTH[1])
    ok &= report("dr1 largest peaking", "%.2f dB" % worst["peak_max"], "<= 1.5", worst["peak_max"] <= PEAKING_DB)
    return ok


# DR2

def dr2(base):
    """Gain product after trim over swing, band and lock position, band choice off by one count."""
    print("DR2: gain product kd.R1.Kvco after trim, against the tt product at trim code 8, swing 0.36 V and the preset")
    ok = True
    for corner in ("ss", "tt", "ff"):
        params = corner_params(corner, base)
        target = design_product(base)
        products, bandwidths, peaks = [], [], []
        for band in range(8):
            for vtune in np.arange(LOCK_RANGE[0], LOCK_RANGE[1] + 1e-9, 0.1):
                f_preset = params.band_f0[band]
                kvco = params.kvco_at(band, vtune)
                # the band lies here only if 4 GHz is reached at this vtune
                if abs(params.frequency_at(band, vtune) - params.f_target) > 0.5 * kvco * 0.1:
                    continue
                for tail in range(8):
                    swing = params.swing_at(tail, None, vtune)
                    if not 0.32 <= params.swing_at(tail, None, params.vtune_preset) <= 0.40:
                        continue
                    for threshold_error in (0.96, 1.0, 1.04):
                        thresholds = [level * threshold_error for level in params.amp_thresholds_v]
                        amp = amp_reading(thresholds, swing)
                        for off_by in (-1, 0, 1):
                            count_error = count_of(f_preset, params.f_ref, params.n) - 128 + off_by
                            trim = trim_code(amp, band, count_error)
                            kd = params.kd_at(trim, swing)
                            products.append(kd * params.r1 * kvco / target)
                            point = LockPoint(band=band, tail=tail, trim=trim, amp_code=amp, count_error=count_error,
                                              vtune=vtune, swing=swing, kvco=kvco, kd=kd)
                            bandwidth, peaking = linear.bandwidth_peaking(params, point)
                            bandwidths.append(bandwidth)
                            peaks.append(peaking)
        if not products:
            ok &= report("dr2 %s cases" % corner, "0", "> 0", False)
            continue
        low, high = min(products), max(products)
        print("  %s: %d cases, gain product %.3f to %.3f, bandwidth %.2f to %.2f MHz, peaking up to %.2f dB"
              % (corner, len(products), low, high, min(bandwidths) / 1e6, max(bandwidths) / 1e6, max(peaks)))
        ok &= report("dr2 %s gain product low" % corner, "%.3f" % low, ">= %.2f" % (1 - GAIN_WINDOW), low >= 1 - GAIN_WINDOW)
        ok &= report("dr2 %s gain product high" % corner, "%.3f" % high, "<= %.2f" % (1 + GAIN_WINDOW), high <= 1 + GAIN_WINDOW)
        ok &= report("dr2 %s bandwidth low" % corner, "%.2f MHz" % (min(bandwidths) / 1e6), ">= 3", min(bandwidths) >= BANDWIDTH[0])
        ok &= report("dr2 %s bandwidth high" % corner, "%.2f MHz" % (max(bandwidths) / 1e6), "<= 6", max(bandwidths) <= BANDWIDTH[1])
        ok &= report("dr2 %s peaking" % corner, "%.2f dB" % max(peaks), "<= 1.5", max(peaks) <= PEAKING_DB)
    return ok


# DR4

def handoff_run(params, residual_hz, phase_ps, cycles=1500):
    """Sub-sampling loop alone from a residual frequency error; slips and settling time."""
    point = lock_point(params)
    plant, controls = steps.locked_plant(params, point)
    plant.vtune = params.vtune_for(point.band, params.f_target + residual_hz)
    plant.theta += phase_ps * 1e-12 * params.f_target
    phases, slips, pfd_slips = [], 0, 0
    previous = plant.phase_s * 1e12
    for _ in range(cycles):
        obs = plant.step(controls)
        if abs(obs["phase_ps"] - previous) > 125:
            slips += 1
        pfd_slips += obs["slip"]
        previous = obs["phase_ps"]
        phases.append(obs["phase_ps"])
    phases = np.array(phases)
    index = sequencer.settle_index(phases, np.ones(phases.size, dtype=bool), 2.0)
    settle = math.inf if index is None else index * params.t_ref
    return slips, pfd_slips, settle


def dr4(base):
    print("DR4: helper released at the residual bound of 3.1 MHz, ss point, sub-sampling loop alone")
    params = corner_params("ss", base)
    ok = True
    worst_slips, worst_settle = 0, 0.0
    for residual in (-3.1e6, -1.5e6, 0.0, 1.5e6, 3.1e6):
        for phase in (-120, -60, 0, 60, 120):
            slips, pfd_slips, settle = handoff_run(params, residual, phase)
            worst_slips = max(worst_slips, slips)
            worst_settle = max(worst_settle, settle)
            print("  residual %+5.1f MHz  phase %+4d ps   slips %d  slip flags %d  settled in %.2f us"
                  % (residual / 1e6, phase, slips, pfd_slips, settle * 1e6))
    total = sequencer.acquire(params, seed=1).lock_time_s
    ok &= report("dr4 cycle slips at handoff", "%d" % worst_slips, "reported", True)
    ok &= report("dr4 longest settling after handoff", "%.2f us" % (worst_settle * 1e6), "<= 1.3 (budget)", worst_settle <= 1.3e-6)
    ok &= report("dr4 lock from reset at ss, seed 1", "%.2f us" % (total * 1e6), "<= 12", total <= LOCK_TIME_S)
    return ok


# DR5

def locked_run(params, seed=1, divider_delay=None, dead_zone=None, hold_s=20e-6, temp_ramp=None):
    if dead_zone is not None:
        params = params.replace(dead_zone_s=dead_zone)
    plant = Plant(params, seed=seed)
    if temp_ramp:
        plant.temp = temp_ramp["start"]
    if divider_delay is not None:
        plant.divider_delay_s = divider_delay
    trims = []

    def follow(plant, controls, obs):
        if temp_ramp and plant.cycle > temp_ramp["from_cycle"]:
            progress = min(1.0, (plant.cycle - temp_ramp["from_cycle"]) / temp_ramp["cycles"])
            plant.temp = temp_ramp["start"] + progress * (temp_ramp["stop"] - temp_ramp["start"])
        if plant.cycle % 2048 == 0:
            trims.append((plant.cycle, plant.temp, controls["trim"], obs["vtune"]))

    max_s = 14e-6 + hold_s + (temp_ramp["cycles"] * params.t_ref if temp_ramp else 0)
    run = sequencer.acquire(params, plant=plant, max_s=max_s, after_lock_s=max_s, on_step=follow)
    return run, trims


def dr5(base):
    print("DR5: divider-chain delay over one oscillator period at both dead-zone ends, then a temperature ramp in lock")
    ok = True
    for corner in ("ss", "ff"):
        params = corner_params(corner, base)
        for dead_zone in (200e-12, 400e-12):
            relocks, times = 0, []
            for step in range(10):
                delay = params.divider_delay_s + step * 25e-12
                run, _ = locked_run(params, seed=step + 1, divider_delay=delay, dead_zone=dead_zone)
                relocks += run.relocks + run.restarts
                times.append(run.lock_time_s)
            worst = max(times)
            print("  %s dead zone %d ps: relocks and restarts %d, lock %.2f to %.2f us"
                  % (corner, dead_zone * 1e12, relocks, min(times) * 1e6, worst * 1e6))
            ok &= report("dr5 %s dz %d ps relocks" % (corner, dead_zone * 1e12), "%d" % relocks, "== 0", relocks == 0)
            ok &= report("dr5 %s dz %d ps lock time" % (corner, dead_zone * 1e12), "%.2f us" % (worst * 1e6), "<= 12",
                         worst <= LOCK_TIME_S)
    ok &= ramp(base, label="dr5")
    return ok


def ramp(base, label="ramp"):
    """-40 to 125 C ramp in lock (compressed to 300 us), trim following the swing reread."""
    params = corner_params("tt", base)
    ok = True
    for start, stop in ((-40.0, 125.0), (125.0, -40.0)):
        plant_params = params
        ramp_cycles = 37500
        run, trims = locked_run(plant_params, temp_ramp={"start": start, "stop": stop, "from_cycle": 2000,
                                                          "cycles": ramp_cycles}, hold_s=4e-6)
        codes = [code for _, _, code, _ in trims]
        print("  ramp %+d to %+d C: relocks %d, restarts %d, slips %d, trim codes %s, vtune %.3f to %.3f V"
              % (start, stop, run.relocks, run.restarts, run.slips, sorted(set(codes)),
                 min(v for *_, v in trims), max(v for *_, v in trims)))
        ok &= report("%s ramp %+d to %+d C relocks" % (label, start, stop), "%d" % run.relocks, "== 0", run.relocks == 0)
    return ok


# DR7

def dr7(base):
    print("DR7: counter quantisation and window phase on the ss and ff band curves")
    ok = True
    for corner in ("ss", "ff"):
        params = corner_params(corner, base)
        positions = []
        for offset in np.linspace(-60e6, 60e6, 7):
            shifted = params.replace(band_f0=[f + offset for f in params.band_f0])
            for phase_step in range(4):
                for error in (-1, 0, 1):
                    plant = Plant(shifted, seed=11 + phase_step)
                    plant.divider_phase = phase_step * shifted.n / 4
                    plant.count_error = error
                    run = sequencer.acquire(shifted, plant=plant, max_s=12e-6, after_lock_s=0.5e-6)
                    band = run.status.band
                    positions.append(shifted.vtune_for(band, shifted.f_target))
        low, high = min(positions), max(positions)
        print("  %s: lock vtune of the chosen band %.3f to %.3f V over %d cases" % (corner, low, high, len(positions)))
        ok &= report("dr7 %s lowest lock vtune" % corner, "%.3f V" % low, ">= 0.5", low >= LOCK_RANGE[0])
        ok &= report("dr7 %s highest lock vtune" % corner, "%.3f V" % high, "<= 1.3", high <= LOCK_RANGE[1])
    return ok


# HELPER START

def helper(base):
    print("Helper start phase and frequency: acquisition from reset with the divider state and vtune at power-up swept")
    ok = True
    for corner in ("ss", "tt", "ff"):
        params = corner_params(corner, base)
        times, relocks = [], 0
        for phase in np.linspace(0, params.n, 8, endpoint=False):
            for vtune in (0.0, 0.9, 1.6):
                plant = Plant(params, seed=int(phase) + 1)
                plant.divider_phase = phase
                plant.vtune = vtune
                run = sequencer.acquire(params, plant=plant)
                times.append(run.lock_time_s)
                relocks += run.relocks + run.restarts
        worst = max(times)
        print("  %s: lock %.2f to %.2f us over %d starts, relocks and restarts %d"
              % (corner, min(times) * 1e6, worst * 1e6, len(times), relocks))
        ok &= report("helper %s longest lock" % corner, "%.2f us" % (worst * 1e6), "<= 12", worst <= LOCK_TIME_S)
    return ok


SWEEPS = {"dr1": dr1, "dr2": dr2, "dr4": dr4, "dr5": dr5, "dr7": dr7, "helper": helper, "ramp": ramp}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Design review sweeps on the sampled loop model")
    parser.add_argument("sweep", choices=sorted(SWEEPS) + ["all"])
    args = parser.parse_args(argv)
    base = corner_params("tt") if "tt" in CORNER_FIGURES else LoopParams.typical()
    names = sorted(SWEEPS) if args.sweep == "all" else [args.sweep]
    results = {}
    for name in names:
        results[name] = SWEEPS[name](base)
        print()
    missed = [name for name, ok in results.items() if not ok]
    print("sweeps with a miss: %s" % (", ".join(missed) if missed else "none"))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
