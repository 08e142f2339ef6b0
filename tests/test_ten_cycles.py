import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import ten_cycles as tc

PERIOD = tc.PERIOD
TANK = 1 / 4e9


# REFERENCE BUFFER BIAS
def test_bias_at_reads_back_by_the_delay():
    t = np.linspace(0, 4 * PERIOD, 4001)
    a = 0.9 + 0.1 * np.sin(2 * np.pi * t / PERIOD)
    assert tc.bias_at(t, a, 0.0) == pytest.approx(0.9, abs=1e-6)
    # a quarter period of delay reads the record a quarter period before its end
    assert tc.bias_at(t, a, PERIOD / 4) == pytest.approx(0.8, abs=1e-6)
    assert tc.bias_at(t, a, 3 * PERIOD / 4) == pytest.approx(1.0, abs=1e-6)
    assert tc.bias_at(t, a, PERIOD + PERIOD / 4) == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("t, a", [
    (np.array([]), np.array([])),
    (np.linspace(0, PERIOD, 10), np.zeros(10)),
    (np.linspace(0, 4 * PERIOD, 10)[::-1], np.zeros(10)),
    (np.linspace(0, 4 * PERIOD, 10), np.zeros(9)),
])
def test_bias_at_refuses_a_garbled_record(t, a):
    with pytest.raises(ValueError):
        tc.bias_at(t, a, 0.0)


# SEGMENTS
def segment(first_error, error_step, extra_cycle_at=None):
    """Reference edges and tank crossings with the error moving by error_step a cycle."""
    reference = 100e-9 + PERIOD * np.arange(tc.CYCLES + 1)
    errors = first_error + error_step * np.arange(tc.CYCLES + 1)
    falling = list(np.concatenate([r - e + TANK * np.arange(-16, 16) for r, e in zip(reference, errors)]))
    rising = [f + TANK / 2 for f in falling]
    if extra_cycle_at is not None:
        rising.append(reference[extra_cycle_at] + 1e-12)
    t = np.linspace(90e-9, reference[-1] + 2e-9, 20001)
    return t, reference, np.array(sorted(falling)), np.array(sorted(rising))


def test_segment_figures_known_moves():
    t, reference, falling, rising = segment(4e-12, -0.5e-12)
    vtune = 0.8 - 1e3 * (t - t[0])      # falls 1 mV a microsecond
    zero = 0.8 + 2e3 * (t - t[0])
    run = tc.segment_figures(t, vtune, zero, reference, falling, rising)
    assert np.all(run["counts"] == 32)
    assert run["errors"][0] == pytest.approx(4e-12, abs=1e-15)
    assert run["phase_move"] == pytest.approx(-5e-12, abs=1e-15)
    # vtune from the cycle before the first edge to the last cycle, nine and a half cycles apart
    assert run["vtune_move"] == pytest.approx(-1e-3 * 1e6 * 10 * PERIOD, rel=1e-3)
    assert run["zero_move"] == pytest.approx(2e-3 * 1e6 * 10.5 * PERIOD, rel=1e-3)


def test_segment_figures_see_an_extra_cycle():
    t, reference, falling, rising = segment(0.0, 0.0, extra_cycle_at=3)
    run = tc.segment_figures(t, np.zeros_like(t), np.zeros_like(t), reference, falling, rising)
    assert run["counts"].tolist() == [32, 32, 32, 33] + [32] * 6


def test_segment_figures_need_eleven_edges():
    t, reference, falling, rising = segment(0.0, 0.0)
    with pytest.raises(ValueError):
        tc.segment_figures(t, np.zeros_like(t), np.zeros_like(t), reference[:-1], falling, rising)


