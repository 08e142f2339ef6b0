import argparse
import itertools
import math
import sys
from pathlib import Path

import numpy as np

from model import linear, sequencer, steps, worst
from model.params import load_params
from model.plant import Plant
from model.trim import LockPoint, amp_reading, choose_tail, count_of, lock_point, trim_code

BANDWIDTH = (3e6, 6e6)
PEAKING_DB = 1.5
LOCK_TIME_S = 12e-6
LOCK_RANGE = (0.5, 1.3)
GAIN_WINDOW = 0.20
MIM_C2 = 0.4e-12             # the MIM part of C2; the rest is the varactor and wiring load

# CORNER POINTS
# Each corner's parameter set and lock cases, as the model bench wrote them in its own run
# folder (RUN/CORNER/params.json and lock_cases.json). The sweeps simulate nothing themselves.
CORNERS = ("ss", "tt", "ff")
RUN = {"dir": None}


def corner_file(name, file_name):
    if RUN["dir"] is None:
        raise ValueError("no model bench run given")
    path = Path(RUN["dir"]) / name / file_name
    if not path.is_file():
        raise ValueError("no %s from the model bench at %s (%s)" % (file_name, name, path))
    return path


def corner_params(name, base=None):
    return load_params(corner_file(name, "params.json"))


def corner_cases(name):
    return worst.load_cases(corner_file(name, "lock_cases.json"))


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


# POSITION TERM

FIRST_POSITION_TERMS = {-3: 2, -2: 1, -1: 1, 0: 0, 1: -1, 2: -1, 3: -1}


def position_cases(params, table):
    """Bandwidth with the band curves shifted over +-50 MHz and either read of each bracketing band.

    Returns (shift, band, count error, trim, bandwidth) rows.
    """
    tail = choose_tail(params)
    rows = []
    for shift in np.arange(-50e6, 50.1e6, 5e6):
        shifted = params.replace(band_f0=[f + shift for f in params.band_f0])
        counts = [f * 2 * 64 / (shifted.f_ref * shifted.n) - 128 for f in shifted.band_f0]
        past = next((band for band in range(8) if counts[band] < 0), None)
        if past is None or past == 0:
            continue
        before = past - 1
        for high, low in itertools.product(*[(math.floor(counts[band]), math.ceil(counts[band])) for band in (before, past)]):
            band, error = (before, high) if abs(high) <= abs(low) else (past, low)
            vtune = shifted.vtune_for(band, shifted.f_target)
            swing = shifted.swing_at(tail, None, vtune)
            amp = amp_reading(shifted.amp_thresholds_v, swing)
            term = table[max(min(table), min(max(table), error))]
            trim = max(0, min(15, trim_code(amp, band, 0) + term))
            point = LockPoint(band=band, tail=tail, trim=trim, amp_code=amp, count_error=error, vtune=vtune,
                              swing=swing, kvco=shifted.kvco_at(band, vtune), kd=shifted.kd_at(trim, swing))
            rows.append((shift, band, error, trim, linear.bandwidth_peaking(shifted, point)[0]))
    return rows


def position(base):
    print("Position term: band curves shifted over +-50 MHz in 5 MHz steps, both reads of each bracketing band")
    ok = True
    for corner in CORNERS:
        params = corner_params(corner)
        for label, table in (("reset", None), ("first", FIRST_POSITION_TERMS)):
            table = table or {error: trim_code(0, 0, error) - trim_code(0, 0, 0) for error in range(-3, 4)}
            rows = position_cases(params, table)
            bandwidths = [row[4] for row in rows]
            flips = len({(row[0], row[1]) for row in rows if
                         len({other[3] for other in rows if other[:2] == row[:2]}) > 1})
            print("  %s %-5s table: bandwidth %.2f to %.2f MHz, %d of %d shifts keep one band at two trim codes"
                  % (corner, label, min(bandwidths) / 1e6, max(bandwidths) / 1e6, flips, len({row[0] for row in rows})))
            if label == "reset":
                ok &= report("position %s trim moved by the window phase" % corner, "%d" % flips, "== 0", flips == 0)
    return ok


# PUMP GAIN SCALE

DESIGN_WINDOW = (3.3e6, 5.7e6)
GAIN_SCALES = np.round(np.arange(0.60, 1.1001, 0.01), 2)
CANDIDATES = 8


def gain_rows(corner_cases_list, scales=GAIN_SCALES):
    """(scale, least bandwidth, largest bandwidth, largest peaking, margin inside DESIGN_WINDOW) a scale."""
    rows = []
    for scale in scales:
        low, high, peak = math.inf, 0.0, 0.0
        for params, cases in corner_cases_list:
            for bandwidth, peaking in worst.evaluate(params, cases, gain_scale=scale):
                low, high, peak = min(low, bandwidth), max(high, bandwidth), max(peak, peaking)
        rows.append((float(scale), low, high, peak, min(low - DESIGN_WINDOW[0], DESIGN_WINDOW[1] - high)))
    return rows


