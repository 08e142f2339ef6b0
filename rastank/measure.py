import math

import numpy as np

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4  # half width of the window's main lobe


# INPUT CHECKS

def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and signal must be 1-D arrays of one length")
    if t.size < 2:
        raise ValueError("at least two samples are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("samples must be finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, v


def _edges(edges):
    edges = np.asarray(edges, dtype=float).ravel()
    if not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be finite")
    return edges


# TIMING

def crossings(t, v, level=0.0, edge="rise"):
    t, v = _series(t, v)
    above = v >= level
    if edge == "rise":
        hit = ~above[:-1] & above[1:]
    elif edge == "fall":
        hit = above[:-1] & ~above[1:]
    elif edge == "both":
        hit = above[:-1] != above[1:]
    else:
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")

    index = np.flatnonzero(hit)
    before = v[index] - level
    after = v[index + 1] - level
    return t[index] + (t[index + 1] - t[index]) * before / (before - after)


def frequency(t, v, level=0.0, t_from=None, t_to=None):
    edges = crossings(t, v, level, "rise")
    if t_from is not None:
        edges = edges[edges >= t_from]
    if t_to is not None:
        edges = edges[edges <= t_to]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings in the window, at least 3 are needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def phase_error(ref_edges, osc_crossings, period):
    if not period > 0:
        raise ValueError("period must be positive")
    reference = _edges(ref_edges)
    oscillator = np.sort(_edges(osc_crossings))
    if oscillator.size == 0:
        raise ValueError("no oscillator crossings")

    # Nearest crossing on either side of each edge
    right = np.searchsorted(oscillator, reference)
    left = np.clip(right - 1, 0, oscillator.size - 1)
    right = np.clip(right, 0, oscillator.size - 1)
    nearer_left = np.abs(reference - oscillator[left]) <= np.abs(oscillator[right] - reference)
    nearest = oscillator[np.where(nearer_left, left, right)]

    error = reference - nearest
    return (error + period / 2) % period - period / 2


def tie_rms(edges, period=None):
    edges = _edges(edges)
    if edges.size < (3 if period is None else 2):
        raise ValueError(f"{edges.size} edges are too few")
    count = np.arange(edges.size, dtype=float)
    relative = edges - edges[0]

    if period is None:
        slope, offset = np.polyfit(count, relative, 1)
        error = relative - (offset + slope * count)
    else:
        if not period > 0:
            raise ValueError("period must be positive")
        error = relative - period * count
        error = error - error.mean()
    return float(np.sqrt(np.mean(error ** 2)))


# TRANSIENT RESPONSE

def settling_time(t, x, window, final=None, hold=1):
    t, x = _series(t, x)
    if not window > 0:
        raise ValueError("window must be positive")
    if hold < 1:
        raise ValueError("hold must be at least one sample")
    if final is None:
        tail = max(1, x.size // 10)
        final = float(np.mean(x[-tail:]))

    outside = np.flatnonzero(np.abs(x - final) > window)
    if outside.size == 0:
        if x.size < hold:
            raise ValueError("record is shorter than the hold")
        return float(t[0])
    last = outside[-1]
    if x.size - (last + 1) < hold:
        raise ValueError("signal does not settle inside the window")

    # Place the entry between the last sample outside and the first inside
    bound = final + window if x[last] > final else final - window
    inside = last + 1
    fraction = (x[last] - bound) / (x[last] - x[inside])
    return float(t[last] + fraction * (t[inside] - t[last]))


def overshoot_pct(x, initial, final):
    step = final - initial
    if step == 0:
        raise ValueError("initial and final must differ")
    x = np.asarray(x, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError("samples must be finite and not empty")
    excursion = np.max(np.sign(step) * (x - final))
    return float(max(0.0, excursion) / abs(step) * 100)


# LOCK

def cycle_counts(ref_edges, osc_edges):
    """Oscillator edges between each pair of successive reference edges."""
    reference = _edges(ref_edges)
    oscillator = np.sort(_edges(osc_edges))
    if reference.size < 2:
        raise ValueError("at least two reference edges are needed")
    if np.any(np.diff(reference) <= 0):
        raise ValueError("reference edges must rise in time")
    return np.diff(np.searchsorted(oscillator, reference))


def lock_state(errors, step, window, hold, max_drift, min_correction=0.5):
    """Lock test on the phase error of each reference cycle, in seconds.

    The final phase is the mean of the last `hold` cycles. The loop is locked when the
    first error lies at least `min_correction` of the applied `step` away from that
    mean, every one of the last `hold` errors lies within `window` of it, and the mean
    of their last fifth differs from the mean of their first fifth by less than `max_drift`.
    """
    errors = _edges(errors)
    if hold < 5:
        raise ValueError("hold must be at least five cycles")
    if errors.size < hold + 1:
        raise ValueError(f"{errors.size} cycles are too few for a hold of {hold}")
    if step == 0 or not math.isfinite(step):
        raise ValueError("the applied step must be finite and not zero")
    if not (window > 0 and max_drift > 0):
        raise ValueError("window and drift bound must be positive")

    tail = errors[-hold:]
    final = float(np.mean(tail))
    deviation = errors - final

    # A free-running tank keeps its starting phase, so the start must have been corrected
    correction = abs(errors[0] - final) / abs(step)
    fifth = hold // 5
    drift = float(np.mean(tail[-fifth:]) - np.mean(tail[:fifth]))
    spread = float(np.max(np.abs(deviation[-hold:])))

    outside = np.flatnonzero(np.abs(deviation) > window)
    settled_from = int(outside[-1] + 1) if outside.size else 0
    locked = correction >= min_correction and spread <= window and abs(drift) < max_drift
    return {
        "locked": bool(locked),
        "final": final,
        "correction": float(correction),
        "spread": spread,
        "drift": drift,
        "settled_from": settled_from,
        "held": int(errors.size - settled_from),
    }


# POWER

def time_average(t, x, t_from, t_to):
    """Mean of x over [t_from, t_to], weighted by time, for uneven solver steps."""
    t, x = _series(t, x)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError("window must lie inside the record")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, x)], x[inside], [np.interp(t_to, t, x)]))
    area = np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2
    return float(area / (t_to - t_from))


