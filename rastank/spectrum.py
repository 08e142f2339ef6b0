import math

import numpy as np

from rastank.measure import crossings, phase_error

POINTS_PER_PERIOD = 256    # resampling of a ripple waveform
TREND_DEGREE = 2           # slow settling removed beside the harmonics
FIT_HARMONICS = 12         # fitted together, so that higher ones do not leak into the first


# INPUT CHECKS

def _series(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise ValueError("time and signal must be 1-D arrays of one length")
    if t.size < 2:
        raise ValueError("at least two samples are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("samples must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    return t, x


def _window(t, frequency, t_from, t_to):
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError("window must lie inside the record")
    # windows between measured edges may fall a few ps short of whole periods
    if (t_to - t_from) * frequency < 1.9:
        raise ValueError("window must hold at least two periods")


# HARMONIC FIT

def _harmonic_fit(times, values, frequency, harmonics, centre, span):
    """Complex amplitude X_k of each harmonic k, for x = sum Re(X_k exp(j 2 pi k f t)) plus a trend."""
    if harmonics < 1:
        raise ValueError("at least one harmonic is needed")
    requested = harmonics
    harmonics = max(harmonics, FIT_HARMONICS)
    unknowns = TREND_DEGREE + 1 + 2 * harmonics
    if times.size < 2 * unknowns:
        raise ValueError("%d samples are too few for the fit" % times.size)
    scaled = (times - centre) / span
    columns = [scaled ** power for power in range(TREND_DEGREE + 1)]
    for k in range(1, harmonics + 1):
        angle = 2 * np.pi * k * frequency * times
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    solution = np.linalg.lstsq(basis, values, rcond=None)[0]
    cosine = solution[TREND_DEGREE + 1::2]
    sine = solution[TREND_DEGREE + 2::2]
    return (cosine - 1j * sine)[:requested]


def harmonic_amplitudes(t, x, frequency, t_from, t_to, harmonics):
    """Peak amplitude of x at each of the first harmonics of frequency, inside [t_from, t_to]."""
    t, x = _series(t, x)
    _window(t, frequency, t_from, t_to)
    count = int(math.ceil((t_to - t_from) * frequency * POINTS_PER_PERIOD))
    grid = t_from + (t_to - t_from) * np.arange(count) / count
    values = np.interp(grid, t, x)
    return np.abs(_harmonic_fit(grid, values, frequency, harmonics, 0.5 * (t_from + t_to), t_to - t_from))


def ripple_spur_dbc(kvco, amplitude, offset):
    """Sideband of a tone of peak `amplitude` on vtune at `offset`, through an oscillator gain in Hz/V."""
    if not offset > 0:
        raise ValueError("offset must be positive")
    if not (math.isfinite(kvco) and math.isfinite(amplitude)) or amplitude < 0:
        raise ValueError("gain and amplitude must be finite, amplitude not negative")
    index = abs(kvco) * amplitude / offset
    if index == 0:
        raise ValueError("no ripple")
    return 20 * math.log10(index / 2)


# TANK SIDEBANDS

def _peaks(t, x, edges):
    """Largest |x| between successive crossings, refined by a parabola, with its time."""
    times, heights = [], []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((t > left) & (t < right))
        if inside.size < 3:
            raise ValueError("fewer than three samples in a half cycle")
        magnitude = np.abs(x[inside])
        top = inside[int(np.argmax(magnitude))]
        top = min(max(top, inside[0] + 1), inside[-1] - 1)
        span = t[top - 1:top + 2]
        level = np.abs(x[top - 1:top + 2])
        curve = np.polyfit(span - t[top], level, 2)
        if curve[0] < 0:
            offset = -curve[1] / (2 * curve[0])
            if span[0] - t[top] <= offset <= span[2] - t[top]:
                times.append(t[top] + offset)
                heights.append(np.polyval(curve, offset))
                continue
        times.append(t[top])
        heights.append(level[1])
    return np.array(times), np.array(heights)


def tank_sidebands(t, v, f_offset, t_from, t_to, harmonics=1):
    """Sidebands at the carrier plus and minus f_offset, in dBc, from the zero crossings and crests of v.

    The phase comes from every crossing of zero and the amplitude from every half-cycle
    crest, so the carrier need not sit on a frequency bin and a slow settling of the loop
    is fitted out as a trend.
    """
    t, v = _series(t, v)
    _window(t, f_offset, t_from, t_to)
    inside = (t >= t_from) & (t <= t_to)
    rising = crossings(t[inside], v[inside], 0.0, "rise")
    falling = crossings(t[inside], v[inside], 0.0, "fall")
    edges = np.sort(np.concatenate((rising, falling)))
    if edges.size < 8:
        raise ValueError("%d zero crossings are too few" % edges.size)
    if abs(rising.size - falling.size) > 1:
        raise ValueError("rising and falling crossings do not alternate")

    # phase: timing error of each crossing against a uniform grid, which the trend absorbs
    count = np.arange(edges.size, dtype=float)
    half_period = np.polyfit(count, edges, 1)[0]
    carrier = 0.5 / half_period
    centre, span = 0.5 * (t_from + t_to), t_to - t_from
    timing = edges - (edges[0] + half_period * count)
    phase = -2 * np.pi * carrier * _harmonic_fit(edges, timing, f_offset, harmonics, centre, span)

    # amplitude, relative to its mean
    crest_times, crests = _peaks(t, v, edges)
    relative = crests / np.mean(crests) - 1
    amplitude = _harmonic_fit(crest_times, relative, f_offset, harmonics, centre, span)

    upper = np.abs(amplitude + 1j * phase) / 2
    lower = np.abs(amplitude - 1j * phase) / 2
    with np.errstate(divide="ignore"):
        return {
            "spur_dbc": float(20 * np.log10(max(upper[0], lower[0]))),
            "upper_dbc": 20 * np.log10(upper),
            "lower_dbc": 20 * np.log10(lower),
            "pm_dbc": float(20 * np.log10(np.abs(phase[0]) / 2)),
            "am_dbc": float(20 * np.log10(np.abs(amplitude[0]) / 2)),
            "carrier_hz": carrier,
        }


# LOCK WINDOW

def window_drift(errors):
    """Mean of the last two phase errors less the mean of the first two.

    Pairs of neighbouring cycles cancel a sideband at half the reference rate, which a plain
    end-to-end difference would take for drift.
    """
    errors = np.asarray(errors, dtype=float).ravel()
    if errors.size < 4:
        raise ValueError("at least four phase errors are needed")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase errors must be finite")
    return float(np.mean(errors[-2:]) - np.mean(errors[:2]))


# STATIC PHASE

def sampling_phase(t, reference, tank, level, t_from, t_to, period):
    """Reference rising edges minus the nearest falling zero crossing of the tank, in the window."""
    t, reference = _series(t, reference)
    _, tank = _series(t, tank)
    edges = crossings(t, reference, level, "rise")
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size == 0:
        raise ValueError("no reference edge in the window")
    falling = crossings(t, tank, 0.0, "fall")
    if falling.size == 0:
        raise ValueError("no falling tank crossing")
    return phase_error(edges, falling, period)


def cycle_charge(t, current, t_from, t_to):
    """Charge of a current over [t_from, t_to], trapezoidal on the solver's steps."""
    t, current = _series(t, current)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError("window must lie inside the record")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, current)], current[inside], [np.interp(t_to, t, current)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2)


