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
STOP = offset.REF_DELAY + offset.CYCLES * offset.PERIOD_REF + 0.1e-9
# the refbuf edge comes earlier in every cycle, by a whole number of tank periods less some ps
EDGES = offset.REF_DELAY + np.array([0.384e-9, 8.366e-9, 16.329e-9, 24.306e-9])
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
def test_reduce_reads_the_last_cycle():
    plot = record(EDGES, EDGES[-1] - 3e-12, [-30e-15, -35e-15, -20e-15, 0.5e-15])
    point = offset.reduce(plot, VDD, STOP)
    assert point["edge"] == pytest.approx(EDGES[-1], abs=0.2e-12)
    # the tank crossed 3 ps before the edge
    assert point["phase"] == pytest.approx(3e-12, abs=0.1e-12)
    assert point["charge"] == pytest.approx(0.5e-15 + LEAKAGE * offset.PERIOD_REF, abs=0.02e-15)
    assert point["swing"] == pytest.approx(0.32, rel=0.01)


def test_reduce_without_the_first_edge():
    plot = record(EDGES[1:], EDGES[-1] + 2e-12, [0.0, 0.0, 1e-15])
    point = offset.reduce(plot, VDD, STOP)
    assert point["phase"] == pytest.approx(-2e-12, abs=0.1e-12)
    assert point["charge"] == pytest.approx(1e-15 + LEAKAGE * offset.PERIOD_REF, abs=0.02e-15)


def test_reduce_refuses_a_short_record():
    plot = record(EDGES, EDGES[-1], [0.0] * 4, stop=STOP - 1e-9)
    with pytest.raises(BenchError):
        offset.reduce(plot, VDD, STOP)


def test_reduce_refuses_a_record_without_the_last_cycle():
    plot = record(EDGES[:-1], EDGES[0], [0.0] * 3)
    with pytest.raises(BenchError):
        offset.reduce(plot, VDD, STOP)


# AIM
def points(*pairs):
    return [{"phase": phase, "charge": charge} for phase, charge in pairs]


def test_bracket_is_the_narrowest_sign_change():
    found = offset.bracket(points((-9e-12, 2e-15), (5e-12, -1e-15), (1e-12, 0.5e-15), (30e-12, -20e-15)))
    assert [point["phase"] for point in found] == [1e-12, 5e-12]
    assert offset.bracket(points((-9e-12, 2e-15), (1e-12, 0.5e-15))) is None
    assert offset.bracket([]) is None


def test_next_target_with_one_point_uses_the_guessed_gain():
    # 3 fC at 2 ps with -1.5 fC/ps puts the zero 2 ps later, and the aim 15% of that beyond
    target = offset.next_target(points((2e-12, 3e-15)), -1.5e-3)
    assert target == pytest.approx(4e-12 + 0.3e-12)
    target = offset.next_target(points((2e-12, -3e-15)), -1.5e-3)
    assert target == pytest.approx(0.0 - 0.3e-12, abs=1e-18)


def test_next_target_follows_the_line_of_least_charge():
    line = points((-9e-12, 6e-15), (-4e-12, 1e-15), (20e-12, -30e-15))
    # -1 fC/ps through the two of least charge: zero at -3 ps, 1 ps from the nearest point
    assert offset.next_target(line, -1.5e-3) == pytest.approx(-3e-12 + 0.25e-12)


def test_next_target_refuses_a_line_of_the_wrong_sign():
    target = offset.next_target(points((2e-12, 3e-15), (4e-12, 4e-15)), -1.5e-3)
    assert target == pytest.approx(4e-12 + 0.3e-12)


def test_next_target_without_points():
    assert offset.next_target([], -1.5e-3) == 0.0


# SEARCH
def sampled_sine(zero, gain, bow=7e6):
    """Net charge of a sampled sine crossing zero at `zero` with `gain` (C/s), bowed by `bow` (C/s^2)."""
    omega = 2 * math.pi / offset.PERIOD
    return lambda phase: gain / omega * math.sin(omega * (phase - zero)) + bow * (phase - zero) ** 2


def search(monkeypatch, corner, charge, landing):
    """Zero phase and the aims of a search whose first run lands at `landing`."""
    aims = []

    def deck(corner, run_aims, temp, name):
        aims.extend(run_aims)
        phase = landing - (run_aims[0] - offset.FIRST_AIM[corner.name])
        return [{"phase": phase, "charge": charge(phase), "edge": 10e-9, "swing": offset.SWING}]

    monkeypatch.setattr(offset, "deck", deck)
    return offset.zero_phase(SimpleNamespace(name=corner), offset.TEMP, "offset"), aims


@pytest.mark.parametrize("zero", [-7e-12, -3e-12, 0.5e-12, 2e-12])
def test_zero_phase_in_two_runs_near_the_first_aim(monkeypatch, zero):
    (found, slope, swing, _), aims = search(monkeypatch, "tt", sampled_sine(zero, -1.3e-3), -3e-12)
    assert len(aims) == 2
    assert found == pytest.approx(zero, abs=0.05e-12)
    assert slope == pytest.approx(-1.3e-3, rel=0.05)
    assert swing == offset.SWING


def test_zero_phase_narrows_a_wide_bracket(monkeypatch):
    (found, _, _, _), aims = search(monkeypatch, "ss", sampled_sine(12e-12, -0.75e-3, bow=9e6), -2e-12)
    # the second run brackets the zero 14 ps away, but too widely to read it
    assert 3 <= len(aims) <= 4
    assert found == pytest.approx(12e-12, abs=0.05e-12)


def test_zero_phase_after_a_first_run_beyond_the_crest(monkeypatch):
    (found, _, _, _), aims = search(monkeypatch, "ff", sampled_sine(-8e-12, -1.6e-3), -64e-12)
    assert len(aims) <= 4
    assert found == pytest.approx(-8e-12, abs=0.05e-12)


def test_zero_phase_gives_up(monkeypatch):
    def deck(corner, run_aims, temp, name):
        return [{"phase": 0.0, "charge": -1e-15, "edge": 10e-9, "swing": offset.SWING}]

    monkeypatch.setattr(offset, "deck", deck)
    with pytest.raises(BenchError):
        offset.zero_phase(SimpleNamespace(name="tt"), offset.TEMP, "offset")


def test_zero_phase_refuses_a_wrong_swing(monkeypatch):
    def deck(corner, run_aims, temp, name):
        return [{"phase": 0.0, "charge": -1e-15, "edge": 10e-9, "swing": 0.9 * offset.SWING}]

    monkeypatch.setattr(offset, "deck", deck)
    with pytest.raises(BenchError):
        offset.zero_phase(SimpleNamespace(name="tt"), offset.TEMP, "offset")
