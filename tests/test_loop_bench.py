import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import loop
from rastank.deck import BenchError, Corner
from rastank.measure import crossings, frequency

PERIOD_REF = 1 / loop.F_REF


def reference_edges(delay, count=40):
    return delay + PERIOD_REF * np.arange(count)


# READ WINDOW
def test_read_window_starts_half_a_cycle_after_an_edge():
    edges = reference_edges(2.3e-9)
    start, end = loop.read_window(edges, 135.5e-9, 6)
    assert start == pytest.approx(138.3e-9 + PERIOD_REF / 2, abs=1e-15)
    assert end - start == pytest.approx(6 * PERIOD_REF, abs=1e-15)

    # an edge exactly at t_from is the first one
    start, _ = loop.read_window(edges, edges[3], 2)
    assert start == pytest.approx(edges[3] + PERIOD_REF / 2, abs=1e-15)


@pytest.mark.parametrize("cycles", [0, 3, 5])
def test_read_window_needs_whole_pairs(cycles):
    with pytest.raises(ValueError):
        loop.read_window(reference_edges(2e-9), 10e-9, cycles)


def test_read_window_needs_enough_edges():
    edges = reference_edges(2e-9, count=10)
    with pytest.raises(ValueError):
        loop.read_window(edges, edges[4], 6)


