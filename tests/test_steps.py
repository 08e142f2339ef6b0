import math

import numpy as np
import pytest

from rastank.steps import (agreement_pct, agreement_points, corrects, final_value, overshoot, peak,
                           settling_time, two_cycle_mean, worst_count)

CYCLE = 8e-9
TAU = 60e-9


def damped(step, cycles=80, share=0.15, tau_slow=400e-9):
    """Phase error after a phase step: a fast decay that crosses zero, then a slow return."""
    t = np.arange(cycles) * CYCLE
    fast = (1 + share) * np.exp(-t / TAU)
    slow = share * np.exp(-t / tau_slow)
    return t, step * (fast - slow)


# FINAL VALUE AND PEAK

def test_final_value_is_tail_mean():
    x = np.concatenate((np.linspace(10, 0, 50), np.full(25, 3.0)))
    assert final_value(x) == pytest.approx(3.0)
    assert final_value(x, cycles=5) == pytest.approx(3.0)


def test_final_value_needs_a_long_record():
    with pytest.raises(ValueError):
        final_value(np.ones(30))


def test_peak_keeps_its_sign():
    assert peak([0.0, -4.0, 2.0, 0.5], 0.0) == pytest.approx(-4.0)
    assert peak([0.0, 4.0, -2.0, 0.5], 0.0) == pytest.approx(4.0)
    assert peak([1.0, 5.0, 1.0], 1.0) == pytest.approx(4.0)


# SETTLING

def test_settling_known_answer():
    # A plain exponential enters 20% of its start at tau ln 5
    t = np.arange(100) * CYCLE
    x = 10 * np.exp(-t / TAU)
    assert settling_time(t, x, 0.0, 0.2) == pytest.approx(TAU * math.log(5), rel=0.02)


def test_settling_catches_a_factor_of_two():
    t = np.arange(100) * CYCLE
    fast = settling_time(t, 10 * np.exp(-t / TAU), 0.0, 0.2)
    slow = settling_time(t, 10 * np.exp(-t / (2 * TAU)), 0.0, 0.2)
    assert slow / fast == pytest.approx(2.0, rel=0.03)


def test_settling_is_the_same_for_either_sign():
    t, x = damped(10.0)
    assert settling_time(t, x, 0.0, 0.2) == pytest.approx(settling_time(t, -x, 0.0, 0.2))


def test_settling_counts_from_the_first_sample():
    t, x = damped(10.0)
    assert settling_time(t + 1e-6, x, 0.0, 0.2) == pytest.approx(settling_time(t, x, 0.0, 0.2))


def test_settling_against_a_wrong_final_value_is_later():
    t, x = damped(10.0)
    assert settling_time(t, x + 1.5, 0.0, 0.2) > settling_time(t, x, 0.0, 0.2) + 2 * CYCLE


def test_never_settles_fails():
    t = np.arange(100) * CYCLE
    ringing = 10 * np.cos(2 * np.pi * t / (10 * CYCLE))
    with pytest.raises(ValueError):
        settling_time(t, ringing, 0.0, 0.2)


def test_settling_too_late_to_hold_fails():
    t = np.arange(40) * CYCLE
    x = np.full(40, 10.0)
    x[-3:] = 0.0
    with pytest.raises(ValueError):
        settling_time(t, x, 0.0, 0.2)


# OVERSHOOT

def test_overshoot_known_answer():
    x = np.array([10.0, 5.0, 0.0, -2.0, -3.0, -1.0, 0.0])
    assert overshoot(x, 0.0) == pytest.approx(0.3)


def test_overshoot_catches_a_factor_of_two():
    t, small = damped(10.0, share=0.1)
    _, large = damped(10.0, share=0.2)
    assert overshoot(large, 0.0) / overshoot(small, 0.0) == pytest.approx(2.0, rel=0.15)