def closed_plot(first_error, cycles):
    reference = tc.CLOSE_AT + 2e-9 + PERIOD * np.arange(cycles + 1)
    falling = np.sort(np.concatenate([r - first_error + TANK * np.arange(-16, 16) for r in reference]))
    t = np.linspace(0, reference[-1] + 2e-9, 100001)
    ref_wave = np.zeros_like(t)
    for r in reference:
        ref_wave[(t >= r) & (t < r + PERIOD / 2)] = 1.8
    phase = np.interp(t, falling, np.arange(falling.size))
    return {"time": t, "v(xchip.refclk)": ref_wave,
            "v(xchip.vcop)": 1.8 - 0.1 * np.sin(2 * np.pi * phase), "v(xchip.vcon)": np.full_like(t, 1.8),
            "v(xchip.vtune)": np.full_like(t, 0.8), "v(xchip.xlpf.nz)": np.full_like(t, 0.8)}


@pytest.mark.parametrize("first_error", [5e-12, -5e-12])
def test_cycle_figures_from_a_plot(first_error):
    run = tc.cycle_figures(closed_plot(first_error, tc.CYCLES), 1.8)
    assert run["errors"][0] == pytest.approx(first_error, abs=1e-12)
    assert np.all(run["counts"] == 32)
    assert run["vtune_move"] == pytest.approx(0.0, abs=1e-9)


def test_cycle_figures_refuse_a_short_run():
    with pytest.raises(tc.BenchError):
        tc.cycle_figures(closed_plot(0.0, tc.CYCLES - 1), 1.8)


# REFERENCE
def test_reference_source_runs_from_time_zero_with_the_phase_of_its_delay():
    fields = tc.reference_source(2.1e-9).split("(")[1].rstrip(")").split()
    assert [float(f) for f in fields[:3]] == [0.9, 0.4, 125e6]
    assert float(fields[3]) == pytest.approx(2.1e-9 - PERIOD, abs=1e-15)
    assert float(tc.reference_source(0.0).split()[-1].rstrip(")")) == 0.0


# TIMING
@pytest.mark.parametrize("delay", [2e-9, 2.24e-9, 7.9e-9])
def test_first_closed_edge_follows_the_close(delay):
    edge = tc.first_closed_edge(delay)
    assert tc.CLOSE_AT < edge <= tc.CLOSE_AT + PERIOD
    assert (edge - delay) / PERIOD == pytest.approx(round((edge - delay) / PERIOD), abs=1e-9)


def test_open_frequency_reads_whole_pairs_before_the_close():
    f_tank = 4.0003e9
    edges = 2.3e-9 + PERIOD * np.arange(7)
    t = np.arange(0.0, 55e-9, 0.5e-12)
    tank = np.sin(2 * np.pi * f_tank * t)
    assert tc.open_frequency(t, tank, edges) == pytest.approx(f_tank, rel=1e-6)

    # a tank that jumps at the close is not read
    late = np.where(t > tc.CLOSE_AT, np.sin(2 * np.pi * 3.99e9 * t), tank)
    assert tc.open_frequency(t, late, edges) == pytest.approx(f_tank, rel=1e-6)


# HELD PUMP DECK
def test_preset_deck_holds_the_pump_and_saves_its_current(tmp_path):
    from rastank.deck import Corner
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    held = tc.write_deck(corner, 0.8249, 2e-9, 120e-9, False, "runa", 0.5, held=True).read_text()
    plain = tc.write_deck(corner, 0.8249, 2e-9, 120e-9, True, "runb", 0.5).read_text()
    assert tc.PUMP_CURRENT in held and tc.PUMP_CURRENT not in plain
    assert held.replace(" " + tc.PUMP_CURRENT, "").replace("runa", "runb") == plain
    assert "pwl(0 0 %g 0 %g 1.8)" % (tc.CLOSE_AT, tc.CLOSE_AT + 100e-12) in held
    assert "vpump_held vtune_held vss 0.8249" in (tmp_path / "runa_top.spice").read_text()
    assert "vtune_held" not in (tmp_path / "runb_top.spice").read_text()
    assert ".options method=trap klu" in plain


