import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

from rastank.deck import BenchError, Corner
from rastank.raw import RawError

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


# LINES AT MULTIPLES OF THE LOGIC CLOCK
def modulated_tank(am, pm, start=30e-9, stop=70e-9):
    """A 4 GHz tank with amplitude lines am[k] and phase lines pm[k] (peak) at k times 62.5 MHz."""
    t = np.arange(start, stop, 2e-12)
    base = 2 * np.pi * spur.loop.F_REF / 2 * t
    envelope = 1 + sum(depth * np.cos(k * base) for k, depth in am.items())
    phase = sum(depth * np.sin(k * base + 0.3) for k, depth in pm.items())
    return t, 0.3 * envelope * np.sin(2 * np.pi * spur.loop.F_TARGET * t + phase)


def test_lines_at_62m5_and_250m():
    # 2% of amplitude gives -40 dBc a side, 6 mrad of phase -50.46 dBc
    t, v = modulated_tank({1: 0.02}, {4: 0.006})
    lines = spur.tank_lines(t, v, 34e-9, 66e-9)
    assert lines.size == spur.LINES
    assert lines[0] == pytest.approx(-40.0, abs=0.1)
    assert lines[3] == pytest.approx(20 * np.log10(0.003), abs=0.1)
    assert lines[1] < -80 and lines[2] < -80


def test_line_at_125m_is_the_reference_spur():
    t, v = modulated_tank({}, {2: 0.02})
    lines = spur.tank_lines(t, v, 34e-9, 66e-9)
    assert lines[1] == pytest.approx(-40.0, abs=0.1)
    assert max(lines[0], lines[2], lines[3]) < -80


def test_lines_refuse_a_window_under_two_periods():
    t, v = modulated_tank({1: 0.02}, {})
    with pytest.raises(ValueError):
        spur.tank_lines(t, v, 34e-9, 50e-9)


def test_worst_line_in_either_order():
    first = {0.45: [-60.0, -45.0, -70.0, -50.0], 0.55: [-62.0, -48.0, -70.0, -44.0]}
    assert spur.worst_line(first) == (0.55, 4, -44.0)
    second = {0.55: [-60.0, -45.0, -70.0, -50.0], 0.45: [-62.0, -48.0, -70.0, -44.0]}
    assert spur.worst_line(second) == (0.45, 4, -44.0)
    assert spur.worst_line({0.45: [-41.0, -45.0, -70.0, -50.0]}) == (0.45, 1, -41.0)
    with pytest.raises(ValueError):
        spur.worst_line({0.45: [-41.0, float("nan")]})
    with pytest.raises(ValueError):
        spur.worst_line({})


def test_line_names():
    assert [spur.line_name(k) for k in range(1, 5)] == ["62m5", "125m", "187m5", "250m"]


# EDGE OFFSETS
def test_state_mean_cancels_the_alternation_and_keeps_the_drag():
    drag = 57e-12 * (1 - 0.74 ** np.arange(8)) / (1 - 0.74)
    alternation = 0.53e-12 * (-1) ** np.arange(8)
    offsets, half = spur.state_mean(drag + alternation, drag - alternation)
    assert offsets == pytest.approx(drag, abs=1e-18)
    assert half == pytest.approx(0.53e-12)
    offsets, half = spur.state_mean(drag - alternation, drag + alternation)
    assert offsets == pytest.approx(drag, abs=1e-18) and half == pytest.approx(0.53e-12)
    with pytest.raises(ValueError):
        spur.state_mean(drag, drag[:-1])


# KLU RETRY
def raw_text(stop, points=50):
    time = np.linspace(0.0, stop, points)
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 2", "No. Points: %d" % points, "Variables:",
             "\t0\ttime\ttime", "\t1\tv(x)\tvoltage", "Values:"]
    for index, value in enumerate(time):
        lines += [" %d\t%.12e" % (index, value), "\t%.12e" % np.sin(value * 1e9)]
    return "\n".join(lines) + "\n"


def fake_ngspice(monkeypatch, outcomes):
    """Each call writes the raw file that the next outcome names: full, short, truncated or error."""
    decks = []

    def run(path, cwd, timeout_s):
        decks.append(Path(path).read_text())
        outcome = outcomes[len(decks) - 1]
        name = Path(path).stem
        if outcome == "error":
            raise spur.SpiceError("%s: simulation(s) aborted" % name)
        text = raw_text(1e-9 if outcome == "short" else 10e-9)
        if outcome == "truncated":
            text = text[:len(text) // 2]
        (Path(cwd) / ("%s.raw" % name)).write_text(text)
        return "log"

    monkeypatch.setattr(spur, "run_ngspice", run)
    monkeypatch.setattr(spur, "RETRIES", [])
    return decks


DECK = "title\n.options method=trap klu\n.control\ntran 1p 10n\nwrite %s.raw\n.endc\n.end\n"


@pytest.mark.parametrize("first", ["error", "short", "truncated"])
def test_klu_abort_runs_again_without_klu(monkeypatch, tmp_path, first):
    corner = Corner("ff", 1.89, -40.0, tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    decks = fake_ngspice(monkeypatch, [first, "full"])
    plot = spur.run_deck(corner, "closed", DECK % "closed", 10e-9)
    assert plot["time"][-1] == pytest.approx(10e-9)
    assert len(decks) == 2 and " klu" in decks[0] and " klu" not in decks[1]
    assert spur.RETRIES == ["closed"]


def test_truncated_raw_without_klu_fails(monkeypatch, tmp_path):
    corner = Corner("ff", 1.89, -40.0, tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    fake_ngspice(monkeypatch, ["truncated", "truncated"])
    with pytest.raises(RawError):
        spur.run_deck(corner, "closed", DECK % "closed", 10e-9)
    fake_ngspice(monkeypatch, ["truncated"])
    with pytest.raises(RawError):
        spur.run_deck(corner, "duty", (DECK % "duty").replace(" klu", ""), 10e-9)


def test_a_full_run_is_not_repeated(monkeypatch, tmp_path):
    corner = Corner("tt", 1.8, 27.0, tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    decks = fake_ngspice(monkeypatch, ["full"])
    spur.run_deck(corner, "closed", DECK % "closed", 10e-9)
    assert len(decks) == 1 and spur.RETRIES == []
