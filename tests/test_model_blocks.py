import re
from pathlib import Path

import numpy as np
import pytest

from model.blocks import (KICK, admittance, check_start, detector_gain, enable_profile, fit_filter, fit_load,
                          helper_figures, kvco_curve, load_admittance, pulse_timing, tank_figures)
from rastank.deck import BenchError
from model.trim import POSITION_TERMS, SWING_TERMS, amp_reading, count_of, swing_terms, trim_code
from model.params import LoopParams


# TANK

def test_tank_figures_of_known_sine():
    t = np.linspace(0, 16e-9, 16001)
    swing, frequency = 0.35, 4.02e9
    vp = 1.8 + swing * np.sin(2 * np.pi * frequency * t)
    vn = 1.8 - swing * np.sin(2 * np.pi * frequency * t)
    found_frequency, found_swing = tank_figures(t, vp, vn, 8e-9, 16e-9)
    assert found_frequency == pytest.approx(frequency, rel=1e-5)
    assert found_swing == pytest.approx(swing, rel=1e-3)
    swapped_frequency, swapped_swing = tank_figures(t, vn, vp, 8e-9, 16e-9)
    assert swapped_frequency == pytest.approx(frequency, rel=1e-5)
    assert swapped_swing == pytest.approx(swing, rel=1e-3)


def test_tank_figures_need_samples_in_the_window():
    t = np.linspace(0, 4e-9, 100)
    with pytest.raises(Exception):
        tank_figures(t, np.sin(t), -np.sin(t), 8e-9, 16e-9)


def test_check_start_needs_the_kick_and_vtune():
    start = {"v(vcop)": np.array([1.8 + KICK, 1.9]), "v(vcon)": np.array([1.8 - KICK, 1.7]),
             "v(vtune)": np.array([0.58, 0.58])}
    check_start(start, 0.58, 1.8, "run")
    dropped = dict(start, **{"v(vcop)": np.array([1.799, 1.9]), "v(vcon)": np.array([1.799, 1.7])})
    with pytest.raises(BenchError):
        check_start(dropped, 0.58, 1.8, "run")
    with pytest.raises(BenchError):
        check_start(start, 0.9, 1.8, "run")


# TUNING CURVE

def test_kvco_curve_of_a_known_curve():
    vtunes = [0.5, 0.7, 0.9, 1.1, 1.3]
    frequencies = [3.9e9 + 300e6 * v - 50e6 * (v - 0.9) ** 2 for v in vtunes]
    at_preset, shape = kvco_curve(vtunes, frequencies)
    assert at_preset == pytest.approx(300e6, rel=1e-6)
    middles = [v for v, _ in shape]
    assert middles == pytest.approx([0.6, 0.8, 1.0, 1.2])
    assert [k for _, k in shape] == pytest.approx([(300e6 - 100e6 * (m - 0.9)) / 300e6 for m in middles])


def test_kvco_curve_in_either_order():
    vtunes = [0.5, 0.7, 0.9, 1.1, 1.3]
    frequencies = [3.9e9 + 300e6 * v + 20e6 * v ** 2 for v in vtunes]
    forward = kvco_curve(vtunes, frequencies)
    backward = kvco_curve(vtunes[::-1], frequencies[::-1])
    assert forward[0] == pytest.approx(backward[0])
    assert np.allclose(forward[1], backward[1])


def test_kvco_curve_rejects_falling_or_short_curves():
    with pytest.raises(ValueError):
        kvco_curve([0.5, 0.9, 1.3], [4.1e9, 4.0e9, 3.9e9])
    with pytest.raises(ValueError):
        kvco_curve([0.5, 1.3], [3.9e9, 4.1e9])
    with pytest.raises(ValueError):
        kvco_curve([1.0, 1.0, 1.3], [3.9e9, 4.0e9, 4.1e9])


def test_kvco_curve_takes_the_nearest_slope_when_points_lie_above_the_preset():
    # slopes 300 and 600 MHz/V at 1.05 and 1.2 V
    at_preset, shape = kvco_curve([1.0, 1.1, 1.3], [3.90e9, 3.93e9, 4.05e9])
    assert at_preset == pytest.approx(300e6)
    assert shape == [(pytest.approx(1.05), pytest.approx(1.0)), (pytest.approx(1.2), pytest.approx(2.0))]


