import json
import math
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from model.detector import DetectorCurve, temperature_weights

BANDS = 8
TAILS = 8
AMP_CODES = 16


def geometric(first, last, count):
    return list(np.geomspace(first, last, count))


@dataclass
class LoopParams:
    # frequency plan
    f_ref: float = 125e6
    n: int = 32
    vtune_preset: float = 0.9

    # oscillator
    band_f0: list = field(default_factory=list)       # Hz at vtune_preset, one a band
    kvco: list = field(default_factory=list)          # Hz/V at vtune_preset, one a band
    kvco_shape: list = field(default_factory=lambda: [(0.9, 1.0)])  # (vtune, Kvco / Kvco at preset), piecewise linear
    swing_v: list = field(default_factory=list)       # single-ended peak a tail code, at the preset
    swing_shape: list = field(default_factory=lambda: [(0.9, 1.0)])  # (vtune, swing / swing at preset)
    f_temp_ppm_per_k: float = -40.0
    swing_temp_per_k: float = -1.0e-3
    f_upper_mode: float = 5.4e9
    f_divider_max: float = 4.9e9
    start_cycles: int = 8                             # reference cycles from en to a running tank

    # sub-sampling detector and pump
    kd_fc_per_ps: float = 1.22                        # at trim code 8 and swing kd_swing_v
    kd_swing_v: float = 0.36
    kd_codes: dict = field(default_factory=dict)      # measured fC/ps by trim code at kd_swing_v
    kd_enable: list = field(default_factory=list)     # (gain, extra fC) of each cycle after ss_en rises
    detector_curve: list = field(default_factory=list)  # {temp, code, lag_ps, charge_fc} at kd_swing_v, lag from the lock point
    trim_ratio: float = 1.08
    pulse_s: float = 1e-9
    pulse_delay_s: float = 1.5e-9                     # after the sample, set by the detector runs
    lock_offset_ps: float = 0.0

    # filter, C2 with the varactor load on vtune
    r1: float = 1.775e3
    c1: float = 270e-12
    c2: float = 3.6e-12
    load_r: float = 17.7e3                            # vtune load branch, series R and C (0: none)
    load_c: float = 1.7e-12

    # helper path, plan values until the helper run replaces them
    helper_icp: float = 0.5e-3
    dead_zone_s: float = 300e-12
    fired_margin_s: float = 150e-12
    slip_s: float = 1.3e-9
    divider_delay_s: float = 0.6e-9
    divider_delay_ps_per_k: float = 1.06
    r_preset: float = 300.0
    vtune_min: float = 0.15
    vtune_max: float = 1.65

    # swing comparator
    amp_thresholds_v: list = field(default_factory=lambda: geometric(0.28, 0.46, AMP_CODES))
    amp_threshold_per_k: float = 0.10 / 165           # trips rise about 10% from -40 to 125 C (ampdet bench, tt)

    # loop filter and pump over temperature, plan values
    r1_per_k: float = 0.18 / 165                      # R1 x0.92 at -40 C to x1.10 at 125 C (plan)
    r1_temps: list = field(default_factory=list)      # (temp, R1) of the filter alone; replaces r1_per_k

    # operating point
    temp: float = 27.0
    vdd: float = 1.8
    corner: str = "typical"

    def __post_init__(self):
        self._detector = None

    @property
    def f_target(self):
        return self.f_ref * self.n

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @classmethod
    def typical(cls):
        """Hand copy of the model bench's block figures at tt, for tests."""
        f0 = [4.3306e9, 4.2239e9, 4.1234e9, 4.0289e9, 3.9411e9, 3.8573e9, 3.7785e9, 3.7039e9]
        kvco_band3 = 304.4e6
        return cls(
            band_f0=f0,
            kvco=[kvco_band3 * (f / f0[3]) ** 3 for f in f0],
            kvco_shape=[(0.665, 1.119), (0.822, 1.066), (0.979, 0.933), (1.137, 0.901)],
            swing_v=[0.187, 0.218, 0.247, 0.277, 0.306, 0.335, 0.363, 0.390],
            swing_shape=[(0.587, 0.912), (0.743, 0.952), (0.900, 1.0), (1.058, 1.038), (1.217, 1.073)],
            kd_fc_per_ps=1.347, kd_swing_v=0.363, trim_ratio=1.0756, lock_offset_ps=-2.3,
            r1=1.775e3, c1=269.7e-12, c2=2.556e-12, load_r=28.14e3, load_c=0.954e-12,
            helper_icp=1.0e-3, dead_zone_s=290e-12, fired_margin_s=165e-12, slip_s=1.2575e-9,
        )

    def check(self):
        """Raise ValueError on parameters that cannot describe this loop."""
        problems = []
        if len(self.band_f0) != BANDS or len(self.kvco) != BANDS:
            problems.append("band_f0 and kvco need %d bands" % BANDS)
        if len(self.swing_v) != TAILS:
            problems.append("swing_v needs %d tail codes" % TAILS)
        if len(self.amp_thresholds_v) != AMP_CODES:
            problems.append("amp_thresholds_v needs %d thresholds" % AMP_CODES)
        values = list(self.band_f0) + list(self.kvco) + list(self.swing_v) + [
            self.kd_fc_per_ps, self.kd_swing_v, self.r1, self.c1, self.c2, self.pulse_s,
            self.helper_icp, self.dead_zone_s, self.slip_s, self.trim_ratio, self.f_ref]
        if not all(isinstance(v, (int, float, np.floating)) and math.isfinite(v) and v > 0 for v in values):
            problems.append("every frequency, gain, swing and filter value must be finite and positive")
        elif not problems:
            steps = np.diff(self.band_f0)
            if not (np.all(steps < 0) or np.all(steps > 0)):
                problems.append("band_f0 must move one way with the band code")
            if any(not (isinstance(k, (int, float)) and math.isfinite(k) and k > 0) for k in self.kd_codes.values()):
                problems.append("kd_codes must be finite and positive")
            if not 1.0 < self.trim_ratio < 1.3:
                problems.append("trim_ratio %.3g outside 1 to 1.3" % self.trim_ratio)
            if not self.pulse_delay_s + self.pulse_s < self.t_ref:
                problems.append("pump pulse ends after the next sample")
            if not self.vtune_min < self.vtune_preset < self.vtune_max:
                problems.append("vtune preset outside the vtune range")
            if not self.dead_zone_s < self.dead_zone_s + self.fired_margin_s < self.slip_s:
                problems.append("flag thresholds out of order")
            if len(self.kvco_shape) < 1 or any(not k > 0 for _, k in self.kvco_shape):
                problems.append("kvco_shape must be positive")
            if (self.load_r > 0) != (self.load_c > 0) or self.load_r < 0 or self.load_c < 0:
                problems.append("load_r and load_c must both be positive or both zero")
            if any(len(entry) != 2 or not all(math.isfinite(x) for x in entry) for entry in self.kd_enable):
                problems.append("kd_enable needs finite (gain, charge) pairs")
            if len(self.swing_shape) < 1 or any(not k > 0 for _, k in self.swing_shape):
                problems.append("swing_shape must be positive")
            if any(len(entry) != 2 or not (math.isfinite(entry[0]) and entry[1] > 0) for entry in self.r1_temps):
                problems.append("r1_temps needs (temperature, positive R1) pairs")
            if self.detector_curve:
                try:
                    self.detector()
                except (KeyError, TypeError, ValueError) as error:
                    problems.append("detector_curve: %s" % error)
        if problems:
            raise ValueError("; ".join(problems))
        return self

    def replace(self, **changes):
        return replace(self, **changes)

    # OSCILLATOR LOOK-UPS

    def kvco_at(self, band, vtune):
        points = sorted(self.kvco_shape)
        volts = [v for v, _ in points]
        shape = [k for _, k in points]
        return self.kvco[band] * float(np.interp(vtune, volts, shape))

    def frequency_at(self, band, vtune, temp=None):
        """Tank frequency, integrating the piecewise-linear Kvco from the preset."""
        low, high = sorted((self.vtune_preset, vtune))
        corners = [v for v, _ in self.kvco_shape if low < v < high]
        steps = np.array([low] + sorted(corners) + [high])
        slopes = np.array([self.kvco_at(band, v) for v in steps])
        delta = float(np.sum(np.diff(steps) * (slopes[1:] + slopes[:-1]) / 2))
        if vtune < self.vtune_preset:
            delta = -delta
        drift = 1.0
        if temp is not None:
            drift += self.f_temp_ppm_per_k * 1e-6 * (temp - self.temp)
        return (self.band_f0[band] + delta) * drift

    def vtune_for(self, band, frequency):
        """vtune that puts `band` on `frequency`, by Newton steps on frequency_at."""
        vtune = self.vtune_preset
        for _ in range(20):
            error = self.frequency_at(band, vtune) - frequency
            vtune -= error / self.kvco_at(band, vtune)
            if abs(error) < 1.0:
                break
        return vtune

    def swing_at(self, tail, temp=None, vtune=None):
        swing = self.swing_v[tail]
        if vtune is not None:
            points = sorted(self.swing_shape)
            swing *= float(np.interp(vtune, [v for v, _ in points], [k for _, k in points]))
        if temp is not None:
            swing *= 1.0 + self.swing_temp_per_k * (temp - self.temp)
        return swing

    def thresholds_at(self, temp=None):
        if temp is None:
            return list(self.amp_thresholds_v)
        scale = 1.0 + self.amp_threshold_per_k * (temp - self.temp)
        return [level * scale for level in self.amp_thresholds_v]

    def r1_at(self, temp=None):
        """R1 at a temperature: its measured ratio to the corner's temperature where there is one, else the plan's."""
        if temp is None:
            return self.r1
        if not self.r1_temps:
            return self.r1 * (1.0 + self.r1_per_k * (temp - self.temp))
        temps = [t for t, _ in sorted(self.r1_temps)]
        values = [r for _, r in sorted(self.r1_temps)]
        at = np.dot(temperature_weights(temps, temp), values)
        return self.r1 * at / np.dot(temperature_weights(temps, self.temp), values)

    # DETECTOR LOOK-UPS

    def detector(self):
        """The measured charge curve, or None where the detector is a line of kd_codes."""
        if self._detector is None and self.detector_curve:
            self._detector = DetectorCurve(self.detector_curve, self.trim_ratio, self.f_target)
        return self._detector

    def kd_at(self, trim, swing, temp=None):
        """Detector charge per second of tank lag at the lock point (C/s), from the curve where there is one."""
        curve = self.detector()
        if curve is not None:
            return curve.slope(trim, self.temp if temp is None else temp) * 1e-3 * swing / self.kd_swing_v
        if trim in self.kd_codes:
            return self.kd_codes[trim] * 1e-3 * swing / self.kd_swing_v
        return self.kd_fc_per_ps * 1e-3 * self.trim_ratio ** (trim - 8) * swing / self.kd_swing_v

    def charge_at(self, trim, swing, lag_s, temp=None):
        """Pump charge (C) for a tank lag against the lock point: the curve, or kd times the sampled sine."""
        curve = self.detector()
        if curve is None:
            return self.kd_at(trim, swing) * math.sin(2 * math.pi * self.f_target * lag_s) / (2 * math.pi * self.f_target)
        temp = self.temp if temp is None else temp
        return curve.charge(trim, temp, lag_s * 1e12) * 1e-15 * swing / self.kd_swing_v

    def lock_band(self):
        return int(np.argmin([abs(f - self.f_target) for f in self.band_f0]))


