import json
import math

import pytest

from model import linear, sequencer, worst
from model.params import LoopParams, load_params, save_params
from model.plant import Plant
from model.trim import lock_point


def typical():
    return LoopParams.typical()


def case_of(params, point, temp=None, source="acquisition 1"):
    return {"source": source, "temp": params.temp if temp is None else temp, "band": point.band,
            "tail": point.tail, "trim": point.trim, "amp_code": point.amp_code,
            "count_error": point.count_error, "vtune": point.vtune}


# LEAST MARGIN

def test_least_margin_picks_the_value_nearest_either_end_in_both_orders():
    values = [4.5, 5.7, 3.2]
    assert values[worst.least_margin(values, 3.0, 6.0)] == 3.2
    assert values[::-1][worst.least_margin(values[::-1], 3.0, 6.0)] == 3.2
    values = [4.5, 5.85, 3.2]
    assert values[worst.least_margin(values, 3.0, 6.0)] == 5.85
    assert values[::-1][worst.least_margin(values[::-1], 3.0, 6.0)] == 5.85


def test_least_margin_prefers_a_value_outside():
    for values in ([5.9, 6.2, 3.1], [3.1, 6.2, 5.9]):
        assert values[worst.least_margin(values, 3.0, 6.0)] == 6.2
    for values in ([2.9, 3.1], [3.1, 2.9]):
        assert values[worst.least_margin(values, 3.0, 6.0)] == 2.9


def test_least_margin_rejects_empty_or_garbled_input():
    with pytest.raises(ValueError):
        worst.least_margin([], 3.0, 6.0)
    with pytest.raises(ValueError):
        worst.least_margin([4.0, float("nan")], 3.0, 6.0)


# TEMPERATURE TERMS

def test_thresholds_rise_ten_percent_over_the_range():
    params = typical().replace(temp=-40.0)
    cold = params.thresholds_at(-40.0)
    hot = params.thresholds_at(125.0)
    assert hot[8] / cold[8] == pytest.approx(1.10, rel=1e-9)
    assert params.thresholds_at(None) == params.amp_thresholds_v


def test_a_case_at_the_corner_temperature_matches_the_linear_loop():
    params = typical()
    point = lock_point(params)
    bandwidth, peaking = worst.evaluate(params, [case_of(params, point)])[0]
    assert (bandwidth, peaking) == linear.bandwidth_peaking(params, point)
    assert 3e6 < bandwidth < 7e6


def test_gain_scale_moves_bandwidth_the_right_way():
    params = typical()
    case = case_of(params, lock_point(params))
    low = worst.evaluate(params, [case], gain_scale=0.5)[0][0]
    middle = worst.evaluate(params, [case])[0][0]
    high = worst.evaluate(params, [case], gain_scale=1.2)[0][0]
    assert 0.4 < low / middle < 0.7
    assert 1.1 < high / middle < 1.3


def test_hot_case_holds_kd_r1_and_lowers_swing():
    params = typical()
    point = lock_point(params)
    hot, hot_point = worst.loop_at(params, case_of(params, point, temp=params.temp + 98.0))
    assert hot.r1 / params.r1 == pytest.approx(1 + 0.18 / 165 * 98, rel=1e-9)
    assert hot_point.kd * hot.r1 == pytest.approx(params.kd_at(point.trim, hot_point.swing) * params.r1, rel=1e-9)
    assert hot_point.swing < point.swing


def test_settled_case_reads_the_swing_against_hot_thresholds():
    params = typical()
    plant = Plant(params, seed=1)
    run = sequencer.acquire(params, plant=plant)
    cool = worst.settled_case(params, run.status, plant, "acquisition 1")
    plant.temp = params.temp + 100.0
    hot = worst.settled_case(params, run.status, plant, "acquisition 1")
    assert hot["amp_code"] < cool["amp_code"]
    assert hot["trim"] > cool["trim"]


def test_loop_at_rejects_an_incomplete_case():
    params = typical()
    case = case_of(params, lock_point(params))
    del case["vtune"]
    with pytest.raises(ValueError):
        worst.loop_at(params, case)


# RAMP

def test_ramp_schedule_reaches_both_ends_and_returns():
    schedule = worst.ramp_schedule(27.0)
    temps = [temp for _, temp in schedule]
    assert temps[0] == 27.0 and temps[-1] == 27.0
    assert min(temps) == -40.0 and max(temps) == 125.0
    assert temps.index(-40.0) < temps.index(125.0)
    assert worst.temperature_at(schedule, 0) == 27.0
    halfway = schedule[1][0] // 2
    assert worst.temperature_at(schedule, halfway) == pytest.approx(27.0 - 33.5, abs=0.1)
    cold = worst.ramp_schedule(-40.0)
    assert [temp for _, temp in cold][:2] == [-40.0, -40.0]


def test_ramp_follows_temperature_with_the_trim(monkeypatch):
    monkeypatch.setattr(worst, "RAMP_CYCLES_PER_K", 25)
    monkeypatch.setattr(worst, "RAMP_HOLD_CYCLES", 2 * 2048)
    params = typical()
    cases, run = worst.ramp(params, seed=1)
    temps = [case["temp"] for case in cases]
    assert min(temps) == pytest.approx(-40.0, abs=0.5) and max(temps) == pytest.approx(125.0, abs=0.5)
    cold = [case["trim"] for case in cases if case["temp"] < -35]
    hot = [case["trim"] for case in cases if case["temp"] > 120]
    assert max(hot) > min(cold)
    assert run.relocks == 0 and run.restarts == 0


# FILES

def test_cases_round_trip_and_garbled_files_fail(tmp_path):
    params = typical()
    cases = [case_of(params, lock_point(params)), case_of(params, lock_point(params), temp=125.0, source="ramp 1")]
    path = tmp_path / "cases.json"
    worst.save_cases(cases, path)
    assert worst.load_cases(path) == cases
    with pytest.raises(ValueError):
        worst.load_cases(tmp_path / "missing.json")
    path.write_text(path.read_text()[:40])
    with pytest.raises(ValueError):
        worst.load_cases(path)
    path.write_text(json.dumps([{"source": "ramp 1"}]))
    with pytest.raises(ValueError):
        worst.load_cases(path)


def test_params_round_trip_and_garbled_files_fail(tmp_path):
    params = typical().replace(kd_codes={8: 1.3, 9: 1.4}, kd_enable=[(0.1, 0.5), (0.9, -1.0)])
    path = tmp_path / "params.json"
    save_params(params, path)
    loaded = load_params(path)
    assert loaded == params
    assert loaded.kd_at(9, 0.3) == params.kd_at(9, 0.3)
    with pytest.raises(ValueError):
        load_params(tmp_path / "missing.json")
    data = json.loads(path.read_text())
    del data["r1"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        load_params(path)
    data = json.loads(path.read_text())
    data.update(r1=1.0e3, kd_codes={"eight": 1.3})
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        load_params(path)
    path.write_text("{")
    with pytest.raises(ValueError):
        load_params(path)
    assert math.isfinite(params.r1)
