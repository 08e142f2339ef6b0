import math

import numpy as np
import pytest

from rastank.measure import crossings
from rastank.raw import RawError, read_raw
from rastank.spice import run_ngspice
from rastank.spectrum import (cycle_charge, edge_charges, harmonic_amplitudes, lock_phase_fit, lock_phase_reach,
                              ripple_spur_dbc, sampling_phase, tank_sidebands, window_drift, zero_charge_phase)

F_CARRIER = 4e9
F_REFERENCE = 125e6
PERIOD = 1 / F_CARRIER
PERIOD_REF = 1 / F_REFERENCE


def uneven_time(stop, points_per_period, seed):
    # Spread the steps like a transient solver does
    rng = np.random.default_rng(seed)
    step = PERIOD / points_per_period
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.1))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def modulated(time, beta=0.0, depth=0.0, amplitude=0.35, drift=0.0, phase_offset=0.0):
    """Tank with phase modulation of peak beta and amplitude modulation of depth at the reference rate."""
    omega = 2 * np.pi * F_REFERENCE
    phase = beta * np.sin(omega * time + 0.4) + drift * (time / time[-1]) ** 2
    envelope = amplitude * (1 + depth * np.cos(omega * time + 1.1))
    return envelope * np.sin(2 * np.pi * F_CARRIER * time + phase + phase_offset)


# TANK SIDEBANDS

def test_phase_modulation_spur():
    time = uneven_time(5 * PERIOD_REF, 50, seed=1)
    beta = 2 * 10 ** (-50 / 20)    # sidebands at -50 dBc
    result = tank_sidebands(time, modulated(time, beta=beta), F_REFERENCE, 0.5 * PERIOD_REF, 4.5 * PERIOD_REF)
    assert result["spur_dbc"] == pytest.approx(-50, abs=0.3)
    assert result["pm_dbc"] == pytest.approx(-50, abs=0.3)
    assert result["am_dbc"] < -70
    assert result["carrier_hz"] == pytest.approx(F_CARRIER, rel=1e-5)


def test_phase_modulation_doubled():
    time = uneven_time(5 * PERIOD_REF, 50, seed=2)
    beta = 2 * 10 ** (-50 / 20)
    single = tank_sidebands(time, modulated(time, beta=beta), F_REFERENCE, 0.5 * PERIOD_REF, 4.5 * PERIOD_REF)
    double = tank_sidebands(time, modulated(time, beta=2 * beta), F_REFERENCE, 0.5 * PERIOD_REF, 4.5 * PERIOD_REF)
    assert double["spur_dbc"] - single["spur_dbc"] == pytest.approx(20 * math.log10(2), abs=0.2)


