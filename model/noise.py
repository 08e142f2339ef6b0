import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rastank import measure
from rastank.deck import TANK_NEXT_STAGES, BenchError, bits, subckt_body
from rastank.raw import read_raw
from rastank.spice import run_ngspice

BOLTZMANN = 1.380649e-23

# ANALYSIS BAND
F_LOW = 10e3
F_HIGH = 40e6
GRID_POINTS = 400

# IMPULSE SENSITIVITY RUN
STEPS_PER_CYCLE = 100
KICK_START = 5e-9          # the tank is within 1% of its swing after about 4 ns
KICKS = 16
KICK_SPACING = 6           # cycles between kicks
KICK_SETTLE = 3            # cycles left for the swing to recover before the phase is read
KICK_CHARGE = 20e-15       # about 1.6% of the tank's differential charge swing
KICK_WIDTH = 2.5e-12
TANK_START = 0.01          # V each side, the smallest kick that starts the tank
HARMONICS = 4
OPERATING_POINTS = 16

# NOISE ANALYSES
NOISE_DECADE_POINTS = 10
NOISE_FROM = 1e3
NOISE_TO = 1e11
TANK_NOISE_SPAN = 0.01     # relative span about the carrier for the tank's noise current

# REFERENCE BUFFER RUN
REF_STOP = 48e-9
REF_STEP = 8e-12
REF_SWING = 0.4

# STAGES, AS (FORCED INPUTS, OUTPUT)
# Each stage is judged by its own noise over its own slope, with its inputs held at the
# levels they have when its output crosses. Holding the inputs keeps the earlier stages'
# noise, already counted, out of the later ones.
REFBUF_STAGES = [(("a",), "x"), (("x",), "y"), (("y",), "p"), (("p", "q"), "refclk")]
CML_STAGES = [(("inp", "inn"), "dp"), (("ap", "an"), "bp"), (("bp", "bn"), "cp"),
              (("cp", "cn"), "ep"), (("ep", "en"), "outp")]
SSPD_NODES = ("holdp", "holdn", "vcm", "pulse", "pulse_b")

LABEL = "estimate"
SPECTRUM_FILE = "jitter_noise%d.raw"


class NoiseError(BenchError):
    pass


# FREQUENCY GRID AND INTEGRATION

def offset_grid(f_low=F_LOW, f_high=F_HIGH, points=GRID_POINTS):
    return np.geomspace(f_low, f_high, points)