def test_enable_profile_against_the_settled_runs():
    # settled +-10 ps gives 16 and -10 fC; the first cycle gives nothing, the second twice the charge
    profile = enable_profile([(0.5, 0.5), (32.0, -20.0), (8.0, -5.0)], 16.0, -10.0)
    assert profile[0] == (pytest.approx(0.0), pytest.approx(0.5))
    assert profile[1] == (pytest.approx(2.0), pytest.approx(0.0))
    assert profile[2] == (pytest.approx(0.5), pytest.approx(0.0))
    # swapped settled runs have no gain
    with pytest.raises(ValueError):
        enable_profile([(1.0, 0.0)], -10.0, 16.0)
    with pytest.raises(ValueError):
        enable_profile([(float("nan"), 0.0)], 16.0, -10.0)
    with pytest.raises(ValueError):
        enable_profile([], 16.0, -10.0)


# DETECTOR

def test_detector_gain_known_answer():
    gain, offset = detector_gain(6.0 + 0.5, -6.0 + 0.5, 10.0)
    assert gain == pytest.approx(0.6)
    assert offset == pytest.approx(-0.5 / 0.6)


def test_detector_gain_rejects_a_swapped_sign():
    with pytest.raises(ValueError):
        detector_gain(-6.0, 6.0, 10.0)
    with pytest.raises(ValueError):
        detector_gain(6.0, -6.0, 0.0)


# FILTER FIT

def test_pulse_timing_known_answer():
    values = {"pulse_rise_a": 26.52e-9, "pulse_fall_a": 27.52e-9,
              "pulse_rise_b": 26.53e-9, "pulse_fall_b": 27.51e-9}
    delay, width = pulse_timing(values, ["a", "b"], 25.02e-9)
    assert delay == pytest.approx(1.505e-9, abs=1e-13)
    assert width == pytest.approx(0.99e-9, abs=1e-13)


def test_pulse_timing_rejects_swapped_edges_spread_and_missing_values():
    with pytest.raises(ValueError):
        pulse_timing({"pulse_rise_a": 27.52e-9, "pulse_fall_a": 26.52e-9}, ["a"], 25.02e-9)
    with pytest.raises(ValueError):
        pulse_timing({"pulse_rise_a": 26.52e-9, "pulse_fall_a": 27.52e-9,
                      "pulse_rise_b": 27.02e-9, "pulse_fall_b": 28.02e-9}, ["a", "b"], 25.02e-9)
    with pytest.raises(ValueError):
        pulse_timing({"pulse_rise_a": 26.52e-9}, ["a"], 25.02e-9)
    with pytest.raises(ValueError):
        pulse_timing({"pulse_rise_a": 1e30, "pulse_fall_a": 27.52e-9}, ["a"], 25.02e-9)
    with pytest.raises(ValueError):
        pulse_timing({}, [], 25.02e-9)


def test_fit_filter_recovers_known_values():
    frequencies = np.geomspace(1e4, 1e9, 41)
    y = admittance(frequencies, 4.2e3, 96e-12, 3.1e-12)
    r1, c1, c2 = fit_filter(frequencies, y)
    assert r1 == pytest.approx(4.2e3, rel=1e-4)
    assert c1 == pytest.approx(96e-12, rel=1e-4)
    assert c2 == pytest.approx(3.1e-12, rel=1e-4)


def test_fit_filter_rejects_garbled_admittance():
    frequencies = np.geomspace(1e4, 1e9, 41)
    y = admittance(frequencies, 4.2e3, 96e-12, 3.1e-12)
    y[5] = np.nan
    with pytest.raises(ValueError):
        fit_filter(frequencies, y)
    with pytest.raises(ValueError):
        fit_filter(frequencies, 1.0 / (2j * np.pi * frequencies * 1e-12) + 1e3)
    with pytest.raises(ValueError):
        fit_filter(frequencies[:3], admittance(frequencies[:3], 4e3, 1e-10, 1e-12))


# TRIM TERMS AND READINGS

def test_register_swing_terms_follow_the_thresholds():
    assert swing_terms(LoopParams().amp_thresholds_v) == SWING_TERMS


