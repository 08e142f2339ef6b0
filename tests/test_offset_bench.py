import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import offset
from rastank.deck import BenchError

VDD = 1.8
STOP = 37e-9
EDGES = np.array([5.31e-9, 13.297e-9, 21.305e-9, 29.29e-9])
LEAKAGE = 50e-12


# SYNTHETIC RECORD
def uneven_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.1))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def record(edges, crossing, charges, stop=STOP, swing=0.32):
    """Refclk rising at edges, tank falling through zero at crossing, a 1 ns pump pulse of each charge."""
    time = uneven_time(stop, 5e-12, seed=len(edges))
    points, levels = [0.0], [0.0]
    for edge in edges:
        fall = edge + offset.PERIOD_REF / 2
        points += [edge - 20e-12, edge + 20e-12, fall - 20e-12, fall + 20e-12]
        levels += [0.0, VDD, VDD, 0.0]
    refclk = np.interp(time, points, levels)
    half = swing * np.sin(2 * math.pi * (time - crossing) / offset.PERIOD)
    current = np.full_like(time, LEAKAGE)
    for edge, charge in zip(edges, charges):
        current += charge / 1e-9 * ((time > edge + 0.75e-9) & (time < edge + 1.75e-9))
    return {"time": time, "v(refclk)": refclk, "v(vcop)": 1.8 - half, "v(vcon)": 1.8 + half,
            "i(vhold)": current}


# REDUCTION
def test_reduce_reads_every_expected_cycle():
    plot = record(EDGES, EDGES[0] - 3e-12, [-3e-15, 2e-15, 0.5e-15, -1e-15])
    points = offset.reduce(plot, VDD, STOP, EDGES + 40e-12)
    assert [point["edge"] for point in points] == pytest.approx(list(EDGES), abs=0.2e-12)
    # the tank crossed 3 ps before the first edge, and every edge lies a whole number of
    # tank periods from it less some ps
    phases = [(edge - EDGES[0] + 3e-12 + offset.PERIOD / 2) % offset.PERIOD - offset.PERIOD / 2 for edge in EDGES]
    assert [point["phase"] for point in points] == pytest.approx(phases, abs=0.1e-12)
    assert points[0]["phase"] == pytest.approx(3e-12, abs=0.1e-12)
    leak = LEAKAGE * offset.PERIOD_REF
    assert [point["charge"] for point in points] == pytest.approx(
        [-3e-15 + leak, 2e-15 + leak, 0.5e-15 + leak, -1e-15 + leak], abs=0.02e-15)
    assert points[2]["swing"] == pytest.approx(0.32, rel=0.01)


def test_reduce_refuses_a_short_record():
    plot = record(EDGES, EDGES[0], [0.0] * 4, stop=STOP - 1e-9)
    with pytest.raises(BenchError):
        offset.reduce(plot, VDD, STOP, EDGES)


def test_reduce_refuses_a_missing_edge():
    plot = record(EDGES[[0, 1, 3]], EDGES[0], [0.0] * 3)
    with pytest.raises(BenchError):
        offset.reduce(plot, VDD, STOP, EDGES)


def test_reduce_refuses_a_cycle_cut_by_the_stop():
    plot = record(EDGES, EDGES[0], [0.0] * 4, stop=EDGES[-1] + 5e-9)
    with pytest.raises(BenchError):
        offset.reduce(plot, VDD, EDGES[-1] + 5e-9, EDGES)