def integrate(freqs, psd, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a single-sided density over [f_low, f_high] on a log grid."""
    freqs = np.asarray(freqs, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freqs.shape != psd.shape or freqs.size < 2:
        raise NoiseError("spectrum and grid differ in length")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise NoiseError("spectrum has negative or non-finite values")
    if freqs[0] > f_low * (1 + 1e-9) or freqs[-1] < f_high * (1 - 1e-9):
        raise NoiseError("grid does not span %g to %g Hz" % (f_low, f_high))
    inside = (freqs >= f_low * (1 - 1e-9)) & (freqs <= f_high * (1 + 1e-9))
    x = np.log(freqs[inside])
    y = psd[inside] * freqs[inside]
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def rms_ps(freqs, psd, f_low=F_LOW, f_high=F_HIGH):
    return math.sqrt(integrate(freqs, psd, f_low, f_high)) * 1e12


# EDGE NOISE, SAMPLED ONCE A CYCLE

def sampled_timing_psd(freqs, noise_freqs, noise_psd, slope, rate, window=None):
    """Timing density (s^2/Hz, single-sided) of an edge that samples a noise voltage or current.

    noise_psd is the single-sided density on noise_freqs. The edge reads it through window
    (a function of frequency, 1 for an instant sample), and slope converts the reading to time.
    Below rate / 2 the density is kept as it is; everything above folds into a white floor.
    """
    noise_freqs = np.asarray(noise_freqs, dtype=float)
    noise_psd = np.asarray(noise_psd, dtype=float)
    if noise_freqs.size < 2 or noise_freqs.shape != noise_psd.shape:
        raise NoiseError("noise spectrum is empty or ragged")
    if not (np.all(np.isfinite(noise_psd)) and np.all(noise_psd >= 0)):
        raise NoiseError("noise spectrum has negative or non-finite values")
    if not (math.isfinite(slope) and slope != 0 and rate > 0):
        raise NoiseError("edge slope or rate is zero")
    weight = np.ones_like(noise_freqs) if window is None else np.abs(window(noise_freqs)) ** 2
    nyquist = rate / 2
    if noise_freqs[0] > np.min(freqs) or noise_freqs[-1] < 4 * nyquist:
        raise NoiseError("noise spectrum does not cover the offsets and the folded band")
    above = noise_freqs >= nyquist
    folded = np.trapezoid(noise_psd[above] * weight[above], noise_freqs[above])
    inband = np.exp(np.interp(np.log(freqs), np.log(noise_freqs), np.log(noise_psd * weight + 1e-300)))
    return (inband + 2 * folded / rate) / slope ** 2


def white_edge_psd(sigma, rate):
    """Single-sided density of independent edge errors of rms sigma at a given rate."""
    return 2 * sigma ** 2 / rate


# OSCILLATOR

def kick_schedule(t_start, period, kicks=KICKS, spacing=KICK_SPACING):
    """Kick centres stepped by a fraction of a cycle, so the kicks cover every phase."""
    return np.array([t_start + (k * spacing + k / kicks) * period for k in range(kicks)])


def kick_source(times, charge, width):
    """PWL current of triangular kicks, each carrying `charge`."""
    peak = 2 * charge / width
    points = ["0 0"]
    for centre in times:
        points += ["%.6e 0" % (centre - width / 2), "%.6e %.6e" % (centre, peak), "%.6e 0" % (centre + width / 2)]
    return "pwl(%s)" % " ".join(points)


def kick_response(rising, falling, kicks, settle=KICK_SETTLE, window=3):
    """Phase of each kick in the cycle (rad, from the rising zero crossing) and its phase shift (rad).

    Zero crossings of both directions are fitted, before and `settle` cycles after each kick, by
    one straight line in the crossing count with a step at the kick. A positive shift is a tank
    that runs ahead after the kick.
    """
    rising = np.sort(np.asarray(rising, dtype=float))
    falling = np.sort(np.asarray(falling, dtype=float))
    kicks = np.asarray(kicks, dtype=float)
    if rising.size < 4 or falling.size < 4 or kicks.size == 0:
        raise NoiseError("too few zero crossings or no kicks")
    times = np.sort(np.concatenate([rising, falling]))
    steps = np.diff(times)
    half = float(np.median(steps))
    if np.any(steps < 0.5 * half) or np.any(steps > 1.5 * half):
        raise NoiseError("zero crossings are not evenly spaced; the tank is not running cleanly")
    period = 2 * half
    count = np.arange(times.size)
    phases, shifts = [], []
    for k, centre in enumerate(kicks):
        following = kicks[k + 1] if k + 1 < kicks.size else centre + (settle + window) * period
        before = (times > centre - window * period) & (times < centre - 0.05 * period)
        after = (times > centre + settle * period) & (times < following - 0.05 * period)
        if np.count_nonzero(before) < 4 or np.count_nonzero(after) < 4:
            raise NoiseError("kick at %.4g s has too few crossings around it" % centre)
        used = before | after
        design = np.column_stack([np.ones(np.count_nonzero(used)), count[used], after[used].astype(float)])
        (intercept, slope, step), *_ = np.linalg.lstsq(design, times[used], rcond=None)
        last_rise = rising[rising < centre]
        if last_rise.size == 0:
            raise NoiseError("no rising crossing before the kick at %.4g s" % centre)
        phases.append(2 * math.pi * (((centre - last_rise[-1]) / (2 * slope)) % 1.0))
        shifts.append(-math.pi * step / slope)
    return np.array(phases), np.array(shifts)


def fit_isf(phases, sensitivity, harmonics=HARMONICS):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of the sensitivity against phase."""
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    design = np.column_stack(columns)
    if phases.size < design.shape[1] + 4:
        raise NoiseError("%d kicks are too few for %d harmonics" % (phases.size, harmonics))
    coefficients, *_ = np.linalg.lstsq(design, np.asarray(sensitivity, dtype=float), rcond=None)
    return coefficients


def isf_at(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return value


def oscillator_timing_psd(freqs, sensitivity, current_psd, f0):
    """Open-loop timing density (s^2/Hz) of the tank from white cyclostationary noise.

    sensitivity (rad/C) and current_psd (A^2/Hz, single-sided) are sampled at the same evenly
    spaced phases of the cycle. The tank phase then walks with the mean of their product.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    current_psd = np.asarray(current_psd, dtype=float)
    if sensitivity.shape != current_psd.shape or sensitivity.size == 0:
        raise NoiseError("sensitivity and noise are sampled at different phases")
    if not (np.all(np.isfinite(current_psd)) and np.all(current_psd >= 0)):
        raise NoiseError("tank noise current has negative or non-finite values")
    diffusion = float(np.mean(sensitivity ** 2 * current_psd))
    phase_psd = diffusion / (2 * math.pi * np.asarray(freqs, dtype=float)) ** 2
    return phase_psd / (2 * math.pi * f0) ** 2


def filter_resistor_psd(freqs, r1, c1, c2, kvco, f0, temp_c):
    """Open-loop timing density of the tank from the thermal noise of R1, through vtune and Kvco."""
    w = 2 * math.pi * np.asarray(freqs, dtype=float)
    z1 = 1 / (1j * w * c1)
    z2 = 1 / (1j * w * c2)
    divider = np.abs(z2 / (r1 + z1 + z2)) ** 2
    vtune_psd = 4 * BOLTZMANN * (temp_c + 273.15) * r1 * divider
    return (kvco / f0) ** 2 * vtune_psd / w ** 2


def phase_noise_dbc(timing_psd, f0):
    """Single-sideband phase noise L(f) in dBc/Hz from a timing density."""
    return 10 * np.log10((2 * math.pi * f0) ** 2 * np.asarray(timing_psd) / 2)


def shape(open_loop, transfer):
    return np.asarray(open_loop, dtype=float) * np.abs(np.asarray(transfer)) ** 2


def combine(freqs, output_psd):
    """ps rms by source over the analysis band, and their root sum of squares."""
    jitter = {source: rms_ps(freqs, psd) for source, psd in output_psd.items()}
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return jitter, total


# NETLIST AND DECK HELPERS

def probe_cell(netlist_text, cell, nodes, name):
    """Copy of subcircuit `cell` named `name`, with internal `nodes` added as ports."""
    body = subckt_body(netlist_text, cell)
    head = body[0].split()
    ports = [field for field in head[2:] if "=" not in field]
    params = [field for field in head[2:] if "=" in field]
    known = set()
    for line in body[1:-1]:
        known.update(line.split("$")[0].split()[1:])
    missing = [node for node in nodes if node not in known and node not in ports]
    if missing:
        raise NoiseError("%s has no node %s" % (cell, ", ".join(missing)))
    extra = [node for node in nodes if node not in ports]
    lines = [" ".join([".subckt", name] + ports + extra + params)] + body[1:-1] + [".ends %s" % name]
    return "\n".join(lines) + "\n", ports + extra


def crossing_near(t, v, level, before, edge):
    """Last crossing of `level` in direction `edge` before time `before`."""
    hits = measure.crossings(t, v, level, edge)
    hits = hits[hits < before]
    if hits.size == 0:
        raise NoiseError("no %s crossing before %.4g s" % (edge, before))
    return float(hits[-1])


def slope_at(t, v, when):
    derivative = np.gradient(v, t)
    return float(np.interp(when, t, derivative))


def stage_points(plot, stages, names, end, period):
    """For each stage: its output's crossing time, slope, and the input levels at that instant.

    Stages are walked backwards from the last output's rising crossing before `end`, each
    stage taking the nearest crossing of its output before the crossing of the stage after it.
    """
    t = plot["time"]
    window = t >= end - 3 * period
    points = []
    when = end
    for inputs, output in reversed(stages):
        wave = plot[names(output)]
        level = 0.5 * (np.max(wave[window]) + np.min(wave[window]))
        times = {edge: crossing_near(t, wave, level, when, edge) for edge in ("rise", "fall")}
        edge = "rise" if times["rise"] > times["fall"] else "fall"
        if not points:
            edge = "rise"
        when = times[edge]
        slope = slope_at(t, wave, when)
        levels = {node: float(np.interp(when, t, plot[names(node)])) for node in inputs}
        points.append({"output": output, "time": when, "slope": slope, "levels": levels, "edge": edge})
        if when < end - 2 * period:
            raise NoiseError("stage %s crosses more than two cycles before the edge" % output)
    return list(reversed(points))


def read_spectrum(path, count):
    """Output noise densities (V^2/Hz) of `count` noise analyses written one a file."""
    spectra = []
    for index in range(count):
        plot = read_raw(Path(path) / (SPECTRUM_FILE % index))[0]
        freqs = np.real(plot["frequency"])
        density = np.abs(plot["onoise_spectrum"]) ** 2
        if freqs.size < 2 or not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise NoiseError("noise analysis %d gave an empty, zero or non-finite spectrum" % index)
        spectra.append((freqs, density))
    return spectra


def noise_commands(outputs, sweep):
    """Control lines: one noise analysis an output, each spectrum written to its own file."""
    lines = []
    for index, output in enumerate(outputs):
        lines.append("noise %s vnin %s" % (output, sweep))
        lines.append("setplot noise%d" % (2 * index + 1))
        lines.append("write %s onoise_spectrum" % (SPECTRUM_FILE % index))
    return lines


def broadband():
    return "dec %d %g %g" % (NOISE_DECADE_POINTS, NOISE_FROM, NOISE_TO)


def _run(deck_path, run_dir, timeout_s=1800):
    log = run_ngspice(deck_path, run_dir, timeout_s=timeout_s)
    Path(run_dir, Path(deck_path).stem + ".log").write_text(log)
    return log


def _plot(run_dir, name, stop=None):
    plot = read_raw(Path(run_dir) / ("%s.raw" % name))[0]
    if stop is not None and plot["time"][-1] < stop * (1 - 1e-6):
        raise NoiseError("%s stopped at %.4g s of %.4g s" % (name, plot["time"][-1], stop))
    return plot


def _sources(levels, vdd, prefix=""):
    lines = []
    for net, level in levels.items():
        lines.append("v_%s%s %s%s 0 %g" % (prefix, net, prefix, net, vdd * level))
    return "\n".join(lines)


def _header(corner, title):
    return ["%s at %s" % (title, corner.name),
            ".include %s" % corner.header, ".include %s" % corner.netlist,
            ".temp %g" % corner.temp, ".options method=trap"]


NOISE_INPUT = "vnin nin 0 dc 0 ac 1\nrnin nin 0 1k noisy=0"

TANK_LOADS = TANK_NEXT_STAGES + """
i_cml1 vdd icml1 50u
i_cml2 vdd icml2 50u
i_vco vdd ivco 50u"""


def _tank_controls(point, vdd):
    levels = {"ss_en": 0, "refclk": 0, "refclkb": 1, "lclk": 0}
    levels.update(bits("b", point.band, 3))
    levels.update(bits("a", point.tail, 3))
    levels.update(bits("t", 8, 4))
    levels.update(bits("s", 7, 4))
    return _sources(levels, vdd)


# OSCILLATOR RUNS

CML_SAVES = ("dn", "dp", "an", "ap", "bn", "bp", "cn", "cp", "en", "ep")


def isf_deck(corner, point, run_dir, f0):
    period = 1 / f0
    kicks = kick_schedule(KICK_START, period)
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    saves = ["v(vcop)", "v(vcon)", "v(clkp)", "v(clkn)"] + ["v(xadc.%s)" % node for node in CML_SAVES]
    lines = _header(corner, "Rastank oscillator impulse sensitivity") + [
        "vdd vdd 0 %g" % corner.vdd,
        "v_vtune vtune_src 0 %g" % point.vtune, "r_vtune vtune_src vtune 1000",
        _tank_controls(point, corner.vdd),
        "xvco vcop vcon vtune b0 b1 b2 a0 a1 a2 ivco vdd 0 vco",
        TANK_LOADS,
        "* charge into vcop and out of vcon",
        "ikick vcon vcop %s" % kick_source(kicks, KICK_CHARGE, KICK_WIDTH),
        ".ic v(vcop)=%g v(vcon)=%g" % (corner.vdd + TANK_START, corner.vdd - TANK_START),
        ".control", "set num_threads=1", "save %s" % " ".join(saves),
        "tran %g %g 0 %g" % (period / STEPS_PER_CYCLE, stop, period / STEPS_PER_CYCLE),
        "write jitter_isf.raw", ".endc", ".end"]
    path = Path(run_dir) / "jitter_isf.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, kicks, stop


def tank_noise_deck(corner, point, run_dir, levels, f0):
    """Short-circuit noise current of everything on the tank, at each operating point of the cycle."""
    lines = _header(corner, "Rastank tank noise current") + [
        "vdd vdd 0 %g" % corner.vdd,
        "v_vtune vtune_src 0 %g" % point.vtune, "r_vtune vtune_src vtune 1000 noisy=0",
        _tank_controls(point, corner.vdd),
        "xvco vcop vcon vtune b0 b1 b2 a0 a1 a2 ivco vdd 0 vco",
        TANK_LOADS,
        "vforcep fp 0 %g" % corner.vdd, "vsensep fp vcop 0",
        "vforcen fn 0 %g" % corner.vdd, "vsensen fn vcon 0",
        "* half the difference of the two node currents, through noiseless controlled sources",
        "hhalfp halfp 0 vsensep 0.5", "hhalfn sense halfp vsensen -0.5",
        "rsense sense 0 1meg noisy=0",
        NOISE_INPUT,
        ".control", "set num_threads=1"]
    sweep = "lin 3 %g %g" % (f0 * (1 - TANK_NOISE_SPAN), f0 * (1 + TANK_NOISE_SPAN))
    for index, (vp, vn) in enumerate(levels):
        lines += ["alter vforcep dc = %.6f" % vp, "alter vforcen dc = %.6f" % vn]
        lines += ["noise v(sense) vnin %s" % sweep, "setplot noise%d" % (2 * index + 1),
                  "write %s onoise_spectrum" % (SPECTRUM_FILE % index)]
    lines += [".endc", ".end"]
    path = Path(run_dir) / "jitter_tank.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def oscillator(corner, point, run_dir, f0):
    deck, kicks, stop = isf_deck(corner, point, run_dir, f0)
    _run(deck, run_dir)
    plot = _plot(run_dir, "jitter_isf", stop)
    t = plot["time"]
    tank = plot["v(vcop)"] - plot["v(vcon)"]
    running = t > KICK_START - 8 / f0
    rising = measure.crossings(t[running], tank[running], 0.0, "rise")
    falling = measure.crossings(t[running], tank[running], 0.0, "fall")
    phases, shifts = kick_response(rising, falling, kicks)
    coefficients = fit_isf(phases, shifts / KICK_CHARGE)
    residual = shifts / KICK_CHARGE - isf_at(coefficients, phases)

    # operating points over the last clean cycle before the first kick
    start = rising[rising < kicks[0] - 1 / f0][-1]
    period = float(np.median(np.diff(rising[rising < kicks[0]])))
    grid = np.arange(OPERATING_POINTS) / OPERATING_POINTS
    instants = start + grid * period
    levels = [(float(np.interp(when, t, plot["v(vcop)"])), float(np.interp(when, t, plot["v(vcon)"])))
              for when in instants]
    _run(tank_noise_deck(corner, point, run_dir, levels, f0), run_dir)
    spectra = read_spectrum(run_dir, OPERATING_POINTS)
    current_psd = np.array([float(np.mean(density)) for _, density in spectra])
    sensitivity = isf_at(coefficients, 2 * math.pi * grid)
    swing = 0.5 * float(np.ptp(tank[(t > start) & (t < start + period)]))

    figures = {
        "osc_isf_kicks": len(kicks),
        "osc_isf_rms_rad_per_fc": float(np.sqrt(np.mean(isf_at(coefficients, 2 * math.pi * np.arange(64) / 64) ** 2))) * 1e-15,
        "osc_isf_dc_rad_per_fc": float(coefficients[0]) * 1e-15,
        "osc_isf_fit_residual_pct": 100 * float(np.sqrt(np.mean(residual ** 2)) / np.sqrt(np.mean((shifts / KICK_CHARGE) ** 2))),
        "osc_tank_noise_min_pa2_per_hz": float(np.min(current_psd)) * 1e24,
        "osc_tank_noise_max_pa2_per_hz": float(np.max(current_psd)) * 1e24,
        "osc_swing_diff_v": swing,
        "osc_f_free_ghz": 1 / period / 1e9,
    }
    return {"sensitivity": sensitivity, "current_psd": current_psd, "plot": plot,
            "kicks": kicks, "phases": phases, "shifts": shifts, "coefficients": coefficients}, figures


# STAGE COPIES FOR THE BUFFERS

def stage_copies(probe_name, ports, stages, points, fixed, loads, vdd):
    """One copy of the probed cell a stage, its inputs held at the crossing levels.

    fixed maps a port to a net name pattern ('{s}' is the copy prefix) or to a DC level.
    loads(prefix) gives the load lines of one copy.
    """
    lines, outputs = [], []
    for index, ((inputs, output), point) in enumerate(zip(stages, points)):
        prefix = "s%d_" % index
        nets = []
        for port in ports:
            if port == "vdd":
                nets.append("vdd")
            elif port == "vss":
                nets.append("0")
            else:
                nets.append(prefix + port)
        lines.append("x%s%s %s %s" % (prefix, probe_name, " ".join(nets), probe_name))
        held = dict(point["levels"])
        for port, level in fixed.items():
            if port in held:
                continue
            if isinstance(level, str):
                lines.append("r%s%s %s%s %s 1m noisy=0" % (prefix, port, prefix, port, level.format(s=prefix)))
            else:
                lines.append("v%s%s %s%s 0 %g" % (prefix, port, prefix, port, level))
        for node, level in held.items():
            lines.append("vhold_%s%s %s%s 0 %.6f" % (prefix, node, prefix, node, level))
        lines.append(loads(prefix))
        outputs.append("v(%s%s)" % (prefix, output))
    return "\n".join(lines), outputs


def stage_timing(spectra, points, rate, freqs):
    """Timing density of a chain of stages, each its output noise over its slope, and the rms a edge."""
    psd = np.zeros_like(freqs)
    variance = 0.0
    per_stage = []
    for (noise_freqs, density), point in zip(spectra, points):
        psd += sampled_timing_psd(freqs, noise_freqs, density, point["slope"], rate)
        sigma = math.sqrt(np.trapezoid(density, noise_freqs)) / abs(point["slope"])
        per_stage.append(sigma)
        variance += sigma ** 2
    return psd, math.sqrt(variance), per_stage


def output_buffer(corner, run_dir, osc, f0, freqs):
    """cml2cmos on the tank: stage noise over stage slope at the rising edge of clkp."""
    plot = osc["plot"]
    names = {"inp": "v(vcop)", "inn": "v(vcon)", "outp": "v(clkp)", "outn": "v(clkn)"}

    def name(node):
        return names.get(node, "v(xadc.%s)" % node)

    points = stage_points(plot, CML_STAGES, name, osc["kicks"][0] - 0.1 / f0, 1 / f0)
    netlist_text = Path(corner.netlist).read_text()
    probe, ports = probe_cell(netlist_text, "cml2cmos", CML_SAVES, "cml2cmos_probe")
    (Path(run_dir) / "jitter_probe_cml.spice").write_text(probe)

    def loads(prefix):
        return "\n".join([
            "i%sbias vdd %sibias 50u" % (prefix, prefix),
            "x%sadcp 0 %soutp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15" % (prefix, prefix),
            "x%sadcn 0 %soutn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15" % (prefix, prefix),
            "c%swp %soutp 0 40f" % (prefix, prefix), "c%swn %soutn 0 40f" % (prefix, prefix)])

    fixed = {"inp": corner.vdd, "inn": corner.vdd}
    copies, outputs = stage_copies("cml2cmos_probe", ports, CML_STAGES, points, fixed, loads, corner.vdd)
    sweep = broadband()
    lines = _header(corner, "Rastank output buffer stage noise") + [
        ".include jitter_probe_cml.spice", "vdd vdd 0 %g" % corner.vdd, copies, NOISE_INPUT,
        ".control", "set num_threads=1"] + noise_commands(outputs, sweep) + [".endc", ".end"]
    deck = Path(run_dir) / "jitter_cml.sp"
    deck.write_text("\n".join(lines) + "\n")
    _run(deck, run_dir)
    spectra = read_spectrum(run_dir, len(outputs))
    psd, sigma, per_stage = stage_timing(spectra, points, f0, freqs)
    figures = {"cml_edge_fs": sigma * 1e15}
    for point, stage_sigma in zip(points, per_stage):
        figures["cml_%s_fs" % point["output"]] = stage_sigma * 1e15
        figures["cml_%s_slope_v_per_ns" % point["output"]] = abs(point["slope"]) * 1e-9
    return psd, figures


REF_LOADS = """xsspd{s} {vdd} {vdd} {refclk} {refclkb} 0 0 0 0 0 0 {s}vtune vdd 0 sspd
v{s}vtune {s}vtune 0 0.9
xpfd{s} {refclk} 0 {s}up {s}dn vdd 0 pfd
xdiv{s} {refclk} {s}half {s}halfb vdd 0 tspc2
cw{s}refclk {refclk} 0 50f
cw{s}refclkb {refclkb} 0 30f"""

REFBUF_SAVES = ("a", "x", "y", "p", "q")


def reference_buffer(corner, run_dir, f_ref, freqs):
    """refbuf with the sine through 50 Ohm and its pad, loaded by the sampler, PFD and divider."""
    loads = REF_LOADS.format(s="", vdd="vdd", refclk="refclk", refclkb="refclkb")
    lines = _header(corner, "Rastank reference buffer edges") + [
        "vdd vdd 0 %g" % corner.vdd,
        "vref ref_src 0 sin(0 %g %g)" % (REF_SWING, f_ref), "rref ref_src refin 50", "cpad refin 0 2p",
        "xref refin refclk refclkb vdd 0 refbuf", loads,
        ".control", "set num_threads=1",
        "save v(refin) v(refclk) v(refclkb) %s" % " ".join("v(xref.%s)" % node for node in REFBUF_SAVES),
        "tran %g %g 0 %g" % (REF_STEP / 2, REF_STOP, REF_STEP), "write jitter_refbuf.raw", ".endc", ".end"]
    deck = Path(run_dir) / "jitter_refbuf.sp"
    deck.write_text("\n".join(lines) + "\n")
    _run(deck, run_dir)
    plot = _plot(run_dir, "jitter_refbuf", REF_STOP)
    names = {"refin": "v(refin)", "refclk": "v(refclk)", "refclkb": "v(refclkb)"}

    def name(node):
        return names.get(node, "v(xref.%s)" % node)

    points = stage_points(plot, REFBUF_STAGES, name, REF_STOP, 1 / f_ref)
    netlist_text = Path(corner.netlist).read_text()
    probe, ports = probe_cell(netlist_text, "refbuf", REFBUF_SAVES, "refbuf_probe")
    (Path(run_dir) / "jitter_probe_ref.spice").write_text(probe)

    def copy_loads(prefix):
        return "\n".join([
            "rpad%s %srefin %spadsrc 50 noisy=0" % (prefix, prefix, prefix),
            "vpad%s %spadsrc 0 0" % (prefix, prefix), "cpad%s %srefin 0 2p" % (prefix, prefix),
            REF_LOADS.format(s=prefix, vdd="vdd", refclk=prefix + "refclk", refclkb=prefix + "refclkb")])

    copies, outputs = stage_copies("refbuf_probe", ports, REFBUF_STAGES, points, {}, copy_loads, corner.vdd)
    sweep = broadband()
    lines = _header(corner, "Rastank reference buffer stage noise") + [
        ".include jitter_probe_ref.spice", "vdd vdd 0 %g" % corner.vdd, copies, NOISE_INPUT,
        ".control", "set num_threads=1"] + noise_commands(outputs, sweep) + [".endc", ".end"]
    deck = Path(run_dir) / "jitter_refbuf_noise.sp"
    deck.write_text("\n".join(lines) + "\n")
    _run(deck, run_dir)
    spectra = read_spectrum(run_dir, len(outputs))
    psd, sigma, per_stage = stage_timing(spectra, points, f_ref, freqs)
    figures = {"refbuf_edge_fs": sigma * 1e15}
    for point, stage_sigma in zip(points, per_stage):
        figures["refbuf_%s_fs" % point["output"]] = stage_sigma * 1e15
        figures["refbuf_%s_slope_v_per_ns" % point["output"]] = abs(point["slope"]) * 1e-9
    return psd, figures


# DETECTOR AND PUMP

def detector(corner, run_dir, point, pulse_s, f_ref, freqs):
    """Pump output noise during the pulse, and the sampled noise on the hold caps, over the detector gain.

    Copy A holds the pulse on and the hold nodes at vcm, driven apart by the noise input so that
    the pump's transconductance can be read. Copy B tracks the tank, whose noise is counted with
    the oscillator, so its hold nodes carry the noise that the sample freezes.
    """
    netlist_text = Path(corner.netlist).read_text()
    probe, ports = probe_cell(netlist_text, "sspd", SSPD_NODES, "sspd_probe")
    (Path(run_dir) / "jitter_probe_sspd.spice").write_text(probe)
    trim = bits("t", point.trim, 4)
    vdd = corner.vdd

    def instance(prefix, levels):
        nets = ["vdd" if port == "vdd" else "0" if port == "vss" else prefix + port for port in ports]
        lines = ["x%s %s sspd_probe" % (prefix, " ".join(nets))]
        for port, level in levels.items():
            lines.append("v%s%s %s%s 0 %g" % (prefix, port, prefix, port, level))
        return lines

    pump = dict(vcop=vdd, vcon=vdd, refclk=vdd, refclkb=0, clk2g=0, ss_en=vdd, pulse=vdd, pulse_b=0)
    pump.update({net: vdd * level for net, level in trim.items()})
    track = dict(vcop=vdd, vcon=vdd, refclk=0, refclkb=vdd, clk2g=0, ss_en=0, vtune=point.vtune)
    track.update({net: vdd * level for net, level in trim.items()})
    lines = _header(corner, "Rastank detector and pump noise") + [
        ".include jitter_probe_sspd.spice", "vdd vdd 0 %g" % vdd, NOISE_INPUT]
    lines += instance("pa_", pump)
    lines += ["vforce pa_force 0 %g" % point.vtune, "vsense pa_force pa_vtune 0",
              "hsense sense 0 vsense 1", "rsense sense 0 1meg noisy=0",
              "ecmp pa_cmp 0 pa_vcm 0 1", "edp pa_holdp pa_cmp nin 0 0.5",
              "ecmn pa_cmn 0 pa_vcm 0 1", "edn pa_holdn pa_cmn nin 0 -0.5"]
    lines += instance("pb_", track)
    sweep = broadband()
    lines += [".control", "set num_threads=1",
              "noise v(sense) vnin %s" % sweep, "setplot noise1",
              "write %s onoise_spectrum inoise_spectrum" % (SPECTRUM_FILE % 0),
              "noise v(pb_holdp,pb_holdn) vnin %s" % sweep, "setplot noise3",
              "write %s onoise_spectrum" % (SPECTRUM_FILE % 1), ".endc", ".end"]
    deck = Path(run_dir) / "jitter_sspd.sp"
    deck.write_text("\n".join(lines) + "\n")
    _run(deck, run_dir)
    (noise_freqs, current), (hold_freqs, hold) = read_spectrum(run_dir, 2)
    plot = read_raw(Path(run_dir) / (SPECTRUM_FILE % 0))[0]
    input_psd = np.abs(plot["inoise_spectrum"]) ** 2
    if not np.all(np.isfinite(input_psd)) or np.any(input_psd <= 0):
        raise NoiseError("pump gain could not be read from the noise analysis")
    gain = np.sqrt(current / input_psd)
    transconductance = float(np.median(gain[noise_freqs < 10e6]))

    kd = point.kd
    pump_psd = sampled_timing_psd(freqs, noise_freqs, current, kd / pulse_s, f_ref,
                                  window=lambda f: np.sinc(f * pulse_s))
    hold_sigma = math.sqrt(np.trapezoid(hold, hold_freqs))
    sample_sigma = hold_sigma * transconductance * pulse_s / kd
    pump_sigma = math.sqrt(np.trapezoid(current * np.sinc(noise_freqs * pulse_s) ** 2, noise_freqs)) * pulse_s / kd
    psd = pump_psd + white_edge_psd(sample_sigma, f_ref)
    figures = {
        "sspd_pump_fs": pump_sigma * 1e15,
        "sspd_sample_fs": sample_sigma * 1e15,
        "sspd_hold_noise_uv": hold_sigma * 1e6,
        "sspd_gm_us": transconductance * 1e6,
        "sspd_kd_fc_per_ps": kd * 1e3,
    }
    return psd, figures


# WHOLE ESTIMATE

def jitter_by_source(params, run_dir, corner):
    """Integrated jitter estimate by source at `corner`, from the ISF run and .noise runs in run_dir.

    Returns a dict: jitter_ps {source: ps rms, 10 kHz to 40 MHz}, total_ps (root sum of squares),
    freqs_hz and phase_noise_dbc_hz {source: L(f) at the output}, and figures (name -> number).
    Every figure is an estimate.
    """
    from model.linear import bandwidth_peaking, transfer_functions
    from model.trim import lock_point

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    params.check()
    point = lock_point(params)
    f0 = params.f_target
    freqs = offset_grid()
    h_ref, h_vco = transfer_functions(params, freqs, point)

    # oscillator, reference buffer and detector side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=3) as pool:
        oscillator_run = pool.submit(oscillator, corner, point, run_dir, f0)
        reference_run = pool.submit(reference_buffer, corner, run_dir, params.f_ref, freqs)
        detector_run = pool.submit(detector, corner, run_dir, point, params.pulse_s, params.f_ref, freqs)
        osc, figures = oscillator_run.result()
        reference_psd, reference_figures = reference_run.result()
        detector_psd, detector_figures = detector_run.result()
    open_loop = {
        "oscillator": oscillator_timing_psd(freqs, osc["sensitivity"], osc["current_psd"], f0),
        "filter resistor": filter_resistor_psd(freqs, params.r1, params.c1, params.c2, point.kvco, f0, corner.temp),
    }
    output_psd, output_figures = output_buffer(corner, run_dir, osc, f0, freqs)
    for extra in (reference_figures, detector_figures, output_figures):
        figures.update(extra)

    at_output = {
        "oscillator": shape(open_loop["oscillator"], h_vco),
        "reference buffer": shape(reference_psd, h_ref),
        "detector and pump": shape(detector_psd, h_ref),
        "filter resistor": shape(open_loop["filter resistor"], h_vco),
        "output buffer": output_psd,
    }
    jitter, total = combine(freqs, at_output)
    figures.update({
        "loop_band": point.band, "loop_vtune_v": point.vtune, "loop_kvco_mhz_per_v": point.kvco / 1e6,
        "loop_kd_fc_per_ps": point.kd * 1e3, "loop_r1_kohm": params.r1 / 1e3, "loop_c2_pf": params.c2 * 1e12,
    })
    bandwidth, peaking = bandwidth_peaking(params, point)
    figures.update({"loop_bandwidth_mhz": bandwidth / 1e6, "loop_peaking_db": peaking})
    for source, value in jitter.items():
        figures["jitter_%s_ps" % re.sub(r"\W+", "_", source)] = value
    figures["jitter_total_ps"] = total
    return {
        "label": LABEL,
        "jitter_ps": jitter,
        "total_ps": total,
        "freqs_hz": freqs,
        "phase_noise_dbc_hz": {source: phase_noise_dbc(psd, f0) for source, psd in at_output.items()},
        "figures": figures,
    }


def write_results(result, path):
    """Phase noise by source as CSV, for the plot."""
    sources = list(result["phase_noise_dbc_hz"])
    with open(path, "w") as table:
        table.write("# estimate, %s\n" % ", ".join("%s %.4f ps" % (s, result["jitter_ps"][s]) for s in sources))
        table.write("freq_hz,%s\n" % ",".join(sources))
        for index, frequency in enumerate(result["freqs_hz"]):
            values = ",".join("%.3f" % result["phase_noise_dbc_hz"][s][index] for s in sources)
            table.write("%.6e,%s\n" % (frequency, values))


def main():
    import argparse
    import resource

    from model.params import LoopParams, measure_params
    from rastank.deck import corner_from_env
    from rastank.raw import RawError
    from rastank.spice import SpiceError

    parser = argparse.ArgumentParser(description="jitter estimate by source at the signoff corner")
    parser.add_argument("--measured", action="store_true", help="take the loop parameters from the block runs")
    args = parser.parse_args()
    try:
        corner = corner_from_env()
        run_dir = corner.run_dir
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        if args.measured:
            (run_dir / "params").mkdir(exist_ok=True)
            params, _ = measure_params(corner, run_dir / "params")
        else:
            params = LoopParams.typical()
        result = jitter_by_source(params, run_dir / "noise", corner)
        write_results(result, run_dir / "phase_noise.csv")
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (BenchError, SpiceError, RawError, ValueError, KeyError, OSError) as error:
        print("noise estimate failed: %s" % error, file=sys.stderr)
        sys.exit(1)
    for name, value in result["figures"].items():
        print("%s = %.6g" % (name, value))
    print("noise_cpu_s = %.1f" % ((end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)))


if __name__ == "__main__":
    main()
