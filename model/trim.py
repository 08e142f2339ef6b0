import math
from dataclasses import dataclass


SWING_WINDOW = (0.32, 0.40)
SWING_SEARCH_SEL = 8           # the tail search takes the largest code whose swing is at or below this threshold
SWING_TARGET = 0.36            # swing at which trim code 8 gives the design loop gain
COUNT_WINDOW_CYCLES = 64       # logic cycles
TRIM_RATIO = 1.08

# REGISTER DEFAULTS
# Signed terms added to code 8. Swing term by the 4-bit swing reading, band term by band,
# position term by the band search's last count minus 128.
SWING_TERMS = [3, 3, 2, 2, 1, 1, 0, 0, 0, -1, -1, -2, -2, -3, -3, -3]
BAND_TERMS = [0, 0, 0, 0, 0, 0, 0, 0]
# Position terms are 0 at reset. A band's count reads either side of its true value with the
# window phase, and any step in this table then moves the trim by a whole code between two
# acquisitions of the same band. In lock the swing rises with vtune while Kvco falls, and the
# swing reread already follows most of the product.
POSITION_TERMS = {-3: 0, -2: 0, -1: 0, 0: 0, 1: 0, 2: 0, 3: 0}


def swing_terms(thresholds, ratio=TRIM_RATIO, target=SWING_TARGET):
    """Term for each reading, taking the swing at the geometric middle of its threshold step."""
    terms = []
    for code, low in enumerate(thresholds):
        high = thresholds[code + 1] if code + 1 < len(thresholds) else low * thresholds[-1] / thresholds[-2]
        terms.append(int(round(math.log(target / math.sqrt(low * high)) / math.log(ratio))))
    return terms


def trim_code(amp_code, band, count_error):
    count_error = max(min(POSITION_TERMS), min(max(POSITION_TERMS), count_error))
    code = 8 + SWING_TERMS[amp_code] + BAND_TERMS[band] + POSITION_TERMS[count_error]
    return max(0, min(15, code))


def count_of(frequency, f_ref=125e6, n=32):
    """Counts of both fdiv edges in one window at its mean phase."""
    return int(math.floor(frequency * COUNT_WINDOW_CYCLES * 2 / (f_ref * n) + 0.5))


def amp_reading(thresholds, swing):
    """Highest code whose threshold is below the swing, or 0."""
    below = [code for code, level in enumerate(thresholds) if swing > level]
    return max(below) if below else 0


@dataclass
class LockPoint:
    band: int
    tail: int
    trim: int
    amp_code: int
    count_error: int
    vtune: float
    swing: float
    kvco: float
    kd: float


def choose_tail(params, temp=None):
    """The tail search's choice at the preset, for a swing that rises with the code."""
    level = params.amp_thresholds_v[SWING_SEARCH_SEL]
    below = [code for code in range(len(params.swing_v))
             if params.swing_at(code, temp, params.vtune_preset) <= level]
    return max(below) if below else 0


def lock_point(params, band=None, tail=None, trim=None, count_error=None, temp=None):
    """Locked operating point as the sequence reaches it, each choice open to override."""
    if band is None:
        band = params.lock_band()
    if tail is None:
        tail = choose_tail(params, temp)
    vtune = params.vtune_for(band, params.f_target)
    swing = params.swing_at(tail, temp, vtune)
    amp_code = amp_reading(params.amp_thresholds_v, swing)
    if count_error is None:
        count_error = count_of(params.frequency_at(band, params.vtune_preset, temp), params.f_ref, params.n) \
            - count_of(params.f_target, params.f_ref, params.n)
    if trim is None:
        trim = trim_code(amp_code, band, count_error)
    return LockPoint(band=band, tail=tail, trim=trim, amp_code=amp_code, count_error=count_error,
                     vtune=vtune, swing=swing, kvco=params.kvco_at(band, vtune),
                     kd=params.kd_at(trim, swing, temp))
