import math

import numpy as np
import pytest

from rastank.measure import (average_power, crossings, cycle_counts, frequency, lock_state,
                             overshoot_pct, phase_error, settling_time, spur_dbc, tie_rms,
                             time_average, worst)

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


# LOCK

REF_PERIOD = 1 / F_REFERENCE
LOCK_RULE = {"window": 2e-12, "hold": 25, "max_drift": 1e-12}


def settled_loop(step, cycles=44, offset=1.5e-12):
    # Fast part with 58 ns, a 16% tail with 0.42 us, as the filter zero leaves it
    time = REF_PERIOD * np.arange(cycles)
    return offset + step * (0.84 * np.exp(-time / 58e-9) + 0.16 * np.exp(-time / 0.42e-6))


def test_lock_of_settled_loop():
    state = lock_state(settled_loop(10e-12), 10e-12, **LOCK_RULE)
    assert state["locked"]
    assert state["correction"] == pytest.approx(0.88, abs=0.05)
    assert state["final"] == pytest.approx(1.5e-12 + 1.2e-12, abs=0.3e-12)
    assert state["held"] >= 25


def test_free_running_tank_is_not_locked():
    # A tank on exactly 4.000 GHz keeps its starting offset for ever
    errors = np.full(36, 30e-12)
    state = lock_state(errors, 30e-12, **LOCK_RULE)
    assert not state["locked"]
    assert state["correction"] == 0
    assert state["spread"] == 0


def test_drifting_tank_is_not_locked():
    # 16 kHz off moves the sample 32 fs a reference cycle
    errors = 10e-12 + 16e3 / F_CARRIER * REF_PERIOD * np.arange(40)
    state = lock_state(errors, 10e-12, **LOCK_RULE)
    assert not state["locked"]
    assert state["drift"] == pytest.approx(20 * 16e3 / F_CARRIER * REF_PERIOD, rel=1e-6)


def test_lock_drift_and_window_scale():
    # After the correction, a ramp of 0.04 ps a cycle moves 0.8 ps across the hold, and 0.08 ps moves 1.6 ps
    base = np.concatenate(([10e-12], np.zeros(49)))
    ramp = np.concatenate((np.zeros(25), np.arange(25, dtype=float)))
    slow = lock_state(base + 0.04e-12 * ramp, 10e-12, **LOCK_RULE)
    fast = lock_state(base + 0.08e-12 * ramp, 10e-12, **LOCK_RULE)
    assert slow["locked"] and not fast["locked"]
    assert slow["drift"] == pytest.approx(0.8e-12, rel=1e-6)
    assert fast["drift"] == pytest.approx(1.6e-12, rel=1e-6)

    # A ring of 1.5 ps sits inside 2 ps, one of 3 ps does not
    ring = np.concatenate((np.zeros(25), np.cos(np.pi * np.arange(25))))
    assert lock_state(base + 1.5e-12 * ring, 10e-12, **LOCK_RULE)["locked"]
    wide = lock_state(base + 3e-12 * ring, 10e-12, **LOCK_RULE)
    assert not wide["locked"]
    assert wide["spread"] == pytest.approx(3e-12, rel=0.05)


def test_lock_needs_half_the_step_corrected():
    # Half of the step is the bound: 40% corrected is not lock, 60% is
    tail = np.zeros(30)
    assert not lock_state(np.concatenate(([4e-12], tail)), 10e-12, **LOCK_RULE)["locked"]
    assert lock_state(np.concatenate(([6e-12], tail)), 10e-12, **LOCK_RULE)["locked"]
    assert lock_state(np.concatenate(([-6e-12], tail)), 10e-12, **LOCK_RULE)["locked"]


def test_lock_rejects_bad_input():
    with pytest.raises(ValueError):
        lock_state(np.zeros(20), 10e-12, **LOCK_RULE)
    with pytest.raises(ValueError):
        lock_state(settled_loop(10e-12), 0.0, **LOCK_RULE)
    errors = settled_loop(10e-12)
    errors[30] = math.nan
    with pytest.raises(ValueError):
        lock_state(errors, 10e-12, **LOCK_RULE)


def test_cycle_counts_of_ratio():
    time = uneven_time(12 * REF_PERIOD, 50, seed=7)
    reference = REF_PERIOD * (np.arange(1, 12) + 0.3)
    tank = np.sin(2 * np.pi * F_CARRIER * time)
    assert np.all(cycle_counts(reference, crossings(time, tank, edge="fall")) == 32)
    half = np.sin(np.pi * F_CARRIER * time)
    assert np.all(cycle_counts(reference, crossings(time, half, edge="fall")) == 16)
    with pytest.raises(ValueError):
        cycle_counts(reference[::-1], crossings(time, tank))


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


def test_time_average_on_uneven_steps():
    # Dense samples on the low half of a square wave must not pull the mean down
    time = np.concatenate((np.linspace(0, 0.5, 401), np.linspace(0.5001, 1.0, 5)))
    wave = np.where(time < 0.5, 0.0, 2.0)
    assert time_average(time, wave, 0.0, 1.0) == pytest.approx(1.0, abs=0.01)
    assert time_average(time, wave, 0.6, 0.9) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        time_average(time, wave, 0.5, 1.5)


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