def test_jitter_of_phase_modulation():
    # 1 ps of peak timing deviation at the reference rate is 25.1 mrad at 4 GHz, -38.0 dBc
    time = uneven_time(5 * PERIOD_REF, 50, seed=3)
    beta = 2 * np.pi * F_CARRIER * 1e-12
    result = tank_sidebands(time, modulated(time, beta=beta), F_REFERENCE, 0.5 * PERIOD_REF, 4.5 * PERIOD_REF)
    assert result["spur_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.2)
    assert result["spur_dbc"] == pytest.approx(-38.0, abs=0.2)


def test_amplitude_modulation_spur():
    time = uneven_time(5 * PERIOD_REF, 50, seed=4)
    depth = 2 * 10 ** (-45 / 20)
    result = tank_sidebands(time, modulated(time, depth=depth), F_REFERENCE, 0.5 * PERIOD_REF, 4.5 * PERIOD_REF)
    assert result["am_dbc"] == pytest.approx(-45, abs=0.5)
    assert result["spur_dbc"] == pytest.approx(-45, abs=0.5)
    assert result["pm_dbc"] < -65


def test_slow_settling_is_fitted_out():
    # a phase that drifts by 0.05 rad across the window, as a loop still settling, and a -60 dBc spur
    time = uneven_time(5 * PERIOD_REF, 50, seed=5)
    beta = 2 * 10 ** (-60 / 20)
    wave = modulated(time, beta=beta, drift=0.05)
    result = tank_sidebands(time, wave, F_REFERENCE, 0.5 * PERIOD_REF, 4.5 * PERIOD_REF)
    assert result["spur_dbc"] == pytest.approx(-60, abs=1.0)


def test_sidebands_need_a_window_in_the_record():
    time = uneven_time(3 * PERIOD_REF, 50, seed=6)
    wave = modulated(time, beta=0.01)
    with pytest.raises(ValueError):
        tank_sidebands(time, wave, F_REFERENCE, 0.5 * PERIOD_REF, 4.5 * PERIOD_REF)
    with pytest.raises(ValueError):
        tank_sidebands(time, wave, F_REFERENCE, 0.5 * PERIOD_REF, 1.5 * PERIOD_REF)


def test_sidebands_reject_garbled_samples():
    time = uneven_time(5 * PERIOD_REF, 50, seed=7)
    wave = modulated(time, beta=0.01)
    wave[len(wave) // 2] = np.nan
    with pytest.raises(ValueError):
        tank_sidebands(time, wave, F_REFERENCE, 0.5 * PERIOD_REF, 4.5 * PERIOD_REF)
    with pytest.raises(ValueError):
        tank_sidebands(time[::-1], modulated(time, beta=0.01), F_REFERENCE, 0.5 * PERIOD_REF, 4.5 * PERIOD_REF)


def test_sidebands_reject_a_flat_tank():
    time = uneven_time(5 * PERIOD_REF, 50, seed=8)
    with pytest.raises(ValueError):
        tank_sidebands(time, np.full_like(time, 0.2), F_REFERENCE, 0.5 * PERIOD_REF, 4.5 * PERIOD_REF)


# VTUNE RIPPLE

def test_ripple_harmonics_on_a_ramp():
    time = uneven_time(6 * PERIOD_REF, 8, seed=9)
    omega = 2 * np.pi * F_REFERENCE
    vtune = 0.83 + 2e-3 * time / time[-1] + 150e-6 * np.cos(omega * time + 0.3) + 40e-6 * np.sin(2 * omega * time)
    amplitudes = harmonic_amplitudes(time, vtune, F_REFERENCE, PERIOD_REF, 5 * PERIOD_REF, 3)
    assert amplitudes[0] == pytest.approx(150e-6, rel=0.02)
    assert amplitudes[1] == pytest.approx(40e-6, rel=0.02)
    assert amplitudes[2] < 2e-6


def test_ripple_of_charge_pulses():
    # 1 ns rectangular pulses of 1 mV every reference cycle: the fundamental is 2/pi sin(pi/8) mV
    time = np.linspace(0, 6 * PERIOD_REF, 60001)
    vtune = 1e-3 * ((time % PERIOD_REF) < 1e-9)
    amplitudes = harmonic_amplitudes(time, vtune, F_REFERENCE, PERIOD_REF, 5 * PERIOD_REF, 2)
    assert amplitudes[0] == pytest.approx(2e-3 / np.pi * np.sin(np.pi / 8), rel=0.01)
    assert amplitudes[1] == pytest.approx(1e-3 / np.pi * np.sin(np.pi / 4), rel=0.01)


def test_ripple_spur_formula():
    # 365 MHz/V and 100 uV at 125 MHz: index 0.292 mrad, sidebands at -76.7 dBc
    assert ripple_spur_dbc(365e6, 100e-6, 125e6) == pytest.approx(20 * math.log10(365e6 * 100e-6 / 250e6), abs=1e-9)
    assert ripple_spur_dbc(365e6, 100e-6, 125e6) == pytest.approx(-76.71, abs=0.01)
    assert ripple_spur_dbc(365e6, 200e-6, 125e6) - ripple_spur_dbc(365e6, 100e-6, 125e6) == pytest.approx(6.02, abs=0.01)
    assert ripple_spur_dbc(-365e6, 100e-6, 125e6) == ripple_spur_dbc(365e6, 100e-6, 125e6)


def test_ripple_spur_rejects_bad_input():
    with pytest.raises(ValueError):
        ripple_spur_dbc(365e6, 0.0, 125e6)
    with pytest.raises(ValueError):
        ripple_spur_dbc(365e6, float("nan"), 125e6)
    with pytest.raises(ValueError):
        ripple_spur_dbc(365e6, 1e-4, 0.0)


# SAMPLING PHASE

def reference_clock(time, first_edge, duty, vdd=1.8, edge=40e-12):
    """Clock whose rising edges cross vdd/2 at first_edge plus whole reference periods."""
    points, levels = [time[0]], [0.0]
    for cycle in range(int(time[-1] / PERIOD_REF) + 1):
        rise = first_edge + cycle * PERIOD_REF
        fall = rise + duty * PERIOD_REF
        points += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, vdd, vdd, 0.0]
    return np.interp(time, points, levels)


def test_sampling_phase_of_a_known_offset():
    # the tank's falling crossing sits 6 ps after each reference rising edge
    time = uneven_time(4 * PERIOD_REF, 100, seed=10)
    first_edge = 1.0e-9
    tank = 0.32 * np.sin(2 * np.pi * F_CARRIER * (time - first_edge - 6e-12) + np.pi)
    reference = reference_clock(time, first_edge, 0.45)
    phases = sampling_phase(time, reference, tank, 0.9, 0, time[-1], PERIOD)
    assert phases.size == 4
    assert np.allclose(phases, -6e-12, atol=0.1e-12)


def test_sampling_phase_swapped_edges():
    # the falling reference edge at 45% duty and the rising tank crossing both lie elsewhere
    time = uneven_time(4 * PERIOD_REF, 100, seed=11)
    first_edge = 1.0e-9
    tank = 0.32 * np.sin(2 * np.pi * F_CARRIER * (time - first_edge - 6e-12) + np.pi)
    phases = sampling_phase(time, reference_clock(time, first_edge, 0.45), tank, 0.9, 0, time[-1], PERIOD)
    inverted = sampling_phase(time, 1.8 - reference_clock(time, first_edge, 0.45), tank, 0.9, 0, time[-1], PERIOD)
    flipped = sampling_phase(time, reference_clock(time, first_edge, 0.45), -tank, 0.9, 0, time[-1], PERIOD)
    assert np.all(np.abs(inverted - phases) > 40e-12)
    assert np.all(np.abs(np.abs(flipped - phases) - PERIOD / 2) < 0.2e-12)


def test_sampling_phase_sign():
    time = uneven_time(3 * PERIOD_REF, 100, seed=12)
    reference = reference_clock(time, 1.0e-9, 0.5)
    late = 0.32 * np.sin(2 * np.pi * F_CARRIER * (time - 1.0e-9 - 6e-12) + np.pi)
    early = 0.32 * np.sin(2 * np.pi * F_CARRIER * (time - 1.0e-9 + 6e-12) + np.pi)
    assert np.all(sampling_phase(time, reference, late, 0.9, 0, time[-1], PERIOD) < 0)
    assert np.all(sampling_phase(time, reference, early, 0.9, 0, time[-1], PERIOD) > 0)


def test_sampling_phase_without_an_edge():
    time = uneven_time(PERIOD_REF, 100, seed=13)
    tank = 0.32 * np.sin(2 * np.pi * F_CARRIER * time)
    with pytest.raises(ValueError):
        sampling_phase(time, np.zeros_like(time), tank, 0.9, 0, time[-1], PERIOD)


# CHARGE AND ZERO PHASE

def test_cycle_charge_of_a_pulse():
    time = uneven_time(PERIOD_REF, 50, seed=14)
    current = 10e-6 * ((time > 2e-9) & (time < 3e-9))
    assert cycle_charge(time, current, 0, PERIOD_REF) == pytest.approx(10e-15, rel=0.02)
    assert cycle_charge(time, -current, 0, PERIOD_REF) == pytest.approx(-10e-15, rel=0.02)
    with pytest.raises(ValueError):
        cycle_charge(time, current, 0, 2 * PERIOD_REF)


def test_zero_charge_phase_either_order():
    phases = [-10e-12, 0.0, 10e-12]
    charges = [-4.9e-15, 0.6e-15, 5.9e-15]
    forward = zero_charge_phase(phases, charges)
    backward = zero_charge_phase(phases[::-1], charges[::-1])
    assert forward == backward
    assert forward[0] == pytest.approx(-0.6e-15 / 0.55e-3, rel=1e-9)
    assert forward[1] == pytest.approx(0.55e-3, rel=1e-9)


def test_zero_charge_phase_sign_of_the_slope():
    phases = [-10e-12, 0.0, 10e-12]
    rising = zero_charge_phase(phases, [-5e-15, 1e-15, 7e-15])
    falling = zero_charge_phase(phases, [5e-15, -1e-15, -7e-15])
    assert rising[0] == pytest.approx(falling[0])
    assert rising[1] > 0 > falling[1]
    assert rising[0] == pytest.approx(-1e-15 / 0.6e-3)


def test_zero_charge_phase_must_bracket():
    with pytest.raises(ValueError):
        zero_charge_phase([-10e-12, 0.0, 10e-12], [1e-15, 2e-15, 3e-15])
    with pytest.raises(ValueError):
        zero_charge_phase([-10e-12, 0.0, 10e-12], [-1e-15, 2e-15, 1e-15])
    with pytest.raises(ValueError):
        zero_charge_phase([0.0, 0.0], [-1e-15, 1e-15])
    with pytest.raises(ValueError):
        zero_charge_phase([0.0, 1e-12], [-1e-15, float("nan")])


def pump_pulses(time, edges, charges, width=1e-9, delay=0.2e-9):
    current = np.zeros_like(time)
    for edge, charge in zip(edges, charges):
        current += charge / width * ((time > edge + delay) & (time < edge + delay + width))
    return current


def test_edge_charges_keep_each_pulse_with_its_edge():
    edges = 5e-9 + PERIOD_REF * np.arange(6)
    time = uneven_time(edges[-1] + PERIOD_REF, 50, seed=21)
    charges = np.array([2e-15, -3e-15, 5e-15, 0.0, 1e-15, -8e-15])
    found = edge_charges(time, pump_pulses(time, edges, charges), edges)
    assert np.allclose(found, charges, atol=0.05e-15)
    # a pulse late in its cycle still belongs to its own edge
    late = pump_pulses(time, edges, charges, delay=3e-9)
    assert np.allclose(edge_charges(time, late, edges), charges, atol=0.05e-15)


def test_edge_charges_need_rising_edges():
    time = uneven_time(5 * PERIOD_REF, 50, seed=22)
    with pytest.raises(ValueError):
        edge_charges(time, np.zeros_like(time), [PERIOD_REF])
    with pytest.raises(ValueError):
        edge_charges(time, np.zeros_like(time), [2 * PERIOD_REF, PERIOD_REF])
    with pytest.raises(ValueError):
        edge_charges(time, np.zeros_like(time), [0.0, PERIOD_REF])


def test_lock_phase_fit_on_a_line():
    # -1.2 fC/ps about -3 ps, the phase sliding 0.6 ps a cycle
    phases = -1e-12 - 0.6e-12 * np.arange(6)
    charges = -1.2e-3 * (phases + 3e-12)
    phase, slope = lock_phase_fit(phases, charges)
    assert phase == pytest.approx(-3e-12, abs=1e-18)
    assert slope == pytest.approx(-1.2e-3, rel=1e-9)
    # beyond the cycles the line is extended to zero charge
    phase, _ = lock_phase_fit(phases - 10e-12, -1.2e-3 * (phases - 10e-12 + 3e-12))
    assert phase == pytest.approx(-3e-12, abs=1e-18)


def test_lock_phase_fit_reads_the_half_rate_kick_as_a_phase_step():
    # no slide at all: the swing detector's kick alone moves the phase 2.8 ps on alternate cycles
    alternation = (-1.0) ** np.arange(6)
    phases = 7e-12 + 1.4e-12 * alternation
    charges = -0.95e-3 * (phases - 0.5e-12)
    phase, slope = lock_phase_fit(phases, charges)
    assert phase == pytest.approx(0.5e-12, abs=1e-18)
    assert slope == pytest.approx(-0.95e-3, rel=1e-9)
    # a line through pair means would have no phase step to go on
    assert np.ptp(phases.reshape(-1, 2).mean(axis=1)) == pytest.approx(0.0, abs=1e-24)


@pytest.mark.parametrize("phases, charges", [
    ([0.0, 1e-12, 2e-12], [0.0, 1e-15, 2e-15]),
    ([0.0, 0.0, 0.0, 0.0], [1e-15, 2e-15, 3e-15, 4e-15]),
    ([0.0, 1e-12, 2e-12, 3e-12], [1e-15, 1e-15, 1e-15, 1e-15]),
    ([0.0, 1e-12, 2e-12, float("nan")], [1e-15, 2e-15, 3e-15, 4e-15]),
    ([0.0, 1e-12, 2e-12, 3e-12], [1e-15, 2e-15, 3e-15]),
])
def test_lock_phase_fit_refuses_bad_records(phases, charges):
    with pytest.raises(ValueError):
        lock_phase_fit(phases, charges)


def test_lock_phase_reach():
    phases = [-11e-12, -14e-12, -20e-12]
    assert lock_phase_reach(-15e-12, phases) == 0.0
    assert lock_phase_reach(-2e-12, phases) == pytest.approx(9e-12, abs=1e-18)
    assert lock_phase_reach(-26e-12, phases[::-1]) == pytest.approx(6e-12, abs=1e-18)
    with pytest.raises(ValueError):
        lock_phase_reach(0.0, [])
    with pytest.raises(ValueError):
        lock_phase_reach(float("nan"), phases)


# RAW FILES

@pytest.fixture(scope="module")
def tank_raw(cases, tmp_path_factory):
    folder = tmp_path_factory.mktemp("spur_tank")
    run_ngspice(cases / "spur_tank.sp", folder, timeout_s=120)
    return folder / "spur_tank.raw"


def test_simulated_tank_spur(tank_raw):
    plot = read_raw(tank_raw)[0]
    result = tank_sidebands(plot["time"], plot["v(tank)"], F_REFERENCE, 0.5 * PERIOD_REF, 4.5 * PERIOD_REF)
    assert result["spur_dbc"] == pytest.approx(-50, abs=0.5)


def test_truncated_raw_fails(tank_raw, tmp_path):
    blob = tank_raw.read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(blob[: len(blob) * 2 // 3])
    with pytest.raises(RawError):
        read_raw(short)


def test_garbled_raw_fails(tank_raw, tmp_path):
    blob = tank_raw.read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(blob.replace(b"No. Points:", b"No. Pts:", 1))
    with pytest.raises(RawError):
        read_raw(garbled)


# SPUR BENCH REFERENCE

def spur_bench():
    import importlib.util
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root / "bench"))
    spec = importlib.util.spec_from_file_location("spur_bench", root / "bench" / "spur.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reference_edges(text, level=0.9):
    values = np.array([float(field) for field in text.split()])
    time, volts = values[0::2], values[1::2]
    grid = np.linspace(0, time[-1], 400001)
    wave = np.interp(grid, time, volts)
    return wave, crossings(grid, wave, level, "rise"), crossings(grid, wave, level, "fall")


def test_reference_schedule_duty_and_shift():
    # cycle 3 at 40% refin duty with its rising crossing 30 ps early, the others at 50% on the grid
    bench = spur_bench()
    text = bench.reference_pwl(2e-9, 4.5 * PERIOD_REF, {-1: (0.5, 0.0), 3: (0.4, -30e-12)})
    _, rising, falling = reference_edges(text)
    assert rising.size == 5
    assert np.allclose(rising[[0, 1, 2, 4]], 2e-9 + PERIOD_REF * np.array([0, 1, 2, 4]), atol=1e-12)
    assert rising[3] == pytest.approx(2e-9 + 3 * PERIOD_REF - 30e-12, abs=1e-12)
    high = np.array([falling[falling > edge][0] - edge for edge in rising[:4]])
    assert high[1] == pytest.approx(0.5 * PERIOD_REF, abs=1e-12)
    assert high[3] == pytest.approx(0.4 * PERIOD_REF, abs=1e-12)


def test_reference_schedule_levels_keep_the_mean():
    # the two 1 ns edges add (2 duty - 1) of an edge to the high time, 0.02 V at 40% duty
    bench = spur_bench()
    for duty in (0.4, 0.6):
        text = bench.reference_pwl(2e-9, 6 * PERIOD_REF, {-1: (duty, 0.0)})
        values = np.array([float(field) for field in text.split()])
        time, volts = values[0::2], values[1::2]
        inside = (time >= 2e-9 - duty * 1e-9) & (time <= 2e-9 + 5 * PERIOD_REF - duty * 1e-9)
        cycle = np.linspace(2e-9 - duty * 1e-9, 2e-9 + 5 * PERIOD_REF - duty * 1e-9, 200001)
        assert inside.sum() > 8
        expected = 0.9 + 0.8 * (2 * duty - 1) * 1e-9 / PERIOD_REF
        assert np.mean(np.interp(cycle, time, volts)) == pytest.approx(expected, abs=1e-4)
        _, rising, falling = reference_edges(text)
        assert (falling[falling > rising[1]][0] - rising[1]) / PERIOD_REF == pytest.approx(duty, abs=1e-6)


def test_spur_segments_follow_the_close():
    bench = spur_bench()
    plan, last = bench.segments(bench.loop.REF_DELAY)
    first = bench.first_closed_cycle(bench.loop.REF_DELAY)
    assert bench.loop.REF_DELAY + first * PERIOD_REF > bench.CLOSE_AT
    assert bench.loop.REF_DELAY + (first - 1) * PERIOD_REF < bench.CLOSE_AT
    assert [duty for duty, _, _ in plan] == list(bench.DUTIES)
    assert plan[0][1] == first
    assert plan[-1][2] + bench.WINDOW_CYCLES == last


# LOCK WINDOW

def test_window_drift_of_a_ramp():
    # -0.5 ps a cycle over five edges is -1.5 ps between the first and last pairs
    errors = -6e-12 - 0.5e-12 * np.arange(5)
    assert window_drift(errors) == pytest.approx(-1.5e-12, abs=1e-18)
    assert window_drift(errors[::-1]) == pytest.approx(1.5e-12, abs=1e-18)
    assert window_drift(2 * errors) == pytest.approx(-3e-12, abs=1e-18)


def test_window_drift_ignores_half_rate_alternation():
    alternation = 1.3e-12 * (-1.0) ** np.arange(5)
    assert window_drift(-7e-12 + alternation) == pytest.approx(0.0, abs=1e-18)
    assert window_drift(-7e-12 + alternation + 0.4e-12 * np.arange(5)) == pytest.approx(1.2e-12, abs=1e-18)


def test_window_drift_rejects_bad_input():
    with pytest.raises(ValueError):
        window_drift([1e-12, 2e-12, 3e-12])
    with pytest.raises(ValueError):
        window_drift([1e-12, float("nan"), 3e-12, 4e-12])