def gain(base):
    """Detector gain scale for the worst bandwidth over every lock case of every corner in 3.3 to 5.7 MHz."""
    print("Gain: detector gain scaled on the bench's lock cases (every acquisition and the ramps), ss, tt and ff")
    corners = {}
    for name in CORNERS:
        params, cases = corner_params(name), corner_cases(name)
        results = worst.evaluate(params, cases)
        order = sorted(range(len(cases)), key=lambda index: results[index][0])
        peaks = sorted(range(len(cases)), key=lambda index: -results[index][1])
        # Bandwidth rises with the gain in every case, so the extremes at any scale lie among
        # the extremes at scale 1; the chosen scale is checked on every case below.
        picked = sorted(set(order[:CANDIDATES] + order[-CANDIDATES:] + peaks[:CANDIDATES]))
        corners[name] = (params, cases, [cases[index] for index in picked])
        print("  %s: %d cases, bandwidth %.2f to %.2f MHz, peaking up to %.2f dB at scale 1"
              % (name, len(cases), results[order[0]][0] / 1e6, results[order[-1]][0] / 1e6, results[peaks[0]][1]))

    rows = gain_rows([(params, picked) for params, _, picked in corners.values()])
    for scale, low, high, peak, margin in rows[::5]:
        print("  scale %.2f   bandwidth %.2f to %.2f MHz   peaking %.2f dB" % (scale, low / 1e6, high / 1e6, peak))
    scale = max(rows, key=lambda row: row[4])[0]
    inside = [row[0] for row in rows if row[4] >= 0]

    ok = True
    low, high, peak = math.inf, 0.0, 0.0
    for name, (params, cases, _) in corners.items():
        results = worst.evaluate(params, cases, gain_scale=scale)
        bandwidths = [bandwidth for bandwidth, _ in results]
        print("  %s at scale %.2f: bandwidth %.2f to %.2f MHz, peaking up to %.2f dB"
              % (name, scale, min(bandwidths) / 1e6, max(bandwidths) / 1e6, max(p for _, p in results)))
        low, high = min(low, min(bandwidths)), max(high, max(bandwidths))
        peak = max(peak, max(p for _, p in results))
    best = max(rows, key=lambda row: row[4])
    report("gain scale with the most margin", "%.2f" % scale, "of the present detector gain", True)
    report("margin at that scale", "%+.3f MHz" % (best[4] / 1e6), "inside 3.3 to 5.7", best[4] >= 0)
    report("gain scales inside 3.3 to 5.7 MHz", "%.2f to %.2f" % (min(inside), max(inside)) if inside else "none",
           "at every corner", bool(inside))

    ok &= report("gain least bandwidth at that scale", "%.2f MHz" % (low / 1e6), ">= 3.3", low >= DESIGN_WINDOW[0])
    ok &= report("gain largest bandwidth at that scale", "%.2f MHz" % (high / 1e6), "<= 5.7", high <= DESIGN_WINDOW[1])
    ok &= report("gain largest peaking at that scale", "%.2f dB" % peak, "<= 1.5", peak <= PEAKING_DB)

    # the same with kd.R1 per volt of swing at code 8 equal to tt's at every corner, as a flat pump gives
    reference = corners["tt"][0].kd_at(8, 1.0) * corners["tt"][0].r1
    flat = []
    for name, (params, _, picked) in corners.items():
        factor = reference / (params.kd_at(8, 1.0) * params.r1)
        print("  %s: kd.R1 per volt of swing at code 8 is %.3f of tt's" % (name, 1.0 / factor))
        flat.append((params, picked, factor))
    rows = []
    for scale in GAIN_SCALES:
        least, largest = math.inf, 0.0
        for params, picked, factor in flat:
            for bandwidth, _ in worst.evaluate(params, picked, gain_scale=scale * factor):
                least, largest = min(least, bandwidth), max(largest, bandwidth)
        rows.append((float(scale), least, largest, min(least - DESIGN_WINDOW[0], DESIGN_WINDOW[1] - largest)))
    best = max(rows, key=lambda row: row[3])
    report("flat kd.R1: scale of tt's gain", "%.2f" % best[0], "bandwidth %.2f to %.2f MHz" % (best[1] / 1e6, best[2] / 1e6),
           True)
    return ok and bool(inside)


SWEEPS = {"dr1": dr1, "gain": gain, "position": position, "dr2": dr2, "dr4": dr4, "dr5": dr5, "dr7": dr7, "helper": helper, "ramp": ramp}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Design review sweeps on the sampled loop model")
    parser.add_argument("sweep", choices=sorted(SWEEPS) + ["all"])
    parser.add_argument("--run", required=True,
                        help="the model bench's run folder, holding CORNER/params.json and CORNER/lock_cases.json")
    args = parser.parse_args(argv)
    RUN["dir"] = args.run
    try:
        base = corner_params("tt")
    except ValueError as error:
        print("sweeps cannot run: %s" % error)
        return 1
    print("corner points from %s" % args.run)
    names = sorted(SWEEPS) if args.sweep == "all" else [args.sweep]
    results = {}
    for name in names:
        try:
            results[name] = SWEEPS[name](base)
        except ValueError as error:
            print("%s cannot run: %s" % (name, error))
            results[name] = False
        print()
    missed = [name for name, ok in results.items() if not ok]
    print("sweeps with a miss: %s" % (", ".join(missed) if missed else "none"))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
