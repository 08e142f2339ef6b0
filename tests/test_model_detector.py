import math
import re

import numpy as np
import pytest

from model import blocks, steps, worst
from model.detector import DetectorCurve, spline_pieces
from model.params import LoopParams, load_params, save_params
from model.trim import lock_point

LAGS = [-40.0 + 10.0 * index for index in range(9)]
TEMP_GAIN = {-40.0: 1.10, 27.0: 1.0, 125.0: 0.80}


def compressed(gain, lags=LAGS, offset=0.0):
    return [gain * 25.0 * math.tanh((lag - offset) / 25.0) for lag in lags]


def entries(codes=(7, 8, 9), temps=TEMP_GAIN):
    return [{"temp": temp, "code": code, "lag_ps": list(LAGS), "charge_fc": compressed(1.3 * temps[temp] * 1.07 ** (code - 8))}
            for temp in temps for code in codes]


def with_curve(**changes):
    return LoopParams.typical().replace(detector_curve=entries(**changes)).check()


# CURVE

def test_spline_needs_enough_rising_points():
    assert spline_pieces(LAGS, compressed(1.0)).shape == (4, len(LAGS) - 1)
    with pytest.raises(ValueError):
        spline_pieces(LAGS[:4], compressed(1.0)[:4])
    with pytest.raises(ValueError):
        spline_pieces(LAGS[::-1], compressed(1.0))
    with pytest.raises(ValueError):
        spline_pieces(LAGS, [float("nan")] + compressed(1.0)[1:])


def test_a_curve_without_a_rising_zero_fails():
    falling = [{"temp": 27.0, "code": 8, "lag_ps": list(LAGS), "charge_fc": [-q for q in compressed(1.0)]}]
    with pytest.raises(ValueError):
        DetectorCurve(falling, 1.07, 4e9).slope(8, 27.0)


def test_slope_and_zero_at_measured_and_interpolated_points():
    curve = DetectorCurve(entries(), 1.07, 4e9)
    assert curve.slope(8, 27.0) == pytest.approx(1.3, rel=0.03)
    assert curve.slope(8, -40.0) / curve.slope(8, 27.0) == pytest.approx(1.10, rel=1e-6)
    assert curve.slope(8, 125.0) / curve.slope(8, 27.0) == pytest.approx(0.80, rel=1e-6)
    assert abs(curve.zero(9, 70.0)) < 0.1

    # three temperatures carry the curvature a line between the ends misses
    middle = curve.slope(8, 27.0) / curve.slope(8, -40.0)
    line = 1.0 + (0.80 / 1.10 - 1.0) * 67.0 / 165.0
    assert middle == pytest.approx(1.0 / 1.10, rel=1e-6)
    assert abs(middle - line) > 0.015

    # outside the measured codes the geometric step applies, outside the range the end holds
    assert curve.slope(11, 27.0) == pytest.approx(curve.slope(9, 27.0) * 1.07 ** 2, rel=1e-9)
    assert curve.slope(8, 150.0) == pytest.approx(curve.slope(8, 125.0), rel=1e-9)


def test_charge_beyond_the_span_follows_the_sampled_sine():
    curve = DetectorCurve(entries(), 1.07, 4e9)
    edge = curve.charge(8, 27.0, 40.0)
    assert curve.charge(8, 27.0, 40.0 + 1e-9) == pytest.approx(edge, rel=1e-6)
    assert curve.charge(8, 27.0, 125.0) == pytest.approx(0.0, abs=1e-9)
    assert curve.charge(8, 27.0, -60.0) < curve.charge(8, 27.0, -40.0) < 0


def test_curves_must_cover_every_code_at_every_temperature():
    partial = entries()[:-1]
    with pytest.raises(ValueError):
        DetectorCurve(partial, 1.07, 4e9)
    with pytest.raises(ValueError):
        LoopParams.typical().replace(detector_curve=partial).check()


def test_shift_and_geometric_step():
    shifted = blocks.shift_curves(entries(), 2.5)
    assert shifted[0]["lag_ps"][0] == -42.5
    assert entries()[0]["lag_ps"][0] == -40.0
    assert blocks.geometric_step({7: 1.0, 8: 1.1, 9: 1.21}) == pytest.approx(1.1)
    assert blocks.geometric_step({8: 1.0}) == blocks.TRIM_RATIO


# LOOP WITH THE CURVE

def test_params_with_a_curve_round_trip(tmp_path):
    params = with_curve().replace(r1_temps=[(-40.0, 1.7e3), (27.0, 1.775e3), (125.0, 1.87e3)])
    save_params(params, tmp_path / "params.json")
    loaded = load_params(tmp_path / "params.json")
    assert loaded.kd_at(9, 0.3, 100.0) == params.kd_at(9, 0.3, 100.0)
    assert loaded.r1_at(-10.0) == params.r1_at(-10.0)
    assert loaded.charge_at(8, 0.3, 12e-12, -10.0) == params.charge_at(8, 0.3, 12e-12, -10.0)


def test_plant_charge_follows_the_curve_and_scales_with_swing():
    params = with_curve()
    small = params.charge_at(8, params.kd_swing_v, 1e-12)
    large = params.charge_at(8, params.kd_swing_v, 30e-12)
    assert small / 1e-12 == pytest.approx(params.kd_at(8, params.kd_swing_v), rel=0.03)
    assert large < 30 * small * 0.85
    assert params.charge_at(8, params.kd_swing_v / 2, 30e-12) == pytest.approx(large / 2)