def test_overshoot_of_either_sign():
    x = np.array([10.0, 5.0, 0.0, -2.0, -3.0, -1.0, 0.0])
    assert overshoot(-x, 0.0) == pytest.approx(0.3)
    assert overshoot(x + 7, 7.0) == pytest.approx(0.3)


def test_overshoot_after_a_frequency_step():
    # Error rises from zero to its peak, then swings 2 past zero
    x = np.array([0.0, 6.0, 10.0, 7.0, 2.0, -1.0, -2.0, -1.0, 0.0])
    assert overshoot(x, 0.0) == pytest.approx(0.2)
    assert overshoot(-x, 0.0) == pytest.approx(0.2)


def test_no_overshoot_is_zero():
    assert overshoot([10.0, 5.0, 2.0, 1.0, 0.5], 0.0) == 0.0


def test_swing_before_the_peak_is_not_overshoot():
    assert overshoot([-3.0, 0.0, 10.0, 5.0, 0.0], 0.0) == 0.0


# AGREEMENT

def test_agreement_known_answer():
    assert agreement_pct(120.0, 100.0) == pytest.approx(20.0)
    assert agreement_pct(80.0, 100.0) == pytest.approx(20.0)
    assert agreement_pct(100.0, 120.0) == pytest.approx(100 / 6)


def test_agreement_needs_a_reference():
    with pytest.raises(ValueError):
        agreement_pct(1.0, 0.0)
    with pytest.raises(ValueError):
        agreement_pct(float("nan"), 1.0)


def test_agreement_points_known_answer():
    assert agreement_points(7.0, 2.0) == pytest.approx(5.0)
    assert agreement_points(2.0, 7.0) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        agreement_points(float("inf"), 2.0)


# TWO-CYCLE MEAN

def test_two_cycle_mean_removes_alternation():
    t, x = damped(10.0)
    wobble = 0.6 * (-1.0) ** np.arange(x.size)
    smooth = two_cycle_mean(x + wobble)
    assert np.allclose(smooth, two_cycle_mean(x))
    assert np.max(np.abs(smooth - x[:-1])) < 1.0


