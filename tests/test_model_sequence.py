import numpy as np
import pytest

from model import sequencer
from model.params import LoopParams
from model.plant import Plant


def typical():
    return LoopParams.typical()


def test_typical_acquisition_locks_inside_the_row():
    run = sequencer.acquire(typical(), seed=1)
    assert run.restarts == 0 and run.relocks == 0 and run.cal_fail == 0
    assert run.status.band == 3
    assert 5e-6 < run.lock_time_s < 12e-6
    assert abs(np.mean(run.phase_ps[-50:])) < 2


def test_band_search_keeps_the_closer_band_of_the_bracket():
    # band 3 counts 126, band 2 counts 131: band 3 is closer
    params = typical().replace(band_f0=[4.33e9, 4.22e9, 4.09e9, 3.94e9, 3.86e9, 3.78e9, 3.70e9, 3.62e9])
    run = sequencer.acquire(params, seed=2)
    assert run.status.band == 3
    # band 2 counts 129, band 3 counts 125: band 2 is closer
    params = typical().replace(band_f0=[4.33e9, 4.22e9, 4.03e9, 3.91e9, 3.86e9, 3.78e9, 3.70e9, 3.62e9])
    run = sequencer.acquire(params, seed=2)
    assert run.status.band == 2
    assert np.isfinite(run.lock_time_s)


def test_no_bracket_sets_cal_fail_at_the_extreme_band():
    params = typical().replace(band_f0=[f + 0.5e9 for f in typical().band_f0])
    run = sequencer.acquire(params, seed=1, max_s=12e-6)
    assert run.status.band == 7
    assert run.cal_fail == 1


def test_upper_mode_start_returns_to_step_one():
    params = typical()
    plant = Plant(params, seed=3)
    plant.upper_mode = True
    run = sequencer.acquire(params, plant=plant)
    assert run.restarts >= 1
    assert run.status.events[0][1].startswith("band") and "outside" in run.status.events[1][1]
    assert np.isfinite(run.lock_time_s)


def test_count_error_at_the_bracket_still_locks():
    params = typical()
    for error in (-1, 1):
        plant = Plant(params, seed=4)
        plant.count_error = error
        run = sequencer.acquire(params, plant=plant)
        assert np.isfinite(run.lock_time_s)
        assert run.relocks == 0


def test_lost_lock_relocks_through_the_helper():
    params = typical()
    state = {"kicked": False}

    def kick(plant, controls, obs):
        if controls["ss_en"] and not controls["help_en"] and plant.cycle > 1000 and not state["kicked"]:
            plant.vtune = plant.vtune + 0.2
            state["kicked"] = True

    run = sequencer.acquire(params, seed=1, max_s=40e-6, after_lock_s=20e-6, on_step=kick)
    assert state["kicked"]
    assert run.relocks >= 1
    assert run.status.locked == 1


def test_settle_index_known_answer_and_failures():
    phase = np.array([30, 10, 3, 1.5, 0.5, 0.2, 0.1, 0.0, 0.0, 0.0])
    locked = np.array([0, 0, 1, 1, 1, 1, 1, 1, 1, 1], dtype=bool)
    assert sequencer.settle_index(phase, locked, 2.0, final_ps=0.0) == 3
    assert sequencer.settle_index(phase, locked, 1.0, final_ps=0.0) == 4
    assert sequencer.settle_index(phase[::-1], locked[::-1], 2.0, final_ps=0.0) is None
    with pytest.raises(ValueError):
        sequencer.settle_index(phase, locked[:-1], 2.0)
    with pytest.raises(ValueError):
        sequencer.settle_index([], [], 2.0)