def average_power(t, i, v, t_from, t_to):
    t, i = _series(t, i)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise ValueError("voltage must match time and be finite")
    return time_average(t, v * i, t_from, t_to)


# SPECTRUM

def spur_dbc(t, v, f_carrier, f_offset):
    t, v = _series(t, v)
    if not 0 < f_offset < f_carrier:
        raise ValueError("offset must be positive and below the carrier")
    span = t[-1] - t[0]
    if f_offset * span < 2 * LOBE_BINS + 1:
        raise ValueError(f"record must hold at least {2 * LOBE_BINS + 1} offset periods")

    # Resample on a grid that leaves out the last instant, so that a record of
    # whole offset periods puts carrier and sidebands exactly on bins.
    count = max(t.size, math.ceil(4 * (f_carrier + f_offset) * span))
    grid = t[0] + span * np.arange(count) / count
    uniform = np.interp(grid, t, v)
    uniform -= uniform.mean()

    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    window = a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)
    spectrum = np.abs(np.fft.rfft(uniform * window)) ** 2

    # Tone power is summed over the main lobe, so a carrier between bins
    # reads the same as one on a bin.
    def tone(frequency_hz):
        centre = round(frequency_hz * span)
        low, high = centre - LOBE_BINS, centre + LOBE_BINS + 1
        if low < 1 or high > spectrum.size:
            raise ValueError(f"{frequency_hz:g} Hz is outside the resolved band")
        return spectrum[low:high].sum()

    carrier = tone(f_carrier)
    if carrier == 0:
        raise ValueError("no carrier")
    sideband = max(tone(f_carrier - f_offset), tone(f_carrier + f_offset))
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(sideband / carrier))


# CORNERS

def worst(values, sense):
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be max or min, not {sense!r}")
    pairs = list(values.items()) if hasattr(values, "items") else [tuple(pair) for pair in values]
    if not pairs:
        raise ValueError("no corners given")

    table = {}
    for corner, value in pairs:
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"corner {corner!r} has value {value}")
        if table.get(corner, value) != value:
            raise ValueError(f"corner {corner!r} given twice with different values")
        table[corner] = value

    # Ties go to the corner whose name sorts first, whatever the input order
    sign = -1 if sense == "max" else 1
    corner = min(table, key=lambda name: (sign * table[name], str(name)))
    return corner, table[corner]
