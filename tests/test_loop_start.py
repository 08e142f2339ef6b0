import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "bench"))

import loop
from rastank.deck import BenchError, Corner

PERIOD = 1 / loop.F_TARGET


def closed_record(f_open, first_error, delay=2.3e-9, stop=loop.PLACE_STOP, vdd=1.8):
    """A tank at f_open whose falling crossing lies `first_error` before the first edge after CLOSE_AT."""
    t = np.arange(0.0, stop, 0.5e-12)
    edges = delay + np.arange(40) / loop.F_REF
    first = edges[edges > loop.CLOSE_AT][0]
    phase = 2 * np.pi * f_open * (t - (first - first_error))
    refclk = vdd / 2 * (1 + np.sign(np.sin(2 * np.pi * loop.F_REF * (t - delay)) + 1e-9))
    return {"time": t, "v(xchip.vcop)": -np.sin(phase) / 2, "v(xchip.vcon)": np.sin(phase) / 2,
            "v(xchip.refclk)": refclk}


# PLACEMENT
def test_placement_reads_open_frequency_and_first_phase():
    placed = loop.placement(closed_record(4.0075e9, 12e-12), 1.8)
    assert placed["frequency_open"] == pytest.approx(4.0075e9, rel=2e-6)
    assert placed["first_error"] == pytest.approx(12e-12, abs=0.3e-12)


def test_placement_needs_the_first_closed_sample():
    with pytest.raises(BenchError):
        loop.placement(closed_record(4.0e9, 0.0, stop=loop.CLOSE_AT + 1e-9), 1.8)


def test_start_miss_wraps_the_phase():
    start = {"frequency_open": 4.0078e9, "first_error": 120e-12}
    shift, phase = loop.start_miss(start, {"frequency_open": 4.0081e9, "first_error": -125e-12})
    assert shift == pytest.approx(0.3e6)
    assert phase == pytest.approx(5e-12, abs=1e-16)


def test_placed_start_moves_back_onto_the_table():
    start = {"vtune": 0.9446, "delay": 2.1e-9, "frequency_open": 4.0078e9, "first_error": 18e-12}
    vtune, delay = loop.placed_start(start, {"frequency_open": 4.0078e9 + 0.36e6, "first_error": 15e-12}, 360e6)
    assert vtune == pytest.approx(0.9446 - 1e-3)
    assert abs(delay - 2.1e-9) < PERIOD / 2
    with pytest.raises(ValueError):
        loop.placed_start(start, {"frequency_open": 4.0e9, "first_error": 0.0}, 0.0)


def test_placed_start_keeps_a_fresh_table():
    start = {"vtune": 0.9446, "delay": 2.1e-9, "frequency_open": 4.0078e9, "first_error": 18e-12}
    vtune, delay = loop.placed_start(start, dict(start), 360e6)
    assert vtune == start["vtune"] and delay == pytest.approx(start["delay"], abs=1e-18)


def test_refused_runs_keep_their_cpu_apart(monkeypatch):
    monkeypatch.setattr(loop, "RUN_CPU", {"loop": 1.8, "loop_noklu": 0.2})
    loop.refused(("loop", "loop_noklu"))
    assert loop.RUN_CPU == {"refused_loop": 1.8, "refused_loop_noklu": 0.2}


# TABLES
@pytest.mark.parametrize("corner", sorted(loop.START_CORNERS))
def test_start_tables_are_whole(corner):
    start = loop.START_CORNERS[corner]
    assert {"vtune", "delay", "frequency_open", "first_error", "offset", "klu"} <= set(start) <= {
        "vtune", "delay", "frequency_open", "first_error", "offset", "klu", "loop_time"}
    assert 0.30e-6 <= start.get("loop_time", loop.LOOP_TIME) <= loop.LOOP_TIME
    assert abs(start["frequency_open"] - loop.F_TARGET) < 20e6
    assert abs(start["first_error"]) <= PERIOD / 2
    assert start["offset"] in loop.OP_OFFSETS


# PAUSED DECK
def test_paused_deck_stops_and_waits(tmp_path):
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    plain = loop.write_deck(corner, "transistor", 0.94, 2e-9, 4.955e-7, True, "loop", klu=True).read_text()
    paused = loop.write_deck(corner, "transistor", 0.94, 2e-9, 4.955e-7, True, "loop", klu=True,
                             pause=loop.PLACE_STOP).read_text()
    assert "\ntran 1p 4.955e-07 0 5e-12\nwrite loop.raw\n.endc" in plain
    assert "stop when time > %.9g\ntran 1p 4.955e-07 0 5e-12\nwrite loop_pause.raw\n" % loop.PLACE_STOP in paused
    assert paused.split(".control")[0] == plain.split(".control")[0]


def test_closed_run_passes_pause_and_solver(monkeypatch):
    calls = []

    def fake(corner, stage, vtune, delay, stop, closed, name, klu=False, pause=None, check=None,
             offsets=loop.OP_OFFSETS):
        calls.append((name, klu, pause, offsets))
        return {"time": np.array([0.0, stop])}, vtune

    monkeypatch.setattr(loop, "simulate", fake)
    _, _, retries = loop.closed_run(None, "transistor", 0.82, 2e-9, check=bool, klu=False, offsets=(1.5e-3, 0.0))
    assert calls == [("loop_noklu", False, loop.PLACE_STOP, (1.5e-3, 0.0))] and retries == 0


RC_DECK = """paused run
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
save v(b)
set noaskquit
stop when time > 3.5e-9
tran 1p 10n 0 5p
write rc_pause.raw
shell touch rc_pause.done
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("going_on", [True, False])
def test_run_paused_goes_on_only_when_checked(tmp_path, going_on):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    seen = []

    def check(plot):
        seen.append(plot["time"][-1])
        return going_on

    log = loop.run_paused(deck, tmp_path, "rc", check, timeout_s=60)
    assert seen and 3.5e-9 <= seen[0] < 3.6e-9
    assert (log is not None) == going_on
    assert (tmp_path / "rc.raw").exists() == going_on
    if going_on:
        assert loop.read_raw(tmp_path / "rc.raw")[0]["time"][-1] == pytest.approx(10e-9)