def test_amp_reading_and_count():
    thresholds = LoopParams().amp_thresholds_v
    assert amp_reading(thresholds, 0.27) == 0
    assert amp_reading(thresholds, 0.36) == 7
    assert amp_reading(thresholds, 0.50) == 15
    assert count_of(4.0e9) == 128
    assert count_of(4.0e9 * 1.0078) == 129
    assert count_of(4.0e9 / 1.0078) == 127


# VTUNE LOAD FIT

def test_fit_load_recovers_known_branch():
    frequencies = np.geomspace(1e4, 1e8, 30)
    y = load_admittance(frequencies, 3.2e-12, 17e3, 1.7e-12)
    c_high, r_branch, c_branch = fit_load(frequencies, y)
    assert c_high == pytest.approx(3.2e-12, rel=1e-4)
    assert r_branch == pytest.approx(17e3, rel=1e-4)
    assert c_branch == pytest.approx(1.7e-12, rel=1e-4)


def test_fit_load_rejects_a_rising_or_garbled_load():
    frequencies = np.geomspace(1e4, 1e8, 30)
    with pytest.raises(ValueError):
        fit_load(frequencies, 2j * np.pi * frequencies * np.linspace(3e-12, 5e-12, 30))
    y = load_admittance(frequencies, 3.2e-12, 17e3, 1.7e-12)
    y[3] = np.inf
    with pytest.raises(ValueError):
        fit_load(frequencies, y)


# HELPER PUMP

HELPER_RUN = {"charge_up_1000": 862.0, "charge_up_1500": 1368.0, "charge_dn_1000": -848.0, "charge_dn_1500": -1343.0,
              "zone_up_ps": 307.5, "zone_dn_ps": 272.5, "fired_up_ps": 457.5, "fired_dn_ps": 452.5, "slip_ps": 1257.5}


def test_helper_figures_of_known_charges():
    helper = helper_figures(HELPER_RUN)
    assert helper["helper_icp_up"] == pytest.approx(1.012e-3, rel=1e-6)
    assert helper["helper_icp_dn"] == pytest.approx(0.990e-3, rel=1e-6)
    assert helper["helper_icp"] == pytest.approx(1.001e-3, rel=1e-6)
    assert helper["dead_zone_s"] == pytest.approx(290e-12)
    assert helper["fired_margin_s"] == pytest.approx(165e-12)
    assert helper["slip_s"] == pytest.approx(1257.5e-12)


def test_helper_figures_reject_swapped_pump():
    swapped = dict(HELPER_RUN)
    for width in (1000, 1500):
        swapped["charge_up_%d" % width], swapped["charge_dn_%d" % width] = \
            HELPER_RUN["charge_dn_%d" % width], HELPER_RUN["charge_up_%d" % width]
    with pytest.raises(ValueError):
        helper_figures(swapped)


def test_helper_figures_reject_missing_or_garbled_values():
    for name in HELPER_RUN:
        partial = {key: value for key, value in HELPER_RUN.items() if key != name}
        with pytest.raises(ValueError):
            helper_figures(partial)
    with pytest.raises(ValueError):
        helper_figures(dict(HELPER_RUN, slip_ps=float("nan")))
    with pytest.raises(ValueError):
        helper_figures(dict(HELPER_RUN, fired_up_ps=200.0, fired_dn_ps=200.0))


# POSITION TERMS

def test_window_phase_cannot_move_the_trim():
    # a band whose count lies between two integers reads either one, by the window's phase
    for amp in (0, 6, 15):
        for band in (0, 3, 7):
            codes = {trim_code(amp, band, error) for error in range(-4, 5)}
            assert len(codes) == 1
    assert trim_code(6, 3, -1) == trim_code(6, 3, 0) == trim_code(6, 3, 1)
    assert trim_code(2, 3, 0) > trim_code(12, 3, 0)


def test_position_terms_match_the_logic_reset_values():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "rastank_ctrl.sv").read_text()
    body = text[text.index("function automatic logic [3:0] term_reset"):text.index("endfunction")]
    listed = {int(number) for line in body.splitlines() if ":" in line and "default" not in line
              for number in re.findall(r"\d+", line.split(":")[0])}
    assert not listed & set(range(24, 31))
    assert set(POSITION_TERMS.values()) == {0}