def test_stop_after_keeps_its_value_in_the_deck():
    for t in (43.5517e-9, 123.55168e-9, 127.5e-9, 1.2e-7):
        stop = tc.stop_after(t)
        assert t <= stop < t + 1e-10 + 1e-18
        assert float("%g" % stop) == stop


def test_place_reference_moves_less_than_half_a_tank_period():
    period = 1 / tc.loop.F_TARGET
    assert tc.place_reference(2e-9, 4.9e-12, 4e9, 4e9, 1.6e-12) == pytest.approx(2e-9 - 3.3e-12, abs=1e-16)
    moved = tc.place_reference(2e-9, 0.0, 3.999e9, 4e9, 0.0) - 2e-9
    assert moved == pytest.approx(-tc.CLOSE_AT * 1e6 / 3.999e9, rel=1e-9)
    for error in np.linspace(-0.6, 0.6, 13) * period:
        assert abs(tc.place_reference(2e-9, error, 4e9, 4e9, 0.0) - 2e-9) <= period / 2 + 1e-18


# SIGN OF THE CORRECTION
def run(start, phase_move, vtune_move, zero_move):
    return {"errors": np.array([start, start + phase_move]), "phase_move": phase_move,
            "vtune_move": vtune_move, "zero_move": zero_move}


def right_pair():
    return [run(4.0e-12, -4.9e-12, -1.4e-3, -30e-6), run(-5.9e-12, 3.2e-12, -0.6e-3, -10e-6)]


def test_sign_holds_for_a_right_correction():
    figures = tc.sign_figures(right_pair(), -1.0e-12)
    assert figures["sign_ok"] == 1 and figures["phase_sign_ok"] == 1
    assert figures["move_share"] == pytest.approx(8.1 / 9.9, rel=1e-9)
    assert figures["balance_phase_ps"] == pytest.approx(-1.0)


def test_sign_does_not_depend_on_the_order_of_the_runs():
    forward = tc.sign_figures(right_pair(), -1.0e-12)
    assert tc.sign_figures(right_pair()[::-1], -1.0e-12) == forward


def test_sign_fails_on_a_common_drift():
    # both phases fall, as at ff: the pair still moves apart in the right order
    runs = [run(2.27e-12, -10.36e-12, -1.16e-3, -30e-6), run(-7.44e-12, -0.84e-12, -0.58e-3, -10e-6)]
    figures = tc.sign_figures(runs, -3.7e-12)
    assert figures["vtune_sign_ok"] == 1 and figures["charge_sign_ok"] == 1
    assert figures["phase_sign_ok"] == 0 and figures["sign_ok"] == 0
    assert tc.sign_figures(runs[::-1], -3.7e-12)["sign_ok"] == 0


def test_sign_fails_for_a_balance_point_far_off():
    # both starts lie above the balance point, so neither lies on its far side
    assert tc.sign_figures(right_pair(), -30e-12)["sign_ok"] == 0
    assert tc.sign_figures(right_pair(), 30e-12)["sign_ok"] == 0


def test_sign_needs_a_move_difference_of_three_tenths():
    # a start difference of 10 ps and moves 2.8 ps or 3.2 ps apart
    small = [run(5e-12, -1.4e-12, -1e-3, -20e-6), run(-5e-12, 1.4e-12, -0.5e-3, -10e-6)]
    large = [run(5e-12, -1.6e-12, -1e-3, -20e-6), run(-5e-12, 1.6e-12, -0.5e-3, -10e-6)]
    assert tc.sign_figures(small, 0.0)["sign_ok"] == 0
    assert tc.sign_figures(large, 0.0)["sign_ok"] == 1