def test_two_cycle_mean_known_answer():
    assert np.allclose(two_cycle_mean([0.0, 2.0, 4.0, 4.0]), [1.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        two_cycle_mean([1.0])
    with pytest.raises(ValueError):
        two_cycle_mean([1.0, float("nan")])


# CYCLE COUNTS

def test_worst_count_either_order():
    assert worst_count([32, 32, 31, 32], 32) == 31
    assert worst_count([32, 34, 31], 32) == 34
    assert worst_count([34, 32, 31], 32) == 34
    assert worst_count([33, 31], 32) == 31
    assert worst_count([31, 33], 32) == 31
    assert worst_count([32] * 10, 32) == 32


def test_worst_count_rejects_bad_input():
    with pytest.raises(ValueError):
        worst_count([], 32)
    with pytest.raises(ValueError):
        worst_count([32.5, 32.0], 32)


# CORRECTION SIGN

def test_corrects_opposite_moves():
    assert corrects([5.0, -5.0], [-1.0, 1.0], -1)
    assert corrects([-5.0, 5.0], [1.0, -1.0], -1)
    assert not corrects([5.0, -5.0], [1.0, -1.0], -1)
    assert corrects([5.0, -5.0], [1.0, -1.0], 1)


def test_corrects_ignores_a_shared_drift():
    assert corrects([5.0, -5.0], [3.0, 5.0], -1)
    assert not corrects([5.0, -5.0], [5.0, 3.0], -1)


def test_corrects_fails_without_a_difference():
    assert not corrects([5.0, -5.0], [2.0, 2.0], -1)


def test_corrects_rejects_bad_input():
    with pytest.raises(ValueError):
        corrects([5.0, -5.0], [1.0], -1)
    with pytest.raises(ValueError):
        corrects([5.0, 5.0], [1.0, -1.0], -1)
    with pytest.raises(ValueError):
        corrects([5.0, -5.0], [float("nan"), 1.0], -1)
    with pytest.raises(ValueError):
        corrects([5.0, -5.0], [1.0, -1.0], 0)


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        overshoot([1.0, float("inf"), 0.0], 0.0)
    with pytest.raises(ValueError):
        overshoot([], 0.0)
    with pytest.raises(ValueError):
        peak([2.0, 2.0, 2.0], 2.0)
    with pytest.raises(ValueError):
        settling_time([0.0, 1.0, 1.0, 2.0], [4.0, 3.0, 2.0, 1.0], 0.0, 0.2)
    with pytest.raises(ValueError):
        settling_time([0.0, 1.0, 2.0], [4.0, 3.0], 0.0, 0.2)
    with pytest.raises(ValueError):
        settling_time(np.arange(10.0), np.arange(10.0), 0.0, 1.5)


# COMPARE BENCH TIMING

def _compare():
    import importlib.util
    from conftest import ROOT
    spec = importlib.util.spec_from_file_location("compare_bench", ROOT / "bench" / "compare.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _clock(t, edges, rise, period, vdd=1.8, high=None):
    """Square wave with linear ramps of `rise` (0 to 100%) starting at each of `edges`."""
    high = period / 2 if high is None else high
    phase = (t[:, None] - edges[None, :])
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - high) / rise, 0, 1)
    return vdd * np.clip(np.sum(up - down, axis=1), 0, 1)


def test_detector_timing_reads_ramp_and_clk2g_lead():
    compare = _compare()
    t = np.arange(0, 120e-9, 1e-12)
    reference = 2.2e-9 + np.arange(15) * 8e-9
    clk2g = 0.1e-9 + np.arange(240) * 0.5e-9 + 30e-12          # 30 ps after ramp start, mod 0.5 ns
    plot = {"time": t, "v(refclk)": _clock(t, reference, 60e-12, 8e-9),
            "v(clk2g)": _clock(t, clk2g, 40e-12, 0.5e-9)}
    timing = compare.detector_timing(plot, 1.8, compare.LOCK_PHASE + 4e-12)
    assert timing["rise_s"] == pytest.approx(36e-12, abs=1e-12)    # 60% of a 60 ps ramp
    # refclk crosses mid-swing 30 ps into its ramp and clk2g 20 ps into its own, 420 ps apart,
    # and the lock phase moves the tank 4 ps later
    assert timing["lead_s"] == pytest.approx(424e-12, abs=2e-12)
    assert timing["ramp_s"] == pytest.approx(60e-12, abs=2e-12)


def test_detector_timing_needs_edges():
    compare = _compare()
    t = np.arange(0, 120e-9, 1e-12)
    plot = {"time": t, "v(refclk)": np.zeros_like(t), "v(clk2g)": np.zeros_like(t)}
    with pytest.raises(compare.BenchError):
        compare.detector_timing(plot, 1.8, 0.0)


def test_reference_lateness_against_the_source():
    compare = _compare()
    edges = compare.loop.REF_DELAY + np.arange(12, 20) / compare.F_REF + np.array([3, 2, 1, 0.5, 0, 0, 0, 0]) * 1e-12 + 200e-12
    late = compare.reference_lateness(edges)
    assert np.allclose(late, 200 + np.array([3, 2, 1, 0.5, 0, 0, 0, 0]), atol=1e-6)


def test_solve_runs_again_without_klu(monkeypatch):
    compare = _compare()
    calls = []

    def deck(name, klu):
        calls.append((name, klu))
        return name

    def run_deck(corner, path, stop, name):
        if path == "closed":
            raise compare.BenchError("closed stopped at 0.5 us of 1 us")
        return {"time": np.array([0.0, stop])}

    monkeypatch.setattr(compare, "run_deck", run_deck)
    plot = compare.solve(None, deck, 1e-6, "closed")
    assert calls == [("closed", True), ("closed_noklu", False)]
    assert compare.KLU_RETRIES == ["closed"]
    assert plot["time"][-1] == 1e-6