def phase_charge_pairs(phases, charges, least, what):
    """Phases and their charges a cycle as flat float arrays, at least `least` finite pairs."""
    phases = np.asarray(phases, dtype=float).ravel()
    charges = np.asarray(charges, dtype=float).ravel()
    if phases.size != charges.size or phases.size < least:
        raise ValueError("need at least %s, each with one charge" % what)
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise ValueError("phases and charges must be finite")
    return phases, charges


def zero_charge_phase(phases, charges):
    """Phase at which the net charge a cycle crosses zero, by a straight line between the bracketing pair."""
    phases, charges = phase_charge_pairs(phases, charges, 2, "two phases")
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    if np.any(np.diff(phases) == 0):
        raise ValueError("a phase is given twice")
    slopes = np.diff(charges) / np.diff(phases)
    if not (np.all(slopes > 0) or np.all(slopes < 0)):
        raise ValueError("charge is not monotonic in phase")
    sign = np.sign(charges)
    for index in range(phases.size - 1):
        if sign[index] == 0:
            return float(phases[index]), float(slopes[min(index, slopes.size - 1)])
        if sign[index] != sign[index + 1]:
            fraction = charges[index] / (charges[index] - charges[index + 1])
            return float(phases[index] + fraction * (phases[index + 1] - phases[index])), float(slopes[index])
    if sign[-1] == 0:
        return float(phases[-1]), float(slopes[-1])
    raise ValueError("the phases do not bracket zero charge")


def edge_charges(t, current, edges):
    """Charge of a current over each reference cycle, from half a cycle before its edge to half a cycle after.

    The pump pulse that an edge starts falls inside its own window.
    """
    edges = np.asarray(edges, dtype=float).ravel()
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("at least two rising reference edges are needed")
    half = float(np.mean(np.diff(edges))) / 2
    return np.array([cycle_charge(t, current, edge - half, edge + half) for edge in edges])


def lock_phase_fit(phases, charges):
    """Phase of zero net charge a cycle and the slope, from a least-squares line through every cycle.

    The swing detector kicks the tank at every second reference edge, which moves the sampled
    phase by about 2 ps from one cycle to the next. Fitting single cycles uses that as a phase
    step, so the slope holds even when the phase barely slides. Where the cycles do not bracket
    zero charge, the line is extended to it.
    """
    phases, charges = phase_charge_pairs(phases, charges, 4, "four cycles")
    if np.ptp(phases) == 0:
        raise ValueError("the cycles share one phase")
    if np.ptp(charges) == 0:
        raise ValueError("charge does not change with phase")
    slope, intercept = np.polyfit(phases, charges, 1)
    return float(-intercept / slope), float(slope)


def lock_phase_reach(lock_phase, phases):
    """How far a lock phase lies beyond the range of the phases it was read from, zero inside it."""
    phases = np.asarray(phases, dtype=float).ravel()
    if phases.size == 0 or not (np.all(np.isfinite(phases)) and math.isfinite(lock_phase)):
        raise ValueError("need finite phases and a finite lock phase")
    return float(max(np.min(phases) - lock_phase, lock_phase - np.max(phases), 0.0))
