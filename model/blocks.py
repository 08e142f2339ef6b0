from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model.detector import DetectorCurve
from model.params import BANDS, TAILS, LoopParams
from model.trim import TRIM_RATIO, choose_tail, lock_point
from rastank import measure as waves
from rastank.deck import TANK_NEXT_STAGES, BenchError, bits, code_sources
from rastank.raw import read_raw
from rastank.spice import figures as parse_figures
from rastank.spice import run_ngspice

# OSCILLATOR RUNS
KICK = 1e-3
START_CHARGE = 0.6e-12      # C into vcop after the op, about half the tank's charge swing
START_WIDTH = 20e-12
MAX_STEP = 5e-12
TANK_STOP = 6e-9
TANK_FROM = 4e-9
KVCO_POINTS = (("kvco040", 0.58), ("kvco065", 0.74), ("kvco115", 1.06), ("kvco140", 1.22))   # labels as the sweeps read them
DEFAULT_TAIL = 5
KVCO_GUESS = 350e6          # Hz/V, only to centre tuning runs that the caller makes

# DETECTOR RUNS
SSPD_OFFSET_PS = 10.0
SSPD_STOP = 32.1e-9
SSPD_WINDOW = (24.02e-9, 32.02e-9)
TANK_PHASE = 151.2          # degrees at zero offset, from the detector bench
DEGREES_PER_PS = 1.44
DETECTOR_TIMING = {"ramp_s": 40e-12, "clk2g_s": 0.25e-9}
REF_MIDDLE = 1.02e-9        # refclk ramps are centred here, so TANK_PHASE keeps its meaning
SAMPLE_EDGE = REF_MIDDLE + 24e-9    # the refclk edge whose charge SSPD_WINDOW reads
HOLD_START = 0.4            # hold nodes, near their running level at tt
PULSE_SPREAD = 20e-12       # largest spread of the pulse edges across the detector runs
ENABLE_FIRST = 17e-9        # first reference edge after ss_en rises
ENABLE_LEAD = 2.7e-9        # ss_en rises this long before it, as the compare bench closes
ENABLE_CYCLES = 5
CURVE_LAGS_PS = (-40.0, -20.0, -10.0, 0.0, 10.0, 20.0, 40.0)
CURVE_SHORT_LAGS_PS = (-10.0, 10.0)     # codes that take the whole curve of another, scaled
CURVE_HOLD = 2              # reference cycles at each lag, the last one read
CURVE_FIRST = 1             # first edge of the first lag, once the pump has settled from the op
CURVE_STEP_AT = 4.5e-9      # the phase steps this long after an edge, once the pump pulse has ended
CURVE_STEP_TIME = 0.5e-9
CURVE_TEMPS = (-40.0, 27.0, 125.0)

# FILTER AC RUN
LOAD_FIT_TO = 100e6         # the load fit spans the loop's band and its high pole
WIRING_VTUNE = 30e-15       # estimated wiring on vtune in the analog top

# HELPER PUMP RUN
HELPER_VTUNE = 0.9
HELPER_WIDTHS_PS = (1000, 1500)     # net widths for the pump current, well past the dead zone
HELPER_NAMES = ["charge_up_1000", "charge_up_1500", "charge_dn_1000", "charge_dn_1500",
                "zone_up_ps", "zone_dn_ps", "fired_up_ps", "fired_dn_ps", "slip_ps"]

RUN_CPU_MIN = {}              # CPU minutes of each deck in this process
DECK_SPLIT = 8                # ngspice processes a run list is shared out to, one thread each (one run a deck up to 8)

# HELPER PATH, FROM THE PLAN
PLAN_DIVIDER_DELAY_S = 0.6e-9

OSCILLATOR = """
* OSCILLATOR AND ITS NEXT STAGES
xvco vcop vcon vtune b0 b1 b2 a0 a1 a2 ivco vdd 0 vco
xlpf vtune 0 lpf
%s
cw_vtune vtune 0 30f
i_cml1 vdd icml1 50u
i_cml2 vdd icml2 50u
i_vco vdd ivco 50u
""" % TANK_NEXT_STAGES


# REDUCTIONS

def tank_figures(t, vp, vn, t_from, t_to):
    """Frequency of vp - vn and single-ended peak swing over [t_from, t_to]."""
    t = np.asarray(t, dtype=float)
    window = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(window) < 10:
        raise BenchError("too few samples between %.3g and %.3g s" % (t_from, t_to))
    frequency = waves.frequency(t, np.asarray(vp) - np.asarray(vn), 0.0, t_from, t_to)
    swing = 0.25 * (np.ptp(np.asarray(vp)[window]) + np.ptp(np.asarray(vn)[window]))
    return frequency, float(swing)


def kvco_curve(vtunes, frequencies, preset=0.9):
    """Kvco at the preset and its shape [(vtune, Kvco / Kvco at preset)] from tuning points.

    Slopes are taken between neighbouring points and placed at their midpoints; the value at
    the preset is interpolated between the two midpoints around it, or taken from the nearest
    midpoint when every point lies on one side of it.
    """
    order = np.argsort(vtunes)
    v = np.asarray(vtunes, dtype=float)[order]
    f = np.asarray(frequencies, dtype=float)[order]
    if v.size < 3 or np.any(np.diff(v) <= 0):
        raise ValueError("at least three distinct vtune points are needed")
    slopes = np.diff(f) / np.diff(v)
    if np.any(slopes <= 0):
        raise ValueError("frequency does not rise with vtune")
    middles = 0.5 * (v[1:] + v[:-1])
    at_preset = float(np.interp(preset, middles, slopes))
    shape = [(float(m), float(s / at_preset)) for m, s in zip(middles, slopes)]
    return at_preset, shape


def detector_gain(charge_plus, charge_minus, offset_ps):
    """Charge per ps of tank lag and the zero-charge offset, from +-offset_ps runs (fC, ps)."""
    if not offset_ps > 0:
        raise ValueError("offset must be positive")
    gain = (charge_plus - charge_minus) / (2 * offset_ps)
    if not gain > 0:
        raise ValueError("detector gain %.3g fC/ps has the wrong sign" % gain)
    offset = -0.5 * (charge_plus + charge_minus) / gain
    return gain, offset