# REFERENCE AND CLOCKS
def source_crossings(shifts, stop):
    values = [float(value) for value in offset.reference_pwl(shifts, stop).split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    above = v >= 0.9
    rising = np.flatnonzero(~above[:-1] & above[1:])
    return t[rising] + (0.9 - v[rising]) / (v[rising + 1] - v[rising]) * (t[rising + 1] - t[rising])


def test_reference_rises_on_each_cycle_shift():
    shifts = [12e-12, -7e-12, 30e-12, 0.0]
    crossings = source_crossings(shifts, 36e-9)
    expected = offset.REF_DELAY + np.arange(4) * offset.PERIOD_REF + np.array(shifts)
    # the chord of 200 ps steps misses the sine's crossing by under 0.1 ps
    assert crossings[-4:] == pytest.approx(expected, abs=0.1e-12)


def test_reference_shift_moves_in_the_trough():
    shifts = [0.0, 20e-12]
    start = offset.REF_DELAY
    t = start + np.array([0.1, 0.55, 0.75, 0.95, 1.0]) * offset.PERIOD_REF
    assert offset.source_shift(t, shifts) == pytest.approx([0.0, 0.0, 10e-12, 20e-12, 20e-12])
    assert offset.source_shift(np.array([0.0]), shifts) == pytest.approx([0.0])


def pwl_in_b_source(points, t):
    """A B source's pwl(): linear between points and along the end segments beyond them."""
    values = [float(value) for value in points.split(",")]
    x, y = np.array(values[0::2]), np.array(values[1::2])
    index = np.clip(np.searchsorted(x, t, side="right") - 1, 0, x.size - 2)
    return y[index] + (y[index + 1] - y[index]) * (t - x[index]) / (x[index + 1] - x[index])


def test_held_points_keep_the_last_level_to_the_stop():
    stop = 3e-9
    clock = offset.clock_pwl([0.5e-9, 1.5e-9, 2.8e-9], stop, VDD, 210e-12)
    points = offset.held_points(clock, stop)
    # the pulse at 2.8 ns would end past the stop, so the clock ends low after 1.79 ns
    t = np.linspace(0.0, stop, 3001)
    level = pwl_in_b_source(points, t)
    assert level[t > 1.9e-9] == pytest.approx(np.zeros(np.sum(t > 1.9e-9)), abs=1e-12)
    assert level.max() == pytest.approx(VDD)
    shifts = [3e-12, -2e-12]
    reference = offset.reference_pwl(shifts, 10e-9)
    assert offset.held_points(reference, 10e-9) == ", ".join(reference.split())
    with pytest.raises(ValueError):
        offset.held_points("0 0", stop)


def test_clk2g_follows_the_tank_in_each_state():
    crossing, placement = 5.3e-9, 498e-12
    switch = 15e-9
    starts = np.array(offset.clk2g_starts(crossing, placement, [(0.0, 0), (switch, 1)], 30e-9))
    before, after = starts[starts < switch], starts[starts >= switch]
    period = 2 * offset.PERIOD
    cycles = (before - crossing - placement + 20e-12) / period
    assert cycles == pytest.approx(np.round(cycles), abs=1e-6)
    # the other state is one tank period later
    phase = ((after - crossing - placement + 20e-12) % period) / offset.PERIOD
    assert phase == pytest.approx(np.ones(after.size), abs=1e-6)
    assert np.all(np.diff(starts) >= offset.PULSE_SPAN)


def test_bias_at_reads_the_phase_of_the_run_start():
    t = np.linspace(0.0, 4 * offset.PERIOD_REF, 4001)
    a = 0.9 + 0.1 * np.sin(2 * math.pi * t / offset.PERIOD_REF)
    # a run whose reference rises 2 ns in starts a quarter period before a rising crossing
    assert offset.bias_at(t, a, 2e-9) == pytest.approx(0.8, abs=1e-4)
    assert offset.bias_at(t, a, 6e-9) == pytest.approx(1.0, abs=1e-4)
    with pytest.raises(ValueError):
        offset.bias_at(t[::-1], a, 2e-9)


# SEARCH
def sampled_sine(zero, gain, bow=7e6):
    """Net charge of a sampled sine crossing zero at `zero` with `gain` (C/s), bowed by `bow` (C/s^2)."""
    omega = 2 * math.pi / offset.PERIOD
    return lambda phase: gain / omega * math.sin(omega * (phase - zero)) + bow * (phase - zero) ** 2


def search(monkeypatch, corner, charges, error=0.0, swing=offset.SWING, drives=None, start=None, targets=None):
    """Cases of one temperature and the cycles of each run; each cycle lands `error` off its drift,
    and the tank's swing follows the drive."""
    runs = []
    drift = offset.EDGE_DRIFT[corner]

    def deck(corner_, temp, cycles, shifts, bias, crossing, name, drive=1.0):
        runs.append(cycles)
        if targets is not None:
            targets.append([target for _, target in cycles])
        if drives is not None:
            drives.append(drive)
        points = []
        for index, ((state, _), shift) in enumerate(zip(cycles, shifts)):
            phase = shift + offset.TYPICAL_ZERO[corner] + drift[index] + error
            points.append({"phase": phase, "charge": charges[state](phase), "edge": 1e-8, "swing": swing * drive})
        return points

    monkeypatch.setattr(offset, "deck", deck)
    monkeypatch.setattr(offset, "buffer_bias", lambda corner_, temp, name: (0.85, 0.3e-9))
    found, _ = offset.temperature_cases(SimpleNamespace(name=corner, temp=27.0), 27.0, "t300", start)
    return found, runs


@pytest.mark.parametrize("deltas", [(0.0, 1e-12), (3.5e-12, -1.5e-12), (-2e-12, 3e-12)])
def test_one_run_near_the_typical_zero(monkeypatch, deltas):
    zeros = [offset.TYPICAL_ZERO["tt"] + delta for delta in deltas]
    charges = {0: sampled_sine(zeros[0], -1.3e-3), 1: sampled_sine(zeros[1], -1.0e-3)}
    found, runs = search(monkeypatch, "tt", charges)
    assert len(runs) == 1 and len(runs[0]) == 4
    # the bow costs up to 0.1 ps between points 6 ps apart
    assert found[0][0] == pytest.approx(zeros[0], abs=0.1e-12)
    assert found[1][0] == pytest.approx(zeros[1], abs=0.1e-12)
    assert found[0][1] == pytest.approx(-1.3e-3, rel=0.05)
    assert found[1][1] == pytest.approx(-1.0e-3, rel=0.05)


def test_a_far_state_takes_a_second_run_of_its_own(monkeypatch):
    near, far = offset.TYPICAL_ZERO["ss"] - 2.8e-12, offset.TYPICAL_ZERO["ss"] + 10.2e-12
    charges = {0: sampled_sine(near, -0.7e-3, bow=9e6), 1: sampled_sine(far, -0.6e-3, bow=9e6)}
    found, runs = search(monkeypatch, "ss", charges, error=0.6e-12)
    assert len(runs) == 2
    assert [state for state, _ in runs[1]] == [1, 1]
    assert found[0][0] == pytest.approx(near, abs=0.15e-12)
    assert found[1][0] == pytest.approx(far, abs=0.15e-12)


def test_first_run_far_from_the_zero(monkeypatch):
    zeros = (offset.TYPICAL_ZERO["ff"] - 1.4e-12, offset.TYPICAL_ZERO["ff"] - 7.4e-12)
    charges = {0: sampled_sine(zeros[0], -1.6e-3), 1: sampled_sine(zeros[1], -1.5e-3)}
    found, runs = search(monkeypatch, "ff", charges, error=9e-12)
    assert len(runs) <= 3
    assert found[0][0] == pytest.approx(zeros[0], abs=0.1e-12)
    assert found[1][0] == pytest.approx(zeros[1], abs=0.1e-12)


def test_first_run_aimed_at_a_given_start(monkeypatch):
    zeros = (offset.TYPICAL_ZERO["tt"] + 9e-12, offset.TYPICAL_ZERO["tt"] + 8.5e-12)
    charges = {0: sampled_sine(zeros[0], -0.8e-3), 1: sampled_sine(zeros[1], -0.8e-3)}
    targets = []
    found, runs = search(monkeypatch, "tt", charges, start={0: zeros[0] + 1e-12, 1: zeros[1] - 1e-12}, targets=targets)
    assert len(runs) == 1
    assert targets[0] == pytest.approx([zeros[0] + 1e-12 - offset.PAIR / 2, zeros[0] + 1e-12 + offset.PAIR / 2,
                                        zeros[1] - 1e-12 - offset.PAIR / 2, zeros[1] - 1e-12 + offset.PAIR / 2])
    assert found[0][0] == pytest.approx(zeros[0], abs=0.1e-12)
    assert found[1][0] == pytest.approx(zeros[1], abs=0.1e-12)


def test_hot_start_moves_each_zero_by_the_typical_difference():
    found = {0: (6e-12, -1.1e-3, 0.32, 2), 1: (6.5e-12, -1.1e-3, 0.32, 2)}
    move = offset.HOT_ZERO["ff"] - offset.TYPICAL_ZERO["ff"]
    assert offset.hot_start("ff", found) == pytest.approx({0: 6e-12 + move, 1: 6.5e-12 + move})


def test_search_gives_up(monkeypatch):
    charges = {0: lambda phase: -1e-15, 1: lambda phase: -1e-15}
    with pytest.raises(BenchError):
        search(monkeypatch, "tt", charges)


def test_a_wrong_swing_sets_the_drive_once(monkeypatch):
    typical = offset.TYPICAL_ZERO["tt"]
    charges = {0: sampled_sine(typical, -1.3e-3), 1: sampled_sine(typical + 1e-12, -1.0e-3)}
    drives = []
    found, runs = search(monkeypatch, "tt", charges, swing=0.9 * offset.SWING, drives=drives)
    assert drives == pytest.approx([1.0, 1 / 0.9])
    assert len(runs) == 2
    # the dropped run's points are not used
    assert found[0][3] == 2 and found[1][3] == 2
    assert found[0][0] == pytest.approx(typical, abs=0.1e-12)


def test_typical_zero_at_125_c_is_the_hot_one():
    assert offset.typical_zero("tt", offset.HOT) == (offset.HOT_ZERO["tt"], offset.HOT_DRIFT["tt"])
    assert offset.typical_zero("tt", 27.0) == (offset.TYPICAL_ZERO["tt"], offset.EDGE_DRIFT["tt"])
    assert offset.HOT_ZERO["tt"] != offset.TYPICAL_ZERO["tt"]
    assert offset.typical_zero("nokit", -40.0)[0] == offset.TYPICAL_ZERO["tt"]


def test_search_refuses_a_swing_that_stays_wrong(monkeypatch):
    charges = {0: sampled_sine(-3e-12, -1.3e-3), 1: sampled_sine(-3e-12, -1.3e-3)}
    monkeypatch.setattr(offset, "RESCALES", 0)
    with pytest.raises(BenchError):
        search(monkeypatch, "tt", charges, swing=0.9 * offset.SWING)


def test_bracket_is_the_narrowest_sign_change():
    points = [{"phase": phase, "charge": charge} for phase, charge in
              [(-9e-12, 2e-15), (5e-12, -1e-15), (1e-12, 0.5e-15), (30e-12, -20e-15)]]
    assert [point["phase"] for point in offset.bracket(points)] == [1e-12, 5e-12]
    assert offset.bracket(points[::2]) is None


def test_predicted_zero_refuses_a_line_of_the_wrong_sign():
    points = [{"phase": 2e-12, "charge": 3e-15}, {"phase": 4e-12, "charge": 4e-15}]
    zero, slope = offset.predicted_zero(points, -1.5e-3)
    assert slope == -1.5e-3
    assert zero == pytest.approx(4e-12)


# CASES
def test_worst_case_is_the_largest_magnitude_in_either_order():
    assert offset.worst_case({"own_s0": -5.0, "hot_s1": 4.0}) == ("own_s0", -5.0)
    assert offset.worst_case({"hot_s1": 4.0, "own_s0": -5.0}) == ("own_s0", -5.0)
    assert offset.worst_case({"own_s0": 5.0, "hot_s1": -4.0}) == ("own_s0", 5.0)
    assert offset.worst_case({"hot_s1": -4.0, "own_s0": 5.0}) == ("own_s0", 5.0)
    assert offset.worst_case({"own_s1": -2.0, "hot_s0": -3.0, "hot_s1": 1.0}) == ("hot_s0", -3.0)


def test_worst_case_refuses_missing_values():
    with pytest.raises(ValueError):
        offset.worst_case({})
    with pytest.raises(ValueError):
        offset.worst_case({"own_s0": float("nan"), "hot_s0": 1.0})


def test_cases_at_each_corner_temperature():
    tt = SimpleNamespace(name="tt", temp=27.0)
    ss = SimpleNamespace(name="ss", temp=125.0)
    assert offset.temperatures(tt) == [27.0, 125.0]
    assert offset.temperatures(ss) == [125.0]
    assert offset.case_names(27.0, 1, tt) == ["own_s1"]
    assert offset.case_names(125.0, 0, tt) == ["hot_s0"]
    assert offset.case_names(125.0, 0, ss) == ["own_s0", "hot_s0"]
    cold = SimpleNamespace(name="ss", temp=-40.0)
    assert offset.temperatures(cold, nominal=True) == [-40.0]
    assert offset.temperatures(ss, nominal=True) == [125.0]


def test_nominal_run_is_the_one_without_a_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert offset.nominal_run()
    monkeypatch.delenv("SIGNOFF_SEED")
    assert offset.nominal_run()
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert not offset.nominal_run()


# POPULATION
def sample_logs(root, values):
    for index, value in enumerate(values, 1):
        folder = root / "spec" / "offset" / ("tt_sample_%d" % index)
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("phase_error_own_s0_ps = 9\nphase_error_ps = %s\ncpu_min = 0.4\n" % value)


def test_population_mean_and_three_sigma(tmp_path):
    sample_logs(tmp_path, [-5.0, -3.0, -1.0, -3.0])
    values = offset.population(tmp_path)
    assert sorted(values) == [-5.0, -3.0, -3.0, -1.0]
    figures = offset.population_figures(values)
    # sample sigma of -5, -3, -1, -3 is sqrt(8 / 3)
    assert figures["mean_ps"] == pytest.approx(-3.0)
    assert figures["sigma_ps"] == pytest.approx(math.sqrt(8 / 3))
    assert figures["low_ps"] == pytest.approx(-3.0 - 3 * math.sqrt(8 / 3))
    assert figures["samples"] == 4


def test_population_refuses_a_sample_without_its_figure(tmp_path):
    sample_logs(tmp_path, [-5.0, -3.0])
    log = tmp_path / "spec" / "offset" / "tt_sample_2" / "command.log"
    log.write_text("offset bench failed: no zero\n")
    with pytest.raises(BenchError):
        offset.population(tmp_path)
    log.write_text("phase_error_ps = nan\n")
    with pytest.raises(BenchError):
        offset.population(tmp_path)
    with pytest.raises(BenchError):
        offset.population(tmp_path / "none")