def test_whole_pairs_read_through_the_kicks():
    # 4.0004 GHz tank with a phase kick at every reference edge and a larger one every second edge
    f_tank = 4.0004e9
    edges = reference_edges(2.3e-9, count=12)
    t = np.arange(0.0, 95e-9, 0.5e-12)
    since = (t - edges[0]) % PERIOD_REF
    pair = ((t - edges[0]) // PERIOD_REF) % 2
    kick = (0.5e-12 + 1.0e-12 * pair) * np.exp(-since / 6e-9) * (t >= edges[0])
    tank = np.sin(2 * np.pi * f_tank * (t + kick))

    start, end = loop.read_window(edges, 10e-9, 6)
    assert frequency(t, tank, 0.0, start, end) == pytest.approx(f_tank, rel=1.5e-6)

    # three cycles end on the other kick, and a window from edge to edge takes in one kick whole
    odd = frequency(t, tank, 0.0, start, start + 3 * PERIOD_REF)
    assert abs(odd - f_tank) > 0.05e6
    on_edges = frequency(t, tank, 0.0, start - PERIOD_REF / 2, end - PERIOD_REF / 2)
    assert abs(on_edges - f_tank) > 0.05e6


def test_read_windows_fit_their_runs():
    # refbuf delays the edges by a few 100 ps, and the reference delay moves by up to a tank period
    for shift in (0.1e-9, 0.35e-9, 0.6e-9):
        edges = reference_edges(loop.REF_DELAY + shift, count=40)
        _, end = loop.read_window(edges, loop.GUESS_FROM, loop.GUESS_CYCLES)
        assert end < loop.GUESS_STOP
        start, end = loop.read_window(edges, loop.PRESET_FROM, loop.PRESET_CYCLES)
        assert start >= loop.PRESET_FROM and end < loop.PRESET_STOP
        early = edges[edges < loop.CLOSE_AT - PERIOD_REF / 2][-(loop.GUESS_CYCLES + 1):]
        _, end = loop.read_window(early, 0.0, loop.GUESS_CYCLES)
        assert end < loop.CLOSE_AT


# HELD PUMP OUTPUT
def top_netlist():
    return (loop.ROOT / "spice" / "rastank.spice").read_text()


def test_pump_held_moves_only_the_detector_output():
    top = top_netlist()
    held = loop.with_pump_held(top, 0.8249)
    before = top.splitlines()
    after = [line for line in held.splitlines() if not line.startswith("vpump_held")]
    assert len(held.splitlines()) == len(after) + 1 == len(before) + 1
    changed = [(old, new) for old, new in zip(before, after) if old.split() != new.split()]
    assert len(changed) == 1
    fields = changed[0][1].split()
    assert fields[0] == "xsspd" and fields[loop.PUMP_OUTPUT] == "vtune_held"
    assert changed[0][0].split()[loop.PUMP_OUTPUT] == "vtune"
    assert "vpump_held vtune_held vss 0.8249" in held
    assert held.index("vpump_held") < held.lower().index(".ends")

    # the oscillator, filter and helper pump stay on vtune
    for name in ("xvco", "xlpf", "xhelp"):
        line = next(line for line in after if line.split() and line.split()[0] == name)
        assert "vtune" in line.split()


def test_pump_held_refuses_a_netlist_without_the_detector():
    top = top_netlist()
    with pytest.raises(BenchError):
        loop.with_pump_held(top.replace("xsspd ", "xother "), 0.8)
    with pytest.raises(BenchError):
        loop.with_pump_held(top.replace("t3 vtune vdd vss sspd", "t3 vdd vdd vss sspd"), 0.8)


def test_pump_held_deck_keeps_the_closed_deck(tmp_path):
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    plain = loop.write_deck(corner, "transistor", 0.82, 2e-9, 150e-9, True, "first", helper=False).read_text()
    held = loop.write_deck(corner, "transistor", 0.82, 2e-9, 150e-9, True, "second", helper=False,
                           pump_held=True).read_text()
    assert held.replace("second", "first") == plain
    assert "vpump_held vtune_held vss 0.82" in (tmp_path / "second_top.spice").read_text()
    assert "vtune_held" not in (tmp_path / "first_top.spice").read_text()


def test_open_loop_deck_saves_the_pump_and_solves_with_klu(tmp_path):
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    plain = loop.write_deck(corner, "transistor", 0.82, 2e-9, 150e-9, True, "plain", helper=False).read_text()
    held = loop.write_deck(corner, "transistor", 0.82, 2e-9, 150e-9, True, "held", helper=False, pump_held=True,
                           saves=(loop.PUMP_HELD_CURRENT,), klu=True).read_text()
    assert "\n.options method=trap\n" in plain and "klu" not in plain
    assert "\n.options method=trap klu\n" in held
    assert "\nsave v(xchip.refclk) " in plain
    assert "\nsave %s v(xchip.refclk) " % loop.PUMP_HELD_CURRENT in held


# OSCILLATOR GAIN
def test_secant_kvco_in_either_order():
    assert loop.secant_kvco(0.83, 4.0428e9, 0.713, 3.9947e9) == pytest.approx(411.1e6, rel=1e-3)
    assert loop.secant_kvco(0.713, 3.9947e9, 0.83, 4.0428e9) == pytest.approx(411.1e6, rel=1e-3)


def test_secant_kvco_needs_a_vtune_move():
    assert loop.secant_kvco(0.83, 4.01e9, 0.825, 4.0e9) == loop.KVCO


@pytest.mark.parametrize("frequency_second", [4.0428e9, 3.96e9, 4.5e9])
def test_secant_kvco_refuses_a_gain_far_from_the_bench(frequency_second):
    # no change, the wrong sign and ten times the bench's gain
    with pytest.raises(BenchError):
        loop.secant_kvco(0.83, 4.0428e9, 0.93, frequency_second)


# AIM OF THE CLOSED RUN
TANK_PERIOD = 1 / loop.F_TARGET


def held_run(phases, lock_phase, gain=-1e-3 / 1e-12):
    """Reference edges, tank crossings and a pump current whose charge a cycle is gain * (phase - lock_phase)."""
    edges = 100e-9 + PERIOD_REF * np.arange(len(phases))
    falling = np.sort(np.concatenate([edge - phase + TANK_PERIOD * np.arange(-3, 4)
                                      for edge, phase in zip(edges, phases)]))
    t = np.arange(edges[0] - PERIOD_REF, edges[-1] + PERIOD_REF, 10e-12)
    current = np.zeros_like(t)
    for edge, phase in zip(edges, phases):
        pulse = (t >= edge + 100e-12) & (t < edge + 300e-12)
        current[pulse] = gain * (phase - lock_phase) * 1e-15 / 200e-12
    return t, current, edges, falling


def test_aim_phase_takes_the_held_lock_phase():
    phases = np.array([1.0, -1.0, 1.8, -0.2, 2.6, 0.6]) * 1e-12
    t, current, edges, falling = held_run(phases, -3e-12)
    aim = loop.aim_phase(t, current, edges, falling, "held")
    assert aim["aimed"]
    assert aim["lock_phase"] == pytest.approx(-3e-12, abs=0.05e-12)
    assert aim["aim"] == aim["lock_phase"]
    assert aim["phase_span"] == pytest.approx(3.6e-12, abs=0.01e-12)


def test_aim_phase_falls_back_when_the_phase_slides():
    phases = np.linspace(0.0, 14e-12, 6)
    t, current, edges, falling = held_run(phases, 4e-12)
    aim = loop.aim_phase(t, current, edges, falling, "held")
    assert aim["lock_phase"] == pytest.approx(4e-12, abs=0.05e-12)
    assert aim["phase_span"] > loop.AIM_SPAN
    assert not aim["aimed"] and aim["aim"] == loop.LOCK_PHASE


def test_aim_phase_falls_back_on_a_pump_of_the_wrong_sign():
    phases = np.array([1.0, -1.0, 1.8, -0.2, 2.6, 0.6]) * 1e-12
    t, current, edges, falling = held_run(phases, 0.0, gain=1e-3 / 1e-12)
    aim = loop.aim_phase(t, current, edges, falling, "held")
    assert not aim["aimed"] and aim["aim"] == loop.LOCK_PHASE
    assert not np.isfinite(aim["lock_phase"])


def test_aim_phase_refuses_a_garbled_record():
    phases = np.array([1.0, -1.0, 1.8, -0.2, 2.6, 0.6]) * 1e-12
    t, current, edges, falling = held_run(phases, -3e-12)
    current[5] = np.nan
    with pytest.raises(ValueError):
        loop.aim_phase(t, current, edges, falling, "held")


def test_secant_kvco_falls_back_on_the_gain_given():
    assert loop.secant_kvco(0.73, 4.001e9, 0.735, 4.003e9, 412e6) == 412e6


def test_corner_presets_lie_inside_the_band():
    for corner in ("tt", "ss", "ff"):
        assert 0.5 < loop.VTUNE_CORNERS[corner] < 1.3
        assert 0.5 * loop.KVCO < loop.KVCO_CORNERS[corner] < 2 * loop.KVCO


# REFERENCE PLACEMENT
def test_nearest_reference_moves_less_than_half_a_tank_period():
    period = 1 / loop.F_TARGET
    # a first sample 4.9 ps late moves the reference 3.3 ps earlier for a target of 1.6 ps
    assert loop.nearest_reference(2e-9, 4.9e-12, 4e9, 4e9, 1.6e-12, loop.CLOSE_AT) == pytest.approx(
        2e-9 - 3.3e-12, abs=1e-16)
    # at the target the tank gains 1e6 / 3.999e9 of CLOSE_AT, so the reference moves that much earlier
    moved = loop.nearest_reference(2e-9, 0.0, 3.999e9, 4e9, 0.0, loop.CLOSE_AT) - 2e-9
    assert moved == pytest.approx(-loop.CLOSE_AT * 1e6 / 3.999e9, rel=1e-9)
    for error in np.linspace(-0.6, 0.6, 13) * period:
        assert abs(loop.nearest_reference(2e-9, error, 4e9, 4e9, 0.0, loop.CLOSE_AT) - 2e-9) <= period / 2 + 1e-18


def test_aim_phase_takes_a_slide_inside_its_span():
    phases = np.array([0.0, 1.2, 3.6, 4.8, 7.2, 8.4]) * 1e-12
    t, current, edges, falling = held_run(phases, 2e-12)
    aim = loop.aim_phase(t, current, edges, falling, "held")
    assert aim["aimed"] and aim["aim"] == pytest.approx(2e-12, abs=0.05e-12)


def test_aim_phase_falls_back_on_the_corner_phase_given():
    phases = np.linspace(0.0, 14e-12, 6)
    t, current, edges, falling = held_run(phases, 4e-12)
    aim = loop.aim_phase(t, current, edges, falling, "held", 6e-12)
    assert not aim["aimed"] and aim["aim"] == 6e-12


def test_corner_steps_and_lock_phases_are_plausible():
    for corner in ("tt", "ss", "ff"):
        assert -15e6 < loop.CLOSE_STEP_CORNERS[corner] < 0
        assert abs(loop.LOCK_PHASE_CORNERS[corner]) < 20e-12


# HELD RUN AIM
def test_held_vtune_aims_past_the_step():
    # 4.010 GHz open, 7.9 MHz slower with ss_en high, so 2.1 MHz fast at 359 MHz/V
    assert loop.held_vtune(0.944, 4.010e9, -7.9e6, 359e6) == pytest.approx(0.944 - 2.1e6 / 359e6, abs=1e-9)
    # a tank already on the target open-loop must be sped up by the step
    assert loop.held_vtune(0.9, 4.0e9, -8e6, 400e6) == pytest.approx(0.92, abs=1e-9)
    assert loop.held_vtune(0.9, 4.0e9, 8e6, 400e6) == pytest.approx(0.88, abs=1e-9)


@pytest.mark.parametrize("kvco", [0.0, -359e6, float("nan")])
def test_held_vtune_needs_a_positive_gain(kvco):
    with pytest.raises(ValueError):
        loop.held_vtune(0.9, 4.0e9, -8e6, kvco)


# CLOSED RUN
def closed_runs(monkeypatch, failures):
    calls = []

    def fake(corner, stage, vtune, delay, stop, closed, name, klu=False):
        calls.append((name, klu))
        if failures.get(name):
            raise failures[name]
        return {"time": np.array([0.0, stop])}, vtune

    monkeypatch.setattr(loop, "simulate", fake)
    return calls


def test_closed_run_solves_with_klu(monkeypatch):
    calls = closed_runs(monkeypatch, {})
    plot, vtune, retries = loop.closed_run(None, "transistor", 0.944, 2e-9)
    assert calls == [("loop", True)] and retries == 0 and vtune == 0.944


@pytest.mark.parametrize("error", [loop.BenchError("loop stopped at 2e-07 s"), loop.SpiceError("klu abort")])
def test_closed_run_runs_again_without_klu(monkeypatch, error):
    calls = closed_runs(monkeypatch, {"loop": error})
    _, _, retries = loop.closed_run(None, "transistor", 0.944, 2e-9)
    assert calls == [("loop", True), ("loop_noklu", False)] and retries == 1


def test_closed_run_fails_when_both_runs_fail(monkeypatch):
    closed_runs(monkeypatch, {"loop": loop.SpiceError("klu abort"), "loop_noklu": loop.BenchError("stopped early")})
    with pytest.raises(loop.BenchError):
        loop.closed_run(None, "transistor", 0.944, 2e-9)


# OPERATING POINT RETRIES
def retried_run(monkeypatch, tmp_path, failures):
    decks = []

    def deck(corner, stage, vtune, delay, stop, *rest):
        decks.append((vtune, delay, rest[-1]))
        return tmp_path / "run.sp"

    def ngspice(deck, cwd, timeout_s):
        if len(decks) <= failures:
            raise loop.SpiceError("run.sp: ngspice exited with 1 (Error: Transient op failed)")
        return "log"

    def raw(path):
        return [{"time": np.array([0.0, 1e-6]), "v(xchip.vtune)": np.full(2, decks[-1][0] + decks[-1][2])}]

    monkeypatch.setattr(loop, "write_deck", deck)
    monkeypatch.setattr(loop, "run_ngspice", ngspice)
    monkeypatch.setattr(loop, "read_raw", raw)
    corner = Corner("ff", 1.89, -40, tmp_path / "h", tmp_path / "n", tmp_path)
    _, vtune = loop.simulate(corner, "transistor", 0.82, 2e-9, 1e-6, True, "loop")
    return decks, vtune


def test_operating_point_retries_start_vtune_either_side(monkeypatch, tmp_path):
    decks, vtune = retried_run(monkeypatch, tmp_path, 2)
    assert [round(offset, 6) for _, _, offset in decks] == [0.0, 0.0005, -0.0005]
    # the filter level, the run's vtune and the reference stay where they were set
    assert all(level == 0.82 and delay == 2e-9 for level, delay, _ in decks)
    assert vtune == 0.82


def test_operating_point_failing_everywhere_fails(monkeypatch, tmp_path):
    with pytest.raises(loop.SpiceError):
        retried_run(monkeypatch, tmp_path, len(loop.OP_OFFSETS))


def test_start_offset_moves_only_the_vtune_initial_condition(tmp_path):
    corner = Corner("ff", 1.89, -40, tmp_path / "h", tmp_path / "n", tmp_path)
    deck = loop.write_deck(corner, "transistor", 0.82, 2e-9, 1e-6, True, "run", offset=1e-3).read_text()
    assert ".ic v(xchip.vtune)=0.821 v(xchip.xlpf.nz)=0.82 " in deck