def test_sign_fails_when_the_runs_move_the_wrong_way():
    runs = [run(5e-12, 3e-12, -1e-3, -20e-6), run(-5e-12, -3e-12, -0.5e-3, -10e-6)]
    assert tc.sign_figures(runs, 0.0)["sign_ok"] == 0
    # right phase moves with vtune in the wrong order
    runs = [run(5e-12, -3e-12, -0.5e-3, -20e-6), run(-5e-12, 3e-12, -1e-3, -10e-6)]
    assert tc.sign_figures(runs, 0.0)["sign_ok"] == 0


@pytest.mark.parametrize("garble", ["nan_move", "same_start", "no_move", "nan_balance"])
def test_sign_refuses_garbled_runs(garble):
    runs = right_pair()
    balance = -1e-12
    if garble == "nan_move":
        runs[0]["phase_move"] = float("nan")
    elif garble == "same_start":
        runs[1]["errors"] = runs[0]["errors"].copy()
    elif garble == "no_move":
        del runs[1]["vtune_move"]
    else:
        balance = float("nan")
    with pytest.raises((ValueError, KeyError)):
        tc.sign_figures(runs, balance)


def test_corrects_towards_needs_matching_records():
    from rastank.steps import corrects_towards
    with pytest.raises(ValueError):
        corrects_towards([5.0, -5.0], [-1.0], 0.0, 0.3)
    with pytest.raises(ValueError):
        corrects_towards([5.0, -5.0], [-1.0, 1.0], 0.0, 0.0)
    assert corrects_towards([5.0, -5.0, 1.0], [-3.0, 3.0, -0.5], 0.0, 0.3)
    assert not corrects_towards([5.0, -5.0, 1.0], [-3.0, 3.0, 0.5], 0.0, 0.3)


# BALANCE POINT FROM A RUN THAT HELD ITS PHASE
def test_lock_phase_at_goes_through_the_slope_given():
    phases = np.array([-2.0, -1.8, -1.9, -2.1]) * 1e-12
    charges = np.array([-6.0, -5.0, -7.0, -6.0]) * 1e-15
    slope = -1.5e-15 / 1e-12
    # mean -1.95 ps and -6 fC, so zero charge lies 4 ps lower
    assert tc.lock_phase_at(phases, charges, slope) == pytest.approx(-5.95e-12, abs=1e-16)
    assert tc.lock_phase_at(phases, -charges, slope) == pytest.approx(2.05e-12, abs=1e-16)


@pytest.mark.parametrize("slope", [1.5e-3, 0.0, float("nan")])
def test_lock_phase_at_needs_a_falling_slope(slope):
    with pytest.raises(ValueError):
        tc.lock_phase_at([-2e-12, -1.8e-12], [-6e-15, -5e-15], slope)


def test_lock_phase_at_refuses_garbled_cycles():
    with pytest.raises(ValueError):
        tc.lock_phase_at([-2e-12, -1.8e-12], [-6e-15], -1.5e-3)
    with pytest.raises(ValueError):
        tc.lock_phase_at([-2e-12, float("nan")], [-6e-15, -5e-15], -1.5e-3)


# PRESET TABLES AND SHARED START
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_preset_tables_hold_a_whole_start(corner):
    start = tc.PRESET_CORNERS[corner]
    assert 0.5 < start["vtune"] < 1.5
    assert 0 < start["delay"] < PERIOD
    assert 0 < start["kvco"] < 2e9
    assert start["slope"] < 0


@pytest.mark.parametrize("delay", [2.09386613e-9, 1e-12, PERIOD - 1e-12])
def test_source_delay_runs_the_sine_from_time_zero(delay):
    own = tc.source_delay(delay)
    assert -PERIOD < own <= 0
    assert (delay - own) / PERIOD == pytest.approx(round((delay - own) / PERIOD), abs=1e-9)
    assert f"{own:.9g}" in tc.reference_source(delay)


def test_start_up_lines_come_from_the_folder_ngspice_reads(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n* note\n\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert tc.start_up_lines() == ["set num_threads=1", "set ngbehavior=hsa"]
