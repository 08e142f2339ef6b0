import math

import numpy as np
import pytest

from rastank.measure import (average_power, crossings, frequency, overshoot_pct, phase_error,
                             settling_time, spur_dbc, tie_rms, worst)

F_CARRIER = 4e9
F_REFERENCE = 125e6
PERIOD = 1 / F_CARRIER


def uneven_time(stop, points_per_period, seed):
    # Spread the steps like a transient solver does
    rng = np.random.default_rng(seed)
    step = PERIOD / points_per_period
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.1))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


# CROSSINGS AND FREQUENCY

def test_crossings_of_sine():
    time = uneven_time(20 * PERIOD, 50, seed=1)
    wave = np.sin(2 * np.pi * F_CARRIER * time)
    rising = crossings(time, wave)
    falling = crossings(time, wave, edge="fall")
    assert np.allclose(rising, PERIOD * np.arange(1, 20), atol=0.05e-12)
    assert np.allclose(falling, PERIOD * (np.arange(20) + 0.5), atol=0.05e-12)
    assert crossings(time, wave, edge="both").size == rising.size + falling.size


def test_frequency_in_window():
    time = uneven_time(40 * PERIOD, 50, seed=2)
    wave = 0.9 + 0.35 * np.sin(2 * np.pi * F_CARRIER * time)
    assert frequency(time, wave, level=0.9, t_from=5 * PERIOD) == pytest.approx(F_CARRIER, rel=1e-6)
    with pytest.raises(ValueError):
        frequency(time, wave, level=0.9, t_from=38 * PERIOD)


# JITTER

def test_tie_rms_of_phase_modulated_sine():
    # Sinusoidal phase modulation moves each crossing by up to 2 ps
    amplitude = 2e-12
    beta = 2 * np.pi * F_CARRIER * amplitude
    modulation = F_CARRIER / 20
    time = uneven_time(200 * PERIOD, 200, seed=3)
    wave = np.sin(2 * np.pi * F_CARRIER * time + beta * np.sin(2 * np.pi * modulation * time))
    edges = crossings(time, wave)
    assert tie_rms(edges) == pytest.approx(amplitude / math.sqrt(2), rel=0.1)


def test_tie_rms_of_random_jitter():
    rng = np.random.default_rng(4)
    sigma = 0.5e-12
    edges = 1e-9 + PERIOD * np.arange(2000) + rng.normal(0, sigma, 2000)
    assert tie_rms(edges, period=PERIOD) == pytest.approx(sigma, rel=0.1)
    assert tie_rms(edges) == pytest.approx(sigma, rel=0.1)


# SPURS

@pytest.mark.parametrize("carrier_offset_bins", [0.0, 0.37])
def test_spur_of_phase_modulated_sine(carrier_offset_bins):
    span = 20 / F_REFERENCE
    carrier = F_CARRIER + carrier_offset_bins / span
    time = uneven_time(span, 50, seed=5)

    def spur(beta):
        wave = 1.8 + 0.35 * np.sin(2 * np.pi * carrier * time + beta * np.sin(2 * np.pi * F_REFERENCE * time))
        return spur_dbc(time, wave, carrier, F_REFERENCE)

    beta = 0.01
    single = spur(beta)
    double = spur(2 * beta)
    assert single == pytest.approx(20 * math.log10(beta / 2), abs=1.0)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.1)


# PHASE DETECTION

def test_phase_error_sign_and_swapped_edges():
    time = uneven_time(30 * PERIOD, 100, seed=6)
    wave = np.sin(2 * np.pi * F_CARRIER * time)
    offsets = np.array([-40e-12, -12e-12, 0.0, 7e-12, 33e-12])
    edges = PERIOD * np.array([3, 8, 13, 20, 26]) + offsets

    # A late edge samples the tank above zero after a rising crossing
    rising = crossings(time, wave, edge="rise")
    error = phase_error(edges, rising, PERIOD)
    assert np.allclose(error, offsets, atol=0.05e-12)
    sampled = np.interp(edges, time, wave)
    assert np.array_equal(np.sign(sampled[error != 0]), np.sign(error[error != 0]))

    swapped = phase_error(edges, crossings(time, wave, edge="fall"), PERIOD)
    assert not np.allclose(swapped, offsets, atol=1e-12)
    assert np.all(np.abs(swapped - offsets) > PERIOD / 4)


# TRANSIENT RESPONSE

def test_settling_time_of_exponential():
    tau = 1e-6
    time = np.linspace(0, 20 * tau, 4001)
    response = 1 - np.exp(-time / tau)
    assert settling_time(time, response, 0.01, final=1.0) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert settling_time(time, response, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)
    with pytest.raises(ValueError):
        settling_time(time, response, 1e-12, final=1.0, hold=10)
    with pytest.raises(ValueError):
        settling_time(time, np.sin(time / tau), 0.01)


def test_overshoot():
    assert overshoot_pct([0, 0.5, 1.2, 0.9, 1.0], 0, 1) == pytest.approx(20)
    assert overshoot_pct([1.0, 0.4, -0.1, 0.0], 1, 0) == pytest.approx(10)
    assert overshoot_pct([0, 0.5, 0.9, 1.0], 0, 1) == 0


def test_average_power():
    time = np.linspace(0, 1e-6, 1001)
    current = 1e-3 + 0.2e-3 * np.sin(2 * np.pi * 10e6 * time)
    supply = np.full_like(time, 1.8)
    assert average_power(time, current, supply, 0.15e-6, 0.95e-6) == pytest.approx(1.8e-3, rel=1e-4)


# CORNERS

CORNERS = [("tt", 1.0), ("ss", 3.0), ("ff", -2.0), ("sf", 2.5), ("fs", 0.5)]


@pytest.mark.parametrize("sense, expected", [("max", ("ss", 3.0)), ("min", ("ff", -2.0))])
def test_worst_ignores_order(sense, expected):
    assert worst(CORNERS, sense) == expected
    assert worst(CORNERS[::-1], sense) == expected
    assert worst(dict(CORNERS[::-1]), sense) == expected


def test_worst_tie_ignores_order():
    tied = [("ss", 3.0), ("fs", 3.0), ("tt", 1.0)]
    assert worst(tied, "max") == worst(tied[::-1], "max") == ("fs", 3.0)


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        worst([], "max")
    with pytest.raises(ValueError):
        worst({"tt": 1.0, "ss": math.nan}, "min")
    with pytest.raises(ValueError):
        worst({"tt": 1.0}, "largest")