# PARAMETER FILES

def save_params(params, path):
    """Write a parameter set as JSON, the form the design review sweeps read back."""
    data = asdict(params.check())
    data["kd_codes"] = {str(code): value for code, value in params.kd_codes.items()}
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def load_params(path):
    """LoopParams from a file written by save_params; a missing, unknown or garbled entry raises ValueError."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError("cannot read parameters from %s: %s" % (path, error))
    if not isinstance(data, dict):
        raise ValueError("%s does not hold a parameter set" % path)
    names = {item.name for item in fields(LoopParams)}
    unknown = set(data) - names
    missing = names - set(data)
    if unknown or missing:
        raise ValueError("%s: unknown %s, missing %s" % (path, sorted(unknown), sorted(missing)))
    try:
        data["kd_codes"] = {int(code): float(value) for code, value in data["kd_codes"].items()}
        for name in ("kvco_shape", "swing_shape", "kd_enable", "r1_temps"):
            data[name] = [tuple(float(x) for x in entry) for entry in data[name]]
        data["detector_curve"] = [{"temp": float(entry["temp"]), "code": int(entry["code"]),
                                   "lag_ps": [float(x) for x in entry["lag_ps"]],
                                   "charge_fc": [float(x) for x in entry["charge_fc"]]}
                                  for entry in data["detector_curve"]]
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise ValueError("%s: garbled entry (%s)" % (path, error))
    return LoopParams(**data).check()


def measure_params(corner, run_dir):
    """Block simulations at `corner` (a rastank.deck.Corner); returns LoopParams and the figures."""
    from model import blocks
    return blocks.measure(corner, run_dir)
