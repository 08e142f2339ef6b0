import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

from rastank.deck import BenchError, Corner

spec = importlib.util.spec_from_file_location("spur_bench", ROOT / "bench" / "spur.py")
spur = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spur)

PERIOD_REF = spur.PERIOD_REF


def edges_from(delay, count=30, latency=0.4e-9):
    return delay + latency + PERIOD_REF * np.arange(count)


# FREE WINDOW
@pytest.mark.parametrize("delay", [2e-9, 2.24e-9])
def test_free_window_ends_on_the_first_closed_edge(delay):
    edges = edges_from(delay)
    late = spur.free_window(edges)
    assert late.size == spur.FREE_CYCLES + 1
    assert late[-1] > spur.CLOSE_AT > late[-2]
    assert np.allclose(np.diff(late), PERIOD_REF)


def test_free_window_refuses_a_run_that_ends_at_the_close():
    edges = edges_from(2e-9)
    with pytest.raises(BenchError):
        spur.free_window(edges[edges < spur.CLOSE_AT])


# PRESET RUN TIMING
@pytest.mark.parametrize("delay", [2e-9, 2.24e-9])
def test_preset_window_fits_its_run(delay):
    first = delay + spur.first_closed_cycle(delay) * PERIOD_REF
    stop = first + (spur.PRESET_FROM + spur.PRESET_CYCLES + 0.5) * PERIOD_REF + spur.EDGE_MARGIN
    edges = edges_from(delay)
    closed = edges[edges > spur.CLOSE_AT]
    start, end = spur.loop.read_window(closed[spur.PRESET_FROM:], 0.0, spur.PRESET_CYCLES)
    assert start > closed[spur.PRESET_FROM] and end < stop
    # the last charge window, half a cycle either side of its edge, ends inside the run
    assert closed[spur.PRESET_FROM + spur.PRESET_CYCLES - 1] + PERIOD_REF / 2 < stop


# HELD PUMP DECK
def test_held_deck_moves_only_the_detector_output(tmp_path):
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    held = spur.ip_deck(corner, 0.8241, 2e-9, 60e-9, False, {-1: (0.42, 0.0)}, "runa", held=True)
    plain = spur.ip_deck(corner, 0.8241, 2e-9, 60e-9, True, {-1: (0.42, 0.0)}, "runb")
    assert held.replace(" " + spur.PUMP_CURRENT, "").replace("runa", "runb") == plain
    assert "%g 1.8)" % (spur.CLOSE_AT + 100e-12) in held

    top = (tmp_path / "runa_top.spice").read_text()
    plain_top = (tmp_path / "runb_top.spice").read_text()
    load, spurtop = top.split(".ends div16_load")
    assert "vpump_held" not in load and "vtune_held" not in load
    assert spurtop.count("vpump_held vtune_held vss 0.8241") == 1
    lines = [line for line in top.splitlines() if not line.startswith("vpump_held")]
    changed = [(a, b) for a, b in zip(plain_top.splitlines(), lines) if a != b]
    assert len(lines) == len(plain_top.splitlines())
    assert len(changed) == 1 and changed[0][0].split()[0] == "xsspd"
    assert "vtune_held" not in plain_top


def test_check_lock_phase():
    phases = np.array([-11e-12, -13e-12, -16e-12, -19e-12])
    spur.loop.check_held_lock(-2e-12, -0.9e-3, phases, "run")
    with pytest.raises(BenchError):
        spur.loop.check_held_lock(-2e-12, 0.9e-3, phases, "run")
    with pytest.raises(BenchError):
        spur.loop.check_held_lock(60e-12, -0.2e-3, phases, "run")


def test_gain_is_the_secant_of_two_readings():
    assert spur.gain(0.845, 4.0079e9, 0.8235, 3.9996e9) == pytest.approx(8.3e6 / 0.0215, rel=1e-9)
    assert spur.gain(0.8235, 3.9996e9, 0.845, 4.0079e9) == pytest.approx(8.3e6 / 0.0215, rel=1e-9)
    with pytest.raises(BenchError):
        spur.gain(0.845, 4.0079e9, 0.843, 4.0071e9)
    with pytest.raises(BenchError):
        spur.gain(0.845, 4.0079e9, 0.8235, 4.0096e9)


def test_place_reference_moves_less_than_half_a_tank_period():
    period = 1 / spur.loop.F_TARGET
    # 3.3 ps early is a move of -3.3 ps, not of +246.7 ps
    assert spur.place_reference(2e-9, 4.9e-12, 4e9, 4e9, 1.6e-12) == pytest.approx(2e-9 - 3.3e-12, abs=1e-16)
    assert spur.place_reference(2e-9, -4.9e-12, 4e9, 4e9, 1.6e-12) == pytest.approx(2e-9 + 6.5e-12, abs=1e-16)
    # a tank 1 MHz slower gains 7.875 ps on the next run's faster tank by the close
    moved = spur.place_reference(2e-9, 0.0, 3.999e9, 4e9, 0.0) - 2e-9
    assert moved == pytest.approx(-spur.CLOSE_AT * 1e6 / 3.999e9, rel=1e-9)
    for error in np.linspace(-0.6, 0.6, 13) * period:
        assert abs(spur.place_reference(2e-9, error, 4e9, 4e9, 0.0) - 2e-9) <= period / 2 + 1e-18
