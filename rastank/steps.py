import math

import numpy as np

FINAL_CYCLES = 25
MIN_HOLD = 5


# INPUT CHECKS

def _record(x):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise ValueError("a record is a 1-D array of at least two samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("samples must be finite")
    return x


def _number(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError("%s must be finite" % name)
    return value


# STEP RESPONSE

def two_cycle_mean(x):
    """Mean of each pair of neighbouring samples, which removes a component that alternates."""
    x = _record(x)
    return (x[:-1] + x[1:]) / 2


def final_value(x, cycles=FINAL_CYCLES):
    """Mean of the last `cycles` samples."""
    x = _record(x)
    if cycles < 1 or x.size < 2 * cycles:
        raise ValueError("%d samples are too few for a final value over %d" % (x.size, cycles))
    return float(np.mean(x[-cycles:]))


def peak(x, final):
    """Largest deviation from `final`, with its sign."""
    x = _record(x)
    deviation = x - _number(final, "final")
    index = int(np.argmax(np.abs(deviation)))
    if deviation[index] == 0:
        raise ValueError("the record never leaves its final value")
    return float(deviation[index])


def settling_time(t, x, final, share, hold=MIN_HOLD):
    """Time from t[0] until x stays within share of its peak deviation from `final`.

    The entry is placed between the last sample outside the band and the next one.
    A record whose last `hold` samples are not all inside has not settled and raises.
    """
    t = _record(t)
    x = _record(x)
    if t.shape != x.shape or np.any(np.diff(t) <= 0):
        raise ValueError("time must rise and match the record")
    if not 0 < share < 1:
        raise ValueError("share must lie between 0 and 1")
    final = _number(final, "final")
    band = abs(peak(x, final)) * share
    deviation = np.abs(x - final)

    outside = np.flatnonzero(deviation > band)
    last = int(outside[-1])
    if x.size - (last + 1) < hold:
        raise ValueError("the record does not settle inside %.3g of its final value" % band)
    inside = last + 1
    fraction = (deviation[last] - band) / (deviation[last] - deviation[inside])
    return float(t[last] + fraction * (t[inside] - t[last]) - t[0])


def overshoot(x, final):
    """Largest swing past `final` after the peak, on the far side, as a share of the peak."""
    x = _record(x)
    final = _number(final, "final")
    top = peak(x, final)
    index = int(np.argmax(np.abs(x - final)))
    beyond = -math.copysign(1.0, top) * (x[index:] - final)
    return float(max(0.0, np.max(beyond)) / abs(top))


def agreement_pct(model, reference):
    """Difference of the model from the reference, in percent of the reference."""
    model = _number(model, "model")
    reference = _number(reference, "reference")
    if reference == 0:
        raise ValueError("the reference figure is zero")
    return abs(model - reference) / abs(reference) * 100


def agreement_points(model_pct, reference_pct):
    """Difference of two figures that are already shares in percent, in percentage points."""
    return abs(_number(model_pct, "model") - _number(reference_pct, "reference"))


# REFERENCE CYCLES

def worst_count(counts, target):
    """The count farthest from `target`; a tie goes to the lower count."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise ValueError("no cycle counts")
    if not np.issubdtype(counts.dtype, np.integer):
        raise ValueError("cycle counts must be integers")
    return int(min(counts.tolist(), key=lambda count: (-abs(count - target), count)))


def corrects(offsets, moves, sense):
    """True when every pair of runs moves in the order that corrects its offsets.

    A larger offset must give a larger move for sense +1 and a smaller one for sense -1.
    Pairs are compared, so a move shared by every run (a static offset or a slow drift)
    cancels.
    """
    offsets = _record(offsets)
    moves = _record(moves)
    if offsets.shape != moves.shape:
        raise ValueError("one move is needed for each offset")
    if sense not in (1, -1):
        raise ValueError("sense must be +1 or -1")
    if np.unique(offsets).size != offsets.size:
        raise ValueError("offsets must differ")
    for i in range(offsets.size):
        for j in range(i + 1, offsets.size):
            if sense * (offsets[i] - offsets[j]) * (moves[i] - moves[j]) <= 0:
                return False
    return True


def corrects_towards(starts, moves, balance, min_share):
    """True when runs started either side of `balance` each move towards it, every pair by at
    least `min_share` of the difference of their starts.

    A move shared by every run (a common drift) carries one run away from the balance point,
    and a balance point beyond every start leaves no run on its far side, so both fail.
    """
    starts = _record(starts)
    moves = _record(moves)
    balance = _number(balance, "balance")
    if starts.shape != moves.shape:
        raise ValueError("one move is needed for each start")
    if np.unique(starts).size != starts.size:
        raise ValueError("starts must differ")
    if not min_share > 0:
        raise ValueError("min_share must be positive")

    towards = np.sign(balance - starts)
    if not (np.any(towards > 0) and np.any(towards < 0)):
        return False
    if np.any(towards * moves <= 0):
        return False
    for i in range(starts.size):
        for j in range(i + 1, starts.size):
            if -(moves[i] - moves[j]) / (starts[i] - starts[j]) < min_share:
                return False
    return True