def test_compression_slows_a_large_phase_step_against_the_line():
    curved = with_curve(codes=tuple(range(16)))
    line = curved.replace(detector_curve=[], kd_codes={code: curved.kd_at(code, curved.kd_swing_v) * 1e3
                                                      for code in range(16)})
    point = lock_point(curved)
    assert lock_point(line).kd == pytest.approx(point.kd)
    small = [steps.phase_step(p, 2.0, 6, lock_point(p))[3] for p in (curved, line)]
    large = [steps.phase_step(p, 35.0, 6, lock_point(p))[3] for p in (curved, line)]
    assert small[0] == pytest.approx(small[1], rel=0.02)
    assert large[0] / 35.0 > large[1] / 35.0 + 0.02


def test_cold_and_hot_cases_take_the_curve_at_their_temperature():
    params = with_curve(codes=tuple(range(16)))
    point = lock_point(params)
    case = {"source": "acquisition 1", "temp": 27.0, "band": point.band, "tail": point.tail, "trim": point.trim,
            "amp_code": point.amp_code, "count_error": 0, "vtune": point.vtune}
    for temp in (-40.0, 125.0):
        at_temp, hot = worst.loop_at(params, dict(case, temp=temp))
        swing = params.swing_at(point.tail, temp, point.vtune)
        assert hot.kd == pytest.approx(params.kd_at(point.trim, swing, temp))
        assert at_temp.r1 == pytest.approx(params.r1_at(temp))
    cold, hot = worst.evaluate(params, [dict(case, temp=-40.0), dict(case, temp=125.0)])
    assert cold[0] > hot[0]


def test_expected_codes_hold_the_lock_code():
    params = with_curve(codes=tuple(range(16)))
    point = lock_point(params)
    codes = worst.expected_codes(params, point.tail)
    assert point.trim in codes
    assert codes <= set(range(16))


# CURVE DECK

def test_curve_deck_holds_each_lag_and_code_and_reads_its_last_cycle(tmp_path):
    corner = type("Corner", (), {"name": "tt", "vdd": 1.8, "temp": 27.0, "header": tmp_path / "h.spice",
                                 "netlist": tmp_path / "n.spice", "run_dir": tmp_path})()
    segments = [("q27_6", 6, (-10.0, 10.0)), ("q27_9", 9, (-10.0, 10.0))]
    deck = blocks._curve_deck(corner, 0.36, [segments], None, 0.9, -40.0, "curve").read_text()
    assert ".temp -40" in deck
    edges = blocks.curve_edges(4)
    assert edges[0] == pytest.approx(blocks.REF_MIDDLE + (blocks.CURVE_FIRST + blocks.CURVE_HOLD - 1) * 8e-9)

    def pwl(name):
        values = [float(x) for x in re.search(r"alter @%s\[pwl\] = \[ ([^\]]+) \]" % name, deck).group(1).split()]
        return values[0::2], values[1::2]

    phase = pwl("vphase")
    bit0, bit3 = pwl("vt0"), pwl("vt3")
    expected = [(-10.0, 6), (10.0, 6), (-10.0, 9), (10.0, 9)]
    for index, ((lag, code), edge) in enumerate(zip(expected, edges)):
        # the lag and the code hold over the cycle before the edge read and the edge's own cycle
        for t in (edge - 8e-9 + 0.1e-9, edge, edge + 4e-9):
            assert np.interp(t, *phase) == pytest.approx(-2 * np.pi * 4e9 * lag * 1e-12, abs=1e-5)
            assert np.interp(t, *bit0) == pytest.approx(1.8 * (code & 1))
            assert np.interp(t, *bit3) == pytest.approx(1.8 * (code >> 3 & 1))
        label = "q27_%d_%d" % (code, index % 2)
        assert "charge_%s" % label in deck
        assert "q_%s integ i(vtune) from=%g" % (label, edge - 0.98e-9) in deck


def test_short_runs_scale_the_whole_curve_of_their_nearest_code():
    lags = list(blocks.CURVE_SHORT_LAGS_PS)
    whole = [entry for entry in entries(codes=(8,))]
    short = [{"temp": entry["temp"], "code": 6, "lag_ps": lags,
              "charge_fc": [0.85 * q for q in compressed(1.3 * TEMP_GAIN[entry["temp"]], lags)]} for entry in whole]
    curve = DetectorCurve(whole + short, 1.07, 4e9)
    assert curve.codes == [6, 8] and curve.whole_codes == [8]
    for temp in (-40.0, 50.0, 125.0):
        assert curve.slope(6, temp) / curve.slope(8, temp) == pytest.approx(0.85, rel=1e-3)
    assert curve.slope(5, 27.0) / curve.slope(6, 27.0) == pytest.approx(1 / 1.07)
    with pytest.raises(ValueError):
        DetectorCurve(whole + short[:-1], 1.07, 4e9)


def test_r1_follows_its_measured_ratio_to_the_corner_temperature():
    params = LoopParams.typical().replace(temp=125.0, r1=2.0e3, r1_temps=[(-40.0, 1.90e3), (27.0, 1.95e3), (125.0, 2.05e3)])
    assert params.r1_at(125.0) == pytest.approx(2.0e3)
    assert params.r1_at(-40.0) == pytest.approx(2.0e3 * 1.90 / 2.05)
    assert params.r1_at(27.0) == pytest.approx(2.0e3 * 1.95 / 2.05)
    plan = LoopParams.typical()
    assert plan.r1_at(125.0) == pytest.approx(plan.r1 * (1 + plan.r1_per_k * 98.0))
    with pytest.raises(ValueError):
        LoopParams.typical().replace(r1_temps=[(27.0, -1.0)]).check()