def pulse_timing(values, labels, sample_s):
    """Pump pulse delay after the sample and its width (s), from the pulse edges of each run.

    Every run sees the same clocks, so their edges must agree within PULSE_SPREAD.
    """
    rises, falls = [], []
    for label in labels:
        pair = [values.get("pulse_%s_%s" % (edge, label)) for edge in ("rise", "fall")]
        if any(value is None or not np.isfinite(value) or abs(value) > 1e20 for value in pair):
            raise ValueError("pump pulse edges of run %s not measured" % label)
        rises.append(pair[0])
        falls.append(pair[1])
    if not rises:
        raise ValueError("no detector runs to time the pulse")
    if max(rises) - min(rises) > PULSE_SPREAD or max(falls) - min(falls) > PULSE_SPREAD:
        raise ValueError("pump pulse edges spread over more than %.3g s across the runs" % PULSE_SPREAD)
    delay = float(np.median(rises)) - sample_s
    width = float(np.median(falls)) - float(np.median(rises))
    if not (delay > 0 and width > 0):
        raise ValueError("pump pulse starts %.4g s after the sample and lasts %.4g s" % (delay, width))
    return delay, width


def admittance(frequencies, r1, c1, c2):
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def fit_filter(frequencies, y):
    """R1, C1, C2 of the series R1-C1 with C2 shunt from its admittance at the given frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    y = np.asarray(y, dtype=complex)
    if frequencies.size < 4 or frequencies.shape != y.shape or not np.all(np.isfinite(y)):
        raise ValueError("need at least four finite admittance points")
    omega = 2 * np.pi * frequencies
    c_total = y[0].imag / omega[0]
    c2 = y[-1].imag / omega[-1]
    r1 = 1.0 / y[-1].real if y[-1].real > 0 else -1.0
    if not (c_total > c2 > 0 and r1 > 0):
        raise ValueError("admittance does not look like R1 with C1 and a C2 shunt")
    start = np.log([r1, c_total - c2, c2])

    def residual(logs):
        model = admittance(frequencies, *np.exp(logs))
        error = (model - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    r1, c1, c2 = np.exp(result.x)
    if np.max(np.abs(residual(result.x))) > 0.02:
        raise ValueError("filter fit misses the admittance by more than 2%")
    return float(r1), float(c1), float(c2)


def load_admittance(frequencies, c_high, r_branch, c_branch):
    return admittance(frequencies, r_branch, c_branch, c_high)


def fit_load(frequencies, y):
    """Shunt capacitance and one series R-C branch that match a load whose capacitance falls with frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    y = np.asarray(y, dtype=complex)
    if frequencies.size < 6 or frequencies.shape != y.shape or not np.all(np.isfinite(y)):
        raise ValueError("need at least six finite admittance points")
    capacitance = y.imag / (2 * np.pi * frequencies)
    c_low, c_high = capacitance[0], capacitance[-1]
    if not (c_low > c_high > 0):
        raise ValueError("load capacitance must fall with frequency and stay positive")
    c_branch = c_low - c_high
    middle = np.argmin(np.abs(capacitance - (c_high + 0.5 * c_branch)))
    start = np.log([c_high, 1.0 / (2 * np.pi * frequencies[middle] * c_branch), c_branch])

    def residual(logs):
        error = (load_admittance(frequencies, *np.exp(logs)) - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    if np.max(np.abs(residual(result.x))) > 0.05:
        raise ValueError("load fit misses the admittance by more than 5%")
    c_high, r_branch, c_branch = np.exp(result.x)
    return float(c_high), float(r_branch), float(c_branch)


def helper_figures(values):
    """Helper pump current, dead zone, fired margin and slip threshold from the helper run.

    Charges are in fC into vtune at the net widths of HELPER_WIDTHS_PS, thresholds in ps of
    net width. The model's pump is symmetric, so it takes the mean of up and dn.
    """
    missing = [name for name in HELPER_NAMES if name not in values]
    if missing:
        raise ValueError("helper run did not give %s" % ", ".join(missing))
    if not all(np.isfinite(float(values[name])) for name in HELPER_NAMES):
        raise ValueError("helper run gave a value that is not finite")
    short, long = HELPER_WIDTHS_PS
    span = (long - short) * 1e-12
    up = (values["charge_up_%d" % long] - values["charge_up_%d" % short]) * 1e-15 / span
    dn = (values["charge_dn_%d" % short] - values["charge_dn_%d" % long]) * 1e-15 / span
    if not (up > 0 and dn > 0):
        raise ValueError("helper pump current up %.3g A, dn %.3g A: up must charge vtune and dn discharge it"
                         % (up, dn))
    zone = 0.5 * (values["zone_up_ps"] + values["zone_dn_ps"])
    fired = 0.5 * (values["fired_up_ps"] + values["fired_dn_ps"])
    slip = values["slip_ps"]
    if not 0 < zone < fired < slip:
        raise ValueError("helper thresholds out of order: dead zone %.4g, fired %.4g, slip %.4g ps"
                         % (zone, fired, slip))
    return {
        "helper_icp": 0.5 * (up + dn),
        "helper_icp_up": up,
        "helper_icp_dn": dn,
        "dead_zone_s": zone * 1e-12,
        "fired_margin_s": (fired - zone) * 1e-12,
        "slip_s": slip * 1e-12,
    }


# DECKS

def _oscillator_deck(corner, name, runs, saves="v(vcop) v(vcon) v(vtune)"):
    codes = {"ss_en": 0, "refclk": 0, "refclkb": 1, "lclk": 0}
    codes.update(bits("t", 8, 4))
    codes.update(bits("s", 7, 4))
    peak = 2 * START_CHARGE / START_WIDTH
    lines = ["Rastank oscillator for the model at %s" % corner.name,
             ".include %s" % corner.header, ".include %s" % corner.netlist,
             "vdd vdd 0 %g" % corner.vdd,
             "v_vtune vtune_src 0 0.9", "r_vtune vtune_src vtune 1000",
             code_sources(codes, corner.vdd)]
    for net in ("b0", "b1", "b2", "a0", "a1", "a2"):
        lines.append("v_%s %s_src 0 0" % (net, net))
        lines.append("r_%s %s_src %s 1000" % (net, net, net))
    lines += [OSCILLATOR,
              "* The .ic kick stays small, because a large one drives a large coil current at the op.",
              "* The charge pulse that follows brings the tank near its swing within a few cycles.",
              ".ic v(vcop)=%g v(vcon)=%g" % (corner.vdd + KICK, corner.vdd - KICK),
              "i_start vcon vcop pwl(0 0 %g 0 %g %g %g 0)" % (START_WIDTH, 1.5 * START_WIDTH, peak, 2 * START_WIDTH),
              ".options method=trap", ".control", "set num_threads=1", "save %s" % saves]
    for label, settings, stop in runs:
        for source, value in settings.items():
            lines.append("alter %s %s" % (source, value))
        lines.append("tran 1p %g 0 %g" % (stop, MAX_STEP))
        lines.append("write %s.raw" % label)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    path = Path(corner.run_dir) / ("%s.sp" % name)
    path.write_text("\n".join(lines) + "\n")
    return path


def _levels(prefix, code, width, vdd):
    return {"v_%s" % net: "dc = %g" % (vdd * level) for net, level in bits(prefix, code, width).items()}


def _spice(corner, deck, name, timeout_s=1800):
    """Run one deck, keep its log and add its own CPU time to RUN_CPU_MIN."""
    seconds = []
    try:
        log = run_ngspice(deck, corner.run_dir, timeout_s=timeout_s, cpu=seconds)
    finally:
        RUN_CPU_MIN[name] = RUN_CPU_MIN.get(name, 0.0) + sum(seconds) / 60.0
    (Path(corner.run_dir) / ("%s.log" % name)).write_text(log)
    return log


def _run(corner, deck, name):
    _spice(corner, deck, name)


def _spice_split(corner, name, runs, write, timeout_s=1800):
    """Share a list of independent runs out to up to DECK_SPLIT decks run side by side.

    Every run starts from its own operating point. Figures still moved by up to 0.2% between
    one deck and three (ss model bench), which is put down to the solver's starting point; with
    up to eight decks each run of up to eight has a deck of its own.
    `write(part, deck_name)` writes the deck of a part of the list. The logs come back joined,
    in the order of the parts.
    """
    count = max(1, min(DECK_SPLIT, len(runs)))
    parts = [runs[index::count] for index in range(count)]
    names = [name] if count == 1 else ["%s_%d" % (name, index) for index in range(count)]
    decks = [write(part, deck_name) for part, deck_name in zip(parts, names)]
    return _run_decks(corner, [name] * count, decks, names, timeout_s)


def _run_decks(corner, groups, decks, names, timeout_s=1800):
    """Run decks side by side, one thread each, and join their logs; each deck's CPU time is
    added to RUN_CPU_MIN under its group."""
    seconds = [[] for _ in decks]

    def run(index):
        return run_ngspice(decks[index], corner.run_dir, timeout_s=timeout_s, cpu=seconds[index])

    try:
        with ThreadPoolExecutor(max_workers=min(len(decks), DECK_SPLIT)) as pool:
            logs = list(pool.map(run, range(len(decks))))
    finally:
        for group, spent in zip(groups, seconds):
            RUN_CPU_MIN[group] = RUN_CPU_MIN.get(group, 0.0) + sum(spent) / 60.0
    for deck_name, log in zip(names, logs):
        (Path(corner.run_dir) / ("%s.log" % deck_name)).write_text(log)
    return "\n".join(logs)


def _plot(corner, label, stop):
    plot = read_raw(Path(corner.run_dir) / ("%s.raw" % label))[0]
    if plot["time"][-1] < stop * (1 - 1e-6):
        raise BenchError("%s stopped at %.3g s of %.3g s" % (label, plot["time"][-1], stop))
    return plot


def _tank_runs(corner, name, points, done):
    """Frequency, swing and mean vtune of each (band, tail, vtune) point, run once in a bench run.

    Points already in `done` are taken from there, so a setting shared by the band, tail and
    tuning runs is simulated once. Every run starts from the op at its own vtune.
    """
    todo = [point for point in dict.fromkeys(points) if point not in done]
    labels = {point: "%s%d" % (name, index) for index, point in enumerate(todo)}
    if todo:
        runs = [(labels[point], _band_settings(point[0], point[1], point[2], corner.vdd), TANK_STOP)
                for point in todo]
        _spice_split(corner, name, runs, lambda part, deck_name: _oscillator_deck(corner, deck_name, part))
    for point in todo:
        plot = _plot(corner, labels[point], TANK_STOP)
        check_start(plot, point[2], corner.vdd, labels[point])
        frequency, swing = tank_figures(plot["time"], plot["v(vcop)"], plot["v(vcon)"], TANK_FROM, TANK_STOP)
        vtune = waves.time_average(plot["time"], plot["v(vtune)"], TANK_FROM, plot["time"][-1])
        done[point] = (frequency, swing, vtune)
    return [done[point] for point in points]


def check_start(plot, vtune, vdd, label):
    """The run must start from its .ic kick and vtune, as an op that fell back to a transient op drops the .ic."""
    kick = plot["v(vcop)"][0] - plot["v(vcon)"][0]
    if abs(kick - 2 * KICK) > 0.1 * KICK or abs(plot["v(vcop)"][0] - vdd - KICK) > 0.1 * KICK:
        raise BenchError("%s started from vcop - vcon = %.4g V, not the %.4g V kick" % (label, kick, 2 * KICK))
    if abs(plot["v(vtune)"][0] - vtune) > 2e-3:
        raise BenchError("%s started at vtune %.4g V, not %.4g V" % (label, plot["v(vtune)"][0], vtune))


def _band_settings(band, tail, vtune, vdd):
    settings = {"v_vtune": "dc = %g" % vtune}
    settings.update(_levels("b", band, 3, vdd))
    settings.update(_levels("a", tail, 3, vdd))
    return settings


def _sspd_deck(corner, swing, runs, timing=None, vtune=0.9, enable_at=None, name="sspd"):
    """Detector charge runs. `timing` sets the refclk ramp and the start of a clk2g rise (s); with
    `enable_at`, ss_en rises then and the charge of ENABLE_CYCLES cycles from the next edge is read."""
    timing = dict(DETECTOR_TIMING, **(timing or {}))
    vdd = corner.vdd
    enable = "%g" % vdd if enable_at is None else "pwl(0 0 %g 0 %g %g)" % (enable_at, enable_at + 100e-12, vdd)
    stop = SSPD_STOP if enable_at is None else ENABLE_FIRST + ENABLE_CYCLES * 8e-9 + 0.1e-9
    lines = _detector_head(corner, swing, timing, vtune, None, "Rastank detector gain for the model at %s" % corner.name,
                           enable)
    for label, code, offset in runs:
        phase = TANK_PHASE - DEGREES_PER_PS * offset
        lines.append("alter @vtank_p[sin] = [ %g %g 4e9 0 0 %g ]" % (corner.vdd, swing, phase))
        lines.append("alter @vtank_n[sin] = [ %g %g 4e9 0 0 %g ]" % (corner.vdd, swing, phase + 180))
        for bit in range(4):
            lines.append("alter vt%d dc = %g" % (bit, corner.vdd * ((code >> bit) & 1)))
        lines.append("tran 5p %g 0 5p" % stop)
        windows = [SSPD_WINDOW] if enable_at is None else [
            (ENABLE_FIRST - 0.98e-9 + 8e-9 * k, ENABLE_FIRST + 7.02e-9 + 8e-9 * k) for k in range(ENABLE_CYCLES)]
        for index, window in enumerate(windows):
            tag = label if enable_at is None else "%s_%d" % (label, index)
            lines += _charge_lines(tag, window)
        if enable_at is None:
            lines += _pulse_lines(label, vdd, SSPD_WINDOW)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    path = Path(corner.run_dir) / ("%s.sp" % name)
    path.write_text("\n".join(lines) + "\n")
    return path


def _charge_lines(tag, window):
    """Control lines that print the charge into vtune over one window."""
    return ["let q_%s = 1e30" % tag,
            "meas tran q_%s integ i(vtune) from=%g to=%g" % ((tag,) + tuple(window)),
            "let fc_%s = q_%s * 1e15" % (tag, tag),
            "echo \"charge_%s = $&fc_%s\"" % (tag, tag)]


def _pulse_lines(label, vdd, window):
    """Control lines that print the pump pulse's rise and fall within one window."""
    lines = []
    for edge in ("rise", "fall"):
        lines += ["let p%s_%s = 1e30" % (edge, label),
                  "meas tran p%s_%s when v(xsspd.pulse)=%g %s=1 from=%g to=%g" % ((edge, label, vdd / 2, edge) + tuple(window)),
                  "echo \"pulse_%s_%s = $&p%s_%s\"" % (edge, label, edge, label)]
    return lines


def _detector_head(corner, swing, timing, vtune, temp, title, enable=None, stepped=False):
    """Deck lines up to the control block shared by the detector runs, with the tank at 4 GHz.

    `stepped` puts the tank's phase on the source vphase and the trim bits on PWL sources, which
    each run of a curve deck sets.
    """
    ramp, clk = timing["ramp_s"], timing["clk2g_s"] % 0.5e-9
    vdd = corner.vdd
    if stepped:
        start = TANK_PHASE * np.pi / 180
        tank = ["btank_%s tank_%s 0 v = %g %s %g * sin(%.9g * time + %.9g + v(phase))"
                % (side, side, vdd, sign, swing, 2 * np.pi * 4e9, start) for sign, side in (("+", "p"), ("-", "n"))]
    else:
        tank = ["vtank_p tank_p 0 sin(%g %g 4e9 0 0 %g)" % (vdd, swing, TANK_PHASE),
                "vtank_n tank_n 0 sin(%g %g 4e9 0 0 %g)" % (vdd, swing, TANK_PHASE + 180)]
    lines = [title, ".include %s" % corner.header, ".include %s" % corner.netlist]
    if temp is not None:
        lines.append(".temp %g" % temp)
    lines += ["vdd vdd 0 %g" % vdd, "vtune vtune 0 %g" % vtune,
              "* tank through 50 Ohm, reference and clk2g through 100 Ohm",
              *tank,
              "rtank_p tank_p vcop 50", "rtank_n tank_n vcon 50",
              "vref ref 0 pulse(0 %g %g %g %g %g 8n)" % (vdd, REF_MIDDLE - ramp / 2, ramp, ramp, 4e-9 - ramp),
              "vrefb refb 0 pulse(%g 0 %g %g %g %g 8n)" % (vdd, REF_MIDDLE - ramp / 2, ramp, ramp, 4e-9 - ramp),
              "rref ref refclk 100", "rrefb refb refclkb 100",
              "vclk2g clk 0 pulse(0 %g %g 40p 40p 0.21n 0.5n)" % (vdd, clk),
              "rclk2g clk clk2g 100",
              "ven en 0 %s" % (enable or "%g" % vdd), "ren en ss_en 1k"]
    for bit in range(4):
        lines.append("vt%d trim%d 0 %s" % (bit, bit, "pwl(0 0 1 0)" if stepped else "0"))
        lines.append("rt%d trim%d t%d 1k" % (bit, bit, bit))
    lines += ["xsspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd 0 sspd",
              "* The dummy sampler's switches are off in the op, so its hold nodes start near their running",
              "* level. The main hold nodes track vcm there and need no start value.",
              ".ic v(xsspd.holdp_dummy)=%g v(xsspd.holdn_dummy)=%g" % (HOLD_START, HOLD_START)]
    if stepped:
        lines.append("vphase phase 0 pwl(0 0 1 0) $ tank phase in radians, set by each run")
    lines += [".options method=trap", ".control", "set num_threads=1", "save i(vtune) v(xsspd.pulse)"]
    return lines


def curve_edges(count):
    """refclk edges (s) whose charge a curve run reads, one a lag."""
    return [REF_MIDDLE + (CURVE_FIRST + CURVE_HOLD * index + CURVE_HOLD - 1) * 8e-9 for index in range(count)]


def curve_steps(count):
    """Times (s) at which a curve run moves to each lag after the first.

    A step falls in the middle of the cycle before the lag's first edge, after the pump pulse
    has ended and well before the sample.
    """
    return [REF_MIDDLE + (CURVE_FIRST + CURVE_HOLD * index - 1) * 8e-9 + CURVE_STEP_AT for index in range(1, count)]


def _steps_pwl(values, steps):
    points = [(0.0, values[0])]
    for time, before, after in zip(steps, values, values[1:]):
        points += [(time, before), (time + CURVE_STEP_TIME, after)]
    return " ".join("%.6g %.6g" % point for point in points)


def _curve_deck(corner, swing, runs, timing, vtune, temp, name):
    """Charge against tank lag. A run is one transient of (label, code, lags) segments in turn.

    The tank's phase steps through the lags and holds each for CURVE_HOLD reference cycles, and
    the trim code steps with it from one segment to the next. The slow corners' pump carries part
    of one cycle's charge into the next, so a lag is read at its last cycle only, over the
    reference cycle that its edge starts.
    """
    timing = dict(DETECTOR_TIMING, **(timing or {}))
    vdd = corner.vdd
    lines = _detector_head(corner, swing, timing, vtune, temp,
                           "Rastank detector curve for the model at %s, %g C" % (corner.name, temp), stepped=True)
    for segments in runs:
        tags = [("%s_%d" % (label, index), code, lag) for label, code, lags in segments for index, lag in enumerate(lags)]
        edges = curve_edges(len(tags))
        steps = curve_steps(len(tags))
        lines.append("alter @vphase[pwl] = [ %s ]" % _steps_pwl([-2 * np.pi * 4e9 * lag * 1e-12 for _, _, lag in tags], steps))
        for bit in range(4):
            levels = [vdd * ((code >> bit) & 1) for _, code, _ in tags]
            lines.append("alter @vt%d[pwl] = [ %s ]" % (bit, _steps_pwl(levels, steps)))
        lines.append("tran 5p %g 0 5p" % (edges[-1] + 7.1e-9))
        for (tag, _, _), edge in zip(tags, edges):
            lines += _charge_lines(tag, (edge - 0.98e-9, edge + 7.02e-9))
        lines += _pulse_lines(segments[0][0], vdd, (edges[0] - 0.98e-9, edges[0] + 7.02e-9))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    path = Path(corner.run_dir) / ("%s.sp" % name)
    path.write_text("\n".join(lines) + "\n")
    return path


def _filter_deck(corner, temp, vtune, name):
    """The filter alone at one temperature, for R1 over temperature."""
    lines = ["Rastank filter over temperature for the model at %s, %g C" % (corner.name, temp),
             ".include %s" % corner.header, ".include %s" % corner.netlist, ".temp %g" % temp,
             "xlpf va 0 lpf", "rdc va_dc va 1e12", "vdc va_dc 0 %g" % vtune, "iac 0 va dc 0 ac 1",
             ".nodeset v(va)={0} v(xlpf.nz)={0}".format(vtune),
             ".control", "set num_threads=1", "save v(va)", "ac dec 4 1e4 1e9", "write %s.raw" % name, ".endc", ".end"]
    path = Path(corner.run_dir) / ("%s.sp" % name)
    path.write_text("\n".join(lines) + "\n")
    return path


def measure_r1(corner, vtune, temps=CURVE_TEMPS):
    """[(temp, R1)] of the filter alone at each temperature."""
    names = ["filter_%s" % temp_tag(temp) for temp in temps]
    decks = [_filter_deck(corner, temp, vtune, name) for temp, name in zip(temps, names)]
    _run_decks(corner, ["filter_temps"] * len(decks), decks, names)
    result = []
    for temp, name in zip(temps, names):
        plot = read_raw(Path(corner.run_dir) / ("%s.raw" % name))[0]
        result.append((float(temp), fit_filter(np.real(plot["frequency"]), 1.0 / plot["v(va)"])[0]))
    return result


def _ac_deck(corner, band, tail, vtune):
    codes = {"ss_en": 0, "refclk": 0, "refclkb": 1, "up": 0, "dn": 0, "help_en": 0, "preset": 0}
    codes.update(bits("t", 8, 4))
    codes.update(bits("b", band, 3))
    codes.update(bits("a", tail, 3))
    lines = ["Rastank filter and vtune load for the model at %s" % corner.name,
             ".include %s" % corner.header, ".include %s" % corner.netlist,
             "vdd vdd 0 %g" % corner.vdd, code_sources(codes, corner.vdd),
             "* filter alone",
             "xlpf_alone va 0 lpf",
             "rdc_a va_dc va 1e12", "vdc_a va_dc 0 %g" % vtune, "iac_a 0 va dc 0 ac 1",
             "* filter with every block on vtune",
             "xlpf vb 0 lpf",
             "xvco vcop vcon vb b0 b1 b2 a0 a1 a2 ivco vdd 0 vco",
             "xsspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vb vdd 0 sspd",
             "xhelp up dn help_en preset vb fired slip ihelp vdd 0 helpcp",
             "cw_vtune vb 0 %g" % WIRING_VTUNE,
             "vclk clk2g 0 0",
             "i_vco vdd ivco 50u", "i_help vdd ihelp 50u",
             "rdc_b vb_dc vb 1e12", "vdc_b vb_dc 0 %g" % vtune, "iac_b 0 vb dc 0 ac 1",
             ".nodeset v(va)={0} v(vb)={0} v(xlpf_alone.nz)={0} v(xlpf.nz)={0}".format(vtune),
             ".control", "set num_threads=1", "save v(va) v(vb)",
             "ac dec 4 1e4 1e9", "write ac.raw", ".endc", ".end"]
    path = Path(corner.run_dir) / "ac.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


HELPER_CONTROL = """
* PUMP CURRENT
* Taken from the charge difference between two long net pulses, so the turn-on charge drops out.
foreach dir 1 -1
  foreach net {widths}
    let width = 200e-12 + $net * 1e-12
    if $dir > 0
      alter @vup[pulse] = [ 0 $&supply 1n 40p 40p $&width 8n ]
      alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
    else
      alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p $&width 8n ]
      alter @vup[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
    end
    tran 5p 3.6n
    let q = 1e99
    meas tran q integ i(vhold) from=0.5n to=3.6n
    if q > 1e98
      echo "pump charge not measured at net width $net ps"
      quit 1
    end
    let fc = q * 1e15
    if $dir > 0
      echo "charge_up_$net = $&fc"
    else
      echo "charge_dn_$net = $&fc"
    end
    destroy all
  end
end

* THRESHOLDS BY BISECTION
* Zone and fired share one window, and each transient narrows every window that holds its net
* width. A window is done at 5 ps. Vectors kept across runs exist before the first transient
* of the search, because one made while a transient plot is current goes with destroy all.
let zone_up = 0
let zone_dn = 0
let fired_up = 0
let fired_dn = 0
let slip_up = 0
let zone_low = 0
let zone_high = 0
let fired_low = 0
let fired_high = 0
let slip_low = 0
let slip_high = 0
let span = 0
let net = 0
let width = 0
let stop = 0
foreach dir 1 -1
  let zone_low = 100
  let zone_high = 740
  let fired_low = 100
  let fired_high = 740
  let slip_low = 720
  let slip_high = 2000
  if $dir < 0
    let slip_low = 0
    let slip_high = 0
  end
  while 1
    let span = zone_high - zone_low
    let net = (zone_low + zone_high) / 2
    if fired_high - fired_low > span
      let span = fired_high - fired_low
      let net = (fired_low + fired_high) / 2
    end
    if slip_high - slip_low > span
      let span = slip_high - slip_low
      let net = (slip_low + slip_high) / 2
    end
    if span <= 5
      break
    end
    let width = 200e-12 + net * 1e-12
    if $dir > 0
      alter @vup[pulse] = [ 0 $&supply 1n 40p 40p $&width 8n ]
      alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
    else
      alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p $&width 8n ]
      alter @vup[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
    end
    let stop = 1.5e-9 + width
    tran 5p $&stop
    let charge = 1e99
    let fired_peak = 1e99
    let slip_peak = 1e99
    meas tran charge integ i(vhold) from=0.5n to=$&stop
    meas tran fired_peak max v(fired) from=0.5n to=$&stop
    meas tran slip_peak max v(slip) from=0.5n to=$&stop
    if charge > 1e98 | fired_peak > 1e98 | slip_peak > 1e98
      echo "measure failed at net width $&net ps"
      quit 1
    end
    if net > zone_low & net < zone_high
      if abs(charge) > 10e-15
        let zone_high = net
      else
        let zone_low = net
      end
    end
    if net > fired_low & net < fired_high
      if fired_peak > half
        let fired_high = net
      else
        let fired_low = net
      end
    end
    if net > slip_low & net < slip_high
      if slip_peak > half
        let slip_high = net
      else
        let slip_low = net
      end
    end
    destroy all
  end
  * A search that never left an end of its window has its threshold outside it.
  if zone_low = 100 | zone_high = 740 | fired_low = 100 | fired_high = 740
    echo "helper threshold outside its search window"
    quit 1
  end
  if $dir > 0
    if slip_low = 720 | slip_high = 2000
      echo "slip threshold outside its search window"
      quit 1
    end
    let zone_up = (zone_low + zone_high) / 2
    let fired_up = (fired_low + fired_high) / 2
    let slip_up = (slip_low + slip_high) / 2
  else
    let zone_dn = (zone_low + zone_high) / 2
    let fired_dn = (fired_low + fired_high) / 2
  end
end
echo "zone_up_ps = $&zone_up"
echo "zone_dn_ps = $&zone_dn"
echo "fired_up_ps = $&fired_up"
echo "fired_dn_ps = $&fired_dn"
echo "slip_ps = $&slip_up"
"""


def _helper_deck(corner):
    vdd = corner.vdd
    lines = ["Rastank helper pump for the model at %s" % corner.name,
             ".include %s" % corner.header, ".include %s" % corner.netlist,
             "vdd vdd 0 %g" % vdd,
             "vbias bias_supply 0 %g" % vdd, "ibias bias_supply ibias 50u",
             "* PFD pulses through 100 Ohm; the shorter ends after a 200 ps reset overlap",
             "vup up_src 0 pulse(0 %g 1n 40p 40p 200p 8n)" % vdd,
             "vdn dn_src 0 pulse(0 %g 1n 40p 40p 200p 8n)" % vdd,
             "rup up_src up 100", "rdn dn_src dn 100",
             "vhelp help_src 0 %g" % vdd, "rhelp help_src help_en 1k",
             "vpreset preset_src 0 0", "rpreset preset_src preset 1k",
             "vhold vtune 0 %g" % HELPER_VTUNE,
             "xhelp up dn help_en preset vtune fired slip ibias vdd 0 helpcp",
             "* flags into the logic's input inverters",
             "xfired_n fired_load fired 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
             "xfired_p fired_load fired vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xslip_n slip_load slip 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
             "xslip_p slip_load slip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "cw_fired fired 0 10f", "cw_slip slip 0 10f",
             ".options method=trap", ".control", "set num_threads=1",
             "save i(vhold) v(fired) v(slip)",
             "let supply = %g" % vdd, "let half = supply / 2",
             HELPER_CONTROL.strip("\n").replace("{widths}", " ".join(str(w) for w in HELPER_WIDTHS_PS)),
             ".endc", ".end"]
    path = Path(corner.run_dir) / "helper.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# MEASUREMENT

def enable_profile(charges, steady_plus, steady_minus):
    """(gain, extra charge in fC) for each cycle after ss_en rises, against the settled runs.

    `charges` holds (charge at +offset, charge at -offset) for each cycle in order.
    """
    slope = steady_plus - steady_minus
    middle = 0.5 * (steady_plus + steady_minus)
    if not slope > 0:
        raise ValueError("settled detector runs have no gain")
    profile = []
    for plus, minus in charges:
        if not (np.isfinite(plus) and np.isfinite(minus)):
            raise ValueError("enable run charge is not finite")
        gain = (plus - minus) / slope
        profile.append((float(gain), float(0.5 * (plus + minus) - gain * middle)))
    if not profile:
        raise ValueError("no enable cycles")
    return profile


def temp_tag(temp):
    return ("%g" % temp).replace("-", "m").replace(".", "p")


def curve_label(temp, code):
    return "q%s_%d" % (temp_tag(temp), code)


def measure_curves(corner, swing, whole, short, vtune, temps=CURVE_TEMPS, timing=None):
    """Detector runs at each temperature: codes `whole` over CURVE_LAGS_PS, one transient each, and
    codes `short` over CURVE_SHORT_LAGS_PS, in turn in one transient, at one swing and vtune.

    Returns the entries (lag in ps as the detector runs give it, charge in fC) and the pulse
    edges of the whole runs nearest the corner's temperature. Each deck holds one temperature.
    """
    whole = sorted(set(whole))
    short = sorted(set(short) - set(whole))
    temps = sorted(set(float(temp) for temp in temps))
    if not (whole or short) or not temps:
        return [], {}
    parts = []
    for temp in temps:
        if whole:
            parts.append((temp, [[(curve_label(temp, code), code, CURVE_LAGS_PS)] for code in whole]))
        if short:
            parts.append((temp, [[(curve_label(temp, code), code, CURVE_SHORT_LAGS_PS) for code in short]]))
    names = ["curves_%d" % index for index in range(len(parts))]
    decks = [_curve_deck(corner, swing, runs, timing, vtune, temp, name) for (temp, runs), name in zip(parts, names)]
    values = parse_figures(_run_decks(corner, ["curves_%s" % temp_tag(temp) for temp, _ in parts], decks, names))
    entries = []
    for temp in temps:
        for code in whole + short:
            lags = CURVE_LAGS_PS if code in whole else CURVE_SHORT_LAGS_PS
            label = curve_label(temp, code)
            charges = [values.get("charge_%s_%d" % (label, index)) for index in range(len(lags))]
            if any(value is None or not np.isfinite(value) or abs(value) > 1e20 for value in charges):
                raise BenchError("detector run at code %d, %g C not measured" % (code, temp))
            entries.append({"temp": temp, "code": code, "lag_ps": list(lags), "charge_fc": charges})
    nearest = min(temps, key=lambda temp: abs(temp - corner.temp))
    labels = [curve_label(nearest, code) for code in whole]
    pulses = {"pulse_%s_%s" % (edge, label): values.get("pulse_%s_%s" % (edge, label))
              for label in labels for edge in ("rise", "fall")}
    return entries, pulses


def shift_curves(entries, lag_ps):
    """Entries with lag taken against `lag_ps` of the detector runs."""
    return [dict(entry, lag_ps=[lag - lag_ps for lag in entry["lag_ps"]]) for entry in entries]


def geometric_step(kd_codes):
    """Trim step from a geometric fit of gain against code; the plan's step when one code is measured."""
    codes = sorted(kd_codes)
    if len(codes) < 2:
        return TRIM_RATIO
    slope = np.polyfit(codes, np.log([kd_codes[code] for code in codes]), 1)[0]
    return float(np.exp(slope))


def measure(corner, run_dir=None, tail=None, trim=None, tuning=None, detector=None, temps=CURVE_TEMPS, expected=None):
    """LoopParams at the corner from block simulations, and the figures that set them.

    `tail` and `trim` fix the codes the lock point takes. `tuning(band, tail, estimate)` may
    replace the Kvco runs and returns (vtunes, frequencies, swings) read in the locking band;
    `detector(lock_vtune)` may give the refclk ramp and clk2g timing of the detector runs.
    The detector curves are run at `temps`, at codes 8 and the lock code and at the codes
    `expected(params, tail)` returns.
    """
    if run_dir is not None:
        corner.run_dir = Path(run_dir)
    vdd = corner.vdd
    figures = {}

    # bands at the preset
    tank = {}
    results = _tank_runs(corner, "bands", [(band, DEFAULT_TAIL, 0.9) for band in range(BANDS)], tank)
    band_f0 = [frequency for frequency, _, _ in results]
    for band, frequency in enumerate(band_f0):
        figures["f_b%d_mhz" % band] = frequency / 1e6
    preset_vtune = [results[-1][2]]
    lock_band = int(np.argmin([abs(f - 4e9) for f in band_f0]))
    if not 0.5 <= band_f0[lock_band] / 4e9 <= 2:
        raise BenchError("no band near 4 GHz (closest %.4g Hz)" % band_f0[lock_band])

    # swing by tail code in the locking band
    # Each code starts from the kick: after a code step the tail mirror's bias line takes tens
    # of ns to recover, while a fresh start settles in a few ns.
    results = _tank_runs(corner, "tails", [(lock_band, code, 0.9) for code in range(TAILS)], tank)
    swings = [swing for _, swing, _ in results]
    for code, swing in enumerate(swings):
        figures["swing_a%d_v" % code] = swing

    probe = LoopParams(band_f0=band_f0, kvco=[1.0] * BANDS, swing_v=swings)
    if tail is None:
        tail = choose_tail(probe)

    # Kvco about the lock point, at the chosen tail code
    # Each level is the op's own vtune. After a vtune step the varactor bias takes over 100 ns
    # to follow, and a run read 30 ns after a step from 0.9 V to 1.22 V was 13 MHz low.
    if tuning is None:
        labels = [label for label, _ in KVCO_POINTS] + ["kvco090"]
        levels = [level for _, level in KVCO_POINTS] + [0.9]
        results = _tank_runs(corner, "kvco", [(lock_band, tail, level) for level in levels], tank)
        frequencies = [frequency for frequency, _, _ in results]
        lock_swings = [swing for _, swing, _ in results]
        vtunes = [vtune for _, _, vtune in results]
        for label, frequency, swing, vtune in zip(labels, frequencies, lock_swings, vtunes):
            figures["f_lock_band_%s_mhz" % label] = frequency / 1e6
            figures["swing_lock_band_%s_v" % label] = swing
            figures["vtune_lock_band_%s_v" % label] = vtune
    else:
        estimate = 0.9 + (4e9 - band_f0[lock_band]) / KVCO_GUESS
        vtunes, frequencies, lock_swings = (list(map(float, x)) for x in tuning(lock_band, tail, estimate))
        for index, (v, f, a) in enumerate(sorted(zip(vtunes, frequencies, lock_swings))):
            figures["f_lock_band_level%d_mhz" % index] = f / 1e6
            figures["swing_lock_band_level%d_v" % index] = a
            figures["vtune_lock_band_level%d_v" % index] = v
    kvco_lock, shape = kvco_curve(vtunes, frequencies)
    order = np.argsort(vtunes)
    at_preset = float(np.interp(0.9, np.asarray(vtunes)[order], np.asarray(lock_swings)[order]))
    swing_shape = [(float(v), float(a / at_preset)) for v, a in sorted(zip(vtunes, lock_swings))]

    # The band runs used tail 5. Every band moves by the offset of the tuning runs in the locking
    # band at the preset, carried there along the measured Kvco from the nearest point.
    nearest = int(np.argmin(np.abs(np.asarray(vtunes) - 0.9)))
    probe = LoopParams(band_f0=[frequencies[nearest]] * BANDS, kvco=[kvco_lock] * BANDS, kvco_shape=shape,
                       vtune_preset=0.9)
    preset_frequency = 2 * frequencies[nearest] - probe.frequency_at(lock_band, vtunes[nearest])
    tail_shift = preset_frequency - band_f0[lock_band]
    band_f0 = [f + tail_shift for f in band_f0]
    kvco = [kvco_lock * (f / band_f0[lock_band]) ** 3 for f in band_f0]

    # detector curves at the lock swing and vtune, every temperature, code 8, the lock code and
    # the codes the caller expects the lock cases to visit
    probe = LoopParams(band_f0=band_f0, kvco=kvco, kvco_shape=shape, swing_v=swings, swing_shape=swing_shape,
                       temp=corner.temp)
    lock_vtune = min(max(probe.vtune_for(lock_band, 4e9), 0.5), 1.3)
    swing = probe.swing_at(tail, None, lock_vtune)
    lock_code = lock_point(probe, tail=tail).trim if trim is None else trim
    timing = detector(lock_vtune) if detector is not None else None
    short = {8} | set(expected(probe, tail) if expected is not None else ())
    entries, pulse_charges = measure_curves(corner, swing, {lock_code}, short, lock_vtune, temps, timing)
    lock_offset = DetectorCurve(entries, TRIM_RATIO, probe.f_target).zero(lock_code, corner.temp)
    entries = shift_curves(entries, lock_offset)
    curve = DetectorCurve(entries, TRIM_RATIO, probe.f_target)
    kd_codes = {code: curve.slope(code, corner.temp) for code in curve.codes}
    trim_ratio = geometric_step(kd_codes)
    kd = kd_codes[8]
    labels = [label for label in pulse_charges if label.startswith("pulse_rise_")]
    pulse_delay, pulse_width = pulse_timing(pulse_charges, [label[len("pulse_rise_"):] for label in labels],
                                            curve_edges(1)[0])

    # first cycles after ss_en rises, at the lock code and about its zero-charge phase, with the
    # filter's ac run and the helper pump's run side by side, as neither needs the other runs
    runs = [("e%s" % sign, lock_code, lock_offset + value) for sign, value in (("p", SSPD_OFFSET_PS), ("m", -SSPD_OFFSET_PS))]
    with ThreadPoolExecutor(max_workers=2) as side:
        ac_run = side.submit(_run, corner, _ac_deck(corner, lock_band, tail, lock_vtune), "ac")
        helper_run = side.submit(_spice, corner, _helper_deck(corner), "helper", 600)
        text = _spice_split(corner, "sspd_enable", runs,
                            lambda part, deck_name: _sspd_deck(corner, swing, part, timing, lock_vtune,
                                                               ENABLE_FIRST - ENABLE_LEAD, deck_name))
    ac_run.result()
    helper_text = helper_run.result()
    charges_enable = parse_figures(text)
    pairs = []
    for index in range(ENABLE_CYCLES):
        pair = [charges_enable.get("charge_e%s_%d" % (sign, index)) for sign in "pm"]
        if any(value is None or abs(value) > 1e20 for value in pair):
            raise BenchError("detector charge of enable cycle %d not measured" % index)
        pairs.append(pair)
    settled = [charges_enable["charge_e%s_%d" % (sign, ENABLE_CYCLES - 1)] for sign in "pm"]
    kd_enable = enable_profile(pairs[:-1], *settled)
    for index, (gain, extra) in enumerate(kd_enable):
        figures["kd_enable_gain_%d" % index] = gain
        figures["kd_enable_extra_fc_%d" % index] = extra
    figures["kd_enable_last_fc_per_ps"] = (settled[0] - settled[1]) / (2 * SSPD_OFFSET_PS)
    if timing is not None:
        figures["detector_ramp_ps"] = timing["ramp_s"] * 1e12
        figures["detector_clk2g_ps"] = timing["clk2g_s"] * 1e12

    # filter and vtune load at the lock point, since the varactor load falls as vtune rises
    plot = read_raw(Path(corner.run_dir) / "ac.raw")[0]
    frequency = np.real(plot["frequency"])
    y_alone = 1.0 / plot["v(va)"]
    y_all = 1.0 / plot["v(vb)"]
    r1, c1, c2_alone = fit_filter(frequency, y_alone)
    span = frequency <= LOAD_FIT_TO
    c_load, load_r, load_c = fit_load(frequency[span], (y_all - y_alone)[span])
    c2 = c2_alone + c_load

    # R1 over temperature, for the lock cases of the ramp
    r1_temps = measure_r1(corner, lock_vtune, temps) if len(temps) > 1 else []

    # helper pump, dead zone and flag thresholds
    helper_values = parse_figures(helper_text)
    helper = helper_figures(helper_values)

    params = LoopParams(
        band_f0=band_f0, kvco=kvco, kvco_shape=shape, swing_v=swings, swing_shape=swing_shape,
        kd_fc_per_ps=kd, kd_swing_v=swing, kd_codes=kd_codes, kd_enable=kd_enable, detector_curve=entries,
        trim_ratio=trim_ratio, lock_offset_ps=lock_offset, pulse_delay_s=pulse_delay, pulse_s=pulse_width,
        r1=r1, c1=c1, c2=c2, load_r=load_r, load_c=load_c, r1_temps=r1_temps, temp=corner.temp, vdd=vdd, corner=corner.name,
        helper_icp=helper["helper_icp"], dead_zone_s=helper["dead_zone_s"],
        fired_margin_s=helper["fired_margin_s"], slip_s=helper["slip_s"],
        divider_delay_s=PLAN_DIVIDER_DELAY_S).check()

    figures.update({
        "lock_band": lock_band,
        "tail_code": tail,
        "kvco_lock_band_mhz_per_v": kvco_lock / 1e6,
        "kvco_shape_min": min(k for _, k in shape),
        "kvco_shape_max": max(k for _, k in shape),
        "swing_v": swing,
        "vtune_preset_check_v": preset_vtune[0],
        "kd_fc_per_ps": kd,
        "kd_lock_code": lock_code,
        "kd_lock_code_fc_per_ps": kd_codes[lock_code],
        "curve_codes_first": len(kd_codes),
        "trim_ratio": trim_ratio,
        "lock_offset_ps": lock_offset,
        "pulse_delay_ps": pulse_delay * 1e12,
        "pulse_width_ps": pulse_width * 1e12,
        "r1_kohm": r1 / 1e3,
        **{"r1_t%s_kohm" % temp_tag(temp): value / 1e3 for temp, value in r1_temps},
        "c1_pf": c1 * 1e12,
        "load_vtune_v": lock_vtune,
        "c2_filter_pf": c2_alone * 1e12,
        "c2_load_pf": c_load * 1e12,
        "c2_pf": c2 * 1e12,
        "load_branch_kohm": load_r / 1e3,
        "load_branch_pf": load_c * 1e12,
        "helper_icp_ua": helper["helper_icp"] * 1e6,
        "helper_icp_up_ua": helper["helper_icp_up"] * 1e6,
        "helper_icp_dn_ua": helper["helper_icp_dn"] * 1e6,
        "helper_dead_zone_ps": helper["dead_zone_s"] * 1e12,
        "helper_dead_zone_up_ps": helper_values["zone_up_ps"],
        "helper_dead_zone_dn_ps": helper_values["zone_dn_ps"],
        "helper_fired_up_ps": helper_values["fired_up_ps"],
        "helper_fired_dn_ps": helper_values["fired_dn_ps"],
        "helper_fired_margin_ps": helper["fired_margin_s"] * 1e12,
        "helper_slip_ps": helper["slip_s"] * 1e12,
    })
    figures.update(curve_figures(params))
    for name, minutes in RUN_CPU_MIN.items():
        figures["cpu_%s_min" % name] = minutes
    return params, figures


def curve_figures(params):
    """Slope at the zero, the zero and the compression at 20 ps of each measured curve."""
    curve = params.detector()
    figures = {}
    for temp in curve.temps:
        tag = temp_tag(temp)
        for code in curve.codes:
            figures["kd_code%d_t%s_fc_per_ps" % (code, tag)] = curve.slope(code, temp)
        for code in curve.whole_codes:
            zero = curve.zero(code, temp)
            secant = (curve.charge(code, temp, zero + 20) - curve.charge(code, temp, zero - 20)) / 40
            figures["zero_code%d_t%s_ps" % (code, tag)] = zero
            figures["compression20_code%d_t%s" % (code, tag)] = secant / curve.slope(code, temp)
    return figures
