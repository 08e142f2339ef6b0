import math

import numpy as np
from scipy.interpolate import CubicSpline

MIN_POINTS = 5


class DetectorCurve:
    """Pump charge against tank lag by trim code and temperature, at the swing of its runs.

    A code run over the whole span is a cubic spline through its points, as the slow corners
    saturate within the span and a polynomial misses the knee. A code run at a few lags about the
    lock point takes the whole curve of the nearest such code at the same temperature, scaled by
    the least-squares ratio of its charges to that curve. Temperatures are joined by Lagrange
    interpolation through the measured ones (three give the pump's curvature over temperature),
    and a code without runs takes the nearest measured code times the geometric trim step.
    Outside the span the charge follows the sampled sine from the span's end.
    """

    def __init__(self, entries, trim_ratio, f_target):
        if not entries:
            raise ValueError("no detector curve")
        self.trim_ratio = trim_ratio
        self.omega = 2 * math.pi * f_target * 1e-12          # rad a ps of lag
        spans = [float(entry["lag_ps"][-1]) - float(entry["lag_ps"][0]) for entry in entries]
        whole = [entry for entry, span in zip(entries, spans) if span == max(spans)]
        short = [entry for entry, span in zip(entries, spans) if span < max(spans)]

        self.pieces = {}
        grids = set()
        for entry in whole:
            lags = np.asarray(entry["lag_ps"], dtype=float)
            self.pieces[(float(entry["temp"]), int(entry["code"]))] = spline_pieces(lags, entry["charge_fc"])
            grids.add(tuple(np.round(lags, 6)))
        if len(grids) != 1:
            raise ValueError("whole detector curves are taken at different lags")
        self.lags = np.array(grids.pop())
        self.low, self.high = float(self.lags[0]), float(self.lags[-1])
        self.temps = sorted({temp for temp, _ in self.pieces})
        self.whole_codes = sorted({code for _, code in self.pieces})

        self.scales = {}
        for entry in short:
            temp, code = float(entry["temp"]), int(entry["code"])
            if code in self.whole_codes:
                continue
            reference = self._nearest(code, self.whole_codes)
            if (temp, reference) not in self.pieces:
                raise ValueError("no whole curve at %g C for code %d" % (temp, code))
            charges = np.asarray(entry["charge_fc"], dtype=float)
            curve = np.array([spline_value(self.pieces[(temp, reference)], self.lags, lag) for lag in entry["lag_ps"]])
            if charges.size < 2 or not np.all(np.isfinite(charges)) or not np.dot(curve, curve) > 0:
                raise ValueError("detector runs of code %d at %g C are garbled" % (code, temp))
            self.scales[(temp, code)] = float(np.dot(charges, curve) / np.dot(curve, curve))
        self.codes = sorted(set(self.whole_codes) | {code for _, code in self.scales})
        missing = [(t, c) for t in self.temps for c in self.codes if (t, c) not in self.pieces and (t, c) not in self.scales]
        if missing:
            raise ValueError("detector runs missing at %s" % missing)
        if any(not scale > 0 for scale in self.scales.values()):
            raise ValueError("a scaled code's charge has the wrong sign")
        self._weights = {}

    @staticmethod
    def _nearest(code, codes):
        return min(codes, key=lambda c: (abs(c - code), -c))

    @property
    def spans_temperature(self):
        return len(self.temps) > 1

    def weights(self, temp):
        key = round(float(temp), 3)
        if key not in self._weights:
            if len(self._weights) > 4096:
                self._weights.clear()
            self._weights[key] = temperature_weights(self.temps, temp)
        return self._weights[key]

    def _piece(self, code, temp, lag_ps):
        """Cubic coefficients of the interval holding lag_ps, and the lag from its start."""
        weights = self.weights(temp)
        measured = self._nearest(code, self.codes)
        scale = self.trim_ratio ** (code - measured)
        reference = measured
        if measured not in self.whole_codes:
            reference = self._nearest(measured, self.whole_codes)
            scale *= sum(w * self.scales[(t, measured)] for w, t in zip(weights, self.temps))
        index = min(max(int(np.searchsorted(self.lags, lag_ps)) - 1, 0), self.lags.size - 2)
        coefficients = sum(w * self.pieces[(t, reference)][:, index] for w, t in zip(weights, self.temps))
        return scale * coefficients, lag_ps - self.lags[index]

    def _value(self, code, temp, lag_ps):
        (a, b, c, d), x = self._piece(code, temp, lag_ps)
        return ((a * x + b) * x + c) * x + d

    def _slope(self, code, temp, lag_ps):
        (a, b, c, _), x = self._piece(code, temp, lag_ps)
        return (3 * a * x + 2 * b) * x + c

    def charge(self, code, temp, lag_ps):
        """Charge (fC) at a tank lag (ps) against the lock point."""
        if self.low <= lag_ps <= self.high:
            return float(self._value(code, temp, lag_ps))
        end = self.high if lag_ps > self.high else self.low
        return float(self._value(code, temp, end) * math.sin(self.omega * lag_ps) / math.sin(self.omega * end))

    def zero(self, code, temp):
        """Lag (ps) where the charge crosses zero, by Newton steps from the lock point."""
        lag = 0.0
        for _ in range(40):
            slope = self._slope(code, temp, lag)
            if not slope > 0:
                break
            step = self._value(code, temp, lag) / slope
            lag = min(max(lag - step, self.low), self.high)
            if abs(step) < 1e-6:
                break
        if not (self.low < lag < self.high and self._slope(code, temp, lag) > 0
                and abs(self._value(code, temp, lag)) < 1e-6):
            raise ValueError("detector curve at code %d, %.4g C has no rising zero inside its span" % (code, temp))
        return float(lag)

    def slope(self, code, temp):
        """Charge a ps of lag (fC/ps) at the curve's own zero."""
        return float(self._slope(code, temp, self.zero(code, temp)))


def temperature_weights(temps, temp):
    """Lagrange weights of the measured temperatures at `temp`, held at the ends of their range."""
    t = min(max(float(temp), temps[0]), temps[-1])
    weights = []
    for i, ti in enumerate(temps):
        w = 1.0
        for j, tj in enumerate(temps):
            if j != i:
                w *= (t - tj) / (ti - tj)
        weights.append(w)
    return weights


def spline_value(pieces, lags, lag):
    index = min(max(int(np.searchsorted(lags, lag)) - 1, 0), lags.size - 2)
    a, b, c, d = pieces[:, index]
    x = lag - lags[index]
    return ((a * x + b) * x + c) * x + d


def spline_pieces(lags, charges):
    """Coefficients (4 by interval, highest power first) of the not-a-knot cubic spline through the points."""
    lags = np.asarray(lags, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if lags.size != charges.size or lags.size < MIN_POINTS or not np.all(np.isfinite(charges)):
        raise ValueError("a detector curve needs at least %d finite points" % MIN_POINTS)
    if np.any(np.diff(lags) <= 0):
        raise ValueError("detector curve lags must rise")
    return CubicSpline(lags, charges).c
